"""core_signal: the signal path of the drawn core (nowla_cascode, nowla_follower,
nowla_mirror, and the replica's MA, MB and their cascodes).

Floorplan (x east, y north; the replica cell sits east of the input and cascode rows):
  south edge (RF side): g (under Cin), d, gi, s (the source plate under the input row);
  west edge: rfout (at Cout); east edge: vb, pb, vc, qa, qb, cg, sr, xa, xb; north: vdd, vss.
  rows, south to north: input row (M1 x20, the replica's MA and MB as A B B A, dummies),
  cascode row (M2a..d, MA2c, MB2c, M2e..h, centred on the input row's centre), follower
  M4 row, follower M5 row with M3 and M3c beside M5; east of the follower, over the
  cascode row's east half: Mik (own n-well and ntap), Mkb and Mka.
  Cin and Cout in a column west of the rows, Cvc above the follower next to the vdd
  strap, Cvb east of it next to M3, Rbias east of the rows.
Metal plan: Metal2 bars over each device (sources low, drains high); gi a Metal1 bus
under the input row (two levels below the s plate over it); s a Metal3 plate to the
south edge; m a Metal2 plate between the input and cascode rows, over the whole of both,
with islands at the replica's drain bars and its cascodes' source bars; ma and mb two
Metal3 lines over one span (MA1 to MA2), each joined to its two input devices and its
cascode by Metal4 drops; d a Metal3 plate over all eight M2 drains, up to the follower's
gate track (the follower sits over M2a..d), with islands for xa and xb over the replica's
cascodes; fs a Metal2-Metal4 plate between the two follower rows, up to Cout's top plate
on TopMetal1. M2's gates are on vc, the cascode gate bias, with its own pin: a Metal1
track under the cascode row, wide under the M2s, fed by Cvc's top plate through a Metal5
column beside the row's west end and by the mirror (M3c's gate, Mik, Mkb) through the gap
between MA2c and MB2c.

Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout $PYTHON_EXE layout/core_signal.py OUT.gds
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from core_kit import UM, pcell, pya  # noqa: E402
from core_input import (M1, M2, M3, M4, M5, TM1, VIA, GI_BUS, QA_TRACK, QB_TRACK,  # noqa: E402
                        POLY, CONT, TAP_LOW, TAP_MID, FP, PITCH, box, draw_input_row, fet_bars,
                        gate_bar, gate_stem, rect, stack, strip_x, top_via, vias)

X0 = 56.0            # input row's first device (west of it: Cin, Cout, the d and vdd straps)
Y1 = 7.0             # input row (south of it: gate tracks, tap, s plate to the south edge)
YC = Y1 + 6.0        # cascode row
YF = YC + 5.5        # follower M4 row
Y5 = YF + 4.0        # follower M5 row (gates on top)
XR = X0 + 27 * 4.0 + 2.34    # east end of the input row
XE = XR + 7.0                # east edge (pins)
VC_TRACK = (-0.6, -0.22)     # under the cascode row, Metal1
CG_TRACK = (-1.95, -1.65)
D_TRACK = (-0.6, -0.22)      # under the M4 row
VB_TRACK = (2.22, 2.6)       # over the M5 row
F_PITCH = 11.3               # follower devices (10.5 um wide)
NWELL = (31, 0)
W_BIG = FP * 20 + 0.3        # 10.5 um: M2 and the follower's devices (20 fingers)
W_REP = FP * 16 + 0.3        # 8.46 um: MA2c, MB2c (16 fingers)
G_CAS = 0.8                  # space between the cascode row's devices
ROW_MID = X0 + 2 * PITCH + (23 * PITCH + 2.34) / 2   # the input row's centre (24 devices)
# cascode row, west to east: M2a..d, the replica's cascodes in the middle, M2e..h, so that
# m (M1's drains to M2's sources) and d (M2's drains) are symmetric about the row's centre
CAS_ROW = ["M2a", "M2b", "M2c", "M2d", "MA2c", "MB2c", "M2e", "M2f", "M2g", "M2h"]
REP_NAMES = ("MA1", "MB1", "MB2", "MA2")
MA_LINE = (2.6, 3.4)         # Metal3 above the input row (from Y1): ma, then mb
MB_LINE = (3.8, 4.6)
VC_COL = (X0 - 2.45, X0 + 0.15)  # Metal5 column from Cvc down to the vc track, west of the rows
F_END = X0 + 8.0 + 3 * F_PITCH + W_BIG + 0.1     # east end of the follower's rows
XB_LINE = (YF + 0.7, YF + 1.5)   # Metal4, xb and xa east to their pins, north of the d plate
XA_LINE = (YF + 2.0, YF + 2.8)


def cascode_row():
    """[(name, x)] of the cascode row's devices, centred on the input row's centre."""
    widths = [W_REP if n in ("MA2c", "MB2c") else W_BIG for n in CAS_ROW]
    x = ROW_MID - (sum(widths) + G_CAS * (len(widths) - 1)) / 2
    out = []
    for n, w in zip(CAS_ROW, widths):
        out.append((n, x))
        x += w + G_CAS
    return out


def region_of(*boxes):
    reg = pya.Region()
    for b in boxes:
        reg.insert(box(*b))
    return reg


def put(cell, layer, reg):
    cell.shapes(cell.layout().layer(*layer)).insert(reg.merged())


def pin(cell, layer, name, x1, y1, x2, y2):
    """A port: metal with its pin shape and label (layer/2, which Magic takes as a port)."""
    rect(cell, layer, x1, y1, x2, y2)
    rect(cell, (layer[0], 2), x1, y1, x2, y2)
    li = cell.layout().layer(layer[0], 2)
    cell.shapes(li).insert(pya.Text(name, pya.Trans(round((x1 + x2) / 2 * UM), round((y1 + y2) / 2 * UM))))
    return (name, layer, (x1, y1, x2, y2))


def place(cell, dev, x, y, rot=0):
    cell.insert(pya.CellInstArray(dev.cell_index(), pya.Trans(rot, False, round(x * UM), round(y * UM))))


def draw_signal(layout):
    """The sub-cell; its ports (name, layer, box) are left in PINS."""
    top, pins = _draw(layout)
    PINS[:] = pins
    return top


PINS = []


def _draw(layout):
    top = layout.create_cell("core_signal")
    pins = []
    bars = {}
    draw_input_row(layout, top, X0, Y1, bars)

    # --- input row: s plate (Metal3) from each M1 source bar to the south edge, wide and short
    s_plate = region_of((X0 + 7.4, 0.0, X0 + 103.0, Y1 + 0.85))
    sr_isl = pya.Region()
    for name, (x, low, high) in bars.items():
        if name.startswith("M1"):
            vias(top, VIA[M2], *low)
        else:
            sr_isl.insert(box(*low))
    put(top, M3, s_plate - sr_isl.sized(600) + sr_isl)
    # sr: MA and MB sources up to a Metal4 line east (the replica's shared source)
    for name, (x, low, high) in bars.items():
        if not name.startswith("M1"):
            vias(top, VIA[M2], *low)
            vias(top, VIA[M3], *low)
    rect(top, M4, bars["MA1"][0] - 0.1, Y1 + 0.05, XE, Y1 + 0.85)
    vias(top, VIA[M3], XE - 2, Y1 + 0.05, XE, Y1 + 0.85)
    pins.append(pin(top, M3, "sr", XE - 2, Y1 - 0.15, XE, Y1 + 0.85))
    pins.append(pin(top, M3, "s", X0 + 30, 0.0, X0 + 80, 2.0))

    # gate bus gi: Metal2 from Cin's bottom plate to the row's Metal1 bus, Metal1 on to
    # Rbias; its pin south
    rect(top, M2, 42.0, Y1 + GI_BUS[0], X0 + 9.0, Y1 - 0.2)
    vias(top, VIA[M1], X0 + 7.9, Y1 + GI_BUS[0], X0 + 9.0, Y1 + GI_BUS[1])
    rect(top, M1, X0 + 102.0, Y1 - 2.0, XR + 4.2, Y1 - 1.4)
    rect(top, M2, X0 + 1, 0.0, X0 + 3, Y1 + GI_BUS[0])
    pins.append(pin(top, M2, "gi", X0 + 1, 0.0, X0 + 3, 1.2))
    # qa, qb: MA's and MB's gate tracks east to their pins, alike: both Metal1 from the
    # replica's west device (MA1) to the edge
    for name, track in (("qa", QA_TRACK), ("qb", QB_TRACK)):
        t = (Y1 + track[0], Y1 + track[1])
        rect(top, M1, bars["MA1"][0] + 0.5, t[0], XE - 1, t[1])
        vias(top, VIA[M1], XE - 2, t[0], XE - 1, t[1])
        mid = (t[0] + t[1]) / 2
        pins.append(pin(top, M2, name, XE - 2, mid - 0.5, XE, mid + 0.5))

    # --- cascode row, west to east: M2a..d, MA2c, MB2c, M2e..h, centred on the input
    # row's centre (and so on the replica pair's), the replica's cascodes in the middle
    big = pcell(layout, "nmos", w="40u", l="0.13u", ng="20")
    rep = pcell(layout, "nmos", w="32u", l="0.13u", ng="16")
    cas = []
    xc = {}
    for name, x in cascode_row():
        if name.startswith("M2"):        # M2: m below (even strips), d above
            place(top, big, x, YC)
            low, high = fet_bars(top, x, YC, 20, 0)
            gate_bar(top, x, YC, 20)
            cas.append((x, low, high))
        else:                            # MA2c, MB2c: gates (cg) on a stem to the cg track
            place(top, rep, x, YC)
            xc[name] = (x, *fet_bars(top, x, YC, 16, 0))
            gate_bar(top, x, YC, 16, contacts=False)
            gate_stem(top, x, YC, 16, CG_TRACK)
    stem = {n: xc[n][0] + (FP * 16 + 0.3) / 2 for n in xc}       # the stems' x
    # vc: a Metal1 track over M2's gate contacts from the Cvc column (west) to the pin,
    # wide under M2a..d (down to YC - 1.7) and under MA2c..M2h (above the cg track)
    x_last = cas[-1][0] + W_BIG
    rect(top, M1, VC_COL[0], YC + VC_TRACK[0], XE - 1, YC + VC_TRACK[1])
    rect(top, M1, VC_COL[0], YC - 1.7, stem["MA2c"] - 0.95, YC + VC_TRACK[1])
    rect(top, M1, stem["MA2c"] - 1.2, YC - 1.35, x_last, YC + VC_TRACK[1])
    rect(top, M1, stem["MA2c"] - 0.4, YC + CG_TRACK[0], XE - 1, YC + CG_TRACK[1])
    for name, track in (("vc", VC_TRACK), ("cg", CG_TRACK)):
        t = (YC + track[0], YC + track[1])
        vias(top, VIA[M1], XE - 2, t[0], XE - 1, t[1])
        mid = (t[0] + t[1]) / 2
        pins.append(pin(top, M2, name, XE - 2, mid - 0.5, XE, mid + 0.5))

    # m plate (Metal2) between the rows: every M1 drain bar and M2 source bar, with
    # islands at the replica's drain bars and at its cascodes' source bars
    islands = pya.Region()
    for name in REP_NAMES:
        islands.insert(box(*bars[name][2]))
    for name in ("MA2c", "MB2c"):
        islands.insert(box(*xc[name][1]))
    m_plate = region_of((cas[0][1][0], Y1 + 1.15, cas[-1][1][2], YC + 0.85))
    put(top, M2, m_plate - islands.sized(600) + islands)
    # ma, mb: the two halves alike: a Metal3 line each over the same span (MA1's west edge
    # to MA2's east edge), joined to each of its three bars by a Metal4 drop
    span = (bars["MA1"][2][0], bars["MA2"][2][2])
    for net, line, ends in (("ma", MA_LINE, ("MA1", "MA2")), ("mb", MB_LINE, ("MB1", "MB2"))):
        ln = (Y1 + line[0], Y1 + line[1])
        rect(top, M3, span[0], ln[0], span[1], ln[1])
        drops = [bars[n][2] for n in ends]
        b = xc[("MA2c" if net == "ma" else "MB2c")][1]
        cxm = (b[0] + b[2]) / 2
        drops.append((cxm - 1.27, b[1], cxm + 1.27, b[3]))        # the cascode's source bar
        for k, (x1, y1, x2, y2) in enumerate(drops):
            vias(top, VIA[M2], x1, y1, x2, y2)
            rect(top, M3, x1, y1, x2, y2)
            vias(top, VIA[M3], x1, y1, x2, y2)
            lo, hi = (y1, ln[1]) if k < 2 else (ln[0], y2)
            rect(top, M4, x1, lo, x2, hi)
            vias(top, VIA[M3], x1, ln[0], x2, ln[1])

    # d plate (Metal3) over the cascode drains, up to the follower's gate track; the west
    # arm reaches RD and the d strap. xa, xb: Metal3 islands in it at MA2c's and MB2c's
    # drain bars; from each a Metal4 riser beside the row's centre (mirror images) up past
    # the d plate, then a Metal4 line east north of it: xa and xb cross d only on the risers
    xa_isl, xb_isl = xc["MA2c"][2], xc["MB2c"][2]
    isl = region_of(xa_isl, xb_isl)
    d_plate = region_of((cas[0][2][0], YC + 1.15, cas[-1][2][2], YF - 0.25),
                        (X0 - 6, YC + 1.15, cas[0][2][0], YC + 2.4))
    put(top, M3, d_plate - isl.sized(600) + isl)
    for x, low, high in cas:
        vias(top, VIA[M2], *high)
    for name in ("MA2c", "MB2c"):
        vias(top, VIA[M2], *xc[name][2])
    ra = (F_END + 0.5, xa_isl[2])                     # east of the follower's fs plate
    rb = (2 * ROW_MID - ra[1], 2 * ROW_MID - ra[0])   # its mirror image about the centre
    for name, r, isl_b, line in (("xa", ra, xa_isl, XA_LINE), ("xb", rb, xb_isl, XB_LINE)):
        vias(top, VIA[M3], r[0], isl_b[1], r[1], isl_b[3])
        rect(top, M4, r[0], isl_b[1], r[1], line[1])
        rect(top, M4, r[0], line[0], XE, line[1])
        pins.append(pin(top, M4, name, XE - 2, line[0], XE, line[1]))
    # d strap (Metal4) west of the rows down to the d pin
    rect(top, M4, X0 - 6, 0.0, X0 - 3, YC + 2.5)
    vias(top, VIA[M3], X0 - 6, YC + 1.15, X0 - 3, YC + 2.4)
    rect(top, M3, X0 - 6, 0.0, X0 - 3, 2.0)
    vias(top, VIA[M3], X0 - 6, 0.0, X0 - 3, 2.0)
    pins.append(pin(top, M3, "d", X0 - 6, 0.0, X0 - 3, 2.0))
    # RD: d to vdd, between the d strap and the vdd strap
    rd = pcell(layout, "rppd", w="2u", l="1.48u")
    ry = YC + 2.03
    place(top, rd, X0 - 5.5, ry)
    for y1, y2 in ((ry - 0.43, ry - 0.13), (ry + 1.61, ry + 1.91)):
        vias(top, VIA[M1], X0 - 5.48, y1, X0 - 3.52, y2)
        rect(top, M2, X0 - 5.5, y1 - 0.05, X0 - 3.5, y2 + 0.05)
        vias(top, VIA[M2], X0 - 5.5, y1 - 0.05, X0 - 3.5, y2 + 0.05)
    rect(top, M3, X0 - 5.5, ry + 1.56, X0 - 3.5, ry + 1.96)
    vias(top, VIA[M3], X0 - 5.5, ry + 1.56, X0 - 3.5, ry + 1.96)

    # --- follower: M4 row (gates on d), M5 row above (gates on vb, on top), fs between
    fx = [X0 + 8 + i * F_PITCH for i in range(4)]
    fend = F_END
    for x in fx:                         # M4: vdd below (even strips), fs above
        place(top, big, x, YF)
        fet_bars(top, x, YF, 20, 0)
        gate_bar(top, x, YF, 20)
    for x in fx:                         # M5: fs below (even strips), vss above
        place(top, big, x, Y5)
        fet_bars(top, x, Y5, 20, 0)
        gate_bar(top, x, Y5, 20, top=True)
    # d track (M4's gates) up to the d plate
    rect(top, M1, X0 + 7.9, YF + D_TRACK[0], fend, YF + D_TRACK[1])
    vx = X0 + 8.5
    while vx < fend - 0.5:
        rect(top, VIA[M1], vx - 0.095, YF - 0.505, vx + 0.095, YF - 0.315)
        rect(top, M2, vx - 0.2, YF + D_TRACK[0], vx + 0.2, YF + D_TRACK[1])
        rect(top, VIA[M2], vx - 0.095, YF - 0.505, vx + 0.095, YF - 0.315)
        vx += 2.0
    # vdd: M4's drains on a Metal2 bar west to the vdd strap (no upper metal beside fs)
    rect(top, M2, X0 - 6, YF + 0.05, fend, YF + 0.85)
    stack(top, M2, M4, X0 - 6, YF + 0.05, X0 - 3, YF + 0.85)
    # fs plate: Metal2 to Metal4 between the rows, Metal5 pad and TopMetal1 to Cout
    fs = (X0 + 7.9, YF + 1.15, fend, Y5 + 0.85)
    rect(top, M2, *fs)
    rect(top, M3, fs[0], fs[1], fs[2], Y5 + 0.55)
    rect(top, M4, fs[0], fs[1], fs[2], Y5 + 0.55)
    vias(top, VIA[M2], fs[0], fs[1], fs[2], Y5 + 0.55)
    vias(top, VIA[M3], fs[0], fs[1], fs[2], Y5 + 0.55)
    rect(top, M5, X0 + 8, YF + 1.25, X0 + 22, Y5 + 0.45)
    vias(top, VIA[M4], X0 + 8, YF + 1.25, X0 + 22, Y5 + 0.45)
    # M3 (nowla_mirror): beside M5, same orientation (gate on top, on the vb track);
    # sources to the vss bar, drains down to the m3 line
    m3 = pcell(layout, "nmos", w="1.4u", l="0.13u", ng="2")
    x3, y3 = fend + 0.7, Y5 + 1.3      # 0.7 um fingers: gate contacts inside the vb track
    place(top, m3, x3, y3)
    gate_bar(top, x3, y3, 2, top=True, fh=0.7)
    for k in (0, 2):                     # sources to the vss bar
        sx = strip_x(x3, k) + 0.08
        rect(top, M1, sx - 0.145, Y5 + 1.405, sx + 0.145, Y5 + 1.695)
        rect(top, VIA[M1], sx - 0.095, Y5 + 1.455, sx + 0.095, Y5 + 1.645)
    _mirror(layout, top, pins, x3, y3, fend)
    # vss: M5's sources and M3's, Metal2 bar, Metal3 plate, down to Cvb's bottom plate
    rect(top, M2, X0 + 7.9, Y5 + 1.15, x3 + 1.3, Y5 + 1.95)
    vias(top, VIA[M2], X0 + 7.9, Y5 + 1.15, x3 + 1.3, Y5 + 1.95)
    rect(top, M3, X0 + 7.9, Y5 + 1.15, X0 + 62, Y5 + 6.0)
    stack(top, M3, M5, X0 + 55, Y5 + 3.4, X0 + 62, Y5 + 6.0)
    # vb track: M5's gates, M3, Rbias, Cvb, the vb pin
    rect(top, M1, X0 + 7.9, Y5 + VB_TRACK[0], XE - 1, Y5 + VB_TRACK[1])
    vias(top, VIA[M1], XE - 2, Y5 + VB_TRACK[0], XE - 1, Y5 + VB_TRACK[1])
    pins.append(pin(top, M2, "vb", XE - 2, Y5 + 1.9, XE, Y5 + 2.9))

    # --- Rbias: gi bus (a narrow Metal1 line past the last M1) to the vb track, east of the rows
    rb = pcell(layout, "rppd", w="0.5u", l="19u")
    yr = Y5 + VB_TRACK[0] + 0.03 - 19.13
    place(top, rb, XR + 3.5, yr)

    # --- passives
    cin = pcell(layout, "cmim", w="38u", l="38u")
    place(top, cin, 3.0, 4.5)            # Cin: at the g pin; top plate g, bottom gi
    rect(top, TM1, 20.0, 0.5, 24.0, 6.0)
    top_via(top, 20.0, 0.5, 24.0, 2.9)
    stack(top, M3, M5, 19.5, 0.3, 24.5, 2.9)
    pins.append(pin(top, M3, "g", 19.5, 0.0, 24.5, 2.9))
    rect(top, M5, 41.5, Y1 + GI_BUS[0], 44.0, Y1 - 0.2)
    stack(top, M2, M5, 42.0, Y1 + GI_BUS[0], 44.0, Y1 - 0.2)
    cout = pcell(layout, "cmim", w="45u", l="45u")
    cy = 49.7                            # 6 um above Cin: little fs and rfout coupling to g, gi
    place(top, cout, 3.0, cy)            # Cout: top plate fs, bottom plate rfout (west pin)
    rect(top, TM1, 44.0, cy + 0.8, 52.8, cy + 2.8)      # fs down from Cout, 8 um clear of Cin
    rect(top, TM1, 49.3, YF + 1.3, 52.8, cy + 2.8)
    rect(top, TM1, 49.3, YF + 1.3, X0 + 22, YF + 4.3)
    top_via(top, X0 + 8, YF + 1.3, X0 + 22, YF + 4.3)
    rect(top, M5, 0.0, cy + 15.3, 2.5, cy + 18.3)
    stack(top, M3, M5, 0.0, cy + 15.3, 2.2, cy + 18.3)
    pins.append(pin(top, M3, "rfout", 0.0, cy + 15.3, 2.2, cy + 18.3))
    y_top = cy - 0.6 + 46.2
    cvb = pcell(layout, "cmim", w="36u", l="36u")
    place(top, cvb, X0 + 62, Y5 + 4.0)   # Cvb: at M3; top plate vb, bottom vss
    rect(top, TM1, X0 + 88, Y5 + 0.7, X0 + 92, Y5 + 5.5)
    top_via(top, X0 + 88, Y5 + 0.7, X0 + 92, Y5 + 2.3)
    stack(top, M2, M5, X0 + 87.5, Y5 + 0.6, X0 + 92.5, Y5 + 2.4)
    rect(top, M2, X0 + 87.5, Y5 + 0.6, X0 + 92.5, Y5 + 2.65)
    vias(top, VIA[M1], X0 + 87.5, Y5 + VB_TRACK[0], X0 + 92.5, Y5 + VB_TRACK[1])
    rect(top, M5, X0 + 98.0, Y5 + 10, XR + 2.5, Y5 + 14)

    # --- vdd strap (Metal4) north from RD's top and the M4 drains
    rect(top, M4, X0 - 6, YC + 3.4, X0 - 3, y_top)
    stack(top, M3, M4, X0 - 6, y_top - 2, X0 - 3, y_top)
    pins.append(pin(top, M3, "vdd", X0 - 6, y_top - 2, X0 - 3, y_top))
    # --- vss strap (Metal5) east of the rows: both taps, Cvb, the vss pin
    rect(top, M5, XR + 0.5, Y1 + TAP_LOW, XR + 2.5, y_top)
    for ty in (Y1 + TAP_LOW, Y1 + TAP_MID):
        rect(top, M1, XR - 1.0, ty + 0.15, XR + 2.5, ty + 0.85)
        stack(top, M1, M5, XR + 0.5, ty + 0.15, XR + 2.5, ty + 0.85)
    stack(top, M3, M5, XR + 0.5, y_top - 2, XR + 2.5, y_top)
    pins.append(pin(top, M3, "vss", XR + 0.5, y_top - 2, XR + 2.5, y_top))
    return top, pins


def _mirror(layout, top, pins, x3, y3, fend):
    """nowla_mirror beside M3 (placed by the caller): M3c, Mik (n-well, ntap), Mka, Mkb."""
    # M3c: beside M3, M3's finger, twice its width; gate (vc) below on a poly stem, drains
    # up to the vb track, sources (m3) and M3's drains on a short Metal1 line under both
    m3c = pcell(layout, "nmos", w="2.8u", l="0.13u", ng="4")
    x3c = x3 + 2.6
    place(top, m3c, x3c, y3)
    ml = (y3 - 0.7, y3 - 0.4)
    for k in (1,):                       # M3's drain: m3
        rect(top, M1, strip_x(x3, k), ml[0], strip_x(x3, k) + 0.16, y3)
    for k in (0, 2, 4):                  # M3c's sources: m3
        rect(top, M1, strip_x(x3c, k), ml[0], strip_x(x3c, k) + 0.16, y3)
    rect(top, M1, strip_x(x3, 1), ml[0], strip_x(x3c, 4) + 0.16, ml[1])
    for k in (1, 3):                     # M3c's drains up to the vb track
        rect(top, M1, strip_x(x3c, k), y3 + 0.7, strip_x(x3c, k) + 0.16, Y5 + VB_TRACK[0] + 0.1)
    gate_bar(top, x3c, y3, 4, contacts=False)
    gate_stem(top, x3c, y3, 4, (-1.35, -1.05))
    cx = x3c + (FP * 4 + 0.3) / 2
    mid = y3 - 1.2
    rect(top, M1, cx - 0.3, mid - 0.15, cx + 0.3, mid + 0.15)
    # vc: M3c's gate down to the vc line (Metal2, below); the vc line down to the vc track
    # on Metal1 through the gap between MA2c and MB2c, at the row's centre
    rect(top, M1, cx - 0.25, YF + 1.15, cx + 0.25, mid + 0.15)
    vias(top, VIA[M1], cx - 0.25, YF + 1.15, cx + 0.25, YF + 1.95)
    vx = (ROW_MID - 0.15, ROW_MID + 0.15)
    rect(top, M1, vx[0], YC + VC_TRACK[0], vx[1], YF + 1.95)

    # Mik: pmos in its own n-well, sources (vdd) on the vdd bar's line, drains (vc) above,
    # gates (pb) on a poly bar below, contacted under the pb track to the east edge
    xk = x3c + 13.2                      # Mik: east of the vc drop, vdd bar on its line
    mik = pcell(layout, "pmos", w="16u", l="1u", ng="8")
    place(top, mik, xk, YF)
    pp = 1.38                            # finger pitch of the 1 um pmos
    for k in range(9):
        band = (0.05, 0.85) if k % 2 == 0 else (1.15, 1.95)
        sx = xk + 0.07 + pp * k + 0.08
        yc = YF + (band[0] + band[1]) / 2
        rect(top, M1, sx - 0.145, yc - 0.145, sx + 0.145, yc + 0.145)
        rect(top, VIA[M1], sx - 0.095, yc - 0.095, sx + 0.095, yc + 0.095)
    rect(top, POLY, xk + 0.34, YF - 0.5, xk + 0.34 + pp * 7 + 1.0, YF - 0.18)
    for k in range(8):
        gx = xk + 0.84 + pp * k
        rect(top, CONT, gx - 0.08, YF - 0.42, gx + 0.08, YF - 0.26)
    rect(top, M1, xk + 0.3, YF - 0.47, XE - 1, YF - 0.21)
    vias(top, VIA[M1], XE - 2, YF - 0.6, XE - 1, YF - 0.08)
    rect(top, M1, XE - 2, YF - 0.6, XE - 1, YF - 0.08)
    pins.append(pin(top, M2, "pb", XE - 2, YF - 0.84, XE, YF + 0.16))
    # ntap (1 um wide) east of Mik, on the vdd bar; one n-well over both
    xt = xk + 12.0                       # ntap: beside Mik, in the same well
    ntap = pcell(layout, "ntap1", w="1u", l="2u")
    place(top, ntap, xt, YF)
    vias(top, VIA[M1], xt + 0.08, YF + 0.16, xt + 0.92, YF + 0.85)
    rect(top, NWELL, xk - 0.31, YF - 0.31, xt + 1.24, YF + 2.31)
    rect(top, M2, fend, YF + 0.05, xt + 1.0, YF + 0.85)      # vdd bar on to Mik and the tap

    # Mkb (vc vc vk), Mka (vk vk vss): side by side, vk strips facing, gates on top
    xb, yb = xt + 19.0, YF + 3.0         # Mkb, Mka: near the vss strap, over the vc line
    nk = pcell(layout, "nmos", w="1u", l="0.13u", ng="1")
    for x in (xb, xb + 1.5):
        place(top, nk, x, yb)
        g = x + 0.405
        rect(top, POLY, g - 0.15, yb + 1.18, g + 0.15, yb + 1.75)
        rect(top, CONT, g - 0.08, yb + 1.48, g + 0.08, yb + 1.64)
        rect(top, M1, x + 0.07, yb + 0.9, x + 0.23, yb + 1.69)       # gate to strip 0
        rect(top, M1, x + 0.07, yb + 1.43, g + 0.13, yb + 1.69)
    rect(top, M1, xb + 0.58, yb - 0.45, xb + 0.74, yb + 0.1)         # vk
    rect(top, M1, xb + 1.5 + 0.07, yb - 0.45, xb + 1.5 + 0.23, yb + 0.1)
    rect(top, M1, xb + 0.58, yb - 0.45, xb + 1.5 + 0.23, yb - 0.2)
    # Mkb's strip 0 (vc) on a Metal2 drop to the vc line
    rect(top, M1, xb - 0.2, yb + 1.43, xb + 0.23, yb + 1.75)
    rect(top, VIA[M1], xb - 0.15, yb + 1.495, xb + 0.04, yb + 1.685)
    rect(top, M2, xb - 0.25, YF + 1.15, xb + 0.09, yb + 1.75)
    # vc line (Metal2): M3c's gate wire, Mik's drains, Mkb
    rect(top, M2, vx[0] - 0.1, YF + 1.15, xb + 0.09, YF + 1.95)
    vias(top, VIA[M1], vx[0] - 0.1, YF + 1.15, vx[1] + 0.1, YF + 1.95)
    # Mka's strip 1 (vss) east to the vss strap
    rect(top, M1, xb + 1.5 + 0.58, yb + 0.3, XR + 2.5, yb + 0.7)
    stack(top, M1, M5, XR + 0.5, yb + 0.3, XR + 2.5, yb + 1.3)   # clear of the xa line

    # Cvc: in the free space over the follower, next to the vdd strap; top plate (vc) on
    # TopMetal1 down to Metal5, west to a column beside the cascode row's west end, onto the
    # vc track (drawn with the row); bottom plate (vss) on the vss plate under it
    cvc = pcell(layout, "cmim", w="36u", l="36u")
    place(top, cvc, X0 + 2.0, Y5 + 8.1)  # Cvc: shortest drop to the west end of the vc track
    col = VC_COL
    stack(top, M1, M5, col[0], YC - 1.7, col[1], YC + 0.3)
    rect(top, M5, col[0], YC - 1.7, col[1], Y5 + 5.5)
    rect(top, M5, col[0], Y5 + 2.5, X0 + 6.0, Y5 + 5.5)
    rect(top, TM1, X0 + 2.5, Y5 + 2.5, X0 + 6.0, Y5 + 9.0)
    top_via(top, X0 + 2.5, Y5 + 2.5, X0 + 6.0, Y5 + 5.5)
    stack(top, M3, M5, X0 + 10, Y5 + 4.5, X0 + 36, Y5 + 7.4)
    rect(top, M5, X0 + 10, Y5 + 4.5, X0 + 36, Y5 + 8.1)


def main(out):
    layout = pya.Layout()
    layout.dbu = 1.0 / UM
    top = draw_signal(layout)
    pins = PINS
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)
    b = top.dbbox()
    print(f"core_signal: {b.width():.2f} x {b.height():.2f} um = {b.width() * b.height():.0f} um2")
    for name, layer, (x1, y1, x2, y2) in pins:
        print(f"  pin {name:6s} Metal{ {10: 2, 30: 3, 50: 4}[layer[0]] } ({x1:.2f},{y1:.2f};{x2:.2f},{y2:.2f})")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/core_signal.gds")
