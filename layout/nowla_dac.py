"""nowla_dac layout: 6-bit binary PMOS current DAC, the whole of cells/nowla_dac.spice.

Floorplan (um; origin at the first unit's active corner; cell -4.5..100.6 x -31.6..60):
- unit array of 13 x 13 sites (x -0.3..55.2, y -0.3..56.3): 11 x 11 inner sites hold the
  79 units (XU_*) and 42 dummies, with a full dummy ring; the binary groups are placed
  common-centroid about the centre site (b0). The base group has 48 sites, of which it
  uses 16: its 16 outermost point-symmetric pairs are dummies, so that every group keeps
  the sites that balance it. Every row carries the same Metal2 tracks:
  the seven drain nets (d_base, d_b0..d_b5, in TRACK_ORDER: two bits side by side always
  include one of 8 units or more, which recovers fast from the kick of the other switching
  on), vdd and pb. Dummies have gate, source and
  drain at vdd. An ntap ring and two inner ntap columns sit in the one n-well.
- Metal3 buses beside the array collect the drain tracks (x 57.75..61.35) and pb (62.55);
  a Metal4 link takes each drain bus to its cascode's source strap.
- cascode column (x 66..80.4): XC_base and XC_b0..XC_b5 (l=0.5u, exact netlist widths,
  w=0.5u included), drains on the vb bus (x 88.3), gates level with their bit's slice.
- switch slices (x 93..100.6, 8.5 um apart): kit inverter sg13g2_inv_1 (XI), XTN, and
  XTP with XPU as one two-gate diffusion (pcs | b_n | cg | b | vdd).
- pcs bias stack below (y -31.2..-13): XMPF and XMDP in their own n-well, XMNF, XMNP,
  XRPC (rppd folded in 4 stripes, 144 um along its centre line); Metal4 channel lines
  (y -6..-12) join it to the buses above. XCPC (cmim, x 61.4..88.6) sits over the
  channel lines, its TopMetal1 top plate taken to pcs beside the slices.
Pins: b0..b5 on Metal2 at the right edge; pb and vb on Metal3 at the top edge; vdd and
vss on Metal3 at the left edge (all 1 x 1 um, labelled on the metal's text layer).

Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout $PYTHON_EXE layout/nowla_dac.py OUT.gds
(prints the used and dummy units); layout/nowla_core.py calls draw_dac(layout).
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from core_kit import UM, pcell, pya  # noqa: E402

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
STDCELL_GDS = os.path.join(PDK, "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")

N = 13            # sites a side, ring included
PITCH_X = 4.0     # um, unit site pitch
PITCH_Y = 4.5
# sites of each group (b0 takes the centre); the base uses BASE_UNITS of its sites
GROUPS = [("b5", 32), ("base", 48), ("b4", 16), ("b3", 8), ("b2", 4), ("b1", 2)]
BASE_UNITS = 16   # cells/nowla_dac.spice: Idac = (16 + code) * Iu
N_DUMMY_INNER = 10
TAP_GAP = 2.6     # um, extra room for an ntap strip between columns 3|4 and 8|9

# row tracks (Metal2, y above the row's origin): drains on 0..6, vdd, pb
D_NETS = ["base", "b0", "b1", "b2", "b3", "b4", "b5"]
# drain tracks from the bottom (the base, static, next to the free slot under the row and
# then the row below's pb) up to vdd: each track couples ~165 fF to its neighbours over the
# 13 rows. When the search tries a bit, its node falls and kicks its neighbours; of those,
# only larger bits can be on then, so two bits side by side always include one of 8 units
# or more (b3..b5), whose current restores its node within a few ns
TRACK_ORDER = ["base", "b0", "b5", "b1", "b4", "b2", "b3"]
TRACK_Y = {name: -0.95 + 0.45 * k for k, name in enumerate(TRACK_ORDER)}
VDD_Y, PB_Y = 2.2, 2.65
BUS_X = {name: 57.75 + 0.6 * k for k, name in enumerate(D_NETS)}   # Metal3 drain buses
PB_X = 62.55                                                         # Metal3 pb bus
X_CAS = 66.0      # cascode column
VB_X = 88.3       # Metal3 vb bus
X_SW = 93.0       # switch slices
Y_SW = 6.6        # slice of b0; one a bit, 8.5 um apart
SW_PITCH = 8.5
CAS = [("base", 8, 8), ("b0", 0.5, 1), ("b1", 1, 1), ("b2", 2, 2), ("b3", 4, 4),
       ("b4", 8, 8), ("b5", 16, 16)]      # (group, w um, ng), l = 0.5 um
TOP_Y = 60.0      # top edge (pb and vb pins)
# pcs stack: Metal4 channel lines
CH = {"pb": -6.0, "pcs": -7.0, "nf": -8.0, "pcd": -9.0, "vdd": -10.5, "vss": -12.0}
YB = -23.5        # bottom of the stack's active areas
LEFT_X = -4.5     # left edge (vdd and vss pins)
MDP_X = 21.0

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0),
          "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0),
          "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0), "nwell": (31, 0),
          "m2pin": (10, 2), "m2txt": (10, 25), "m3pin": (30, 2), "m3txt": (30, 25)}


def col_x(i):
    return i * PITCH_X + TAP_GAP * ((i >= 4) + (i >= 9))


def assign_sites():
    """Map inner sites (i, j) in 0..10 to group names, common-centroid."""
    c = 5
    pairs = []
    for i in range(11):
        for j in range(11):
            if (i, j) == (c, c):
                continue
            m = (2 * c - i, 2 * c - j)
            if (i, j) < m:
                pairs.append(((i, j), m))
    # spread each group over radius and angle: order pairs by angle then radius
    pairs.sort(key=lambda p: (round(math.hypot(p[0][0] - c, p[0][1] - c), 3),
                              math.atan2(p[0][1] - c, p[0][0] - c)))
    want = {name: n // 2 for name, n in GROUPS}
    want["dummy"] = N_DUMMY_INNER // 2
    # dummies take the outermost pairs of the inner array (corners)
    site = {(c, c): "b0"}
    done = {k: 0 for k in want}
    dummies = pairs[-want["dummy"]:]
    for a, b in dummies:
        site[a] = site[b] = "dummy"
    rest = pairs[:-want["dummy"]]
    names = [k for k in want if k != "dummy"]
    total = sum(want[k] for k in names)
    base_pairs = []
    for n, (a, b) in enumerate(rest, 1):
        # largest deficit first: even spread of every group over radius
        k = max(names, key=lambda k: want[k] * n / total - done[k])
        done[k] += 1
        site[a] = site[b] = k
        if k == "base":
            base_pairs.append((a, b))
    # the base's sites beyond its units: its outermost pairs (last in the radius order)
    # become dummies, point-symmetric as every pair
    n_free = (dict(GROUPS)["base"] - BASE_UNITS) // 2
    for a, b in base_pairs[len(base_pairs) - n_free:]:
        site[a] = site[b] = "dummy"
    return site


def check_sites(site):
    """Raises ValueError unless the 11 x 11 inner sites hold each group's units (the base
    BASE_UNITS of them, b0 the centre) and the rest dummies, every group point-symmetric
    about the centre (so each group's centroid is the array's centre)."""
    c = 5
    want = {g: (BASE_UNITS if g == "base" else n) for g, n in GROUPS}
    want["b0"] = 1
    want["dummy"] = 121 - sum(want.values())
    if set(site) != {(i, j) for i in range(11) for j in range(11)}:
        raise ValueError("the sites are not the 11 x 11 inner array")
    count = {}
    for g in site.values():
        count[g] = count.get(g, 0) + 1
    if count != want or site[(c, c)] != "b0":
        raise ValueError(f"site counts {count}, want {want} with b0 at the centre")
    for (i, j), g in site.items():
        if site[(2 * c - i, 2 * c - j)] != g:
            raise ValueError(f"site {(i, j)} ({g}) has no point-symmetric partner")


class Pen:
    """Plain rectangles, vias and stacks on the kit's layers, in um."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.li = {k: layout.layer(*v) for k, v in LAYERS.items()}

    def box(self, lay, x1, y1, x2, y2):
        self.cell.shapes(self.li[lay]).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def h(self, lay, x1, x2, y, w):
        self.box(lay, x1, y - w / 2, x2, y + w / 2)

    def v(self, lay, x, y1, y2, w):
        self.box(lay, x - w / 2, y1, x + w / 2, y2)

    def sq(self, lay, x, y, a):
        self.box(lay, x - a / 2, y - a / 2, x + a / 2, y + a / 2)

    def via(self, k, x, y):
        """Via k joins Metal k and Metal k+1."""
        self.sq("v%d" % k, x, y, 0.19)

    def stack(self, x, y, lo, hi, ends=False):
        """Vias from Metal lo up to Metal hi at (x, y), with pads on the metals between
        (and on both ends if ends)."""
        for k in range(lo, hi):
            self.via(k, x, y)
        for m in range(lo, hi + 1):
            if ends or lo < m < hi:
                self.sq("m%d" % m, x, y, 0.3 if m == 1 else 0.4)

    def gate_contact(self, x, y):
        """Poly pad, contact and Metal1 pad, 0.3 um square, centred at (x, y)."""
        self.sq("poly", x, y, 0.3)
        self.sq("cont", x, y, 0.16)
        self.sq("m1", x, y, 0.3)

    def pin(self, metal, name, x1, y1, x2, y2):
        self.box(metal, x1, y1, x2, y2)
        self.box(metal + "pin", x1, y1, x2, y2)
        self.cell.shapes(self.li[metal + "txt"]).insert(
            pya.DText(name, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

    def place(self, child, x, y):
        self.cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(x, y)))


