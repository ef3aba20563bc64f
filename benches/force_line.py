#!/usr/bin/env python3
"""Force and sense lines at the replica's load heads (a make target, `make force-line`, not a
CI row; design review of the plan, P3; third review, E2).

The comparator reads the load heads on the sense lines xas, xbs, which carry no DC; Iref'
(nowla_gmref) has the force lines xa, xb to itself. This record shows that a resistance in
the force line no longer reaches the calibrated gm. The cal bench (benches/nowla_bench.py
cal, schematic, tt) runs three ways:

  as_built      `signoff sim signoff/nowla.toml cal --corner tt --schematic`
  sensed_5ohm   the same with 5 ohm in series in each force line, between nowla_gmref's
                xa/xb and the core's xa/xb; the comparator stays on the sense lines
  force_5ohm    the same 5 ohm, and the comparator back on the force lines at nowla_gmref's
                end (the old connection, for reference: the comparator's tap shares the
                line that carries Iref', so the 5 ohm lie between the load head and it)

The two test cases run on a copy of nowla_top (build/force_line/top_CASE.spice) that only
this script writes; the product netlist has no switch for them. signoff runs them through a
copy of signoff/nowla.toml whose cal bench command is this script's `bench` mode, which
runs nowla_bench's cal bench with the copy of nowla_top in place of cells/nowla_top.spice.

Targets (design review, P3): with sensing, gm moves by under 0.2 % with the 5 ohm; without
it, by about +1.2 % (0.25 % an ohm: the Iref' drop over RL's 400 ohm). The calibrated code
moves in whole steps, so the gm error moves by whole codes' worth (the record gives the gm
slope per code).

Usage: force_line.py [-j CORES] [--doc] [--md PATH]   runs the three cases (CORES at once,
                                                       default 2), writes doc/force_line.md
         --doc   no simulation: rewrite the record from the runs in build/force_line
       force_line.py bench TOP                (signoff's command for the two test cases)
Exits 1 when a run failed or a figure is missing, and when a target is missed.
"""
import argparse
import concurrent.futures
import datetime
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from sweep_util import collect  # noqa: E402
import runref  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "force_line"
CONFIG = ROOT / "signoff" / "nowla.toml"
TOP = ROOT / "cells" / "nowla_top.spice"
CORNER = "tt"
R_TEST = 5.0               # ohm added in each force line
SENSED_MAX = 0.2           # |gm change| with sensing, %
FORCE_RANGE = (0.6, 1.8)   # gm change without sensing, %: about +1.2 (0.25 % an ohm)
CAL_CMD = 'command = "build/venv/bin/python benches/nowla_bench.py cal"'
FIGS = ("code", "code_a", "code_b", "clip", "gm_core_ms", "gm_err_pct", "gm_slope_final_ms")
CASES = ("as_built", "sensed_5ohm", "force_5ohm")
ABOUT = {
    "as_built": ("xas, xbs (sense)", "none"),
    "sensed_5ohm": ("xas, xbs (sense)", f"{R_TEST:g} ohm each"),
    "force_5ohm": ("nowla_gmref's xa, xb (force, old connection)", f"{R_TEST:g} ohm each"),
}


class ForceLineError(RuntimeError):
    pass


def _sub_once(pattern, repl, text, what):
    out, n = re.subn(pattern, repl, text, flags=re.M)
    if n != 1:
        raise ForceLineError(f"cells/nowla_top.spice: {what} found {n} times, not once")
    return out


def case_top(text, case, r_ohm=R_TEST, cells=ROOT / "cells"):
    """A copy of nowla_top's text for a test case: nowla_gmref's xa, xb on new nets xaf, xbf,
    joined to the core's xa, xb through r_ohm each; for force_5ohm the comparator's inputs
    on xaf, xbf (nowla_gmref's end of the force lines). Its own .include lines name the
    cells folder, so that the copy loads from anywhere."""
    if case not in ("sensed_5ohm", "force_5ohm"):
        raise ForceLineError(f"no test case {case!r}")
    if not r_ohm > 0:
        raise ForceLineError("the added force-line resistance must be positive")
    t = _sub_once(r"^(Xgmref\s+\S+\s+\S+\s+\S+\s+)xa\s+xb(\s)", r"\1xaf xbf\2", text,
                  "the line 'Xgmref vb ga gb xa xb ...'")
    t = _sub_once(r"^(Xcmp\s+)xas\s+xbs(\s)",
                  r"\1xaf xbf\2" if case == "force_5ohm" else r"\1xas xbs\2", t,
                  "the line 'Xcmp xas xbs ...'")
    t = _sub_once(r"^(\.ends\s+nowla_top)",
                  f"* test copy ({case}): {r_ohm:g} ohm in each force line, between "
                  f"nowla_gmref and the core\nRtest_fa xaf xa {r_ohm:g}\n"
                  f"Rtest_fb xbf xb {r_ohm:g}\n" + r"\1", t, "'.ends nowla_top'")
    return re.sub(r"^(\.include\s+)(\S+)", lambda m: m.group(1) + str(Path(cells) / m.group(2))
                  if not Path(m.group(2)).is_absolute() else m.group(0), t, flags=re.M)


