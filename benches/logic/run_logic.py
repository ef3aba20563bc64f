#!/usr/bin/env python3
"""Logic bench: builds rtl/nowla_cal.sv with its self-checking Icarus bench, runs it and
prints the figures `failures`, `reset_unknowns`, `checks` and `done_clocks`.

The bench (benches/logic/tb_nowla_cal.sv) counts its own checks and prints
`LOGIC name = value` lines and a closing `LOGIC END`. This script only builds, runs and
reads that text; any build or run error, or an output without the END line or any of the
expected counts, makes it exit non-zero, so a bench that cannot run never passes.

Run from the project's root (signoff starts command benches there). Work files go to
$SIGNOFF_DIR if it is set, else build/logic/.
"""
import os
import re
import subprocess
import sys

FIGURES = ("checks", "failures", "reset_unknowns", "done_clocks")
SOURCES = ("benches/logic/tb_nowla_cal.sv", "rtl/nowla_cal.sv")
LINE = re.compile(r"^LOGIC (\w+) = (-?\d+)\s*$")


class LogicOutputError(ValueError):
    """The bench's output is missing, cut short or garbled."""


def parse_logic_output(text):
    """Read the counts from the bench's output.

    Returns {name: int} for every name in FIGURES. Raises LogicOutputError when the
    output has no `LOGIC END`, misses or repeats a count, holds a garbled `LOGIC` line,
    or its counts contradict each other (no checks, more failures than checks).
    """
    if not isinstance(text, str) or not text.strip():
        raise LogicOutputError("no output from the logic bench")
    values = {}
    ended = False
    for raw in text.splitlines():
        line = raw.strip()
        if not line.startswith("LOGIC"):
            continue
        if line == "LOGIC END":
            ended = True
            continue
        if ended:
            raise LogicOutputError(f"line after LOGIC END: {line!r}")
        m = LINE.match(line)
        if not m:
            raise LogicOutputError(f"garbled line: {line!r}")
        name, value = m.group(1), int(m.group(2))
        if name in values:
            raise LogicOutputError(f"{name} printed twice")
        values[name] = value
    if not ended:
        raise LogicOutputError("no LOGIC END: the bench stopped early")
    missing = [n for n in FIGURES if n not in values]
    if missing:
        raise LogicOutputError(f"missing counts: {', '.join(missing)}")
    if values["checks"] <= 0:
        raise LogicOutputError("the bench made no checks")
    if not 0 <= values["failures"] <= values["checks"]:
        raise LogicOutputError("failures out of range")
    if values["reset_unknowns"] < 0:
        raise LogicOutputError("reset_unknowns out of range")
    return {n: values[n] for n in FIGURES}


def main():
    root = os.getcwd()
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(root, "build", "logic")
    os.makedirs(work, exist_ok=True)
    vvp = os.path.join(work, "tb_nowla_cal.vvp")
    for src in SOURCES:
        if not os.path.isfile(os.path.join(root, src)):
            sys.exit(f"run_logic: missing {src} (run from the project's root)")
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", vvp, *SOURCES],
                           cwd=root, capture_output=True, text=True)
    sys.stderr.write(build.stdout + build.stderr)
    if build.returncode != 0:
        sys.exit(f"run_logic: iverilog failed ({build.returncode})")
    run = subprocess.run(["vvp", "-n", vvp], cwd=work, capture_output=True, text=True,
                         timeout=300)
    with open(os.path.join(work, "tb_nowla_cal.log"), "w") as log:
        log.write(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.stderr.write(run.stdout[-4000:] + run.stderr)
        sys.exit(f"run_logic: vvp failed ({run.returncode})")
    try:
        figures = parse_logic_output(run.stdout)
    except LogicOutputError as err:
        sys.stderr.write(run.stdout[-4000:])
        sys.exit(f"run_logic: {err}")
    for line in run.stdout.splitlines():
        if line.startswith("FAIL"):
            sys.stderr.write(line + "\n")
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
