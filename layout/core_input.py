"""Input row: the 24 copies of the 8 um 4-finger sg13_lv_nmos (M1a..M1t and the
replica's MA1, MA2, MB1, MB2) in one row, one orientation, two dummies at each end.
The replica devices sit at positions 7, 10, 15, 18 of 24 (MA, MB alternating), so
their centroid is the row's."""
from core_kit import UM, pcell, pya

PITCH = 4.0          # um between device origins (device is 2.34 um wide)
REPLICA = {7: "MA1", 10: "MB1", 15: "MA2", 18: "MB2"}   # 1-based positions


def row_names():
    """Names along the row, left to right, dummies included."""
    m1 = iter("abcdefghijklmnopqrst")
    names = ["dummy", "dummy"]
    for pos in range(1, 25):
        names.append(REPLICA.get(pos) or "M1" + next(m1))
    return names + ["dummy", "dummy"]


def draw_input_row(layout, top, x0, y0):
    """Places the row with its lower left at (x0, y0) um; returns the names placed."""
    dev = pcell(layout, "nmos", w="8u", l="0.13u", ng="4")
    names = row_names()
    for i, _ in enumerate(names):
        top.insert(pya.CellInstArray(dev.cell_index(),
                                     pya.Trans(int((x0 + i * PITCH) * UM), int(y0 * UM))))
    # substrate ties (LU.b): a ptap strip below and above the row, 1 um wide
    length = len(names) * PITCH
    tap = pcell(layout, "ptap1", w=f"{length}u", l="1u")
    for ty in (y0 - 3.0, y0 + 4.5):
        top.insert(pya.CellInstArray(tap.cell_index(), pya.Trans(int(x0 * UM), int(ty * UM))))
    return names