def case_config(text, case):
    """signoff/nowla.toml's text with the cal bench's command replaced by this script's bench
    mode on the case's copy of nowla_top (every other line kept)."""
    if text.count(CAL_CMD) != 1:
        raise ForceLineError(f"signoff/nowla.toml: the cal bench's line {CAL_CMD!r} not found once")
    top = (OUT / f"top_{case}.spice").relative_to(ROOT)
    return text.replace(CAL_CMD, f'command = "build/venv/bin/python benches/force_line.py '
                                 f'bench {top}"')


def bench(top):
    """signoff's command for a test case: nowla_bench's cal bench with nowla_top from `top`."""
    import nowla_bench as nb
    try:
        top = Path(top).resolve()
        if not top.is_file():
            raise nb.BenchError(f"{top}: no such file")
        run_dir = Path(nb.env("SIGNOFF_DIR"))
        run_dir.mkdir(parents=True, exist_ok=True)
        inc = nb.setup(run_dir)
        line = f".include {TOP}\n"
        if inc.count(line) != 1:
            raise nb.BenchError(f"nowla_bench.setup includes {TOP} not once")
        nb.bench_cal(run_dir, inc.replace(line, f".include {top}\n"))
    except (nb.BenchError, ValueError, OSError) as e:
        print(f"force_line bench: {e}", file=sys.stderr)
        return 1
    return 0


def case_figures(runs, case):
    """The one run's figures of a case ({run: figures} as sweep_util.collect gives them)."""
    if len(runs) != 1:
        raise ForceLineError(f"{case}: {len(runs)} runs, not one")
    (f,) = runs.values()
    missing = [k for k in FIGS if k not in f]
    if missing:
        raise ForceLineError(f"{case}: figures missing: {', '.join(missing)}")
    return f


def verdict(res):
    """{case: figures} -> (gm change of sensed_5ohm, of force_5ohm against as_built (points of
    %), the percent of gm one code moves at the as-built code, [misses])."""
    base = res["as_built"]["gm_err_pct"]
    d_s = res["sensed_5ohm"]["gm_err_pct"] - base
    d_f = res["force_5ohm"]["gm_err_pct"] - base
    per_code = 100.0 * res["as_built"]["gm_slope_final_ms"] / res["as_built"]["gm_core_ms"]
    miss = []
    if not abs(d_s) < SENSED_MAX:
        miss.append(f"with sensing the 5 ohm move gm by {d_s:+.2f} %, not under {SENSED_MAX} %")
    if not FORCE_RANGE[0] <= d_f <= FORCE_RANGE[1]:
        miss.append(f"without sensing the 5 ohm move gm by {d_f:+.2f} %, not about +1.2 % "
                    f"({FORCE_RANGE[0]} to {FORCE_RANGE[1]})")
    return d_s, d_f, per_code, miss


def commands():
    c0 = ["signoff", "sim", str(CONFIG), "cal", "--corner", CORNER, "--schematic",
          "--out", str(OUT / "as_built")]
    out = {"as_built": (CONFIG, c0)}
    for case in CASES[1:]:
        cfg = OUT / f"{case}.toml"
        out[case] = (cfg, ["signoff", "sim", str(cfg), "cal", "--corner", CORNER,
                           "--schematic", "--out", str(OUT / case)])
    return out


def write_inputs():
    OUT.mkdir(parents=True, exist_ok=True)
    top, cfg = TOP.read_text(), CONFIG.read_text()
    for case in CASES[1:]:
        (OUT / f"top_{case}.spice").write_text(case_top(top, case))
        (OUT / f"{case}.toml").write_text(case_config(cfg, case))


