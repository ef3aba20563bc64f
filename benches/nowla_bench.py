#!/usr/bin/env python3
"""Command benches of Nowla that calibrate on transistors, then measure with the code held.

    python3 benches/nowla_bench.py rf     S21, S11, Rollett K, NF after calibration
    python3 benches/nowla_bench.py cal    settling clocks, codes, the calibrated gm, and the
                                         replica pair's own slope
    python3 benches/nowla_bench.py mismatch_tran   one mismatch sample of the transient
                                         calibration: codes, clip, gm error
    python3 benches/nowla_bench.py iip3   two-tone IIP3 after calibration

Run by signoff (signoff/nowla.toml), which sets SIGNOFF_HEADER (models, temperature, vdd),
SIGNOFF_NETLIST (the listed cells: schematic or extracted), SIGNOFF_DIR (the run's folder),
SIGNOFF_CORNER and SIGNOFF_VDD. Each bench runs two ngspice decks on the same netlist:

1. calibration: vdd ramps from 0 over 1 us (every node at 0 V), rst_n is released 2 us after
   vdd reaches 1.08 V, and the logic (rtl/nowla_cal.sv in Icarus through d_cosim) runs its
   chopped search on the transistors; the deck prints the codes, clip, the clocks to done and
   V(vb) at the end.
2. measurement: the same netlist with the logic's outputs replaced, through the same kit
   buffers, by levels that hold the final code (cal_en = 0, chop = 1 as rtl/nowla_cal.sv
   leaves it after pass B, strobe low): the state after done. The difference of its V(vb)
   from V(vb) at the end of the calibration run is printed as vb_settle_mv (a row: the
   calibration run had settled). Then .sp (0.5 to 15 GHz), .noise and .ac as the bench
   needs.

The cal bench adds a third deck (replica_deck): the same netlist at the calibrated code with
cal_en high and strobe low, as during a trial of the search, once with chop 0 (pass A) and
once with chop 1 (pass B), for the replica pair's own slope (see bench_cal).

Figures are printed as `name = number`. Any simulation failure, missing figure or unparsed
value exits non-zero.
"""
import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))

import nowla_meas as meas  # noqa: E402

N_REPLICA = 10           # replica = core pair / N
F0 = 5.5e9
CLOCK = 25e-9            # 40 MHz from the bench
BAND = (5.3e9, 5.7e9)    # S11 band
K_BAND = (1e9, 15e9)     # Rollett K band
NF_BAND = (1e9, 15e9)    # NF sweep (the datasheet's curve), 0.25 GHz steps through F0
NF_POINTS = 57
LS_NH = 0.4              # the source coil (cells/nowla_top.spice), for the gm measurement
Q_COIL = 10.0
K_B = 1.380649e-23
T0 = 290.0
BITS = ["b0", "b1", "b2", "b3", "b4", "b5"]
# the logic image as benches/nowla_logic.inc names it: signoff puts a lowercase link in a
# deck's run folder in its place; the command benches copy the image into theirs
LOGIC_VVP_ROOT = "$ROOT/build/rtl/nowla_cal_cosim.vvp"


class BenchError(RuntimeError):
    pass


def env(name):
    val = os.environ.get(name)
    if not val:
        raise BenchError(f"{name} is not set: this bench runs under signoff")
    return val


