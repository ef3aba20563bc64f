#!/usr/bin/env python3
"""The `model` bench: the Verilog-A model of the core (model/nowla_lna.va) against the transistors.

Run by signoff per corner (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR; see
benches/nowla_bench.py, whose calibrate(), held_deck(), run_ngspice() and figures() it uses).
Needs build/model/nowla_lna.osdi (`make model`) and the logic's image (`make rtl`).

1. the calibrated code: the DC trim search (benches/mismatch_dc.py trim_search, the deck
   benches/mismatch/dc_trim.sp: the logic's chopped search replayed on operating points, the
   comparator's offset measured first) on this netlist; the code is then held. The transient
   search with the logic in Icarus (benches cal, rf, whole) is the one that the calibration
   rows judge; this bench needs only the code, which the DC search finds in less time.
2. transistors: S21 at 5.5 GHz of nowla_top with the code held (.sp), and its DC operating
   point (V(s), V(d), V(vb)).
3. extraction, on the same held netlist with the coils and the top's wire loads taken away
   and the core's RF ports g, s, d, rfout held by DC sources at the operating point of step 2:
   - Y-parameters of the four ports by .ac at 5.0, 5.5 and 6.0 GHz (one port driven at a
     time, the others AC shorts), fitted by least squares to the model's small-signal
     circuit (y_model below), which gives gm, cgs, cgd, cin, rbias, cg, cs, rd, cd, gm4,
     gfs, cgs4, cfs, cout;
   - a DC sweep of V(s) by +-60 mV: I(s) against v = -(V(s) - V(s)0), fitted to
     id0 + gm_dc*(v + a2 v^2/2 + a3 v^3/3) over +-40 mV (fit_poly), which gives a2 and a3;
   - the calibration part: the core's DC current and gm (a +-5 mV sweep) at codes 0, 16,
     32, 48, 63 (the calibrated code left out), fitted by fit_cal (code -> current -> gm),
     which predicts the gm at the calibrated code against the transistors' there.
4. the model (OSDI) in nowla_top's coil environment (its coil and wire-load lines are read from
   cells/nowla_top.spice): S21 at 5.5 GHz, and again with gm x 0.92 and x 1.08.

Prints s21_tran_db, s21_model_db, s21_err_db = |difference|, s21_gm_lo_db, s21_gm_hi_db,
s21_gm_worst_db (the lower), the fitted parameters, y_fit_err (worst relative misfit of the Y
fit) and gm_cal_model_ms / gm_cal_tran_ms. Exits non-zero on any failure.
"""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "meas"))

import mismatch_dc as md  # noqa: E402
import nowla_bench as nb  # noqa: E402
import nowla_meas as meas  # noqa: E402

BenchError = nb.BenchError
F0 = nb.F0
FREQS = tuple(2.5e9 + 1e9 * k for k in range(7))   # Y fit: 2.5 to 8.5 GHz, 5.5 among them
SP_F = (5.0e9, 6.0e9)                # S21: 5.0, 5.5, 6.0 GHz
PORTS = ("g", "s", "d", "rfout")     # the core's RF ports, in Y order
OSDI = ROOT / "build" / "model" / "nowla_lna.osdi"
GM_STEP = 0.08                       # the gm error that the model must carry (specification)
SWEEP_MV = 60                        # DC sweep of V(s): +-60 mV in 5 mV steps
FIT_MV = 40                          # a2, a3 fitted over +-40 mV
CAL_CODES = (0, 16, 32, 48, 63)      # codes for the calibration part

# the model's small-signal parameters fitted to Y, with their starting values (tt-like)
Y_PARAMS = ("gm", "gmb", "cgs", "cgd", "cin", "rbias", "cg", "rg", "cs", "gds1", "cm", "gm2",
            "gds2", "rd", "cd", "cdm", "gm4", "gfs", "cgs4", "cfs", "cout")
Y_START = dict(gm=40e-3, gmb=10e-3, cgs=200e-15, cgd=50e-15, cin=2.2e-12, rbias=10e3,
               cg=30e-15, rg=5.0, cs=100e-15, gds1=3e-3, cm=300e-15, gm2=50e-3, gds2=3e-3,
               rd=200.0, cd=200e-15, cdm=30e-15, gm4=40e-3, gfs=10e-3, cgs4=100e-15, cfs=300e-15,
               cout=3e-12)
PRIOR = 1e-3      # weak pull of each log-parameter towards its start (keeps unseen ones put)


