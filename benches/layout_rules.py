#!/usr/bin/env python3
"""Two of the kit's layout rules on the drawn core (a layout measure, no corner bears on it):
prints lu_b_max_um (largest distance from N+ outside a well to a substrate tie, LU.b) and
wide_space_violations (space beside wide lines, M1.e/f, M2..M5.e/f, TM2.bR), with per-layer
counts. Usage: layout_rules.py [GDS] (default build/gds/nowla_core.gds). Exits 1 when it
cannot measure.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))
from nowla_meas.layout_rules import measure  # noqa: E402


def main(argv):
    gds = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "gds" / "nowla_core.gds"
    try:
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
