#!/usr/bin/env python3
"""Bench `mismatch` (row gm_mismatch): one mismatch sample of the calibration as a DC trim
search, on the schematic core.

    python3 benches/mismatch_dc.py      run by signoff (signoff/nowla.toml and
                                        signoff/nowla_ends.toml, bench mismatch)

signoff lists nowla_iref, nowla_gmref and nowla_comparator for this bench and sets
SIGNOFF_HEADER (models, temperature, vdd, seed), SIGNOFF_NETLIST (those cells) and SIGNOFF_DIR.
This step writes mismatch_inc.spice in the run folder (the header, the cells, the schematic
cells/nowla_core.spice and cells/nowla_top.spice), runs the deck benches/mismatch/dc_trim.sp
there in one ngspice run (so one draw for every step), and then:
- replays the deck's trial records with the rule of rtl/nowla_cal.sv and the measured
  comparator offset, and fails unless they give the deck's code_a, code_b, code and clip;
- prints code, code_a, code_b, clip, cmp_offset_mv, gm_core_ms, rref_ohm, gm_err_pct
  (100*(gm*Rref/N - 1), N = 10) and gm_within_8pct (1 or 0), and for the range-end rows
  (signoff/nowla_ends.toml) gm_within_4pct (1 or 0), clip_passes (0, 1 or 2: how many of the
  two passes ended at code 0 or 63) and code_at_end (1 when the final code is 0 or 63).
Any ngspice error, missing or unparsed figure, or a search that does not replay exits 1.
"""
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "mismatch" / "dc_trim.sp"
N_REPLICA = 10           # replica = core pair / N: the target gm is N/Rref
LIMIT_PCT = 8.0          # the specification's band for the residual gm error
NARROW_PCT = 4.0         # the range-end rows' narrower band (signoff/nowla_ends.toml)
BITS = 6
MID = 1 << (BITS - 1)
TOP = (1 << BITS) - 1
MAX_OFFSET_RES_V = 50e-6  # bisection resolution needed (an LSB is about 1 mV at the inputs)
MAX_RREF_IMAG = 1e-3     # |Im/Re| of the Rref probe: no capacitance may shunt it
# every trial's dV = V(gb) - V(ga) = Iref*Rref: the reference runs (the plan's 100 mV, half
# of it at least), does not move with chop (the two passes' trials at one code: 1 %), and
# drifts with the code by no more than the reference's own headroom explains (3 %: at ss,
# 85 C, 1.08 V with bcs passives Iref's PMOS source loses 1 to 2 % of its current as V(gb)
# rises with the code, doc/design_notes.md); each trial is a fresh operating point, and one
# that lost the self-biased reference would judge nothing. The drift is printed.
MIN_DV_V = 0.05
MAX_DV_CHOP = 0.01
MAX_DV_DRIFT = 0.03

DECK_FIGS = ("cmp_cm_v", "offset_slope_ohm", "cmp_offset_v", "cmp_offset_res_v", "code_a",
             "code_b", "code", "clip", "gm_core_s", "rref_ohm", "rref_imag_ohm", "deck_bad")
OUT_FIGS = ("code", "code_a", "code_b", "clip", "dv_drift_pct", "cmp_offset_mv", "gm_core_ms", "rref_ohm",
            "gm_err_pct", "gm_within_8pct", "gm_within_4pct", "clip_passes", "code_at_end")

FIG_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
# faults of the .control script that ngspice reports without the word error
CONTROL_FAULT = re.compile(r"cannot alter|pperror|no such variable|checkvalid|"
                           r"offset_error|invalid", re.I)
TRIAL_LINE = re.compile(r"^\s*trial pass=(\S+) code=(\S+) vd=(\S+) cmp=(\S+) dv=(\S+)\s*$")


class MeasureError(RuntimeError):
    pass


def parse_log(text, names=DECK_FIGS):
    """{name: value} for the deck's `name = number` lines (each name exactly once, finite)
    and its trial records [(pass, code, vd, cmp, dv)] in order."""
    figs = {}
    trials = []
    for line in text.splitlines():
        t = TRIAL_LINE.match(line)
        if t:
            try:
                p, c, vd, cmp, dv = (float(x) for x in t.groups())
            except ValueError as e:
                raise MeasureError(f"unparsed trial record {line!r}") from e
            if not all(math.isfinite(x) for x in (p, c, vd, cmp, dv)):
                raise MeasureError(f"trial record not finite: {line!r}")
            trials.append((int(p), int(c), vd, int(cmp), dv))
            continue
        m = FIG_LINE.match(line)
        if m and m.group(1) in names:
            if m.group(1) in figs:
                raise MeasureError(f"{m.group(1)} printed twice")
            try:
                figs[m.group(1)] = float(m.group(2))
            except ValueError as e:
                raise MeasureError(f"unparsed value in line {line!r}") from e
    missing = [n for n in names if n not in figs or not math.isfinite(figs[n])]
    if missing:
        raise MeasureError(f"figures missing or not finite: {missing}")
    return figs, trials


