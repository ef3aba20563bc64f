"""Helpers for the make targets that run a bench over many points outside CI (crossings,
comparator offset): run `signoff sim`, then collect each run folder's `name = number` lines.
"""
import re
import subprocess
from pathlib import Path

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def signoff_sim(config, bench, out, corner, at=(), extra=()):
    cmd = ["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(out)]
    for a in at:
        cmd += ["--at", a]
    cmd += list(extra)
    r = subprocess.run(cmd, capture_output=True, text=True)
    return r.returncode, r.stdout + r.stderr


def collect(out, bench):
    """{run folder name: {figure: value}} from every run of `bench` under `out`."""
    res = {}
    base = Path(out) / "spec" / bench
    if not base.is_dir():
        raise FileNotFoundError(f"{base}: no runs")
    for d in sorted(base.iterdir()):
        log = d / "command.log"
        if not log.exists():
            log = d / "run.log"
        if not log.exists():
            continue
        figs = {}
        for line in log.read_text().splitlines():
            m = LINE.match(line)
            if m:
                figs[m.group(1)] = float(m.group(2))
        res[d.name] = figs
    return res