def mos(pen, kind, x, y, w, l, ng):
    """A kit MOS at (x, y) (active's lower left), wired as one device: even strips
    (sources) joined by a Metal2 strap below, odd strips (drains) by one above, gates
    by a poly strap below with the contact at the right end. Returns the straps and
    the gate contact: {'S': (x1, x2, y), 'D': (x1, x2, y), 'G': (x, y)}."""
    dev = pcell(pen.layout, kind, w="%gu" % w, l="%gu" % l, ng=str(ng))
    pen.place(dev, x, y)
    h, p = w / ng, l + 0.38
    strips = [x + 0.07 + p * m for m in range(ng + 1)]
    for m, sx in enumerate(strips):
        cx = sx + 0.08
        if m % 2 == 0:
            pen.box("m1", sx, y - 0.3, sx + 0.16, y)
            pen.box("m1", cx - 0.105, y - 0.495, cx + 0.105, y - 0.205)
            pen.via(1, cx, y - 0.35)
        else:
            pen.box("m1", sx, y + h, sx + 0.16, y + h + 0.3)
            pen.box("m1", cx - 0.105, y + h + 0.205, cx + 0.105, y + h + 0.495)
            pen.via(1, cx, y + h + 0.35)
    s = (strips[0] + 0.08 - 0.15, strips[-1 if ng % 2 == 0 else -2] + 0.08 + 0.15, y - 0.35)
    d = (strips[1] + 0.08 - 0.15, strips[-2 if ng % 2 == 0 else -1] + 0.08 + 0.15, y + h + 0.35)
    if ng > 1:
        for a, b, yy in (s, d):
            grow = max(0.0, 0.7 - (b - a)) / 2      # Mn.d: 0.144 um2 at least
            pen.h("m2", a - grow, b + grow, yy, 0.24)
    xg = strips[-1] + 0.55
    for m in range(ng):
        px = x + 0.34 + p * m
        pen.box("poly", px, y - 1.15, px + l, y - 0.18)
    pen.box("poly", x + 0.34, y - 1.15, xg + 0.15, y - 0.85)
    pen.gate_contact(xg, y - 1.0)
    pen.via(1, xg, y - 1.0)
    return {"S": s, "D": d, "G": (xg, y - 1.0), "h": h}


