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