# ---------------------------------------------------------------- small-signal model, fit
def y_model(p, f):
    """4x4 Y matrix (ports g, s, d, rfout; AC ground = vss = vdd = vb) of the model's
    small-signal circuit at frequency f (Hz), parameters p (dict with Y_PARAMS). Internal nodes
    gx (behind Cin), gi (M1's gate behind rg), m (M1's drain), fs (follower source) are
    eliminated (Schur complement)."""
    w = 2 * math.pi * f
    jw = 1j * w
    n = 8
    y = np.zeros((n, n), dtype=complex)
    G, S, D, O, GX, GI, M, FS = range(n)

    def adm(a, b, val):
        y[a, a] += val
        if b is not None:
            y[b, b] += val
            y[a, b] -= val
            y[b, a] -= val

    def vccs(out_p, out_n, in_p, in_n, g):
        # current g*V(in_p, in_n) leaving node out_p and entering node out_n (None = ground)
        for node, sgn in ((out_p, 1), (out_n, -1)):
            if node is None:
                continue
            if in_p is not None:
                y[node, in_p] += sgn * g
            if in_n is not None:
                y[node, in_n] -= sgn * g

    adm(G, GX, jw * p["cin"])
    adm(GX, None, 1 / p["rbias"] + jw * p["cg"])
    adm(GX, GI, 1 / p["rg"])
    adm(GI, S, jw * p["cgs"])
    adm(GI, M, jw * p["cgd"])
    vccs(M, S, GI, S, p["gm"])                  # M1: gm*V(gi,s) from m to s
    vccs(M, S, None, S, p["gmb"])               # M1's body: gmb*V(vss,s) from m to s
    adm(M, S, p["gds1"])
    adm(S, None, jw * p["cs"])
    adm(M, None, jw * p["cm"])
    vccs(D, M, None, M, p["gm2"])               # M2: gm2*V(vdd,m) from d to m
    adm(D, M, p["gds2"])
    adm(D, None, 1 / p["rd"] + jw * p["cd"])
    adm(D, M, jw * p["cdm"])                    # M2's drain-source coupling
    vccs(None, FS, D, FS, p["gm4"])             # M4: gm4*V(d,fs) from vdd (ground) into fs
    adm(FS, None, p["gfs"] + jw * p["cfs"])
    adm(D, FS, jw * p["cgs4"])
    adm(FS, O, jw * p["cout"])
    ext, inn = slice(0, 4), slice(4, n)
    return y[ext, ext] - y[ext, inn] @ np.linalg.solve(y[inn, inn], y[inn, ext])


def fit_y(freqs, ys, start=None):
    """Least-squares fit of y_model to measured Y matrices ys (shape (nf, 4, 4)) at freqs.
    Each entry's misfit is scaled by the largest |Y| of its row so that small and large
    entries both count; a weak prior (PRIOR) holds parameters that Y does not see (such as
    rbias behind Cin) near their starts. Returns (params dict, worst relative misfit). Raises ValueError on
    bad input or a fit that does not converge."""
    from scipy.optimize import least_squares
    freqs = np.asarray(freqs, dtype=float)
    ys = np.asarray(ys, dtype=complex)
    if freqs.ndim != 1 or freqs.size < 1 or ys.shape != (freqs.size, 4, 4):
        raise ValueError(f"Y data of shape {ys.shape} does not fit {freqs.size} frequencies x 4x4")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(ys))):
        raise ValueError("NaN or infinite value in the Y data")
    if np.max(np.abs(ys)) == 0:
        raise ValueError("Y data are all zero")
    start = dict(Y_START, **(start or {}))
    scale = np.max(np.abs(ys), axis=2, keepdims=True)
    x0 = np.log([start[k] for k in Y_PARAMS])

    def resid(x):
        p = dict(zip(Y_PARAMS, np.exp(x)))
        ym = np.array([y_model(p, f) for f in freqs])
        r = (ym - ys) / scale
        return np.concatenate([r.real.ravel(), r.imag.ravel(), PRIOR * (x - x0)])

    sol = least_squares(resid, x0, method="lm", xtol=1e-12, ftol=1e-12, max_nfev=4000)
    if not sol.success:
        raise ValueError(f"Y fit did not converge: {sol.message}")
    p = dict(zip(Y_PARAMS, np.exp(sol.x)))
    r = resid(sol.x)[:-len(Y_PARAMS)]
    return p, float(np.max(np.abs(r)))