def setup(run_dir, schematic_core=False):
    """.spiceinit with the kit's OSDI models, and the logic include with $ROOT resolved.
    schematic_core: the bench lists no nowla_core (a row set on the schematic), so the
    schematic cells/nowla_core.spice is included beside signoff's netlist."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    osdi = pdk / "libs.tech" / "ngspice" / "osdi"
    (run_dir / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
        + "".join(f"osdi {osdi / m}\n" for m in
                  ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")))
    vvp = ROOT / "build" / "rtl" / "nowla_cal_cosim.vvp"
    if not vvp.exists():
        raise BenchError(f"{vvp} is missing: run `make rtl` first")
    # ngspice lowercases d_cosim's sim_args: the image is copied into the run folder and
    # named relative to it, so that a project path with capitals still loads it
    shutil.copyfile(vvp, run_dir / "nowla_cal_cosim.vvp")
    inc = (ROOT / "benches" / "nowla_logic.inc").read_text()
    if LOGIC_VVP_ROOT not in inc:
        raise BenchError(f"benches/nowla_logic.inc does not name {LOGIC_VVP_ROOT}")
    inc = inc.replace(LOGIC_VVP_ROOT, "./nowla_cal_cosim.vvp")
    (run_dir / "nowla_logic.inc").write_text(inc)
    header = Path(env("SIGNOFF_HEADER")).read_text()
    std = pdk / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    extra = "" if "sg13g2_stdcell" in header else f".include {std}\n"
    netlist = env("SIGNOFF_NETLIST")
    core = ""
    if schematic_core:
        if re.search(r"^\s*\.subckt\s+nowla_core\b", Path(netlist).read_text(), re.M | re.I):
            raise BenchError("this bench runs the schematic core, but signoff's netlist "
                             "holds nowla_core too: list it in no cell of this bench")
        core = f".include {ROOT / 'cells' / 'nowla_core.spice'}\n"
    return (f".include {env('SIGNOFF_HEADER')}\n{extra}.include {netlist}\n{core}"
            f".include {ROOT / 'cells' / 'nowla_top.spice'}\n")


def run_ngspice(run_dir, name, deck, cpu_minutes=20):
    """Runs one deck in run_dir; its log goes to NAME.log. Fails on a non-zero exit, an error
    line, at once when the logic's co-simulator loads with mismatched ports (the .vvp not
    found: ngspice may then hang, so the run is ended), and when ngspice has used cpu_minutes
    of CPU time. The limit counts ngspice's own work (RLIMIT_CPU), not wall time: a run that
    waits for a core (make check runs signoff/nowla_ends.toml at nice 19) is never ended for
    waiting; signoff's `minutes` of the bench bounds the wall time."""
    (run_dir / f"{name}.sp").write_text(deck)
    lines = []
    cosim = None
    limit = max(1, round(60 * cpu_minutes))

    def cpu_limit():
        # SIGXCPU at the limit, SIGKILL 10 CPU-s later should ngspice catch the first
        resource.setrlimit(resource.RLIMIT_CPU, (limit, limit + 10))

    with subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=run_dir, text=True,
                          stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, preexec_fn=cpu_limit) as proc:
        for line in proc.stdout:
            lines.append(line.rstrip("\n"))
            if re.search(r"mismatched XSPICE/co-simulator", line, re.I):
                cosim = line.strip()
                proc.kill()
                break
        proc.wait()
    over_cpu = cosim is None and proc.returncode in (-signal.SIGXCPU, -signal.SIGKILL)
    log = "\n".join(lines)
    (run_dir / f"{name}.log").write_text(log)
    if cosim:
        raise BenchError(f"ngspice {name}: the calibration logic did not load in d_cosim "
                         f"({cosim}): check the .vvp path (`make rtl`)")
    if over_cpu:
        raise BenchError(f"ngspice {name}: ended at its limit of {cpu_minutes:.3g} CPU-minutes "
                         f"(signal {-proc.returncode}; log: {run_dir / (name + '.log')})")
    bad = [ln for ln in lines
           if re.search(r"\berror\b|fatal|timestep too small|singular matrix", ln, re.I)]
    if proc.returncode != 0 or bad:
        raise BenchError(f"ngspice {name} failed (exit {proc.returncode}): "
                         + "; ".join(bad[:3]) + f" (log: {run_dir / (name + '.log')})")
    return log


def figures(log, names):
    """The `name = number` lines that the deck echoed; every name must be there once."""
    out = {}
    for line in log.splitlines():
        m = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", line)
        if m and m.group(1) in names:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError as e:
                raise BenchError(f"unparsed value in line {line!r}") from e
    missing = [n for n in names if n not in out or not math.isfinite(out[n])]
    if missing:
        raise BenchError(f"figures missing or not finite: {missing}")
    return out


def sources(hold, ramp=True):
    """Supply, clock, reset and the logic path (bridges or held levels) into nowla_top.
    ramp: vdd ramps from 0 over 1 us (else it is on from the operating point)."""
    s = ["Vss vss 0 0",
         "Vclk clk_s 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)",
         "Rclk clk_s clk 50", "Cclk clk 0 5f",
         "Ccmp cmp 0 5f"]
    logic = BITS + ["cal_en", "chop", "strobe"]
    if hold is None:
        s += ["Vdd vdd 0 pwl(0 0 1u {vdd})" if ramp else "Vdd vdd 0 {vdd}",
              "Vrst rst_s 0 pwl(0 0 {t_rel} 0 {t_rel+100p} {vdd})",
              "Rrst rst_s rst_n 50", "Crst rst_n 0 5f",
              ".include nowla_logic.inc"]
        for n in logic:
            s.append(f"Rlg_{n} l_{n} p_{n} 1")
    else:
        s += ["Vdd vdd 0 {vdd}", "Vrst rst_n 0 0"]
        for n in logic:
            s.append(f"Vh_{n} p_{n} 0 {{{hold.get(n, 0)}*vdd}}")
    s.append("Xtop rfin rfout p_strobe p_b0 p_b1 p_b2 p_b3 p_b4 p_b5 p_cal_en p_chop cmp "
             "vdd vss nowla_top")
    return "\n".join(s) + "\n"


CAL_CONTROL = """.option method=gear
.control
save v(xtop.vb) v(l_done) v(l_clip) v(l_b0) v(l_b1) v(l_b2) v(l_b3) v(l_b4) v(l_b5)
+ v(l_a0) v(l_a1) v(l_a2) v(l_a3) v(l_a4) v(l_a5)
+ v(l_bb0) v(l_bb1) v(l_bb2) v(l_bb3) v(l_bb4) v(l_bb5)
tran 100p $&c_stop 0 2n uic
let half = $&c_vdd/2
let nend = length(time) - 1
let code = 0
let code_a = 0
let code_b = 0
let w = 1
foreach bit 0 1 2 3 4 5
  let code = code + w*(v(l_b$bit)[nend] gt half)
  let code_a = code_a + w*(v(l_a$bit)[nend] gt half)
  let code_b = code_b + w*(v(l_bb$bit)[nend] gt half)
  let w = w*2
end
let done = v(l_done)[nend] gt half
let clip = v(l_clip)[nend] gt half
let vb_end = v(xtop.vb)[nend]
echo "code = $&code"
echo "code_a = $&code_a"
echo "code_b = $&code_b"
echo "clip = $&clip"
echo "done = $&done"
echo "vb_end = $&vb_end"
meas tran t_done when v(l_done)=$&half rise=1
let settle_clocks = ceil((t_done - $&c_rel)/25n - 0.01)
echo "settle_clocks = $&settle_clocks"
.endc
.end
"""