def drop(pen, x, y_strap, y_chan, lo=2):
    """Metal3 from a strap on Metal lo at y_strap to a Metal4 channel line at y_chan."""
    y1, y2 = sorted((y_strap, y_chan))
    pen.v("m3", x, y1 - 0.15, y2 + 0.15, 0.3)
    pen.stack(x, y_strap, lo, 3)
    pen.via(3, x, y_chan)


def draw_array(pen, site):
    """Unit array with its row tracks, ntap ring and vias; returns (used, dummy)."""
    layout = pen.layout
    unit = pcell(layout, "pmos", w="2u", l="1u", ng="1")
    used = dummy = 0
    for i in range(N):
        for j in range(N):
            inner = 0 < i < N - 1 and 0 < j < N - 1
            g = site[(i - 1, j - 1)] if inner else "dummy"
            x, y = col_x(i), j * PITCH_Y
            # XU_<group>_<n> or a dummy: one orientation, one pitch, same wiring, so every
            # unit sees the same neighbours; the drain via picks the group's track
            pen.place(unit, x, y)
            # gate: poly up to a contact, Metal1 pad over the pb and vdd tracks
            pen.box("poly", x + 0.34, y + 2.18, x + 1.34, y + 2.9)
            pen.sq("cont", x + 0.84, y + 2.65, 0.16)
            pen.box("m1", x + 0.55, y + 2.05, x + 1.13, y + 2.85)
            # source strip up to the vdd track
            pen.box("m1", x + 0.07, y + 2.0, x + 0.23, y + VDD_Y + 0.145)
            pen.box("m1", x + 0.045, y + VDD_Y - 0.145, x + 0.255, y + VDD_Y + 0.145)
            pen.via(1, x + 0.15, y + VDD_Y)
            ty = VDD_Y if g == "dummy" else TRACK_Y[g]
            pen.box("m1", x + 1.45, y + min(ty - 0.145, 0), x + 1.61, y + max(ty + 0.145, 2.0))
            pen.box("m1", x + 1.425, y + ty - 0.145, x + 1.635, y + ty + 0.145)
            pen.via(1, x + 1.53, y + ty)
            pen.via(1, x + 0.84, y + (VDD_Y if g == "dummy" else PB_Y))
            if g == "dummy":
                dummy += 1
            else:
                used += 1
    # ntap ring and two inner columns, all in the one n-well, each tied to the vdd tracks
    y_lo, y_hi = -3.5, N * PITCH_Y + 0.3     # -3.5 .. 58.8
    tap_xs = [-2.81, col_x(4) - 2.11, col_x(9) - 2.11, col_x(N - 1) + 2.79, VB_X + 0.7]
    tap_v = pcell(layout, "ntap1", w="1u", l="%gu" % (y_hi - y_lo - 2.0))
    for tx in tap_xs:
        pen.place(tap_v, tx, y_lo + 1.0)                    # abuts the rows below and above
        for ty in (y_lo + 1.0, y_hi - 1.0):
            pen.box("m1", tx + 0.08, ty - 0.4, tx + 0.92, ty + 0.4)
    tap_h = pcell(layout, "ntap1", w="%gu" % (tap_xs[3] + 1.0 - tap_xs[0]), l="1u")
    for ty in (y_lo, y_hi - 1.0):
        pen.place(tap_h, tap_xs[0], ty)
    for j in range(N):
        for tx in tap_xs[:4]:
            pen.via(1, tx + 0.5, j * PITCH_Y + VDD_Y)
    pen.box("nwell", -3.31, y_lo - 0.5, VB_X + 2.2, y_hi + 0.5)
    # row tracks to their buses
    for j in range(N):
        y0 = j * PITCH_Y
        for name in D_NETS:
            pen.h("m2", -0.6, BUS_X[name] + 0.15, y0 + TRACK_Y[name], 0.22)
            pen.via(2, BUS_X[name], y0 + TRACK_Y[name])
        pen.h("m2", -2.6, tap_xs[3] + 0.8, y0 + VDD_Y, 0.22)
        pen.h("m2", -0.6, PB_X + 0.15, y0 + PB_Y, 0.22)
        pen.via(2, PB_X, y0 + PB_Y)
    # vdd of the ring down to the vdd channel line
    pen.stack(30.0, y_lo + 0.5, 1, 3)
    drop(pen, 30.0, y_lo + 0.5, CH["vdd"], lo=3)
    return used, dummy