def y_from_currents(cur):
    """Y matrix from the AC port currents: cur[j][i] is the current that ngspice reports in
    port i's source (i(V_i), positive from the node into the source) while port j is driven
    with 1 V and the others are 0 V; Y[i, j] = -cur[j][i]. cur: (nf, 4 driven, 4 ports)."""
    cur = np.asarray(cur, dtype=complex)
    if cur.ndim != 3 or cur.shape[1:] != (4, 4):
        raise ValueError(f"port currents of shape {cur.shape}, expected (nf, 4, 4)")
    return -np.transpose(cur, (0, 2, 1))


def fit_poly(v, i, span):
    """Fit i(v) = id0 + gm*(v + a2 v^2/2 + a3 v^3/3) over |v| <= span (V); returns
    dict(id0, gm, a2, a3), so that di/dv = gm*(1 + a2 v + a3 v^2). Raises ValueError on too few
    points, non-finite data or gm <= 0."""
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if v.shape != i.shape or v.ndim != 1:
        raise ValueError("v and i must be 1-D arrays of the same length")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise ValueError("NaN or infinite value in the DC sweep")
    sel = np.abs(v) <= span * (1 + 1e-9)
    if np.count_nonzero(sel) < 5:
        raise ValueError("fewer than 5 points of the DC sweep inside the fit span")
    c3, c2, c1, c0 = np.polyfit(v[sel], i[sel], 3)
    if c1 <= 0:
        raise ValueError(f"DC sweep gives gm = {c1:g} S, not positive")
    return dict(id0=float(c0), gm=float(c1), a2=float(2 * c2 / c1), a3=float(3 * c3 / c1))


def worst_db(a, b):
    """The lower of two S21 figures (dB); raises ValueError unless both are finite."""
    if not (math.isfinite(a) and math.isfinite(b)):
        raise ValueError(f"S21 figures {a}, {b} not both finite")
    return min(a, b)


# ---------------------------------------------------------------- the calibration part
def fit_cal(codes, i_core, gm):
    """The calibration part of the model: code -> core current -> gm.

    I_core(code) = k_i*(64 + code) + i_off   (k_i = M1/M3 ratio x Iu per DAC unit; i_off takes
                                              the mirror's offset and the difference between
                                              64 and the DAC's base of 32 units)
    gm(I)        = k_g * I^p                 (between square law p = 0.5 and exponential p = 1)
    Fitted by least squares (linear, and log-log) to DC simulations at several codes.
    Returns dict(k_i, i_off, k_g, p). Raises ValueError on fewer than 3 codes or bad data."""
    c = np.asarray(codes, dtype=float)
    i = np.asarray(i_core, dtype=float)
    g = np.asarray(gm, dtype=float)
    if c.ndim != 1 or c.size < 3 or i.shape != c.shape or g.shape != c.shape:
        raise ValueError("need at least 3 codes with one current and one gm each")
    if not (np.all(np.isfinite(i)) and np.all(np.isfinite(g))) or np.any(i <= 0) or np.any(g <= 0):
        raise ValueError("core currents and gm must be finite and positive")
    k_i, i_off = np.polyfit(64 + c, i, 1)
    p, lg = np.polyfit(np.log(i), np.log(g), 1)
    return dict(k_i=float(k_i), i_off=float(i_off), k_g=float(math.exp(lg)), p=float(p))


def cal_gm(code, cal, mirror_err=0.0, cmp_offset_v=0.0, dv=None):
    """The core's gm (S) at a DAC code by the calibration part `cal` (fit_cal), with its error
    terms: mirror_err, the relative current error of the core against the replica and DAC
    (mismatch of M1/M3 and the DAC units), and a comparator offset cmp_offset_v (V), which
    moves the replica's balance point by cmp_offset_v/dv in relative gm (dv = Iref*Rref, the
    comparison voltage). Both are zero for the nominal prediction."""
    if not 0 <= code <= 63:
        raise ValueError(f"code {code} out of 0..63")
    i = (cal["k_i"] * (64 + code) + cal["i_off"]) * (1 + mirror_err)
    if i <= 0:
        raise ValueError("the calibration part gives no current at this code")
    g = cal["k_g"] * i ** cal["p"]
    if cmp_offset_v:
        if not dv or dv <= 0:
            raise ValueError("a comparator offset needs the comparison voltage dv > 0")
        g *= 1 + cmp_offset_v / dv
    return g