def sar_pass(cmp_of, chop):
    """One pass of rtl/nowla_cal.sv: trial codes from the MSB; the bit under test is kept
    when cmp = 0 with chop = 0 and when cmp = 1 with chop = 1 (keep = cmp ^ ~chop).
    cmp_of(code) -> 0/1. Returns (result, [trial codes])."""
    code = 0
    tried = []
    for bit in range(BITS - 1, -1, -1):
        trial = code | (1 << bit)
        tried.append(trial)
        cmp = cmp_of(trial)
        if cmp not in (0, 1):
            raise MeasureError(f"decision {cmp!r} is not 0 or 1")
        if cmp == chop:
            code = trial
    return code, tried


def final_code(code_a, code_b):
    """(code, clip) after both passes as rtl/nowla_cal.sv gives them: one above the rounded
    mean, min(63, (a + b + 3) >> 1), and clip when either pass ended at 0 or 63."""
    for c in (code_a, code_b):
        if c != int(c) or not 0 <= c <= TOP:
            raise MeasureError(f"pass code {c!r} out of 0..{TOP}")
    code = min(TOP, (int(code_a) + int(code_b) + 3) >> 1)
    clip = int(any(c in (0, TOP) for c in (code_a, code_b)))
    return code, clip


def _code_value(name, c):
    """c as an int code 0..63; anything else (missing, not a number, fractional, out of
    range) fails."""
    if isinstance(c, bool) or not isinstance(c, (int, float)):
        raise MeasureError(f"{name} {c!r} is not a number")
    if not math.isfinite(c) or c != int(c) or not 0 <= c <= TOP:
        raise MeasureError(f"{name} {c!r} is not a code 0..{TOP}")
    return int(c)


def end_figures(code_a, code_b, code, err_pct):
    """The range-end rows' figures of one sample: gm_within_4pct (1 when |gm error| <= 4 %),
    clip_passes (how many of the two passes ended at code 0 or 63) and code_at_end (1 when
    the final code is 0 or 63). code must be the logic's final code of the passes (final_code)."""
    a, b, c = (_code_value(n, v) for n, v in
               (("code_a", code_a), ("code_b", code_b), ("code", code)))
    if final_code(a, b)[0] != c:
        raise MeasureError(f"final code {c} is not the logic's final code of the passes {a} "
                           f"and {b}")
    if isinstance(err_pct, bool) or not isinstance(err_pct, (int, float)) \
            or not math.isfinite(err_pct):
        raise MeasureError(f"gm error {err_pct!r} % is not a finite number")
    return {"gm_within_4pct": 1 if abs(err_pct) <= NARROW_PCT else 0,
            "clip_passes": sum(x in (0, TOP) for x in (a, b)),
            "code_at_end": 1 if c in (0, TOP) else 0}


def replay(trials, vos):
    """Replays the deck's trials: each trial's cmp must be (vd > vos), each pass must try the
    codes that the RTL tries after those decisions, and every trial's dV must show the
    reference running and unmoved. Returns (code_a, code_b)."""
    dvs = [t[4] for t in trials]
    if dvs and (min(dvs) < MIN_DV_V or max(dvs) > (1 + MAX_DV_DRIFT) * min(dvs)):
        raise MeasureError(f"dV = V(gb) - V(ga) over the trials {min(dvs):.4g} .. "
                           f"{max(dvs):.4g} V: the reference lost or moved in an operating point")
    by_pass = [{c: dv for p, c, _, _, dv in trials if p == chop} for chop in (0, 1)]
    for c in sorted(set(by_pass[0]) & set(by_pass[1])):
        a, b = by_pass[0][c], by_pass[1][c]
        if abs(b - a) > MAX_DV_CHOP * min(a, b):
            raise MeasureError(f"dV = V(gb) - V(ga) at code {c}: {a:.4g} V with chop 0, "
                               f"{b:.4g} V with chop 1: the reference moved with chop")
    result = []
    for chop in (0, 1):
        rec = [(c, vd, cmp) for p, c, vd, cmp, _ in trials if p == chop]
        if len(rec) != BITS:
            raise MeasureError(f"pass {chop}: {len(rec)} trials, not {BITS}")
        for c, vd, cmp in rec:
            if cmp != int(vd > vos):
                raise MeasureError(f"pass {chop}, code {c}: cmp {cmp} against "
                                   f"vd {vd:.6g} and offset {vos:.6g}")
        decided = {c: cmp for c, _, cmp in rec}

        def cmp_of(code, decided=decided, chop=chop):
            if code not in decided:
                raise MeasureError(f"pass {chop}: code {code} was not tried by the deck")
            return decided[code]

        code, tried = sar_pass(cmp_of, chop)
        if tried != [c for c, _, _ in rec]:
            raise MeasureError(f"pass {chop}: trial order {[c for c, _, _ in rec]}, "
                               f"the logic's is {tried}")
        result.append(code)
    if len(trials) != 2 * BITS:
        raise MeasureError(f"{len(trials)} trial records, not {2 * BITS}")
    return tuple(result)