def calibrate(run_dir, inc):
    deck = ("* Nowla: calibration by the logic on transistors\n" + inc +
            ".param t_rel = {1u*1.08/vdd + 2u}\n"
            ".param t_stop = {t_rel + 52*25n}\n"
            ".csparam c_rel = {t_rel}\n.csparam c_stop = {t_stop}\n.csparam c_vdd = {vdd}\n"
            "Vp1 rfin 0 dc 0 portnum 1 z0 50\nVp2 rfout 0 dc 0 portnum 2 z0 50\n"
            + sources(None) + CAL_CONTROL)
    log = run_ngspice(run_dir, "calibrate", deck)
    f = figures(log, ["code", "code_a", "code_b", "clip", "done", "vb_end", "settle_clocks"])
    if f["done"] != 1:
        raise BenchError("the calibration did not finish (done = 0)")
    return f


def replica_levels(code, chop):
    """The logic's levels during a trial of the search at `code` with strobe low: cal_en 1
    (replica and Iref' on), chop 0 (pass A) or 1 (pass B)."""
    if chop not in (0, 1):
        raise BenchError(f"chop {chop!r} is not 0 or 1")
    hold = held_levels(code)
    hold.update(cal_en=1, chop=chop)
    return hold


def held_levels(code):
    """The logic's levels after done (rtl/nowla_cal.sv): the final code, cal_en 0, chop 1 (it
    stays as pass B leaves it), strobe low."""
    code = int(round(code))
    if not 0 <= code <= 63:
        raise BenchError(f"code {code} out of 0..63")
    hold = {b: (code >> i) & 1 for i, b in enumerate(BITS)}
    hold.update(cal_en=0, chop=1, strobe=0)
    return hold


PORTS = "Vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50\nVp2 rfout 0 dc 0 portnum 2 z0 50\n"


def held_deck(inc, code, body, rf=PORTS):
    return ("* Nowla: the code held after calibration\n" + inc + rf
            + sources(held_levels(code)) + ".control\nop\nlet vb_op = v(xtop.vb)\n"
            'echo "vb_op = $&vb_op"\n' + body + ".endc\n.end\n")


def check_held(cal, held):
    """|V(vb) of the held state - V(vb) at the end of the calibration| in mV: the held code's
    static state is the state after done only if the calibration run had settled. The
    figure is printed (vb_settle_mv, a row of its own); the bench measures the held state."""
    d = abs(held["vb_op"] - cal["vb_end"]) * 1e3
    if not math.isfinite(d):
        raise BenchError("V(vb) of the held state or of the calibration is not finite")
    return d


def print_figs(d, names):
    for n in names:
        print(f"{n} = {d[n]:.6g}")


def bench_rf(run_dir, inc):
    cal = calibrate(run_dir, inc)
    body = f"""sp lin 146 0.5e9 15e9
set wr_vecnames
wrdata sp.txt s_1_1 s_2_1 s_1_2 s_2_2
noise v(rfout) Vp1 lin {NF_POINTS} {NF_BAND[0]} {NF_BAND[1]}
setplot noise1
let in2 = inoise_spectrum^2
wrdata noise.txt in2
"""
    log = run_ngspice(run_dir, "rf", held_deck(inc, cal["code"], body))
    held = figures(log, ["vb_op"])
    net = meas.read_sparams(run_dir / "sp.txt")
    out = dict(cal)
    out["vb_settle_mv"] = check_held(cal, held)
    out["s21_db"] = meas.s21_db(net, F0)
    out["s11_max_db"] = meas.s11_max_db(net, *BAND)
    out["k_min"] = meas.k_min(net, *K_BAND)
    temp_k = float(env("SIGNOFF_TEMP")) + 273.15
    freq, nf = nf_sweep(run_dir / "noise.txt", temp_k)
    out["nf_db"] = float(nf[at_freq(freq, F0)])
    (run_dir / "nf_sweep.txt").write_text(
        "# NF (dB) against frequency after calibration (benches/nowla_bench.py rf)\n"
        "# freq_hz nf_db\n" + "".join(f"{f:.6g} {n:.6g}\n" for f, n in zip(freq, nf)))
    print_figs(out, ["code", "code_a", "code_b", "clip", "settle_clocks", "vb_settle_mv",
                     "s21_db", "s11_max_db", "k_min", "nf_db"])


def at_freq(freq, f0):
    """Index of the point at f0 (within 1 Hz) in a frequency list; fails when it is absent."""
    k = np.flatnonzero(np.abs(np.asarray(freq) - f0) < 1.0)
    if k.size != 1:
        raise BenchError(f"no single point at {f0:g} Hz in the noise sweep")
    return int(k[0])


def nf_sweep(path, temp_k):
    """NF (dB, IEEE) at each frequency of a .noise sweep (wrdata of in2 = inoise_spectrum^2,
    the input-referred PSD in V^2/Hz). ngspice's port resistance (z0) makes no noise, so
    inoise is the circuit's own; adding the source's 4kTRs at the simulated temperature and
    letting nf_db replace it by 4kT0Rs gives F = 1 + vn^2/(4 k T0 Rs)."""
    _, vec = meas.read_wrdata(path)
    freq, in2 = vec.get("frequency"), vec.get("in2")
    if freq is None or in2 is None:
        raise BenchError(f"{path}: frequency or in2 missing")
    freq, in2 = np.real(freq), np.real(in2)
    nsrc = 4 * K_B * temp_k * 50.0
    return freq, np.atleast_1d(meas.nf_db(in2 + nsrc, nsrc, temp_k, T0))