def draw_cascodes(pen):
    """Cascode column: returns {group: (gate x, gate y)}; sources to the drain buses."""
    gates = {}
    ys = {}
    for k, (name, w, ng) in enumerate(CAS):
        y = Y_SW + SW_PITCH * (k - 1) + 1.9          # gate line at the slice's cg exit
        # XC_<group>: cascode and switch; one a row, its gate level with the bit's
        # slice (straight cg strap), sources on the left near the drain buses
        t = mos(pen, "pmos", X_CAS, y, w, 0.5, ng)
        ys[name] = y
        _, sx2, sy = t["S"]
        dx1, _, dy = t["D"]
        # source strap to the drain bus: Metal2 strap, stack at its left end, Metal4 link
        pen.h("m2", X_CAS - 0.7, sx2, sy, 0.24)
        pen.stack(X_CAS - 0.5, sy, 2, 4)
        pen.h("m4", BUS_X[name] - 0.15, X_CAS - 0.3, sy, 0.3)
        pen.via(3, BUS_X[name], sy)
        # drain strap to vb
        pen.h("m2", dx1, VB_X + 0.15, dy, 0.24)
        pen.via(2, VB_X, dy)
        gates[name] = t["G"]
    lo = min(ys.values()) - 0.5
    for name in D_NETS:
        lows = [TRACK_Y[name] - 0.3, ys[name] - 0.5]
        highs = [(N - 1) * PITCH_Y + TRACK_Y[name] + 0.3, ys[name] - 0.2]
        pen.v("m3", BUS_X[name], min(lows), max(highs), 0.3)
    pen.v("m3", PB_X, CH["pb"] - 0.2, TOP_Y, 0.3)
    pen.via(3, PB_X, CH["pb"])
    pen.v("m3", VB_X, lo, TOP_Y, 0.3)
    pen.pin("m3", "pb", PB_X - 0.5, TOP_Y - 1.0, PB_X + 0.5, TOP_Y)
    pen.pin("m3", "vb", VB_X - 0.5, TOP_Y - 1.0, VB_X + 0.5, TOP_Y)
    return gates