# ---------------------------------------------------------------- decks
def top_lines():
    """The coil and wire-load lines of nowla_top (cells/nowla_top.spice) and the top's text."""
    txt = (ROOT / "cells" / "nowla_top.spice").read_text()
    env = [ln for ln in txt.splitlines() if re.match(r"^(XL[gsd]|Cw_)\w*\s", ln)]
    if len([ln for ln in env if ln.startswith("XL")]) != 3:
        raise BenchError("cells/nowla_top.spice: the three coils XLg, XLs, XLd were not found")
    return txt, env


def core_top(run_dir):
    """A copy of nowla_top without its coils and wire loads, with g s d and vb as ports
    (nowla_top_y g s d rfout vb ...): the core with the rest of the IP, for the extraction."""
    txt, env = top_lines()
    out = []
    for ln in txt.splitlines():
        if ln in env or ln.startswith(".include nowla_coil"):
            continue
        if ln.startswith(".subckt nowla_top"):
            ln = ln.replace(".subckt nowla_top rfin rfout", ".subckt nowla_top_y g s d rfout vb")
            if "nowla_top_y" not in ln:
                raise BenchError("cells/nowla_top.spice: .subckt line not as expected")
        if ln.startswith(".ends"):
            ln = ".ends nowla_top_y"
        out.append(ln)
    (run_dir / "nowla_top_y.spice").write_text("\n".join(out) + "\n")


def held_core(inc, code, dc, body, vb=None):
    """A deck of the held state (nowla_bench.sources) around nowla_top_y, the RF ports held by
    DC sources V_g, V_s, V_d, V_rfout at the operating point dc (volts, by port), and the
    bias node vb held by V_vb at vb volts (None: left to the mirror and DAC)."""
    src = nb.sources(nb.held_levels(code))
    old = "Xtop rfin rfout "
    if old not in src:
        raise BenchError("nowla_bench.sources: the nowla_top line is not as expected")
    src = src.replace(old, "Xtop g s d rfout vbx ").replace(" nowla_top\n", " nowla_top_y\n")
    ports = "".join(f"V_{p} {p} 0 dc {dc[p]:.9g} ac 0\n" for p in PORTS)
    if vb is not None:
        ports += f"V_vb vbx 0 dc {vb:.9g}\n"
    return ("* Nowla model bench: the held core, RF ports at DC\n" + inc +
            ".include nowla_top_y.spice\n" + ports + src +
            ".control\nop\n" + body + ".endc\n.end\n")


def y_body():
    lines = []
    for k, p in enumerate(PORTS):
        if k:
            lines.append(f"alter @v_{PORTS[k - 1]}[acmag] = 0")
        lines.append(f"alter @v_{p}[acmag] = 1")
        lines.append(f"ac lin {len(FREQS)} {FREQS[0]:g} {FREQS[-1]:g}")
        lines.append("set wr_vecnames")
        lines.append(f"wrdata y_{p}.txt " + " ".join(f"i(v_{q})" for q in PORTS))
    return "\n".join(lines) + "\n"


def read_y(run_dir):
    cur = []
    f = None
    for p in PORTS:
        _, vec = meas.read_wrdata(run_dir / f"y_{p}.txt")
        fr = vec.get("frequency")
        if fr is None:
            raise BenchError(f"y_{p}.txt: no frequency column")
        fr = np.real(fr)
        if not np.allclose(fr, FREQS, rtol=1e-6):
            raise BenchError(f"y_{p}.txt: frequencies {fr} are not {FREQS}")
        f = fr
        try:
            cur.append([vec[f"i(v_{q})"] for q in PORTS])
        except KeyError as e:
            raise BenchError(f"y_{p}.txt: current {e} missing") from e
    cur = np.transpose(np.array(cur), (2, 0, 1))        # (nf, driven, port)
    return f, y_from_currents(cur)


def dc_body(name, src, x0, half_mv, step_mv):
    """DC sweep of source src (v_s or v_vb) by +-half_mv around x0, writing i(v_s)."""
    a = x0 - half_mv * 1e-3
    b = x0 + half_mv * 1e-3 + 1e-7
    return (f"dc {src} {a:.9g} {b:.9g} {step_mv * 1e-3:g}\nset wr_vecnames\n"
            f"wrdata {name} i(v_s)\n")


def read_dc(path, x0, sign=-1):
    """(v, i) of a DC sweep: v = sign*(x - x0), the gate-source deviation (sign -1 for a sweep
    of V(s), +1 for a sweep of the gate's bias vb), and i = the core's current out of port s
    into its source (= +i(v_s))."""
    _, vec = meas.read_wrdata(path)
    vsw = vec.get("v-sweep")
    i = vec.get("i(v_s)")
    if vsw is None or i is None:
        raise BenchError(f"{path}: v-sweep or i(v_s) missing")
    return sign * (np.real(vsw) - x0), np.real(i)