def rref_ohm(run_dir, inc):
    """Rref at this corner: a copy of nowla_gmref's two rppd halves, measured in the run."""
    txt = (ROOT / "cells" / "nowla_gmref.spice").read_text()
    halves = re.findall(r"^XRR\d\s+\S+\s+\S+\s+\S+\s+rppd\s+(.*)$", txt, re.M)
    if len(halves) != 2:
        raise BenchError("cells/nowla_gmref.spice: the two rppd halves of Rref were not found")
    params = re.findall(r"^\.param\s+(.*)$", txt, re.M)
    deck = ("* Rref copy\n" + inc + "".join(f".param {p}\n" for p in params) +
            "Vdd vdd 0 {vdd}\nI1 0 a dc 1m\n"
            f"XR1 a m 0 rppd {halves[0]}\nXR2 m 0 0 rppd {halves[1]}\n"
            ".control\nop\nlet rref = v(a)/1m\necho \"rref = $&rref\"\n.endc\n.end\n")
    log = run_ngspice(run_dir, "rref", deck)
    return figures(log, ["rref"])["rref"]


# the replica pair's slope, at two DC operating points of the held code with cal_en high:
# point 1 as the calibration has it (V(gb) - V(ga) = dV), point 2 with a DC current from gb
# into ga that brings V(gb) - V(ga) near 0 (both gates near vb). At each point three AC runs
# at 1 kHz (quasi-static: CLa, CLb, Cvb and the gate nets are open there): a floating current
# from ga into gb, then a current into xa, then into xb (the drains' 2 x 2 impedance, which
# turns the drains' voltages back into the pair's currents). Probes on nowla_top's nets: the
# core's ports keep their names when extracted.
REP_F = 1e3
REP_NODES = ("ga", "gb", "xa", "xb")
REP_VECS = tuple(f"v(xtop.{n})" for n in REP_NODES)
REP_DRIVES = ("ig", "ita", "itb")
REP_PASSES = ((0, "a"), (1, "b"))         # chop 0: pass A; chop 1: pass B


def replica_deck(inc, code):
    """The deck of the replica's slope at `code`: for pass A (chop 0) then pass B (chop 1),
    at points 1 and 2, the DC node voltages echoed as rep_PASSPOINT_NODE = V and an AC run
    for each of REP_DRIVES written as rep_PASSPOINT_DRIVE.txt."""
    body = ["set wr_vecnames", "let hv = c_vdd"]

    def point(tag):
        lines = ["op"]
        for n in REP_NODES:
            lines += [f"let dc_{n} = v(xtop.{n})", f'echo "rep_{tag}_{n} = $&dc_{n}"']
        lines += ["let vg = v(xtop.gb) - v(xtop.ga)", 'set vg = "$&vg"']
        for drv in REP_DRIVES:
            lines += [f"alter @{drv}[acmag] = 1",
                      f"ac lin 1 {REP_F:g} {REP_F:g}",
                      f"wrdata rep_{tag}_{drv}.txt " + " ".join(REP_VECS),
                      f"alter @{drv}[acmag] = 0"]
            if drv == "ig":
                lines += ["let zg = real(v(xtop.gb) - v(xtop.ga))", 'set zg = "$&zg"']
        return lines

    for chop, pas in REP_PASSES:
        body.append(f"alter vh_chop dc = {'$&hv' if chop else '0'}")
        body.append("alter ig dc = 0")
        body += point(f"{pas}1")
        # point 2: the string's own impedance (zg, from the ga -> gb run) gives the current
        # that takes dV to about 0
        body += ["let i0 = 0 - $vg/$zg", "alter ig dc = $&i0"]
        body += point(f"{pas}2")
        body.append("alter ig dc = 0")
    return ("* Nowla: the replica pair's slope at the calibrated code, cal_en high\n" + inc
            + ".csparam c_vdd = {vdd}\n"
            "Rsrc rfin 0 50\nRload rfout 0 50\n"
            "* the comparator's SR latch holds either state with the strobe low: a guess\n"
            ".nodeset v(cmp)=0\n"
            "Ig xtop.ga xtop.gb dc 0 ac 0\n"
            "Ita 0 xtop.xa dc 0 ac 0\n"
            "Itb 0 xtop.xb dc 0 ac 0\n"
            + sources(replica_levels(code, 0)) + ".control\n" + "\n".join(body)
            + "\n.endc\n.end\n")


def read_rep(path):
    """{ga, gb, xa, xb}: the complex node voltages of one AC point of a replica run."""
    _, vec = meas.read_wrdata(path)
    missing = [n for n in REP_VECS if n not in vec]
    if missing:
        raise BenchError(f"{path}: {', '.join(missing)} missing")
    out = {}
    for n, name in zip(REP_NODES, REP_VECS):
        v = np.atleast_1d(vec[name])
        if v.size != 1:
            raise BenchError(f"{path}: {v.size} points of {name}, not one")
        out[n] = complex(v[0])
    return out