def draw_switch(pen, inv, k, gate):
    """Bit k's slice: inverter, TN, TP and PU; cg to the cascode gate at gate."""
    x0, y0 = X_SW, Y_SW + SW_PITCH * k
    layout = pen.layout

    def X(v):
        return x0 + v

    def Y(v):
        return y0 + v
    pen.place(inv, x0, y0)                              # XI_bk: b -> b_n, kit cell
    pen.box("m1", X(-1.9), Y(-0.22), X(6.4), Y(0.22))   # vss rail
    pen.box("m1", X(-1.9), Y(3.56), X(6.4), Y(4.0))     # vdd rail
    pen.box("nwell", X(-0.24), Y(1.75), X(6.5), Y(6.0))
    pen.stack(X(-1.6), Y(0.0), 1, 3)
    pen.stack(X(-0.9), Y(3.78), 1, 3)
    # XTP_bk (gate b_n) and XPU_bk (gate b) share the cg diffusion: vdd | PU | cg | TP | pcs;
    # in the slice's n-well above the inverter's vdd rail
    pp = pcell(layout, "pmos", w="1u", l="0.13u", ng="2")
    pen.place(pp, X(2.0), Y(4.6))
    pen.box("m1", X(2.07), Y(3.9), X(2.23), Y(4.6))     # PU source to the vdd rail
    pen.box("m1", X(3.09), Y(4.7), X(6.2), Y(5.0))      # TP source to pcs
    pen.stack(X(6.0), Y(4.85), 1, 3)
    pen.box("m1", X(2.555), Y(4.705), X(2.765), Y(4.995))
    pen.via(1, X(2.66), Y(4.85))
    pen.h("m2", X(2.51), X(4.75), Y(4.85), 0.2)         # cg
    pen.via(2, X(4.6), Y(4.85))
    pen.box("poly", X(2.34), Y(5.28), X(2.47), Y(5.5))  # PU gate
    pen.gate_contact(X(2.405), Y(5.5))
    pen.via(1, X(2.405), Y(5.5))
    pen.box("poly", X(2.85), Y(5.28), X(2.98), Y(6.0))  # TP gate
    pen.gate_contact(X(2.915), Y(6.0))
    pen.via(1, X(2.915), Y(6.0))
    # XTN_bk: cg | TN | pcs, below the inverter's vss rail (its ptap within 2 um)
    tn = pcell(layout, "nmos", w="0.5u", l="0.13u", ng="1")
    pen.place(tn, X(2.0), Y(-1.5))
    pen.box("m1", X(2.045), Y(-1.395), X(2.255), Y(-1.105))
    pen.via(1, X(2.15), Y(-1.25))
    pen.h("m2", X(2.0), X(4.75), Y(-1.25), 0.2)        # cg
    pen.via(2, X(4.6), Y(-1.25))
    pen.box("m1", X(2.58), Y(-1.4), X(6.2), Y(-1.1))    # TN source to pcs
    pen.stack(X(6.0), Y(-1.25), 1, 3)
    pen.box("poly", X(2.34), Y(-0.82), X(2.47), Y(-0.6))
    pen.gate_contact(X(2.405), Y(-0.6))
    pen.via(1, X(2.405), Y(-0.6))
    # cg: Metal3 riser, out to the cascode gate on Metal2
    pen.v("m3", X(4.6), Y(-1.4), Y(5.0), 0.2)
    pen.via(2, X(4.6), Y(0.9))
    gx, gy = gate
    assert abs(gy - Y(0.9)) < 1e-6, (gy, Y(0.9))
    pen.h("m2", gx - 0.15, X(4.75), gy, 0.22)
    # b: inverter input, TN and PU gates; pin on the right edge
    pen.via(1, X(0.47), Y(1.685))
    pen.h("m2", X(0.32), X(7.6), Y(1.685), 0.2)
    pen.v("m2", X(5.3), Y(-0.7), Y(5.6), 0.2)
    pen.h("m2", X(2.255), X(5.4), Y(-0.6), 0.2)
    pen.h("m2", X(2.255), X(5.4), Y(5.5), 0.2)
    pen.pin("m2", "b%d" % k, X(6.6), Y(1.185), X(7.6), Y(2.185))
    # b_n: inverter output to the TP gate
    pen.via(1, X(0.97), Y(2.9))
    pen.v("m2", X(0.97), Y(2.75), Y(6.1), 0.2)
    pen.h("m2", X(0.87), X(3.065), Y(6.0), 0.2)


