"""nowla_core: the drawn core of the LNA (signal path, replica, passives, DAC).
Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout python layout/nowla_core.py OUT.gds
First cut: the input row only (see the sub-block files beside this one)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from core_kit import UM, pya  # noqa: E402
from core_input import draw_input_row  # noqa: E402


def main(out):
    layout = pya.Layout()
    layout.dbu = 1.0 / UM
    top = layout.create_cell("nowla_core")
    placed = draw_input_row(layout, top, 10.0, 10.0)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)
    box = top.dbbox()
    print(f"nowla_core: {len(placed)} devices placed, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/nowla_core.gds")