def drain_z(drive_a, drive_b):
    """The drains' impedance (2 x 2, real, ohm) from the runs with a unit current into xa
    and into xb: the loads RL with everything else on xa and xb."""
    z = np.array([[drive_a["xa"], drive_b["xa"]], [drive_a["xb"], drive_b["xb"]]]).real
    if not np.all(np.isfinite(z)):
        raise BenchError("the drains' impedance is not finite")
    if abs(np.linalg.det(z)) < 1e-9 * np.max(np.abs(z)) ** 2:
        raise BenchError("the drains' impedance matrix is singular")
    return z


def _high_minus_low(i_a, i_b, chop):
    """The change of I_high - I_low: the device on gb is MB's (drain xb) with chop 0 and
    MA's (drain xa) with chop 1."""
    if chop not in (0, 1):
        raise BenchError(f"chop {chop!r} is not 0 or 1")
    return (i_b - i_a) if chop == 0 else (i_a - i_b)


def pair_gm(gate, drive_a, drive_b, chop):
    """The pair's small-signal differential transconductance (S) at one operating point:
    d(I_high - I_low)/d(V(gb) - V(ga)) for a unit AC current from ga into gb (gate: the node
    voltages, read_rep), the drains' currents from their voltages by the drains' impedance
    (drive_a, drive_b: unit currents into xa, into xb): i = -Z^-1 [V(xa), V(xb)], the
    currents that the pair draws with its drains held (a Norton current)."""
    vg = (gate["gb"] - gate["ga"]).real
    if not (math.isfinite(vg) and abs(vg) > 0):
        raise BenchError("the replica's gate run gives no V(gb) - V(ga)")
    z = drain_z(drive_a, drive_b)
    i_a, i_b = -np.linalg.solve(z, np.array([gate["xa"], gate["xb"]]).real)
    return float(_high_minus_low(i_a, i_b, chop) / vg)


def pair_secant(dc1, dc2, z1, z2, chop):
    """The pair's slope as the calibration weighs it (S): the change of I_high - I_low from
    point 2 (gates near vb) to point 1 (V(gb) - V(ga) = dV) over the change of V(gb) - V(ga),
    the drains' voltage changes turned into currents by the mean of the two points' drain
    impedances (z1, z2). dc1, dc2: the DC node voltages {ga, gb, xa, xb} of the two points.
    Point 2 must bring V(gb) - V(ga) under a fifth of dV."""
    vg1, vg2 = dc1["gb"] - dc1["ga"], dc2["gb"] - dc2["ga"]
    if not (vg1 > 0 and abs(vg2) < 0.2 * vg1):
        raise BenchError(f"V(gb) - V(ga) is {vg1:.4g} V at point 1 and {vg2:.4g} V at "
                         "point 2: not dV and near 0")
    z = (np.asarray(z1) + np.asarray(z2)) / 2
    dv = np.array([dc1["xa"] - dc2["xa"], dc1["xb"] - dc2["xb"]])
    i_a, i_b = -np.linalg.solve(z, dv)
    return float(_high_minus_low(i_a, i_b, chop) / (vg1 - vg2))


def replica_gm(run_dir, log):
    """{pass: {secant, vb}} for pass a (chop 0) and b (chop 1): the pair's slope from dV to
    about 0 (pair_secant) and its small-signal slope with both gates near vb (pair_gm at
    point 2), from the replica deck's echoed DC voltages (log) and AC files."""
    names = [f"rep_{pas}{pt}_{n}" for _, pas in REP_PASSES for pt in (1, 2) for n in REP_NODES]
    f = figures(log, names)
    out = {}
    for chop, pas in REP_PASSES:
        dc, runs = {}, {}
        for pt in (1, 2):
            dc[pt] = {n: f[f"rep_{pas}{pt}_{n}"] for n in REP_NODES}
            runs[pt] = [read_rep(run_dir / f"rep_{pas}{pt}_{d}.txt") for d in REP_DRIVES]
        z1, z2 = drain_z(*runs[1][1:]), drain_z(*runs[2][1:])
        out[pas] = {"secant": pair_secant(dc[1], dc[2], z1, z2, chop),
                    "vb": pair_gm(*runs[2], chop)}
    return out


def slope_codes(code, half=2, mid=(30, 34)):
    """(c1, c2, m1, m2): two codes around the final code (within 0..63, `half` each side where
    there is room) and the two mid-range codes, for the gm slope per code."""
    code = int(round(code))
    if not 0 <= code <= 63:
        raise BenchError(f"code {code} out of 0..63")
    c1, c2 = max(0, code - half), min(63, code + half)
    return (c1, c2) + tuple(mid)


def gm_slopes(codes, gm):
    """The core's gm slope per code (mS a code) at the final code and at mid-range, and their
    ratio: codes as slope_codes gives them, gm {code: S}. A slope that is not positive means
    that gm no longer follows the code, and is printed as such (no error)."""
    c1, c2, m1, m2 = codes
    if c2 <= c1 or m2 <= m1:
        raise BenchError(f"slope codes {codes} are not in order")
    try:
        fin = (gm[c2] - gm[c1]) / (c2 - c1) * 1e3
        mid = (gm[m2] - gm[m1]) / (m2 - m1) * 1e3
    except KeyError as e:
        raise BenchError(f"no gm at code {e}") from e
    if not (math.isfinite(fin) and math.isfinite(mid)) or mid <= 0:
        raise BenchError(f"gm slopes {fin!r}, {mid!r} mS a code: no positive mid-range slope")
    return {"gm_slope_final_ms": fin, "gm_slope_mid_ms": mid, "gm_slope_ratio": fin / mid}


