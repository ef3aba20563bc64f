"""Input row: the 24 copies of the 8 um 4-finger sg13_lv_nmos (M1a..M1t and the
replica's MA1, MA2, MB1, MB2) in one row, one orientation, two dummies at each end.
The replica devices sit at positions 7, 10, 15, 18 of 24 as A B B A (MA at 7 and 18,
MB at 10 and 15), so that each half's centroid is the row's: a gradient along the row
moves both halves alike. Also the small drawing helpers that core_signal.py uses
(rectangles, via arrays, the strap bars over a multi-finger device).

Each device has its sources (even Metal1 strips) on a Metal2 bar over the lower half of
its fingers and its drains (odd strips) on a Metal2 bar over the upper half; the gates
join in a poly bar below the fingers. M1's gates are contacted on the gi bus under
the row (Metal1, 2.2 um: two metal levels below the s plate over it, so little gi-s
coupling); MA and MB carry a poly stem down to their own tracks (qa, qb) further down."""
from core_kit import UM, pcell, pya

PITCH = 4.0          # um between device origins (device is 2.34 um wide)
REPLICA = {7: "MA1", 10: "MB1", 15: "MB2", 18: "MA2"}   # 1-based positions: A B B A
FP = 0.51            # finger pitch of the kit's nmos (0.13 um gate, 0.16 um contact strip)

M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
POLY, CONT = (5, 0), (6, 0)
VIA = {M1: (19, 0), M2: (29, 0), M3: (49, 0), M4: (66, 0)}   # via above each metal
UP = {M1: M2, M2: M3, M3: M4, M4: M5}
TV1 = (125, 0)

# rows below and above the input row, relative to its origin y (um)
GI_TRACK = (-0.48, -0.22)      # Metal1 over the gate contacts
GI_BUS = (-2.4, -0.22)         # Metal1 gate bus (low resistance along the row)
QA_TRACK = (-3.45, -3.05)      # Metal1, MA's gates (0.65 um from the gi bus)
QB_TRACK = (-4.69, -4.29)      # Metal1, MB's gates (0.84 um from the ptap's metal)
TAP_LOW = -6.5                 # ptap strip below the row (1 um)
TAP_MID = 2.6                  # ptap strip between the input and cascode rows (1 um)
LOW_BAR = (0.05, 0.85)         # Metal2 over the lower half of 2 um fingers
HIGH_BAR = (1.15, 1.95)        # Metal2 over the upper half


def rect(cell, layer, x1, y1, x2, y2):
    li = cell.layout().layer(*layer)
    cell.shapes(li).insert(pya.Box(round(min(x1, x2) * UM), round(min(y1, y2) * UM),
                                   round(max(x1, x2) * UM), round(max(y1, y2) * UM)))


def box(x1, y1, x2, y2):
    return pya.Box(round(x1 * UM), round(y1 * UM), round(x2 * UM), round(y2 * UM))


