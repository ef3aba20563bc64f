"""Tests of the measurement parts of benches/nowla_bench.py (product code): the core's gm from
a low-frequency probe tone, the figure reader, and the code-to-levels mapping."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "meas"))

import nowla_bench as nb  # noqa: E402

F_PROBE = 100e6


def write_probe(path, gm, vgs_amp=1e-3, cgs=0.2e-12, periods=6, n=3000, vs_dc=6e-3,
                vg_dc=0.65):
    """A wrdata file as ngspice writes it: V(s) = i_s * Z(Ls), V(gi) = V(s) + vgs."""
    t = np.linspace(0.0, periods / F_PROBE, n)
    w = 2 * math.pi * F_PROBE
    ls = nb.LS_NH * 1e-9
    z = 2 * math.pi * nb.F0 * ls / nb.Q_COIL + 1j * w * ls
    vgs = vgs_amp * np.exp(1j * w * t)
    i_s = (gm + 1j * w * cgs) * vgs
    vs = vs_dc + np.real(i_s * z)
    vg = vg_dc + vs - vs_dc + np.real(vgs)
    lines = [" time v(xtop.s) time v(xtop.gi)"]
    for k in range(n):
        lines.append(f" {t[k]:.12e} {vs[k]:.12e} {t[k]:.12e} {vg[k]:.12e}")
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("gm", [0.040, 0.020])
def test_gm_known_answer(tmp_path, gm):
    p = tmp_path / "probe.txt"
    write_probe(p, gm)
    got = nb.gm_from_probe(p, 2 / F_PROBE, F_PROBE, 3)
    assert got == pytest.approx(gm, rel=2e-3)


def test_gm_sign(tmp_path):
    # an inverted source current (a swapped node) must read negative, not as the same gm
    p = tmp_path / "probe.txt"
    write_probe(p, -0.040)
    assert nb.gm_from_probe(p, 2 / F_PROBE, F_PROBE, 3) == pytest.approx(-0.040, rel=2e-3)


def test_gm_missing_and_garbled(tmp_path):
    with pytest.raises((FileNotFoundError, nb.BenchError, ValueError)):
        nb.gm_from_probe(tmp_path / "none.txt", 0, F_PROBE, 3)
    p = tmp_path / "probe.txt"
    write_probe(p, 0.04)
    text = p.read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    p.write_text("\n".join(text))
    with pytest.raises(ValueError):
        nb.gm_from_probe(p, 2 / F_PROBE, F_PROBE, 3)
    q = tmp_path / "wrong.txt"
    q.write_text(" time v(other)\n 0 1\n 1e-9 2\n")
    with pytest.raises(nb.BenchError):
        nb.gm_from_probe(q, 0, F_PROBE, 3)


def test_figures_reads_and_fails():
    log = "noise\ncode = 27\nclip = 0\nvb_end = 6.4e-01\n"
    f = nb.figures(log, ["code", "clip", "vb_end"])
    assert f == {"code": 27.0, "clip": 0.0, "vb_end": 0.64}
    with pytest.raises(nb.BenchError):
        nb.figures(log, ["code", "done"])          # missing
    with pytest.raises(nb.BenchError):
        nb.figures("code = nan\n", ["code"])       # not finite
    with pytest.raises(nb.BenchError):
        nb.figures("code = 2x7\n", ["code"])       # garbled


def test_held_levels():
    h = nb.held_levels(37)                          # 100101: b0, b2, b5
    assert [h[b] for b in nb.BITS] == [1, 0, 1, 0, 0, 1]
    # the state after done: chop stays 1 as pass B leaves it (rtl/nowla_cal.sv)
    assert h["cal_en"] == 0 and h["chop"] == 1 and h["strobe"] == 0
    assert [nb.held_levels(1)[b] for b in nb.BITS] == [1, 0, 0, 0, 0, 0]
    with pytest.raises(nb.BenchError):
        nb.held_levels(64)
    with pytest.raises(nb.BenchError):
        nb.held_levels(-1)


def test_check_held():
    assert nb.check_held({"vb_end": 0.650}, {"vb_op": 0.6515}) == pytest.approx(1.5)
    assert nb.check_held({"vb_end": 0.6515}, {"vb_op": 0.650}) == pytest.approx(1.5)
    assert nb.check_held({"vb_end": 0.650}, {"vb_op": 0.653}) == pytest.approx(3.0)
    with pytest.raises(nb.BenchError):
        nb.check_held({"vb_end": float("nan")}, {"vb_op": 0.65})


def write_noise(path, freq, in2):
    """A wrdata file of .noise as the rf bench writes it (in2 = inoise_spectrum^2)."""
    lines = [" frequency in2"] + [f" {f:.12e} {v:.12e}" for f, v in zip(freq, in2)]
    path.write_text("\n".join(lines) + "\n")


def test_nf_sweep_known_answer(tmp_path):
    # at T0, an input-referred circuit noise equal to the source's 4kT0Rs gives F = 2 (3.01 dB);
    # nine times it gives F = 10 (10 dB): the curve keeps its order over frequency
    freq = np.array([1e9, nb.F0, 15e9])
    nsrc = 4 * nb.K_B * nb.T0 * 50.0
    p = tmp_path / "noise.txt"
    write_noise(p, freq, [nsrc, 9 * nsrc, 0.0])
    f, nf = nb.nf_sweep(p, nb.T0)
    assert nf == pytest.approx([10 * math.log10(2), 10.0, 0.0], abs=1e-6)
    assert f[nb.at_freq(f, nb.F0)] == nb.F0


def test_nf_sweep_temperature(tmp_path):
    # the same circuit noise read at 2 T0: the source's part is rescaled to T0, so F stays 2;
    # left at 2 T0 it would read 1.5 (1.76 dB)
    nsrc0 = 4 * nb.K_B * nb.T0 * 50.0
    p = tmp_path / "noise.txt"
    write_noise(p, [nb.F0], [nsrc0])
    _, nf = nb.nf_sweep(p, 2 * nb.T0)
    assert nf[0] == pytest.approx(10 * math.log10(2), abs=1e-6)


def test_nf_sweep_missing_and_garbled(tmp_path):
    with pytest.raises(FileNotFoundError):
        nb.nf_sweep(tmp_path / "none.txt", nb.T0)
    p = tmp_path / "noise.txt"
    p.write_text(" frequency in2\n 5.5e9 abc\n")
    with pytest.raises(ValueError):
        nb.nf_sweep(p, nb.T0)
    p.write_text(" frequency other\n 5.5e9 1e-18\n")
    with pytest.raises(nb.BenchError):
        nb.nf_sweep(p, nb.T0)
    with pytest.raises(nb.BenchError):
        nb.at_freq(np.array([1e9, 5.25e9, 5.75e9]), nb.F0)


# ---------------------------------------------------------------- the replica pair's slope


def write_rep(path, volts, freq=1e3, points=1):
    """A wrdata file of one AC run of the replica deck: each complex vector as ngspice writes
    it (its scale, then real and imaginary columns under the vector's name)."""
    names = ["v(xtop.ga)", "v(xtop.gb)", "v(xtop.xa)", "v(xtop.xb)"]
    head = " ".join(f"frequency {n} {n}" for n in names)
    rows = []
    for k in range(points):
        rows.append(" ".join(f"{freq * (1 + k):.12e} {complex(volts[n[7:-1]]).real:.12e} "
                             f"{complex(volts[n[7:-1]]).imag:.12e}" for n in names))
    Path(path).write_text(" " + head + "\n" + "\n".join(rows) + "\n")


Z = ((400.0, 5.0), (3.0, 390.0))        # unequal drains, a little coupling


def pair_runs(g_a, g_b, chop, rref=250.0, z=Z):
    """The three AC runs of one chop state for a pair whose device MA has transconductance
    g_a and MB g_b: a unit current from ga into gb moves gb up and ga down by rref/2 each;
    the device on gb draws more current from its drain, the one on ga less; the drains'
    impedance z turns the currents into voltages."""
    z = np.array(z)
    vg = rref
    if chop == 0:      # MA (drain xa) on ga, MB (drain xb) on gb
        d_ia, d_ib = -g_a * vg / 2, g_b * vg / 2
    else:              # swapped: MA on gb, MB on ga
        d_ia, d_ib = g_a * vg / 2, -g_b * vg / 2
    vx = z @ np.array([-d_ia, -d_ib])      # drawn currents leave the drain nodes
    gate = {"ga": 100.0 - vg / 2, "gb": 100.0 + vg / 2, "xa": vx[0], "xb": vx[1]}
    drive_a = {"ga": 0.0, "gb": 0.0, "xa": z[0, 0], "xb": z[1, 0]}
    drive_b = {"ga": 0.0, "gb": 0.0, "xa": z[0, 1], "xb": z[1, 1]}
    return gate, drive_a, drive_b


def dc_points(i_high, i_low, chop, dv=0.125, vg2=2e-5, z=Z, vb=0.65):
    """The two DC points of one chop state: the device on gb draws i_high more and the one
    on ga i_low less at point 1 (gates vb -/+ dV/2) than at point 2 (gates nearly at vb);
    the drains' voltages follow through z from 0.9 V."""
    z = np.array(z)
    d_ia, d_ib = (-i_low, i_high) if chop == 0 else (i_high, -i_low)
    vx1 = np.array([0.9, 0.9]) - z @ np.array([d_ia, d_ib])
    p1 = {"ga": vb - dv / 2, "gb": vb + dv / 2, "xa": vx1[0], "xb": vx1[1]}
    p2 = {"ga": vb - vg2 / 2, "gb": vb + vg2 / 2, "xa": 0.9, "xb": 0.9}
    return p1, p2


@pytest.mark.parametrize("chop", [0, 1])
def test_pair_gm_known_answer(chop):
    # the pair's slope is the mean of its devices' gm: 4.2 and 3.8 mS give 4.0 mS
    gate, da, db = pair_runs(4.2e-3, 3.8e-3, chop)
    assert nb.pair_gm(gate, da, db, chop) == pytest.approx(4.0e-3, rel=1e-9)
    # a pair half as steep reads half: no factor of 2 hides in the gate or drain scaling
    gate, da, db = pair_runs(2.1e-3, 1.9e-3, chop)
    assert nb.pair_gm(gate, da, db, chop) == pytest.approx(2.0e-3, rel=1e-9)


def test_pair_gm_sign_and_order():
    # read with the other chop state, the pair's slope comes out negative, not the same
    gate, da, db = pair_runs(4.2e-3, 3.8e-3, 0)
    assert nb.pair_gm(gate, da, db, 1) == pytest.approx(-4.0e-3, rel=1e-9)
    # the drains' runs swapped (xa's impedance taken for xb's): a different, wrong answer
    gate, da, db = pair_runs(4.2e-3, 3.8e-3, 0, z=((400.0, 5.0), (3.0, 300.0)))
    right = nb.pair_gm(gate, da, db, 0)
    assert right == pytest.approx(4.0e-3, rel=1e-9)
    assert abs(nb.pair_gm(gate, db, da, 0) - right) > 1e-4
    with pytest.raises(nb.BenchError):
        nb.pair_gm(gate, da, db, 2)


def test_pair_gm_degenerate():
    gate, da, db = pair_runs(4.2e-3, 3.8e-3, 0)
    with pytest.raises(nb.BenchError, match="singular"):
        nb.pair_gm(gate, da, da, 0)
    flat = dict(gate, gb=gate["ga"])
    with pytest.raises(nb.BenchError):
        nb.pair_gm(flat, da, db, 0)


@pytest.mark.parametrize("chop", [0, 1])
def test_pair_secant_known_answer(chop):
    # 0.3 mA more on the high side and 0.2 mA less on the low side over 0.125 V - 20 uV:
    # 0.5 mA / 0.12498 V = 4.0006 mS; unequal, coupled drains
    z = np.array(Z)
    p1, p2 = dc_points(0.3e-3, 0.2e-3, chop)
    got = nb.pair_secant(p1, p2, z, z, chop)
    assert got == pytest.approx(0.5e-3 / (0.125 - 2e-5), rel=1e-9)
    # the mean of the two points' impedances is used: 10 % off at one point, 5 % in the answer
    assert nb.pair_secant(p1, p2, z, 1.1 * z, chop) == pytest.approx(got / 1.05, rel=1e-9)


def test_pair_secant_sign_order_and_range():
    z = np.array(Z)
    p1, p2 = dc_points(0.3e-3, 0.2e-3, 0)
    right = nb.pair_secant(p1, p2, z, z, 0)
    assert nb.pair_secant(p1, p2, z, z, 1) == pytest.approx(-right, rel=1e-9)
    # the points in the wrong order, or a point 2 that left the gates apart: refused
    with pytest.raises(nb.BenchError, match="point 2"):
        nb.pair_secant(p2, p1, z, z, 0)
    far = dict(p2, gb=p2["ga"] + 0.05)
    with pytest.raises(nb.BenchError, match="point 2"):
        nb.pair_secant(p1, far, z, z, 0)
    with pytest.raises(nb.BenchError, match="singular"):
        nb.drain_z({"xa": 1.0, "xb": 2.0}, {"xa": 2.0, "xb": 4.0})


def write_replica_run(d, passes):
    """The replica deck's files and echoed log for {pass: (g_a at vb, g_b at vb, i_high,
    i_low)}."""
    log = []
    for chop, pas in nb.REP_PASSES:
        g_a, g_b, i_high, i_low = passes[pas]
        p1, p2 = dc_points(i_high, i_low, chop)
        for pt, dc in ((1, p1), (2, p2)):
            log += [f"rep_{pas}{pt}_{n} = {dc[n]:.9g}" for n in nb.REP_NODES]
            for drv, volts in zip(nb.REP_DRIVES, pair_runs(g_a, g_b, chop)):
                write_rep(d / f"rep_{pas}{pt}_{drv}.txt", volts)
    return "\n".join(log) + "\n"


def test_replica_gm_from_files(tmp_path):
    log = write_replica_run(tmp_path, {"a": (4.2e-3, 3.8e-3, 0.3e-3, 0.2e-3),
                                       "b": (4.4e-3, 4.0e-3, 0.25e-3, 0.25e-3)})
    got = nb.replica_gm(tmp_path, log)
    assert got["a"]["vb"] == pytest.approx(4.0e-3, rel=1e-6)
    assert got["b"]["vb"] == pytest.approx(4.2e-3, rel=1e-6)
    assert got["a"]["secant"] == pytest.approx(0.5e-3 / (0.125 - 2e-5), rel=1e-6)
    assert got["b"]["secant"] == pytest.approx(0.5e-3 / (0.125 - 2e-5), rel=1e-6)


def test_replica_files_missing_and_garbled(tmp_path):
    volts = {"ga": -125.0, "gb": 125.0, "xa": 10.0, "xb": -10.0}
    with pytest.raises(FileNotFoundError):
        nb.read_rep(tmp_path / "none.txt")
    p = tmp_path / "rep.txt"
    write_rep(p, volts)
    assert nb.read_rep(p)["gb"] == pytest.approx(125.0)
    p.write_text(p.read_text().replace("v(xtop.xb)", "v(xtop.other)"))
    with pytest.raises(nb.BenchError, match="v\\(xtop.xb\\)"):
        nb.read_rep(p)
    write_rep(p, volts, points=2)
    with pytest.raises(nb.BenchError, match="not one"):
        nb.read_rep(p)
    write_rep(p, volts)
    p.write_text(p.read_text().replace("e+02", "x+02", 1))
    with pytest.raises(ValueError):
        nb.read_rep(p)
    # one of the twelve runs missing, or a DC voltage missing from the log: the bench fails
    passes = {"a": (4.2e-3, 3.8e-3, 0.3e-3, 0.2e-3), "b": (4.2e-3, 3.8e-3, 0.3e-3, 0.2e-3)}
    log = write_replica_run(tmp_path, passes)
    assert nb.replica_gm(tmp_path, log)["b"]["vb"] == pytest.approx(4.0e-3, rel=1e-6)
    with pytest.raises(nb.BenchError, match="rep_b2_xa"):
        nb.replica_gm(tmp_path, log.replace("rep_b2_xa", "rep_b2_xx"))
    (tmp_path / "rep_b2_itb.txt").unlink()
    with pytest.raises(FileNotFoundError):
        nb.replica_gm(tmp_path, log)


def test_replica_levels_and_deck():
    for chop in (0, 1):
        h = nb.replica_levels(37, chop)
        assert [h[b] for b in nb.BITS] == [1, 0, 1, 0, 0, 1]
        assert h["cal_en"] == 1 and h["chop"] == chop and h["strobe"] == 0
    with pytest.raises(nb.BenchError):
        nb.replica_levels(37, 2)
    deck = nb.replica_deck("* inc\n", 37)
    # both chop states, each with its two points and three drives; chop set before each
    assert deck.index("alter vh_chop dc = 0") < deck.index("rep_a1_ig.txt")
    assert deck.index("rep_a2_itb.txt") < deck.index("alter vh_chop dc = $&hv")
    assert deck.index("alter vh_chop dc = $&hv") < deck.index("rep_b1_ig.txt")
    for pas in ("a", "b"):
        # point 2 after the current that brings the gates together
        assert deck.index(f"rep_{pas}1_itb.txt") < deck.index("alter ig dc = $&i0",
                                                              deck.index(f"rep_{pas}1_itb.txt"))
        for pt in (1, 2):
            for drv in nb.REP_DRIVES:
                assert deck.count(f"wrdata rep_{pas}{pt}_{drv}.txt") == 1
            for n in nb.REP_NODES:
                assert deck.count(f'echo "rep_{pas}{pt}_{n} = ') == 1
    assert "Vh_cal_en p_cal_en 0 {1*vdd}" in deck


def test_slope_codes_around_the_final_code_and_mid_range():
    assert nb.slope_codes(20) == (18, 22, 30, 34)
    assert nb.slope_codes(0) == (0, 2, 30, 34)       # clamped at the range's ends
    assert nb.slope_codes(63) == (61, 63, 30, 34)
    with pytest.raises(nb.BenchError):
        nb.slope_codes(64)


def test_gm_slopes_known_answer_and_sign():
    gm = {18: 0.0380, 22: 0.0392, 30: 0.0400, 34: 0.0416}     # S
    s = nb.gm_slopes((18, 22, 30, 34), gm)
    assert s["gm_slope_final_ms"] == pytest.approx(0.3)      # 1.2 mS over 4 codes
    assert s["gm_slope_mid_ms"] == pytest.approx(0.4)
    assert s["gm_slope_ratio"] == pytest.approx(0.75)
    # gm falling with the code at the final code is printed, not hidden
    s = nb.gm_slopes((18, 22, 30, 34), {**gm, 22: 0.0372})
    assert s["gm_slope_final_ms"] == pytest.approx(-0.2)


def test_gm_slopes_missing_or_garbled_fails():
    with pytest.raises(nb.BenchError):
        nb.gm_slopes((18, 22, 30, 34), {18: 0.038, 22: 0.039, 30: 0.04})
    with pytest.raises(nb.BenchError):
        nb.gm_slopes((18, 22, 30, 34), {18: 0.038, 22: 0.039, 30: 0.04, 34: 0.039})
    with pytest.raises(nb.BenchError):
        nb.gm_slopes((22, 18, 30, 34), {18: 0.038, 22: 0.039, 30: 0.04, 34: 0.041})