def bench_cal(run_dir, inc):
    """The calibration by the logic, then two held-code decks at the final code.

    The row replica_gm (figure replica_gm_err_pct = |gm_err_pct|) judges the core's gm
    against its target N/Rref in the held state (cal_en 0, chop 1): gm_err_pct =
    100*(gm_core*Rref/N - 1), gm_core by AC at 100 MHz from the input port, Rref a copy of
    nowla_gmref's rppd string at this corner (rref_ohm).

    gm_slope_final_ms, gm_slope_mid_ms, gm_slope_ratio: the core's gm slope per code (mS a
    code) at the final code (codes 2 below and above it) and at mid-range (30 to 34), and
    their ratio: that gm still follows the code where the calibration ends (no row).

    Beside it, the replica pair's own slope (no row reads these), at the same code with
    cal_en 1 and strobe low, in both chop states (a: chop 0, pass A; b: chop 1, pass B),
    from two DC operating points (replica_deck):
      gm_rep_a_ms, gm_rep_b_ms  the pair's slope as the calibration sees it: the change of
          the difference of the two drain currents (the device on gb minus the one on ga)
          over the change of V(gb) - V(ga), from dV (the calibration's point) to about 0
          (pair_secant); replica_pair_err_a_pct, _b_pct = 100*(gm_rep*Rref - 1);
      gm_rep_vb_a_ms, gm_rep_vb_b_ms  the pair's small-signal slope with both gates near
          vb (AC at 1 kHz): the replica's own gm at the core's bias, to set beside gm_core/N;
          replica_vb_err_a_pct, _b_pct = 100*(gm_rep_vb*Rref - 1).
    The pair's current difference bends with dV (ID(VGS) is curved), so a small-signal slope
    taken at dV is not what the comparison weighs: at ff_hot (extracted) it read 4.2 % under
    1/Rref where the secant read +0.25 % and the slope at vb +2.0 %. Without mismatch the two
    chop states give the same figures; with it they split."""
    cal = calibrate(run_dir, inc)
    ls = LS_NH * 1e-9
    fm = 100e6
    r_ls = 2 * math.pi * F0 * ls / Q_COIL
    # the core's gm at its calibrated bias: AC from the input port at 100 MHz, where Cgs
    # draws 0.1 % of the drain current; i_s = v(s)/Z(Ls) (the coil's series L and R) and
    # gm = Re(i_s / (v(gi) - v(s)))
    body = f"""ac lin 1 {fm} {fm}
let zls = {r_ls} + j({2 * math.pi * fm * ls})
let vgs = v(xtop.gi) - v(xtop.s)
let gm_core = real((v(xtop.s)/zls)/vgs)
echo "gm_core = $&gm_core"
"""
    # then the gm slope per code, the code held at a pair of codes around the final one and
    # around mid-range (slope_codes), by the same AC measure (the state after done)
    codes = slope_codes(cal["code"])
    for c in sorted(set(codes)):
        body += "".join(f"alter vh_{b} dc = {((c >> i) & 1) and '$hv' or '0'}\n"
                        for i, b in enumerate(BITS))
        body += (f"ac lin 1 {fm} {fm}\n"
                 "let vgs = v(xtop.gi) - v(xtop.s)\n"
                 f"let gmc = real((v(xtop.s)/({r_ls} + j({2 * math.pi * fm * ls})))/vgs)\n"
                 f'echo "gm_at_{c} = $&gmc"\n')
    deck = held_deck(inc, cal["code"], 'let hvv = c_vdd\nset hv = "$&hvv"\n' + body)
    deck = deck.replace(".control\n", ".csparam c_vdd = {vdd}\n.control\n", 1)
    log = run_ngspice(run_dir, "cal", deck)
    held = figures(log, ["vb_op", "gm_core"] + [f"gm_at_{c}" for c in sorted(set(codes))])
    slopes = gm_slopes(codes, {c: held[f"gm_at_{c}"] for c in codes})
    rref = rref_ohm(run_dir, inc)
    rep = replica_gm(run_dir, run_ngspice(run_dir, "replica", replica_deck(inc, cal["code"])))
    out = dict(cal)
    out["vb_settle_mv"] = check_held(cal, held)
    out["gm_core_ms"] = held["gm_core"] * 1e3
    out["rref_ohm"] = rref
    out["gm_err_pct"] = 100.0 * (held["gm_core"] * rref / N_REPLICA - 1.0)
    out["replica_gm_err_pct"] = abs(out["gm_err_pct"])
    out.update(slopes)
    for _, pas in REP_PASSES:
        out[f"gm_rep_{pas}_ms"] = rep[pas]["secant"] * 1e3
        out[f"replica_pair_err_{pas}_pct"] = 100.0 * (rep[pas]["secant"] * rref - 1.0)
        out[f"gm_rep_vb_{pas}_ms"] = rep[pas]["vb"] * 1e3
        out[f"replica_vb_err_{pas}_pct"] = 100.0 * (rep[pas]["vb"] * rref - 1.0)
    print_figs(out, ["code", "code_a", "code_b", "clip", "settle_clocks", "vb_settle_mv",
                     "gm_core_ms",
                     "rref_ohm", "gm_err_pct", "replica_gm_err_pct",
                     "gm_slope_final_ms", "gm_slope_mid_ms", "gm_slope_ratio",
                     "gm_rep_a_ms", "gm_rep_b_ms",
                     "replica_pair_err_a_pct", "replica_pair_err_b_pct",
                     "gm_rep_vb_a_ms", "gm_rep_vb_b_ms",
                     "replica_vb_err_a_pct", "replica_vb_err_b_pct"])


