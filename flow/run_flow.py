#!/usr/bin/env python3
"""nowla_cal through the kit's stock OpenROAD flow, then timing at the slow and the fast
corner. Prints `route_violations`, `slack_slow_ns`, `slack_fast_ns` (each the worst of setup
and hold at that corner, with the SDC's 5% derate and the routed design's extracted
parasitics), the four slacks behind them, and `flow_minutes`; then the logic bench
(benches/logic/tb_nowla_cal.sv) again on the routed netlist with the kit's cell models,
as `gl_failures` and `gl_reset_unknowns` (every flip-flop starts at x there too).

Steps: `make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk` (synthesis to GDS, CORNERS = slow
fast, results in build/flow/), then flow/sta.tcl in openroad once per corner on
6_final.odb and 6_final.spef. Run from the project's root. Any failed step, or a report it
cannot read, exits non-zero.
"""
import json
import os
import re
import shutil
import subprocess
import sys
import time

DESIGN = "nowla_cal"
PLATFORM = "ihp-sg13g2"
LIBS = {
    "slow": "lib/sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "lib/sg13g2_stdcell_fast_1p32V_m40C.lib",
}
STA_LINE = re.compile(r"^STA (\w+) (\S+) (\S+)\s*$")


class FlowReportError(ValueError):
    """A flow or timing report is missing or garbled."""


def parse_sta(text, corner):
    """(setup_ns, hold_ns) from sta.tcl's output for one corner."""
    if not isinstance(text, str) or "STA END" not in text:
        raise FlowReportError(f"{corner}: timing run did not finish")
    found = [m for m in (STA_LINE.match(l.strip()) for l in text.splitlines()) if m]
    if len(found) != 1 or found[0].group(1) != corner:
        raise FlowReportError(f"{corner}: expected one STA line for this corner")
    try:
        setup, hold = float(found[0].group(2)), float(found[0].group(3))
    except ValueError as err:
        raise FlowReportError(f"{corner}: garbled slack: {err}") from None
    if setup != setup or hold != hold or abs(setup) > 1e3 or abs(hold) > 1e3:
        raise FlowReportError(f"{corner}: slack out of range (no constrained path?)")
    return setup, hold


def worst_slack(setup, hold):
    """The corner's figure: the lower of its setup and hold slack."""
    return min(setup, hold)


def parse_route_violations(metrics_text, drc_report_text):
    """Violations after detailed routing: the route step's final DRC count
    (detailedroute__route__drc_errors in 5_2_route.json), cross-checked with the DRC
    report, which lists one 'violation type' entry for each."""
    try:
        metrics = json.loads(metrics_text)
        count = metrics["detailedroute__route__drc_errors"]
    except (TypeError, ValueError, KeyError) as err:
        raise FlowReportError(f"route metrics unreadable: {err}") from None
    if not isinstance(count, int) or count < 0:
        raise FlowReportError(f"route violation count garbled: {count!r}")
    if drc_report_text is None:
        raise FlowReportError("no detailed-route DRC report")
    listed = len(re.findall(r"violation type", drc_report_text, flags=re.I))
    return max(count, listed)


def gate_level_bench(root, work, netlist, kit_verilog):
    """The self-checking logic bench on the routed netlist; returns its counts."""
    import importlib.util
    spec = importlib.util.spec_from_file_location(
        "run_logic", os.path.join(root, "benches", "logic", "run_logic.py"))
    run_logic = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(run_logic)
    vvp = os.path.join(work, "tb_gl.vvp")
    models = [os.path.join(kit_verilog, f) for f in ("sg13g2_stdcell.v", "sg13g2_udp.v")]
    run(["iverilog", "-g2012", "-o", vvp, os.path.join(root, "benches/logic/tb_nowla_cal.sv"),
         netlist, *models], os.path.join(work, "tb_gl_build.log"), timeout=300)
    log = os.path.join(work, "tb_gl.log")
    run(["vvp", "-n", vvp], log, timeout=300)
    try:
        return run_logic.parse_logic_output(open(log).read())
    except run_logic.LogicOutputError as err:
        sys.exit(f"run_flow: gate-level bench: {err}")


def run(cmd, log, env=None, timeout=3600):
    with open(log, "w") as fh:
        res = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, env=env, timeout=timeout)
    if res.returncode != 0:
        sys.stderr.write(open(log).read()[-3000:])
        sys.exit(f"run_flow: {' '.join(cmd[:3])} ... failed ({res.returncode}); see {log}")


def main():
    root = os.getcwd()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isdir(flow_home):
        sys.exit("run_flow: FLOW_HOME is not set to the stock flow")
    for f in ("flow/config.mk", "flow/nowla_cal.sdc", "flow/sta.tcl", "rtl/nowla_cal.sv"):
        if not os.path.isfile(os.path.join(root, f)):
            sys.exit(f"run_flow: missing {f} (run from the project's root)")
    work = os.path.join(root, "build", "flow")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    start = time.time()
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={root}/flow/config.mk",
         f"NOWLA_ROOT={root}", f"WORK_HOME={work}"], os.path.join(work, "flow.log"))
    minutes = (time.time() - start) / 60

    sub = os.path.join(PLATFORM, DESIGN, "base")
    results = os.path.join(work, "results", sub)
    try:
        metrics = open(os.path.join(work, "logs", sub, "5_2_route.json")).read()
    except OSError:
        metrics = None
    try:
        drc = open(os.path.join(work, "reports", sub, "5_route_drc.rpt")).read()
    except OSError:
        drc = None
    try:
        violations = parse_route_violations(metrics, drc)
    except FlowReportError as err:
        sys.exit(f"run_flow: {err}")

    platform_dir = os.path.join(flow_home, "platforms", PLATFORM)
    odb = os.path.join(results, "6_final.odb")
    spef = os.path.join(results, "6_final.spef")
    if not os.path.isfile(odb) or not os.path.isfile(spef):
        sys.exit("run_flow: no routed database or parasitics")
    slacks = {}
    for corner, lib in LIBS.items():
        env = dict(os.environ, NOWLA_CORNER=corner, NOWLA_LIBS=os.path.join(platform_dir, lib),
                   NOWLA_ODB=odb, NOWLA_SPEF=spef, PLATFORM_DIR=platform_dir,
                   NOWLA_SDC=os.path.join(root, "flow", "nowla_cal.sdc"))
        log = os.path.join(work, f"sta_{corner}.log")
        run(["openroad", "-exit", "-no_init", "-no_splash", os.path.join(root, "flow", "sta.tcl")],
            log, env=env, timeout=600)
        try:
            slacks[corner] = parse_sta(open(log).read(), corner)
        except FlowReportError as err:
            sys.exit(f"run_flow: {err}")

    kit_verilog = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2",
                               "libs.ref", "sg13g2_stdcell", "verilog")
    gl = gate_level_bench(root, work, os.path.join(results, "6_final.v"), kit_verilog)

    print(f"route_violations = {violations}")
    for corner in LIBS:
        setup, hold = slacks[corner]
        print(f"slack_{corner}_ns = {worst_slack(setup, hold):.4f}")
    for corner in LIBS:
        setup, hold = slacks[corner]
        print(f"setup_{corner}_ns = {setup:.4f}")
        print(f"hold_{corner}_ns = {hold:.4f}")
    print(f"gl_failures = {gl['failures']}")
    print(f"gl_reset_unknowns = {gl['reset_unknowns']}")
    print(f"flow_minutes = {minutes:.1f}")


if __name__ == "__main__":
    main()