def vias(cell, layer, x1, y1, x2, y2, size=0.19, space=0.30, margin=0.06):
    """An array of vias (layer) inside the box, margin from its edges; 0.30 um space
    (V1.b1, Vn.b1: arrays over 3 x 3)."""
    pitch = size + space
    nx = max(1, int((x2 - x1 - 2 * margin - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - 2 * margin - size) / pitch + 1e-6) + 1)
    x0 = (x1 + x2 - (nx - 1) * pitch - size) / 2
    y0 = (y1 + y2 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            rect(cell, layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def stack(cell, lo, hi, x1, y1, x2, y2):
    """Metal pads lo..hi over the box, with via arrays between each pair."""
    order = [M1, M2, M3, M4, M5]
    a, b = order.index(lo), order.index(hi)
    for k in range(a, b + 1):
        rect(cell, order[k], x1, y1, x2, y2)
    for k in range(a, b):
        vias(cell, VIA[order[k]], x1, y1, x2, y2)


def top_via(cell, x1, y1, x2, y2):
    """TopVia1 array (0.42 um, space 0.42) with TopMetal1's 0.42 um enclosure inside the box."""
    vias(cell, TV1, x1, y1, x2, y2, size=0.42, space=0.42, margin=0.44)


def strip_x(x, k):
    """Left edge of Metal1 strip k of a device at x."""
    return x + 0.07 + FP * k


def fet_bars(cell, x, y, nf, low_set, fh=2.0, low=LOW_BAR, high=HIGH_BAR, bars=True):
    """Via1 on strips of low_set (0: even, 1: odd) under a Metal2 bar over the lower half
    of the fingers, the other strips under a bar over the upper half. Returns the bars."""
    width = FP * nf + 0.3
    out = []
    for band, parity in ((low, low_set), (high, 1 - low_set)):
        yc = y + (band[0] + band[1]) / 2 if fh >= 2 else y + fh / 2
        for k in range(parity, nf + 1, 2):
            sx = strip_x(x, k) + 0.08
            rect(cell, M1, sx - 0.145, yc - 0.145, sx + 0.145, yc + 0.145)
            rect(cell, VIA[M1], sx - 0.095, yc - 0.095, sx + 0.095, yc + 0.095)
        b = (x - 0.1, y + band[0], x + width + 0.1, y + band[1])
        if bars:
            rect(cell, M2, *b)
        out.append(b)
    return out


def gate_bar(cell, x, y, nf, contacts=True, top=False, fh=2.0):
    """Poly bar joining the fingers below them (or above, top=True); contacts on it at
    each finger. Returns the y range of the contacts."""
    x1, x2 = x + 0.25, x + 0.56 + FP * (nf - 1)
    if top:
        py = (y + fh + 0.18, y + fh + 0.5)
        cy = (y + fh + 0.27, y + fh + 0.43)
    else:
        py = (y - 0.5, y - 0.18)
        cy = (y - 0.43, y - 0.27)
    rect(cell, POLY, x1, py[0], x2, py[1])
    if contacts:
        for k in range(nf):
            cx = x + 0.405 + FP * k
            rect(cell, CONT, cx - 0.08, cy[0], cx + 0.08, cy[1])
    return cy


def gate_stem(cell, x, y, nf, track):
    """Poly stem from the bar below the fingers down to a Metal1 track (y range from the
    device's origin), with contacts there: a gate that must not touch the track it crosses."""
    cx = x + (FP * nf + 0.3) / 2
    mid = y + (track[0] + track[1]) / 2
    rect(cell, POLY, cx - 0.3, mid - 0.15, cx + 0.3, y - 0.5)
    for dx in (-0.17, 0.17):
        rect(cell, CONT, cx + dx - 0.08, mid - 0.08, cx + dx + 0.08, mid + 0.08)
    rect(cell, POLY, cx - 0.33, mid - 0.23, cx + 0.33, mid + 0.23)


def row_names():
    """Names along the row, left to right, dummies included."""
    m1 = iter("abcdefghijklmnopqrst")
    names = ["dummy", "dummy"]
    for pos in range(1, 25):
        names.append(REPLICA.get(pos) or "M1" + next(m1))
    return names + ["dummy", "dummy"]


def draw_input_row(layout, top, x0, y0, bars=None):
    """Places and straps the row with its lower left device at (x0, y0) um. Returns the
    names placed; fills bars (if given) with each device's x and its two Metal2 bars."""
    dev = pcell(layout, "nmos", w="8u", l="0.13u", ng="4")
    names = row_names()
    bars = {} if bars is None else bars
    n = len(names)
    for i, name in enumerate(names):
        x = x0 + i * PITCH
        top.insert(pya.CellInstArray(dev.cell_index(), pya.Trans(round(x * UM), round(y0 * UM))))
        if name == "dummy":
            # dummy: gate, source and drain at vss (strips up to the mid tap, gate to strip 0)
            gate_bar(top, x, y0, 4)
            rect(top, M1, x + 0.2, y0 + GI_TRACK[0], x + 2.14, y0 + GI_TRACK[1])
            rect(top, M1, strip_x(x, 0), y0 + GI_TRACK[0], strip_x(x, 0) + 0.16, y0)
            for k in range(5):
                rect(top, M1, strip_x(x, k), y0 + 1.9, strip_x(x, k) + 0.16, y0 + TAP_MID + 0.5)
            continue
        bars[name] = (x, *fet_bars(top, x, y0, 4, 0))   # sources low, drains high
        if name.startswith("M1"):      # M1a..t: gate contacts under the gi bus
            gate_bar(top, x, y0, 4)
        else:                          # MA, MB: gate stem across the gi bus to qa or qb
            gate_bar(top, x, y0, 4, contacts=False)
            gate_stem(top, x, y0, 4, QA_TRACK if name.startswith("MA") else QB_TRACK)
    # gi bus over the M1 gate contacts: from the first to the last active device
    xa, xb = x0 + 2 * PITCH - 0.1, x0 + (n - 3) * PITCH + 2.6
    rect(top, M1, xa, y0 + GI_BUS[0], xb, y0 + GI_BUS[1])
    # substrate ties (LU.b): a ptap strip below the gate tracks and one above the row
    length = n * PITCH - (PITCH - 2.34)
    tap = pcell(layout, "ptap1", w=f"{length:.2f}u", l="1u")
    for ty in (y0 + TAP_LOW, y0 + TAP_MID):
        top.insert(pya.CellInstArray(tap.cell_index(), pya.Trans(round(x0 * UM), round(ty * UM))))
    return names