MISMATCH_CONTROL = """.option method=gear
.control
save v(l_done) v(l_clip) v(l_b0) v(l_b1) v(l_b2) v(l_b3) v(l_b4) v(l_b5)
+ v(l_a0) v(l_a1) v(l_a2) v(l_a3) v(l_a4) v(l_a5)
+ v(l_bb0) v(l_bb1) v(l_bb2) v(l_bb3) v(l_bb4) v(l_bb5) v(xtop.s) v(xtop.gi)
+ v(xtop.ga) v(xtop.gb)
tran 100p $&c_stop 0 1n uic
let half = $&c_vdd/2
let nend = length(time) - 1
let code = 0
let code_a = 0
let code_b = 0
let w = 1
foreach bit 0 1 2 3 4 5
  let code = code + w*(v(l_b$bit)[nend] gt half)
  let code_a = code_a + w*(v(l_a$bit)[nend] gt half)
  let code_b = code_b + w*(v(l_bb$bit)[nend] gt half)
  let w = w*2
end
let done = v(l_done)[nend] gt half
let clip = v(l_clip)[nend] gt half
let t_probe = $&c_probe
echo "code = $&code"
echo "code_a = $&code_a"
echo "code_b = $&code_b"
echo "clip = $&clip"
echo "done = $&done"
let t_rr = $&c_rr
echo "t_probe = $&t_probe"
echo "t_rr = $&t_rr"
set wr_vecnames
wrdata probe.txt v(xtop.s) v(xtop.gi) v(xtop.ga) v(xtop.gb)
.endc
.end
"""


def gm_from_probe(path, t_start, f_probe, periods):
    """The core's gm from a small low-frequency tone: single-bin DFT phasors of V(s) and V(gi)
    over whole periods from t_start; i_s = V(s)/Z(Ls), gm = Re(i_s/(V(gi) - V(s)))."""
    _, vec = meas.read_wrdata(path)
    t = None
    for k in vec:
        if k.lower() == "time":
            t = vec[k].real
    vs = vec.get("v(xtop.s)")
    vg = vec.get("v(xtop.gi)")
    if t is None or vs is None or vg is None:
        raise BenchError(f"{path}: time, v(xtop.s) or v(xtop.gi) missing")
    vs, vg = vs.real, vg.real
    period = periods / f_probe
    a_s = meas.tone_phasor(t, vs, f_probe, period=period, t_start=t_start)
    a_g = meas.tone_phasor(t, vg, f_probe, period=period, t_start=t_start)
    ls = LS_NH * 1e-9
    z = 2 * math.pi * F0 * ls / Q_COIL + 1j * 2 * math.pi * f_probe * ls
    return float(((a_s / z) / (a_g - a_s)).real)


def rref_from_step(path, t_step, i_step, window, settle):
    """The sample's own Rref from a current step i_step driven from ga into gb at t_step:
    the change of V(gb) - V(ga), each side's time average over `window` (whole periods of
    the probe tone) ending at t_step and starting `settle` after it, over i_step."""
    _, vec = meas.read_wrdata(path)
    t = vec.get("time")
    va = vec.get("v(xtop.ga)")
    vb = vec.get("v(xtop.gb)")
    if t is None or va is None or vb is None:
        raise BenchError(f"{path}: time, v(xtop.ga) or v(xtop.gb) missing")
    t = t.real
    vd = (vb - va).real
    if not (i_step > 0 and window > 0 and settle >= 0):
        raise BenchError("the Rref step, window and settling time must be positive")

    def mean(t0, t1):
        if t0 < t[0] or t1 > t[-1]:
            raise BenchError(f"{path}: no data from {t0:.4g} to {t1:.4g} s")
        tt = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
        vv = np.interp(tt, t, vd)
        return float(np.sum(0.5 * (vv[1:] + vv[:-1]) * np.diff(tt)) / (t1 - t0))

    before = mean(t_step - window, t_step)
    after = mean(t_step + settle, t_step + settle + window)
    return (after - before) / i_step


