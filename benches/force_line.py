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

The calibrated code moves in whole steps (about 1.1 % of gm a code at tt), so beside the cal
bench each case runs a probe (bench sense_probe, this script's `probe` mode, added to the
copied configuration): the whole IP with the logic's levels held (cal_en 1, strobe low) at
every code 0 to 63 in each chop state, one operating point each, the comparator's input
difference printed; the DC zero crossing of each pass (a fractional code) is where that
pass's search turns, and the change of their mean against as_built, times the gm change a
code, gives the gm change without the code's steps.

Targets (design review, P3): with sensing, gm moves by under 0.2 % with the 5 ohm; without
it, by about +1.2 % (0.25 % an ohm: the Iref' drop over RL's 400 ohm). Both the cal bench's
gm_err_pct and the probe's figure are held to them.

Usage: force_line.py [-j CORES] [--doc] [--md PATH]   runs the three cases (CORES at once,
                                                       default 2), writes doc/force_line.md
         --doc   no simulation: rewrite the record from the runs in build/force_line
       force_line.py bench TOP    (signoff's cal command for the two test cases)
       force_line.py probe TOP    (signoff's command of the bench sense_probe, every case)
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


PROBE = "sense_probe"
CELLS = '["nowla_core", "nowla_iref", "nowla_gmref", "nowla_comparator"]'
PROBE_LINE = re.compile(r"^probe chop=([01]) code=(\d+) vd=(\S+)\s*$", re.M)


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


def top_path(case):
    """The nowla_top that a case simulates (relative to the project): the product's for
    as_built, else the case's copy."""
    return TOP.relative_to(ROOT) if case == "as_built" else \
        (OUT / f"top_{case}.spice").relative_to(ROOT)


def case_config(text, case):
    """signoff/nowla.toml's text with, for a test case, the cal bench's command replaced by
    this script's bench mode on the case's copy of nowla_top, and for every case the bench
    sense_probe (this script's probe mode on the case's nowla_top) added at the end; every
    other line is kept."""
    if text.count(CAL_CMD) != 1:
        raise ForceLineError(f"signoff/nowla.toml: the cal bench's line {CAL_CMD!r} not found once")
    top = top_path(case)
    if case != "as_built":
        text = text.replace(CAL_CMD, f'command = "build/venv/bin/python benches/force_line.py '
                                     f'bench {top}"')
    return (text.rstrip("\n") + "\n\n# added by benches/force_line.py: the comparator's input "
            "over the codes (no row)\n[[bench]]\n"
            f'name = "{PROBE}"\ncommand = "build/venv/bin/python benches/force_line.py probe {top}"\n'
            f"cell = {CELLS}\n")


def comparator_inputs(text):
    """The nets of the comparator's inputs (inp, inn) in a nowla_top text."""
    m = re.findall(r"^Xcmp\s+(\S+)\s+(\S+)\s", text, re.M)
    if len(m) != 1:
        raise ForceLineError(f"nowla_top: {len(m)} comparator lines (Xcmp), not one")
    return m[0]


def probe_deck(inc, inp, inn, held):
    """The whole IP with the logic's levels held (nowla_bench.sources, cal_en 1, strobe low):
    an operating point at every code 0..63 in each chop state, echoing the comparator's input
    difference v(inp) - v(inn) as `probe chop=C code=K vd=V`. held: the deck text of the
    held sources (nowla_bench.sources of the trial levels)."""
    lines = ["let hvv = c_vdd", 'set hv = "$&hvv"']
    for chop in (0, 1):
        lines.append(f"alter vh_chop dc = {'$hv' if chop else '0'}")
        for code in range(64):
            lines += [f"alter vh_b{i} dc = {'$hv' if (code >> i) & 1 else '0'}" for i in range(6)]
            lines += ["op", f"let vd = v(xtop.{inp}) - v(xtop.{inn})",
                      f'echo "probe chop={chop} code={code} vd=$&vd"']
    return ("* Nowla: the comparator's input over the codes, cal_en high, strobe low\n" + inc
            + ".csparam c_vdd = {vdd}\nRsrc rfin 0 50\nRload rfout 0 50\n"
            "* the comparator's SR latch holds either state with the strobe low: a guess\n"
            ".nodeset v(cmp)=0\n" + held + ".control\n" + "\n".join(lines)
            + "\n.endc\n.end\n")


def crossings(vd):
    """{chop: {code: vd}} -> {chop: the fractional code where vd crosses 0}: pass A (chop 0)
    must rise through 0 with the code and pass B (chop 1) fall through it, once each."""
    out = {}
    for chop, sign in ((0, 1), (1, -1)):
        v = vd.get(chop, {})
        if sorted(v) != list(range(64)):
            raise ForceLineError(f"chop {chop}: {len(v)} of 64 codes probed")
        s = [sign * v[k] for k in range(64)]
        turns = [k for k in range(63) if (s[k] > 0) != (s[k + 1] > 0)]
        if len(turns) != 1 or not s[turns[0]] <= 0 < s[turns[0] + 1]:
            raise ForceLineError(f"chop {chop}: the comparator's input does not "
                                 f"{'rise' if sign > 0 else 'fall'} through 0 once over the codes")
        k = turns[0]
        out[chop] = k + (-s[k]) / (s[k + 1] - s[k])
    return out


def probe(top):
    """signoff's command of the bench sense_probe: the comparator's input over the codes with
    nowla_top from `top`; prints the crossings of pass A and B and their mean."""
    import nowla_bench as nb
    try:
        top = Path(top).resolve()
        inp, inn = comparator_inputs(top.read_text())
        run_dir = Path(nb.env("SIGNOFF_DIR"))
        run_dir.mkdir(parents=True, exist_ok=True)
        inc = nb.setup(run_dir)
        line = f".include {TOP}\n"
        if inc.count(line) != 1:
            raise nb.BenchError(f"nowla_bench.setup includes {TOP} not once")
        inc = inc.replace(line, f".include {top}\n")
        log = nb.run_ngspice(run_dir, "probe", probe_deck(inc, inp, inn,
                                                          nb.sources(nb.replica_levels(32, 0))))
        vd = {}
        for m in PROBE_LINE.finditer(log):
            vd.setdefault(int(m.group(1)), {})[int(m.group(2))] = float(m.group(3))
        x = crossings(vd)
    except (nb.BenchError, ForceLineError, ValueError, OSError) as e:
        print(f"force_line probe: {e}", file=sys.stderr)
        return 1
    print(f"cross_a = {x[0]:.6g}\ncross_b = {x[1]:.6g}\ncross_mean = {(x[0] + x[1]) / 2:.6g}")
    return 0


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


def case_figures(runs, case, names=FIGS):
    """The one run's figures of a case ({run: figures} as sweep_util.collect gives them)."""
    if len(runs) != 1:
        raise ForceLineError(f"{case}: {len(runs)} runs, not one")
    (f,) = runs.values()
    missing = [k for k in names if k not in f]
    if missing:
        raise ForceLineError(f"{case}: figures missing: {', '.join(missing)}")
    return f


def verdict(res):
    """{case: figures (the cal bench's and the probe's)} -> {d_s, d_f: the gm_err_pct change of
    sensed_5ohm and force_5ohm from as_built; p_s, p_f: the same by the probe's crossings (the
    change of cross_mean times the gm change a code); per_code: the percent of gm one code
    moves at the as-built code}, [misses]."""
    base = res["as_built"]
    per_code = 100.0 * base["gm_slope_final_ms"] / base["gm_core_ms"]
    if not per_code > 0:
        raise ForceLineError(f"the gm slope a code is {per_code:.3g} %: not positive")
    v = {"per_code": per_code,
         "d_s": res["sensed_5ohm"]["gm_err_pct"] - base["gm_err_pct"],
         "d_f": res["force_5ohm"]["gm_err_pct"] - base["gm_err_pct"],
         "p_s": (res["sensed_5ohm"]["cross_mean"] - base["cross_mean"]) * per_code,
         "p_f": (res["force_5ohm"]["cross_mean"] - base["cross_mean"]) * per_code}
    miss = []
    for k, what in (("d_s", "gm_err_pct"), ("p_s", "the probe's crossings")):
        if not abs(v[k]) < SENSED_MAX:
            miss.append(f"with sensing the 5 ohm move gm by {v[k]:+.2f} % ({what}), "
                        f"not under {SENSED_MAX} %")
    for k, what in (("d_f", "gm_err_pct"), ("p_f", "the probe's crossings")):
        if not FORCE_RANGE[0] <= v[k] <= FORCE_RANGE[1]:
            miss.append(f"without sensing the 5 ohm move gm by {v[k]:+.2f} % ({what}), not "
                        f"about +1.2 % ({FORCE_RANGE[0]} to {FORCE_RANGE[1]})")
    return v, miss


def commands():
    """{(case, bench): (config, command, out folder)}: the cal bench of each case (as_built on
    signoff/nowla.toml itself) and each case's probe."""
    out = {}
    for case in CASES:
        cfg = OUT / f"{case}.toml"
        for bench, c, folder in (("cal", CONFIG if case == "as_built" else cfg, OUT / case),
                                 (PROBE, cfg, OUT / f"{case}_probe")):
            out[(case, bench)] = (c, ["signoff", "sim", str(c), bench, "--corner", CORNER,
                                      "--schematic", "--out", str(folder)], folder)
    return out


def write_inputs():
    OUT.mkdir(parents=True, exist_ok=True)
    top, cfg = TOP.read_text(), CONFIG.read_text()
    for case in CASES:
        if case != "as_built":
            (OUT / f"top_{case}.spice").write_text(case_top(top, case))
        (OUT / f"{case}.toml").write_text(case_config(cfg, case))


def record(res, when, failed):
    """The text of doc/force_line.md and the misses."""
    cmds = commands()
    lines = ["# Force and sense lines at the replica's load heads", "",
             "Generated by benches/force_line.py (`make force-line`) from runs of "
             f"{when.strftime('%Y-%m-%d')} (UTC), {runref.commit(ROOT, when)}: the cal bench "
             "(benches/nowla_bench.py cal) at tt on the schematic, three ways. The comparator "
             "reads the replica's load heads on the sense lines xas, xbs (each leaves its head "
             "through a 22.9 ohm rsil in nowla_replica and carries no DC); Iref' has the force "
             "lines xa, xb. The two test cases run on a copy of nowla_top that only this "
             "script writes (build/force_line/top_CASE.spice): "
             f"{R_TEST:g} ohm in series in each force line, between nowla_gmref's xa, xb and "
             "the core's; in force_5ohm the comparator also moves to nowla_gmref's end of the "
             "force lines, where it shares the line that carries Iref' (the connection before "
             "the sense lines), so that the 5 ohm lie between the load head and its tap. "
             "The product netlist has no switch for either.", "",
             "The calibrated code moves in whole steps, so each case also runs a probe (bench "
             f"{PROBE}, added to the case's copy of signoff/nowla.toml): the same nowla_top "
             "with the logic's levels held (cal_en 1, strobe low), one operating point at every "
             "code 0 to 63 in each chop state, the comparator's input difference at each; "
             "cross_a and cross_b are the fractional codes where pass A's and pass B's input "
             "crosses 0 (each pass's search ends at the code below its crossing, with no "
             "comparator offset), and the gm change without the code's steps is the change of "
             "their mean times the gm change a code.", "",
             "Commands:", ""]
    for case in CASES:
        for bench in ("cal", PROBE):
            cfg, cmd, _ = cmds[(case, bench)]
            note = "" if (case, bench) == ("as_built", "cal") else (
                f" (build/force_line/{case}.toml: signoff/nowla.toml with the bench "
                f"{PROBE} added" + ("" if case == "as_built" else
                                    ", and its cal bench run by `benches/force_line.py bench` "
                                    f"on build/force_line/top_{case}.spice") + ")")
            lines.append(f"- {case}, {bench}: `{runref.shown_command(cmd)}`{note}")
    lines += ["", "| case | comparator inputs | added force-line resistance | code_a | code_b "
              "| code | gm (mS) | gm_err_pct | change from as_built | cross_a | cross_b "
              "| gm change by the crossings |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    v, miss = None, []
    if all(c in res for c in CASES):
        try:
            v, miss = verdict(res)
        except ForceLineError as e:
            miss = [str(e)]
    else:
        miss = ["a case failed"]
    for case in CASES:
        cmp_in, r = ABOUT[case]
        f = res.get(case)
        if f is None:
            lines.append(f"| {case} | {cmp_in} | {r} | failed: {failed.get(case, '')} "
                         "| | | | | | | | |")
            continue
        ch = {"as_built": ("", ""), "sensed_5ohm": ("d_s", "p_s"),
              "force_5ohm": ("d_f", "p_f")}[case]
        ch = [f"{v[k]:+.{d}f}" if v and k else "" for k, d in zip(ch, (2, 3))]
        lines.append(f"| {case} | {cmp_in} | {r} | {f['code_a']:.0f} | {f['code_b']:.0f} "
                     f"| {f['code']:.0f} | {f['gm_core_ms']:.3f} | {f['gm_err_pct']:+.2f} "
                     f"| {ch[0]} | {f['cross_a']:.3f} | {f['cross_b']:.3f} | {ch[1]} |")
    if v:
        def small(x):
            return "met" if abs(x) < SENSED_MAX else "missed"

        def about(x):
            return "met" if FORCE_RANGE[0] <= x <= FORCE_RANGE[1] else "missed"
        lines += ["", f"One code moves gm by {v['per_code']:.2f} % at the as-built code "
                  "(the cal bench's gm_slope_final_ms over gm_core_ms).", "",
                  f"Targets (design review of the plan, P3): with sensing, gm moves by under "
                  f"{SENSED_MAX} %: {v['d_s']:+.2f} % by gm_err_pct ({small(v['d_s'])}), "
                  f"{v['p_s']:+.3f} % by the crossings ({small(v['p_s'])}); without sensing, "
                  f"by about +1.2 % (taken as {FORCE_RANGE[0]} to {FORCE_RANGE[1]} %): "
                  f"{v['d_f']:+.2f} % by gm_err_pct ({about(v['d_f'])}), "
                  f"{v['p_f']:+.3f} % by the crossings ({about(v['p_f'])})."]
    lines += ["", "Not run here: the extracted core (whose capacitance-only extraction has no "
              "line resistance, so the drawn force lines' own resistance is not in any bench), "
              "other corners, mismatch."]
    return "\n".join(lines) + "\n", miss


def main(argv):
    if len(argv) >= 2 and argv[1] in ("bench", "probe"):
        if len(argv) != 3:
            print(__doc__, file=sys.stderr)
            return 2
        return (bench if argv[1] == "bench" else probe)(argv[2])
    ap = argparse.ArgumentParser(description="force and sense lines: three cal runs")
    ap.add_argument("--doc", action="store_true", help="rewrite the record from the runs")
    ap.add_argument("--md", default=str(ROOT / "doc" / "force_line.md"))
    ap.add_argument("-j", type=int, default=2, help="runs at once (one core each)")
    a = ap.parse_args(argv[1:])
    write_inputs()
    cmds = commands()
    failed = {}
    if not a.doc:
        def run(item):
            key, (_, cmd, _) = item
            print("running:", runref.shown_command(cmd), flush=True)
            return key, subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
        with concurrent.futures.ThreadPoolExecutor(max(1, a.j)) as ex:
            for (case, bench_name), r in ex.map(run, cmds.items()):
                if r.returncode != 0:
                    failed[case] = f"signoff sim {bench_name} exit {r.returncode}"
                    print((r.stdout + r.stderr)[-2000:], file=sys.stderr)
    res, stamps = {}, []
    for case in CASES:
        if case in failed:
            continue
        try:
            f = {}
            for bench_name, names in (("cal", FIGS), (PROBE, ("cross_a", "cross_b", "cross_mean"))):
                folder = cmds[(case, bench_name)][2]
                f.update(case_figures(collect(folder, bench_name), case, names))
                stamps += [p.stat().st_mtime for p in (folder / "spec").rglob("command.log")]
            res[case] = f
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