def model_deck(p, gm_scale, env_lines, temp_line):
    params = dict(p)
    params["gm"] = p["gm"] * gm_scale
    card = " ".join(f"{k}={v:.9g}" for k, v in params.items())
    return ("* Nowla model bench: the Verilog-A core in nowla_top's coil environment\n"
            f"{temp_line}"
            f".include {ROOT / 'cells' / 'nowla_coil.spice'}\n"
            "Vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50\nVp2 rfout 0 dc 0 portnum 2 z0 50\n"
            "Vdd vdd 0 {vdd}\nVss vss 0 0\n" + "\n".join(env_lines) + "\n"
            "Nlna g s d rfout vdd vss nowla_lna_m\n"
            f".model nowla_lna_m nowla_lna {card}\n"
            ".control\nop\nlet vs_op = v(s)\necho \"vs_op = $&vs_op\"\n"
            f"sp lin 3 {SP_F[0]:g} {SP_F[1]:g}\nset wr_vecnames\n"
            "wrdata sp_model.txt s_1_1 s_2_1 s_1_2 s_2_2\n.endc\n.end\n")


def s21_from(path):
    return meas.s21_db(meas.read_sparams(path), F0)


# ---------------------------------------------------------------- the bench
def bench(run_dir, inc):
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing: run `make model` first")
    # 1. the calibrated code: the DC trim search on this netlist (it rewrites .spiceinit, so
    # it runs before the model's OSDI is added there)
    srch = md.trim_search(run_dir, schematic_core=False)
    code = int(round(srch["code"]))
    with open(run_dir / ".spiceinit", "a") as fh:
        fh.write(f"osdi {OSDI}\n")
    header = Path(nb.env("SIGNOFF_HEADER")).read_text()
    m = re.search(r"^\.temp\s+\S+\s*$", header, re.M)
    pv = re.search(r"^\.param\s+vdd\s*=\s*\S+\s*$", header, re.M)
    if not m or not pv:
        raise BenchError("SIGNOFF_HEADER has no .temp or .param vdd line")
    temp_line = m.group(0) + "\n" + pv.group(0) + "\n"


    # 2. transistors in nowla_top: operating point and S21
    body = ("let vs_op = v(xtop.s)\nlet vd_op = v(xtop.d)\n"
            'echo "vs_op = $&vs_op"\necho "vd_op = $&vd_op"\n'
            f"sp lin 3 {SP_F[0]:g} {SP_F[1]:g}\nset wr_vecnames\n"
            "wrdata sp_tran.txt s_1_1 s_2_1 s_1_2 s_2_2\n")
    log = nb.run_ngspice(run_dir, "tran_sp", nb.held_deck(inc, code, body))
    op = nb.figures(log, ["vb_op", "vs_op", "vd_op"])
    s21_tran = s21_from(run_dir / "sp_tran.txt")

    # 3. extraction on the held core with its RF ports at the operating point, vb held
    core_top(run_dir)
    vdd = float(nb.env("SIGNOFF_VDD"))
    dc = dict(g=0.0, s=op["vs_op"], d=op["vd_op"], rfout=0.0)
    body = (y_body() + dc_body("dc_vb.txt", "v_vb", op["vb_op"], SWEEP_MV, 5)
            + dc_body("dc_vs.txt", "v_s", dc["s"], 5, 1))
    nb.run_ngspice(run_dir, "extract", held_core(inc, code, dc, body, vb=op["vb_op"]))
    f, ys = read_y(run_dir)
    p, y_err = fit_y(f, ys)
    v, i = read_dc(run_dir / "dc_vb.txt", op["vb_op"], sign=1)
    poly = fit_poly(v, i, FIT_MV * 1e-3)
    vv, ii = read_dc(run_dir / "dc_vs.txt", dc["s"])
    g_src = float(np.polyfit(vv, ii, 2)[1])      # dI/dV(s) = gm + gmb (+ gds1 share)
    if g_src <= 0:
        raise BenchError("the source sweep gives no positive slope")
    ratio = poly["gm"] / g_src                     # gm / (gm + gmb) at the calibrated code

    # calibration part: DC current and gm at several codes (vb left to the DAC and mirror),
    # the calibrated code left out of the fit; gm = the source slope x ratio
    codes = [c for c in CAL_CODES if c != code]
    i_c, g_c = [], []
    for c in codes + [code]:
        nb.run_ngspice(run_dir, f"code{c}",
                       held_core(inc, c, dc, dc_body(f"dc_code{c}.txt", "v_s", dc["s"], 5, 1)))
        vv, ii = read_dc(run_dir / f"dc_code{c}.txt", dc["s"])
        fp = np.polyfit(vv, ii, 2)
        i_c.append(float(fp[2]))
        g_c.append(float(fp[1]) * ratio)
    calp = fit_cal(codes, i_c[:-1], g_c[:-1])
    gm_cal_model = cal_gm(code, calp)
    gm_cal_tran = g_c[-1]

    # 4. the model in nowla_top's coil environment; the cascode node m and the follower's
    # source are not at the core's ports: their DC levels are set from M1's VGS (same density)
    _, env_lines = top_lines()
    mp = dict(p)
    vgs = op["vb_op"] - op["vs_op"]
    vm0 = vdd - vgs
    mp.update(a2=poly["a2"], a3=poly["a3"], id0=poly["id0"], vg0=op["vb_op"], vgs0=vgs,
              vs0=op["vs_op"], vm0=vm0, vd0=op["vd_op"], vgs40=vgs, vfs0=op["vd_op"] - vgs,
              vdd0=vdd)
    s21m = {}
    for tag, scale in (("nom", 1.0), ("lo", 1 - GM_STEP), ("hi", 1 + GM_STEP)):
        log = nb.run_ngspice(run_dir, f"model_{tag}", model_deck(mp, scale, env_lines, temp_line))
        mop = nb.figures(log, ["vs_op"])
        if abs(mop["vs_op"] - op["vs_op"]) > 2e-3:
            raise BenchError(f"the model's DC V(s) {mop['vs_op']:.4f} V is not the transistors' "
                             f"{op['vs_op']:.4f} V")
        s21m[tag] = s21_from(run_dir / "sp_model.txt")
        (run_dir / "sp_model.txt").rename(run_dir / f"sp_model_{tag}.txt")

    out = dict(code=code, code_a=srch["code_a"], code_b=srch["code_b"], clip=srch["clip"],
               s21_tran_db=s21_tran, s21_model_db=s21m["nom"],
               s21_err_db=abs(s21m["nom"] - s21_tran), s21_gm_lo_db=s21m["lo"],
               s21_gm_hi_db=s21m["hi"], s21_gm_worst_db=worst_db(s21m["lo"], s21m["hi"]),
               gm_ms=p["gm"] * 1e3, gm_dc_ms=poly["gm"] * 1e3, id0_ma=poly["id0"] * 1e3,
               gmb_ms=p["gmb"] * 1e3, rg_ohm=p["rg"], cm_ff=p["cm"] * 1e15,
               gm2_ms=p["gm2"] * 1e3, gds1_ms=p["gds1"] * 1e3, gds2_ms=p["gds2"] * 1e3,
               a2=poly["a2"], a3=poly["a3"], cgs_ff=p["cgs"] * 1e15, cgd_ff=p["cgd"] * 1e15,
               cin_pf=p["cin"] * 1e12, rbias_kohm=p["rbias"] * 1e-3, cg_ff=p["cg"] * 1e15,
               cs_ff=p["cs"] * 1e15, rd_ohm=p["rd"], cd_ff=p["cd"] * 1e15, cdm_ff=p["cdm"] * 1e15,
               gm4_ms=p["gm4"] * 1e3, gfs_ms=p["gfs"] * 1e3, cgs4_ff=p["cgs4"] * 1e15,
               cfs_ff=p["cfs"] * 1e15, cout_pf=p["cout"] * 1e12, y_fit_err=y_err,
               cal_k_i_ua=calp["k_i"] * 1e6, cal_i_off_ua=calp["i_off"] * 1e6,
               cal_p=calp["p"], gm_cal_model_ms=gm_cal_model * 1e3,
               gm_cal_tran_ms=gm_cal_tran * 1e3,
               gm_cal_err_pct=100 * (gm_cal_model / gm_cal_tran - 1))
    nb.print_figs(out, list(out))
    (run_dir / "model_params.txt").write_text(
        "".join(f"{k} = {v:.9g}\n" for k, v in mp.items()))


def main():
    run_dir = Path(nb.env("SIGNOFF_DIR"))
    run_dir.mkdir(parents=True, exist_ok=True)
    try:
        inc = nb.setup(run_dir)
        bench(run_dir, inc)
    except (BenchError, md.MeasureError, ValueError, OSError, KeyError) as e:
        print(f"run_model: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