def bench_mismatch(run_dir, inc):
    """One mismatch sample: the calibration by the logic on the sample's transistors (real
    comparator, chop switches, DAC and clipping), powered up as in the cal bench (vdd ramp,
    rst_n 2 us after vdd reaches 1.08 V); then a 2 mV, 100 MHz tone at the input, 800 ns
    after done is due, gives the core's gm, which is held against N/Rref. Rref is this
    sample's own (the rppd string in nowla_gmref): after the probe, a 100 uA step from ga
    into gb moves V(gb) - V(ga) by Rref times it (the cascoded source and sink at the
    string's ends are megohms at DC). The step is read 500 ns after it: the string's ends
    see shunts through the bias stacks that lower its impedance by 1.7 % at 10 to 100 MHz
    (an AC sweep at ss_cold: 272.35 ohm from DC to 1 MHz, 267.7 at 10 MHz), settled within
    a few 50 ns time constants. 10 ns averages (one probe period) take out the probe tone."""
    f_probe = 100e6
    settle = 800e-9
    i_rr = 100e-6
    rr_settle = 500e-9
    deck = ("* Nowla: one mismatch sample of the calibration\n" + inc +
            ".param t_rel = {1u*1.08/vdd + 2u}\n"
            f".param t_probe = {{t_rel + 40*25n + {settle:g}}}\n"
            ".param t_rr = {t_probe + 60n}\n"
            f".param t_stop = {{t_rr + {rr_settle:g} + 20n}}\n"
            ".csparam c_stop = {t_stop}\n.csparam c_vdd = {vdd}\n.csparam c_probe = {t_probe}\n"
            ".csparam c_rr = {t_rr}\n"
            f"Irr xtop.ga xtop.gb dc 0 pwl(0 0 {{t_rr}} 0 {{t_rr + 100p}} {i_rr:g})\n"
            f"Vrf rf_s 0 dc 0 sin(0 2m {f_probe:g} {{t_probe}})\nRsrc rf_s rfin 50\n"
            "Rload rfout 0 50\n"
            + sources(None) + MISMATCH_CONTROL)
    log = run_ngspice(run_dir, "mismatch", deck)
    f = figures(log, ["code", "code_a", "code_b", "clip", "done", "t_probe", "t_rr"])
    if f["done"] != 1:
        raise BenchError("the calibration did not finish (done = 0)")
    gm = gm_from_probe(run_dir / "probe.txt", f["t_probe"] + 30e-9, f_probe, 3)
    rref = rref_from_step(run_dir / "probe.txt", f["t_rr"], i_rr, 1 / f_probe, rr_settle)
    if not (gm > 0 and rref > 0):
        raise BenchError(f"gm {gm:.4g} S or Rref {rref:.4g} ohm not positive")
    out = dict(f)
    out["gm_core_ms"] = gm * 1e3
    out["rref_ohm"] = rref
    out["gm_err_pct"] = 100.0 * (gm * rref / N_REPLICA - 1.0)
    out["gm_within_8pct"] = 1.0 if abs(out["gm_err_pct"]) <= 8.0 else 0.0
    print_figs(out, ["code", "code_a", "code_b", "clip", "gm_core_ms", "rref_ohm",
                     "gm_err_pct", "gm_within_8pct"])


def bench_iip3(run_dir, inc):
    """Two-tone IIP3 at 5.5 GHz after calibration, on the schematic core: tones at 5.50 and
    5.51 GHz, -35 dBm each from 50 ohm (small signal: -25 dBm compressed the output by 1 dB),
    into 50 ohm;
    the fundamentals and the IM3 products (5.49, 5.52 GHz) by single-bin DFTs over 100 ns
    after 20 ns of settling (the held state starts from its operating point; windows ending
    at 110 to 160 ns read the same IIP3 within 0.02 dB: doc/design_notes.md)."""
    # the calibrated code by the DC trim search (benches/mismatch_dc.py, the logic's rule on
    # operating points) on the same schematic: the code of the transient search in less time
    import mismatch_dc as md
    try:
        srch = md.trim_search(run_dir, schematic_core=True)
    except md.MeasureError as e:
        raise BenchError(f"DC trim search: {e}") from e
    cal = {k: srch[k] for k in ("code", "code_a", "code_b", "clip")}
    pin = -35.0
    emf = math.sqrt(8 * 50.0 * 10 ** (pin / 10) * 1e-3)
    f1, f2 = 5.50e9, 5.51e9
    rf = (f"V1 s1 0 dc 0 sin(0 {emf:.6g} {f1:g})\nV2 s2 s1 dc 0 sin(0 {emf:.6g} {f2:g})\n"
          "Rsrc s2 rfin 50\nRload rfout 0 50\n")
    body = """tran 2p 120n 0 4p
set wr_vecnames
wrdata two_tone.txt v(rfout)
"""
    log = run_ngspice(run_dir, "iip3", held_deck(inc, cal["code"], body, rf=rf),
                      cpu_minutes=40)
    _, vec = meas.read_wrdata(run_dir / "two_tone.txt")
    t = vec.get("time")
    v = vec.get("v(rfout)")
    if t is None or v is None:
        raise BenchError("two_tone.txt: time or v(rfout) missing")
    t, v = t.real, v.real
    amp = {f: meas.tone_amplitude(t, v, f, period=100e-9, t_start=20e-9)
           for f in (f1, f2, 2 * f1 - f2, 2 * f2 - f1)}
    p = {f: meas.power_dbm(a, 50.0) for f, a in amp.items()}
    out = dict(cal)
    out["pfund_dbm"] = min(p[f1], p[f2])
    out["pim3_dbm"] = max(p[2 * f1 - f2], p[2 * f2 - f1])
    out["iip3_dbm"] = meas.iip3_dbm(pin, (p[f1], p[f2]), (p[2 * f1 - f2], p[2 * f2 - f1]))
    print_figs(out, ["code", "code_a", "code_b", "clip", "pfund_dbm", "pim3_dbm", "iip3_dbm"])


def main(argv):
    if len(argv) != 2 or argv[1] not in ("rf", "cal", "mismatch_tran", "iip3"):
        print(__doc__, file=sys.stderr)
        return 2
    run_dir = Path(env("SIGNOFF_DIR"))
    run_dir.mkdir(parents=True, exist_ok=True)
    try:
        # the stretch row iip3 is set on the schematic: the bench lists no nowla_core
        inc = setup(run_dir, schematic_core=argv[1] == "iip3")
        {"rf": bench_rf, "cal": bench_cal, "mismatch_tran": bench_mismatch,
         "iip3": bench_iip3}[argv[1]](run_dir, inc)
    except (BenchError, ValueError, OSError) as e:
        print(f"nowla_bench {argv[1]}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
