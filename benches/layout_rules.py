#!/usr/bin/env python3
"""Two of the kit's layout rules on the drawn core (a layout measure, no corner bears on it):
prints lu_b_max_um (largest distance from N+ outside a well to a substrate tie, LU.b) and
wide_space_violations (space beside wide lines, M1.e/f, M2..M5.e/f, TM2.bR), with per-layer
counts. Usage: layout_rules.py GDS [CELL]. The cell, and the ports that its drawing must
label, come from the netlist in $SIGNOFF_NETLIST (the one extracted from this GDS) when it is
set: the GDS's top cell must be that subcircuit, with every port labelled, so that the figures
are those of the circuit that the other benches simulate. Exits 1 when it cannot measure.
"""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))
from nowla_meas.layout_rules import measure, top_labels  # noqa: E402


def subckt_ports(netlist, cell):
    """Ports of .subckt CELL in a SPICE file (following .include), or None."""
    seen = set()

    def walk(path):
        path = Path(path)
        if path in seen or not path.is_file():
            return None
        seen.add(path)
        for line in path.read_text(errors="replace").splitlines():
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
                return [w for w in words[2:] if "=" not in w]
            m = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.I)
            if m:
                inc = Path(m.group(1))
                got = walk(inc if inc.is_absolute() else path.parent / inc)
                if got is not None:
                    return got
        return None

    return walk(netlist)


def main(argv):
    if len(argv) < 2:
        print("usage: layout_rules.py GDS [CELL]", file=sys.stderr)
        return 1
    gds = Path(argv[1])
    cell = argv[2] if len(argv) > 2 else gds.stem
    try:
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if netlist:
            ports = subckt_ports(netlist, cell)
            if ports is None:
                raise ValueError(f"{netlist} holds no .subckt {cell}")
            top, labels = top_labels(gds)
            if top != cell:
                raise ValueError(f"{gds}: top cell {top}, not {cell}")
            missing = [p for p in ports if p not in labels]
            if missing:
                raise ValueError(f"{gds}: ports of {cell} not labelled: {' '.join(missing)}")
            print(f"# {cell}: {len(ports)} ports of the netlist labelled in {gds}")
        res = measure(gds)
    except (OSError, ValueError) as err:
        print(f"layout_rules: {err}", file=sys.stderr)
        return 1
    for name, n in res["per_layer"].items():
        print(f"# {name}: {n} wide-line space violations")
    print(f"lu_b_max_um = {res['lu_b_max_um']:.3f}")
    print(f"wide_space_violations = {res['wide_space_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