def draw_stack(pen):
    """pcs bias stack, below the array, on the Metal4 channel lines."""
    layout = pen.layout
    # MPF: ~5 uA from pb into the local diode; MDP: the pcs diode; one n-well, vdd tap
    mpf = mos(pen, "pmos", 0.0, YB, 30, 3, 5)               # XMPF: pb mirror, 5 fingers
    mdp = mos(pen, "pmos", MDP_X, YB, 6, 1.5, 1)            # XMDP: pcs diode, on MPF's well
    tap = pcell(layout, "ntap1", w="1u", l="6u")
    pen.place(tap, -2.0, YB)                               # the well's vdd tie, on MPF's source
    pen.place(tap, MDP_X - 2.6, YB)                        # LU.a: a tap beside MDP
    pen.box("m1", -1.1, YB + 2.0, 0.23, YB + 4.0)          # tap to MPF's source strip
    pen.box("nwell", -2.5, YB - 0.6, MDP_X + 3.2, YB + 6.6)
    drop(pen, 6.91, mpf["S"][2], CH["vdd"])
    drop(pen, 10.29, mpf["D"][2], CH["nf"])
    drop(pen, mpf["G"][0], mpf["G"][1], CH["pb"], lo=1)
    # MDP: source pcd, gate and drain pcs
    gx, gy = mdp["G"]
    pen.h("m2", mdp["D"][0], gx + 0.15, mdp["D"][2], 0.24)
    pen.v("m2", gx, gy - 0.2, mdp["D"][2] + 0.12, 0.2)
    drop(pen, MDP_X + 0.15, mdp["S"][2], CH["pcd"])
    drop(pen, gx, mdp["D"][2], CH["pcs"])
    pen.sq("m2", MDP_X + 0.15, mdp["S"][2], 0.4)                    # source pad (ng=1)
    # MNF: the nf diode; MNP: the 4 uA sink for pcs; ptap strips beside them
    mnf = mos(pen, "nmos", 27.0, YB, 19, 2.5, 2)            # XMNF: nf diode
    mnp = mos(pen, "nmos", 36.0, YB, 15.2, 2.5, 2)          # XMNP: beside its diode
    ptap = pcell(layout, "ptap1", w="1u", l="9.5u")
    pen.place(ptap, 25.0, YB)                              # vss ties on the NMOS sources (LU.b)
    pen.place(ptap, 43.0, YB)
    pen.box("m1", 25.9, YB + 3.0, 27.23, YB + 5.0)
    pen.box("m1", 41.83, YB + 3.0, 43.1, YB + 5.0)
    gx, gy = mnf["G"]
    pen.h("m2", mnf["D"][0], gx + 0.15, mnf["D"][2], 0.24)
    pen.v("m2", gx, gy - 0.2, mnf["D"][2] + 0.12, 0.2)
    drop(pen, gx, mnf["D"][2], CH["nf"])
    drop(pen, 27.15, mnf["S"][2], CH["vss"])
    drop(pen, mnp["G"][0], mnp["G"][1], CH["nf"], lo=1)
    drop(pen, 39.03, mnp["D"][2], CH["pcs"])
    drop(pen, 36.15, mnp["S"][2], CH["vss"])
    # RPC: rppd w=1u folded in 4 stripes of 34.365 um, 144 um along its centre line (PCell:
    # 36.6 kohm), turned on its side below the stack; upper end pcd, lower end vdd
    res = pcell(layout, "rppd", w="1u", l="34.365u", b="3")
    rx, ry = 40.0, -31.0
    pen.cell.insert(pya.DCellInstArray(res.cell_index(), pya.DTrans(pya.DTrans.R90, rx, ry)))
    ends = sorted((b.center().y, b.center().x) for b in
                  (s.dbbox().transformed(pya.DTrans(pya.DTrans.R90, rx, ry))
                   for s in res.shapes(pen.li["m1"]).each()))
    (y_vdd, x_vdd), (y_pcd, x_pcd) = ends
    drop(pen, x_pcd, y_pcd, CH["pcd"], lo=1)
    pen.via(1, x_vdd, y_vdd)
    pen.h("m2", x_vdd - 0.15, 45.15, y_vdd, 0.24)
    drop(pen, 45.0, y_vdd, CH["vdd"])
    # CPC: 1 pF cmim, top plate pcs (TopMetal1 up to a Metal5 island), bottom vss
    cx, cy = 62.0, -31.0                                     # over the channel lines (Metal4)
    cap = pcell(layout, "cmim", w="26u", l="26u")
    pen.place(cap, cx, cy)                                   # XCPC: beside the pcs bus
    xs = X_SW - 1.6                                          # slice vss bus
    pen.box("m5", cx + 26.0, -21.0, xs + 0.3, -19.0)
    pen.via(4, xs, -20.0)
    pen.sq("m4", xs, -20.0, 0.4)
    pen.via(3, xs, -20.0)
    tx = 95.2
    pen.box("tm1", cx + 25.0, cy + 23.0, tx + 0.82, cy + 25.6)
    pen.box("m5", tx - 0.6, -7.6, tx + 0.6, -5.9)
    pen.sq("tv1", tx, -6.3, 0.42)
    pen.via(4, tx, CH["pcs"])
    # channel lines (Metal4)
    spans = {"pb": (mpf["G"][0], PB_X), "pcs": (mdp["G"][0], X_SW + 6.0),
             "nf": (10.29, mnp["G"][0]), "pcd": (MDP_X + 0.15, x_pcd),
             "vdd": (LEFT_X + 0.5, X_SW - 0.9), "vss": (LEFT_X + 0.5, X_SW - 1.6)}
    for net, (a, b) in spans.items():
        pen.h("m4", a - 0.2, b + 0.2, CH[net], 0.4)
    for net in ("vdd", "vss"):
        pen.via(3, LEFT_X + 0.5, CH[net])
        pen.pin("m3", net, LEFT_X, CH[net] - 0.5, LEFT_X + 1.0, CH[net] + 0.5)