def record(res, when, failed):
    """The text of doc/force_line.md."""
    shown = {k: runref.shown_command(v[1]) for k, v in commands().items()}
    lines = ["# Force and sense lines at the replica's load heads", "",
             "Generated by benches/force_line.py (`make force-line`) on "
             f"{when.strftime('%Y-%m-%d')} (UTC), {runref.commit(ROOT, when)}: the cal bench "
             "(benches/nowla_bench.py cal) at tt on the schematic, three ways. The comparator "
             "reads the replica's load heads on the sense lines xas, xbs (each leaves its head "
             "through a 22.9 ohm rsil in nowla_replica and carries no DC); Iref' has the force "
             "lines xa, xb. The two test cases run on a copy of nowla_top that only this "
             "script writes (build/force_line/top_CASE.spice): "
             f"{R_TEST:g} ohm in series in each force line, between nowla_gmref's xa, xb and "
             "the core's; in force_5ohm the comparator also moves to nowla_gmref's end of the "
             "force lines, where it shares the line that carries Iref' (the connection before "
             "the sense lines), so that the 5 ohm lie between the load head and its tap.", "",
             "Commands:", ""]
    for case in CASES:
        lines.append(f"- {case}: `{shown[case]}`" + (
            "" if case == "as_built" else
            f" (the copy of signoff/nowla.toml whose cal bench runs `benches/force_line.py "
            f"bench` on build/force_line/top_{case}.spice)"))
    lines += ["", "| case | comparator inputs | added force-line resistance | code_a | code_b "
              "| code | gm (mS) | gm_err_pct | change from as_built |",
              "|---|---|---|---|---|---|---|---|---|"]
    for case in CASES:
        cmp_in, r = ABOUT[case]
        f = res.get(case)
        if f is None:
            lines.append(f"| {case} | {cmp_in} | {r} | failed: {failed.get(case, '')} "
                         "| | | | | |")
            continue
        ch = ("" if case == "as_built" or "as_built" not in res else
              f"{f['gm_err_pct'] - res['as_built']['gm_err_pct']:+.2f}")
        lines.append(f"| {case} | {cmp_in} | {r} | {f['code_a']:.0f} | {f['code_b']:.0f} "
                     f"| {f['code']:.0f} | {f['gm_core_ms']:.3f} | {f['gm_err_pct']:+.2f} "
                     f"| {ch} |")
    miss = []
    if all(c in res for c in CASES):
        d_s, d_f, per_code, miss = verdict(res)
        lines += ["", f"One code moves gm by {per_code:.2f} % at the as-built code "
                  "(gm_slope_final_ms over gm_core_ms), so the calibrated gm moves in steps "
                  "of about that size.", "",
                  f"Targets: with sensing, under {SENSED_MAX} % ({d_s:+.2f} %: "
                  f"{'met' if abs(d_s) < SENSED_MAX else 'missed'}); without sensing, about "
                  f"+1.2 % ({d_f:+.2f} %: "
                  f"{'met' if FORCE_RANGE[0] <= d_f <= FORCE_RANGE[1] else 'missed'}, "
                  f"taken as {FORCE_RANGE[0]} to {FORCE_RANGE[1]} %)."]
    else:
        miss = ["a case failed"]
    lines += ["", "Not run here: the extracted core (whose capacitance-only extraction has no "
              "line resistance), other corners, mismatch."]
    return "\n".join(lines) + "\n", miss


def main(argv):
    if len(argv) >= 2 and argv[1] == "bench":
        if len(argv) != 3:
            print(__doc__, file=sys.stderr)
            return 2
        return bench(argv[2])
    ap = argparse.ArgumentParser(description="force and sense lines: three cal runs")
    ap.add_argument("--doc", action="store_true", help="rewrite the record from the runs")
    ap.add_argument("--md", default=str(ROOT / "doc" / "force_line.md"))
    ap.add_argument("-j", type=int, default=2, help="cases run at once (one core each)")
    a = ap.parse_args(argv[1:])
    write_inputs()
    failed = {}
    if not a.doc:
        def run(item):
            case, (_, cmd) = item
            print("running:", runref.shown_command(cmd), flush=True)
            return case, subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
        with concurrent.futures.ThreadPoolExecutor(max(1, a.j)) as ex:
            for case, r in ex.map(run, commands().items()):
                if r.returncode != 0:
                    failed[case] = f"signoff sim exit {r.returncode}"
                    print((r.stdout + r.stderr)[-2000:], file=sys.stderr)
    res, stamps = {}, []
    for case in CASES:
        if case in failed:
            continue
        try:
            runs = collect(OUT / case, "cal")
            res[case] = case_figures(runs, case)
            stamps += [p.stat().st_mtime for p in (OUT / case / "spec" / "cal").rglob("command.log")]
        except (ForceLineError, FileNotFoundError) as e:
            failed[case] = str(e)
    when = datetime.datetime.fromtimestamp(max(stamps), datetime.timezone.utc) if stamps \
        else datetime.datetime.now(datetime.timezone.utc)
    text, miss = record(res, when, failed)
    Path(a.md).write_text(text)
    print(text)
    for m in miss:
        print("force_line:", m, file=sys.stderr)
    return 1 if failed or miss else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