def gm_error_pct(gm, rref, n=N_REPLICA):
    """Residual gm error of the core against its target N/Rref, in %."""
    if not (gm > 0 and rref > 0 and math.isfinite(gm) and math.isfinite(rref)):
        raise MeasureError(f"gm {gm!r} S or Rref {rref!r} ohm not positive and finite")
    return 100.0 * (gm * rref / n - 1.0)


def figures(text):
    """The bench's printed figures from the deck's log, with every check above."""
    f, trials = parse_log(text)
    if f["deck_bad"] != 0:
        raise MeasureError("the deck reported a failed step (offset_error lines in its log)")
    if not 0 < f["cmp_offset_res_v"] <= MAX_OFFSET_RES_V:
        raise MeasureError(f"offset bisection resolution {f['cmp_offset_res_v']:.3g} V")
    if abs(f["rref_imag_ohm"]) > MAX_RREF_IMAG * abs(f["rref_ohm"]):
        raise MeasureError(f"Rref probe not resistive: {f['rref_ohm']:.6g} + "
                           f"j{f['rref_imag_ohm']:.3g} ohm")
    code_a, code_b = replay(trials, f["cmp_offset_v"])
    code, clip = final_code(code_a, code_b)
    deck = (f["code_a"], f["code_b"], f["code"], f["clip"])
    if deck != (code_a, code_b, code, clip):
        raise MeasureError(f"deck gave code_a, code_b, code, clip = {deck}, the replay "
                           f"{(code_a, code_b, code, clip)}")
    err = gm_error_pct(f["gm_core_s"], f["rref_ohm"])
    dvs = [t[4] for t in trials]
    return {"code": code, "code_a": code_a, "code_b": code_b, "clip": clip,
            "dv_drift_pct": 100.0 * (max(dvs) / min(dvs) - 1.0),
            "cmp_offset_mv": f["cmp_offset_v"] * 1e3, "gm_core_ms": f["gm_core_s"] * 1e3,
            "rref_ohm": f["rref_ohm"], "gm_err_pct": err,
            "gm_within_8pct": 1 if abs(err) <= LIMIT_PCT else 0,
            **end_figures(code_a, code_b, code, err)}


def write_include(run_dir, schematic_core=True):
    """mismatch_inc.spice: signoff's header and cells, the kit's standard cells when the
    header lacks them, the schematic core (unless signoff's cells hold nowla_core, as for
    a bench that lists it) and nowla_top; and the run folder's .spiceinit."""
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    osdi = pdk / "libs.tech" / "ngspice" / "osdi"
    (run_dir / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
        + "".join(f"osdi {osdi / m}\n" for m in
                  ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")))
    std = pdk / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    lines = [f".include {header}"]
    if "sg13g2_stdcell" not in header.read_text():
        lines.append(f".include {std}")
    has_core = re.search(r"^\s*\.subckt\s+nowla_core\b", netlist.read_text(), re.M | re.I)
    if schematic_core and has_core:
        raise MeasureError("signoff's cells hold nowla_core: this bench runs the schematic core")
    if not schematic_core and not has_core:
        raise MeasureError("signoff's cells hold no nowla_core: list it for this bench")
    lines.append(f".include {netlist}")
    if schematic_core:
        lines.append(f".include {ROOT / 'cells' / 'nowla_core.spice'}")
    lines.append(f".include {ROOT / 'cells' / 'nowla_top.spice'}")
    (run_dir / "mismatch_inc.spice").write_text("\n".join(lines) + "\n")


def trim_search(run_dir, schematic_core=True):
    """Runs the DC trim search (benches/mismatch/dc_trim.sp) in run_dir on signoff's netlist
    and returns its checked figures (see figures()). schematic_core: include the schematic
    nowla_core (the mismatch row); else signoff's cells must hold it (extracted or not)."""
    sys.path.insert(0, str(ROOT / "benches"))
    from nowla_bench import BenchError, run_ngspice  # noqa: E402
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} is not set: this bench runs under signoff")
    write_include(run_dir, schematic_core)
    try:
        log = run_ngspice(run_dir, "dc_trim", DECK.read_text(), cpu_minutes=20)
    except BenchError as e:
        raise MeasureError(str(e)) from e
    bad = [ln for ln in log.splitlines() if CONTROL_FAULT.search(ln)]
    if bad:
        raise MeasureError("the deck's control script failed: " + "; ".join(bad[:3]))
    return figures(log)


def main():
    sys.path.insert(0, str(ROOT / "benches"))
    from nowla_bench import BenchError  # noqa: E402
    try:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            if not os.environ.get(name):
                raise MeasureError(f"{name} is not set: this bench runs under signoff")
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        run_dir.mkdir(parents=True, exist_ok=True)
        out = trim_search(run_dir)
    except (BenchError, MeasureError, OSError, KeyError) as e:
        print(f"mismatch_dc: {e}", file=sys.stderr)
        return 1
    for n in OUT_FIGS:
        print(f"{n} = {out[n]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