def draw_dac(layout):
    top = layout.create_cell("nowla_dac")
    pen = Pen(layout, top)
    site = assign_sites()
    check_sites(site)
    used, dummy = draw_array(pen, site)
    gates = draw_cascodes(pen)
    # kit inverter, read from the kit's standard cells
    inv = layout.cell("sg13g2_inv_1")
    if inv is None:
        lib = pya.Layout()
        lib.read(STDCELL_GDS)
        inv = layout.create_cell("sg13g2_inv_1")
        inv.copy_tree(lib.cell("sg13g2_inv_1"))
    for k in range(6):
        draw_switch(pen, inv, k, gates["b%d" % k])
    # base cascode gate straight to pcs; pcs, vdd and vss buses along the slices
    gx, gy = gates["base"]
    pen.h("m2", gx - 0.15, X_SW + 6.15, gy, 0.22)
    pen.via(2, X_SW + 6.0, gy)
    top_sw = Y_SW + SW_PITCH * 5
    pen.v("m3", X_SW + 6.0, CH["pcs"] - 0.2, top_sw + 5.0, 0.3)
    pen.via(3, X_SW + 6.0, CH["pcs"])
    pen.v("m3", X_SW - 0.9, CH["vdd"] - 0.2, top_sw + 3.93, 0.3)
    pen.via(3, X_SW - 0.9, CH["vdd"])
    pen.v("m3", X_SW - 1.6, -20.2, top_sw + 0.15, 0.3)
    pen.via(3, X_SW - 1.6, CH["vss"])
    draw_stack(pen)
    print("dac units: %d used, %d dummy, array %d x %d" % (used, dummy, N, N))
    return top


def main(out):
    layout = pya.Layout()
    layout.dbu = 1.0 / UM
    top = draw_dac(layout)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)
    b = top.dbbox()
    print("nowla_dac: %.1f x %.1f um" % (b.width(), b.height()))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/nowla_dac.gds")
