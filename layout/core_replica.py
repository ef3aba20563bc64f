"""core_replica: the replica's parts outside the core's input and cascode rows
(cells/nowla_replica.spice without MA1, MA2, MB1, MB2, MA2c, MB2c).

Floorplan (north edge faces the input and cascode rows):
  north band, west to east: Rs (four rppd, under the replica's sources), RLa/RLb
  interdigitated (rppd), the logic (inverters, chop transmission gates, cg driver);
  north of the load heads, between the xa and xb lines: the sense resistors RSa and RSb
  (rsil, one orientation, symmetric about the middle of the two pins);
  south: CLa and CLb (cmim) side by side on one vdd bottom plate (Metal5).
Pins: sr, xa, xas, xbs, xb, qa, qb, cg on the north edge; ga, gb, chop, cal_en, vc and
the vss bar (Metal3) on the south edge; vdd on the west edge. xa and xb are the force
pins (the drains and Iref'); xas and xbs, the sense pins, leave the load heads through
RSa and RSb on lines of their own, which carry no DC.
The cg driver's PMOS (XIg1) has its source on vc, the cascode gate bias, and its
n-well at vdd.

Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout $PYTHON_EXE layout/core_replica.py OUT.gds
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from core_kit import UM, pcell, pya  # noqa: E402

# GDS layers (kit layer table)
ACTIV, POLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
V1, V2, V3, V4, TV1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
PIN = {M2: (10, 2), M3: (30, 2)}
CUT = {V1: (0.19, 0.22), V2: (0.19, 0.22), V3: (0.19, 0.22), V4: (0.19, 0.22),
       TV1: (0.42, 0.42)}

# logic block: device columns (PMOS over NMOS) and wire slots, west to east
DEV_SLOT, WIRE_SLOT = 1.1, 0.45
# column: (PMOS name, w, source, gate, drain), (NMOS name, w, source, gate, drain);
# each column's pair shares its nets where it can, so one Metal2 line joins both
COLUMNS = {
    "c0": (("XIc1", 0.6, "vdd", "chop", "chopb"), ("XIc2", 0.3, "vss", "chop", "chopb")),
    "c1": (("XIe1", 0.6, "vdd", "cal_en", "cal_enb"), ("XIe2", 0.3, "vss", "cal_en", "cal_enb")),
    "c2": (("XSa1p", 2.0, "ga", "chop", "qa"), ("XSa1n", 1.0, "ga", "chopb", "qa")),
    "c3": (("XSa2p", 2.0, "gb", "chopb", "qa"), ("XSa2n", 1.0, "gb", "chop", "qa")),
    "c4": (("XSb1p", 2.0, "gb", "chop", "qb"), ("XSb1n", 1.0, "gb", "chopb", "qb")),
    "c5": (("XSb2p", 2.0, "ga", "chopb", "qb"), ("XSb2n", 1.0, "ga", "chop", "qb")),
    "c6": (("XIg1", 2.0, "vc", "cal_enb", "cg"), ("XIg2", 1.0, "vss", "cal_enb", "cg")),
}
# slots west to east: c* device columns; J_* jumpers between the track families
# (chop and cal_en also go on to their south pins); W_a, W_b, W_c carry qa, qb, cg
# north and ga, gb, vc south in one slot each; W_vss goes down to the vss bar.
# Pin lines are never in adjacent slots, so their 1 um pins keep their space.
SLOTS = ["J_chop", "c0", "J_cal_en", "c1", "J_chopb", "c2", "W_a", "c3", "W_b", "c4",
         "J_cal_enb", "c5", "W_c", "c6", "W_vss"]
# horizontal Metal3 tracks (local y of the centre): PMOS gates above, S/D between the
# rows (ordered so that a PMOS stub going down never meets an NMOS stub going up),
# NMOS gates below
ABOVE = {"chop": 13.7, "chopb": 14.3, "cal_en": 14.9, "cal_enb": 15.5}
MIDDLE = {"vss": 4.8, "cal_enb": 5.4, "chopb": 6.0, "gb": 6.6, "ga": 7.2, "vc": 7.8,
          "qb": 8.4, "qa": 9.0, "cg": 9.6, "vdd": 10.2}
BELOW = {"chop": 2.3, "chopb": 1.7, "cal_en": 1.1, "cal_enb": 0.5}
Y_NTOP = 4.3     # NMOS active tops (local)
Y_PBOT = 10.8    # PMOS active bottoms (local)
TRACK_W = 0.3

# global placement (um)
LOGIC_X, LOGIC_Y = 37.6, 30.0
MIM_X, MIM_Y, MIM_GAP = 0.6, 2.0, 2.0
RS_X, RS_Y = 1.0, 31.0
RS_L, RS_PITCH = 0.93, 2.6    # XRs1..XRs4: rppd w=10u l=0.93u, stacked north
RL_X, RL_Y, RL_PITCH = 13.0, 30.2, 4.0
RL_ORDER = ["dummy", "a", "b", "b", "a", "dummy"]   # two w=3u segments per load
NORTH = 46.9     # north edge (pins clear of the gate stubs below)
ISLAND_Y = (41.6, 43.2)   # the caps' TopMetal1 comes down here, north of the load heads
# sense resistors RSa, RSb (rsil w=1u l=2u): lower left corners of their bodies, between
# the xa line (x 18..19) and the xb line (x 26..27), symmetric about x = 22.5; their south
# heads tap the load heads (RLa's segment 1, RLb's bar), their north heads lead to the
# sense pins xas, xbs (Metal2) straight north
SENSE_W, SENSE_L = 1.0, 2.0
SENSE_X = {"a": 20.0, "b": 24.0}
SENSE_Y = 40.9


class Drawer:
    def __init__(self, layout, cell):
        self.ly, self.cell = layout, cell

    def rect(self, layer, x1, y1, x2, y2):
        li = self.ly.layer(*layer)
        self.cell.shapes(li).insert(pya.Box(round(min(x1, x2) * UM), round(min(y1, y2) * UM),
                                            round(max(x1, x2) * UM), round(max(y1, y2) * UM)))

    def cuts(self, via, x1, y1, x2, y2):
        """fills the box with the largest centred array of cuts of this via layer"""
        size, space = CUT[via]
        if via != V1 and via != TV1 and min(x2 - x1, y2 - y1) > 3 * size + 2 * space:
            space = 0.29          # Vn.b1: arrays of more than 3 x 3
        nx = max(1, int((x2 - x1 + space + 1e-9) // (size + space)))
        ny = max(1, int((y2 - y1 + space + 1e-9) // (size + space)))
        x0 = (x1 + x2) / 2 - (nx * size + (nx - 1) * space) / 2
        y0 = (y1 + y2) / 2 - (ny * size + (ny - 1) * space) / 2
        for i in range(nx):
            for j in range(ny):
                x = x0 + i * (size + space)
                y = y0 + j * (size + space)
                self.rect(via, x, y, x + size, y + size)

    def stack(self, layers, x1, y1, x2, y2, grow=0.06):
        """metal boxes on each layer of the list and cut arrays between, all on one box;
        the cuts sit 'grow' inside the metal"""
        order = [M1, M2, M3, M4, M5, TM1]
        vias = [V1, V2, V3, V4, TV1]
        lo, hi = order.index(layers[0]), order.index(layers[-1])
        for k in range(lo, hi + 1):
            self.rect(order[k], x1, y1, x2, y2)
        for k in range(lo, hi):
            g = 0.1 if vias[k] == TV1 else grow
            self.cuts(vias[k], x1 + g, y1 + g, x2 - g, y2 - g)

    def inst(self, dev, x, y):
        self.cell.insert(pya.CellInstArray(dev.cell_index(),
                                           pya.Trans(round(x * UM), round(y * UM))))

    def pin(self, layer, name, x1, y1, x2, y2):
        self.rect(layer, x1, y1, x2, y2)
        self.rect(PIN[layer], x1, y1, x2, y2)
        li = self.ly.layer(*PIN[layer])
        self.cell.shapes(li).insert(pya.Text(name, pya.Trans(round((x1 + x2) / 2 * UM),
                                                             round((y1 + y2) / 2 * UM))))


def slot_positions():
    """local x of each slot's west edge, and the block's width"""
    x, pos = 0.3, {}
    for s in SLOTS:
        pos[s] = x
        x += DEV_SLOT if s.startswith("c") else WIRE_SLOT
    return pos, x


def draw_logic(d, ly):
    """inverters, chop transmission gates and cg driver: PMOS row in one n-well over
    the NMOS row; Metal2 vertical, Metal3 horizontal tracks"""
    X, Y = LOGIC_X, LOGIC_Y
    pos, width = slot_positions()
    hits = {"above": {}, "middle": {}, "below": {}}

    def hit(fam, net, x):
        hits[fam].setdefault(net, []).append(x)

    def m2(xc, ya, yb, w=0.2):
        d.rect(M2, X + xc - w / 2, Y + ya, X + xc + w / 2, Y + yb)

    def via2_at(xc, yc):
        d.rect(V2, X + xc - 0.095, Y + yc - 0.095, X + xc + 0.095, Y + yc + 0.095)

    def via1_at(xc, yc):
        d.rect(V1, X + xc - 0.095, Y + yc - 0.095, X + xc + 0.095, Y + yc + 0.095)

    def stub(xc, y_from, fam, table, net):
        """Metal2 from a Via1 at y_from to the net's track, Via2 there"""
        yt = table[net]
        lo, hi = min(y_from, yt) - 0.145, max(y_from, yt) + 0.145
        m2(xc, lo, hi)
        via2_at(xc, yt)
        hit(fam, net, xc)

    pmos_nw = []
    for s in SLOTS:
        if not s.startswith("c"):
            continue
        x0 = pos[s] + 0.15           # device origin (Activ's west edge)
        (pn, pw, ps, pg, pd), (nn, nw_, ns, ng, nd) = COLUMNS[s]
        # pn: PMOS row (one n-well), Activ bottoms aligned, gate contact above
        d.inst(pcell(ly, "pmos", w=f"{pw}u", l="0.13u"), X + x0, Y + Y_PBOT)
        # nn: NMOS row under its pn (shortest joint drain line), gate contact below
        d.inst(pcell(ly, "nmos", w=f"{nw_}u", l="0.13u"), X + x0, Y + Y_NTOP - nw_)
        pmos_nw.append((x0, Y_PBOT, x0 + 0.81, Y_PBOT + pw))
        # source (west strip, centre 0.15) and drain (east strip, centre 0.66)
        for xs, pnet, nnet in ((0.15, ps, ns), (0.66, pd, nd)):
            xc = x0 + xs
            yp = Y_PBOT + 0.15               # via1 on the PMOS strip
            yn = Y_NTOP - 0.15               # via1 on the NMOS strip
            d.rect(M1, X + xc - 0.105, Y + Y_PBOT, X + xc + 0.105, Y + yp + 0.145)
            ntop = max(Y_NTOP, Y_NTOP - nw_ + 0.45)   # Metal1 area on the small NMOS
            d.rect(M1, X + xc - 0.105, Y + yn - 0.145, X + xc + 0.105, Y + ntop)
            via1_at(xc, yp)
            via1_at(xc, yn)
            if pnet == nnet:                 # one line joins both, Via2 at the track
                m2(xc, yn - 0.145, yp + 0.145)
                via2_at(xc, MIDDLE[pnet])
                hit("middle", pnet, xc)
            else:
                stub(xc, yp, "middle", MIDDLE, pnet)
                stub(xc, yn, "middle", MIDDLE, nnet)
        # gate contacts: poly pad with one Cont, Metal1 pad, Via1, Metal2 to the track
        xg = x0 + 0.405
        for top, sign, fam, table, net in ((Y_PBOT + pw, 1, "above", ABOVE, pg),
                                           (Y_NTOP - nw_, -1, "below", BELOW, ng)):
            def yy(a):
                return top + sign * a
            d.rect(POLY, X + x0 + 0.34, Y + yy(0.0), X + x0 + 0.47, Y + yy(0.30))
            d.rect(POLY, X + xg - 0.15, Y + yy(0.25), X + xg + 0.15, Y + yy(0.55))
            d.rect(CONT, X + xg - 0.08, Y + yy(0.32), X + xg + 0.08, Y + yy(0.48))
            d.rect(M1, X + xg - 0.15, Y + yy(0.23), X + xg + 0.15, Y + yy(0.57))
            via1_at(xg, yy(0.40))
            stub(xg, yy(0.40), fam, table, net)

    # vertical wires in the wire slots
    def wx(s):
        return pos[s] + WIRE_SLOT / 2                 # slot centre

    south_pins, north_pins = [], []
    bottom = -1.6                                      # local y where the block ends
    for s, net in (("J_chop", "chop"), ("J_cal_en", "cal_en")):
        xc = wx(s)
        m2(xc, -Y, ABOVE[net] + 0.145)
        for fam, table in (("above", ABOVE), ("below", BELOW)):
            via2_at(xc, table[net])
            hit(fam, net, xc)
        south_pins.append((net, xc))
    for s, net in (("J_chopb", "chopb"), ("J_cal_enb", "cal_enb")):
        xc = wx(s)
        m2(xc, BELOW[net] - 0.145, ABOVE[net] + 0.145)
        for fam, table in (("above", ABOVE), ("middle", MIDDLE), ("below", BELOW)):
            via2_at(xc, table[net])
            hit(fam, net, xc)
    for s, up, down in (("W_a", "qa", "ga"), ("W_b", "qb", "gb"), ("W_c", "cg", "vc")):
        xc = wx(s)
        m2(xc, MIDDLE[up] - 0.145, NORTH - Y)
        m2(xc, -Y, MIDDLE[down] + 0.145)
        via2_at(xc, MIDDLE[up])
        via2_at(xc, MIDDLE[down])
        hit("middle", up, xc)
        hit("middle", down, xc)
        north_pins.append((up, xc))
        south_pins.append((down, xc))
    # vss: down to the south vss bar, through the substrate-tie strip under the block
    xv = wx("W_vss")
    m2(xv, MIDDLE["vss"] + 0.145, bottom, 0.2)
    m2(xv, bottom, -Y, 0.6)
    via2_at(xv, MIDDLE["vss"])
    hit("middle", "vss", xv)
    d.cuts(V2, X + xv - 0.25, 0.1, X + xv + 0.25, 1.1)
    # substrate ties (LU.b): a ptap strip under the NMOS row, tied to vss on W_vss
    tap_w = width + 0.3
    d.inst(pcell(ly, "ptap1", w=f"{tap_w:.2f}u", l="1u"), X, Y - 1.3)
    d.cuts(V1, X + xv - 0.2, Y - 1.1, X + xv + 0.2, Y - 0.5)
    # n-well tie: ntap1 (1 um, NBL.a) east of the PMOS row, Via1 and a stub to vdd
    xn = width + 0.6
    d.inst(pcell(ly, "ntap1", w="1u", l="1u"), X + xn, Y + Y_PBOT)
    d.cuts(V1, X + xn + 0.2, Y + Y_PBOT + 0.3, X + xn + 0.8, Y + Y_PBOT + 0.7)
    d.rect(M2, X + xn + 0.15, Y + Y_PBOT + 0.8, X + xn + 0.85, Y + MIDDLE["vdd"] - 0.15)
    via2_at(xn + 0.5, MIDDLE["vdd"])
    hit("middle", "vdd", xn + 0.5)
    d.rect(NWELL, X + pmos_nw[0][0] - 0.31, Y + Y_PBOT - 0.31,
           X + xn + 1.3, Y + Y_PBOT + 2.0 + 0.31)
    # vdd down to the caps' bottom plate (Metal5) on Metal4, from the vdd track
    xd = wx("J_chopb")
    yv = MIDDLE["vdd"]
    d.rect(V3, X + xd - 0.095, Y + yv - 0.095, X + xd + 0.095, Y + yv + 0.095)
    hit("middle", "vdd", xd)
    d.rect(M4, X + xd - 0.3, MIM_Y + 24.0, X + xd + 0.3, Y + yv + 0.15)
    d.cuts(V4, X + xd - 0.25, MIM_Y + 24.2, X + xd + 0.25, MIM_Y + 25.8)
    # Metal3 tracks, each from its first to its last via
    for fam, table in (("above", ABOVE), ("middle", MIDDLE), ("below", BELOW)):
        for net, xs in hits[fam].items():
            yc = table[net]
            d.rect(M3, X + min(xs) - 0.15, Y + yc - TRACK_W / 2,
                   X + max(xs) + 0.15, Y + yc + TRACK_W / 2)
    # pins: 1 um Metal2 squares at the edges
    for net, xc in south_pins:
        d.pin(M2, net, X + xc - 0.5, 0.0, X + xc + 0.5, 1.0)
    for net, xc in north_pins:
        d.pin(M2, net, X + xc - 0.5, NORTH - 1.0, X + xc + 0.5, NORTH)
    return X + xv


def draw_caps(d, ly):
    """CLa (west) and CLb (east): cmim 26 x 26 um; bottom plates (Metal5) joined at vdd,
    top plates (TopMetal1) led north to the xa and xb islands"""
    cap = pcell(ly, "cmim", w="26u", l="26u")
    xa_x = MIM_X
    xb_x = MIM_X + 26.0 + MIM_GAP
    d.inst(cap, xa_x, MIM_Y)        # CLa: top plate xa (first terminal), west
    d.inst(cap, xb_x, MIM_Y)        # CLb: top plate xb, east; side by side, one orientation
    # one bottom plate: fill the gap between the two Metal5 plates
    d.rect(M5, xa_x + 26.0, MIM_Y - 0.6, xb_x, MIM_Y + 26.6)
    # vdd pin on the west edge: Metal3 to the plate
    d.stack([M3, M4, M5], 0.0, 12.0, 2.0, 14.0)
    d.pin(M3, "vdd", 0.0, 12.0, 2.0, 14.0)


def draw_loads(d, ly):
    """RLa, RLb: each rppd w=6u l=8.9u drawn as two parallel w=3u l=8.9u segments
    (parallel merge: w adds, l is kept; the heads scale as 1/w too, so R is the same),
    interdigitated D A B B A D with a dummy at each end (both heads at vdd).
    Heads: vdd at the south (toward the caps' vdd plate), xa/xb at the north."""
    seg = pcell(ly, "rppd", w="3u", l="8.9u")
    xs = [RL_X + k * RL_PITCH for k in range(len(RL_ORDER))]
    for x in xs:
        d.inst(seg, x, RL_Y)   # RLa/RLb segment or dummy (RL_ORDER): one pitch and orientation
    ybot = (RL_Y - 0.43, RL_Y - 0.13)          # south head's Metal1
    ytop = (RL_Y + 9.03, RL_Y + 9.33)          # north head's Metal1
    west, east = xs[0] - 0.7, xs[-1] + 3.0 + 0.7
    # vdd: one Metal1 bar over the south heads, the dummies' north heads joined to it
    d.rect(M1, west, ybot[0], east, ybot[1])
    for xl in (west, east - 0.3):
        d.rect(M1, xl, ybot[0], xl + 0.3, ytop[1])
    d.rect(M1, west, ytop[0], xs[0] + 2.98, ytop[1])
    d.rect(M1, xs[-1] + 0.02, ytop[0], east, ytop[1])
    # the bar to the bottom plate (Metal5) by stacks south of the bar
    d.rect(M5, west, MIM_Y + 26.0, east, ybot[1])
    for xc in (xs[1] + 1.5, xs[2] + 3.5, xs[4] + 1.5):
        d.rect(M1, xc - 0.5, ybot[0] - 0.9, xc + 0.5, ybot[1])
        d.stack([M1, M2, M3, M4, M5], xc - 0.5, ybot[0] - 0.9, xc + 0.5, ybot[0] + 0.1)
    # north heads: xb (segments 2, 3) on a Metal2 bar; xa (segments 1, 4) on Metal3
    y1, y2 = ytop[0], ytop[1] + 0.2
    d.rect(M2, xs[2] + 0.02, y1, xs[3] + 2.98, y2)
    for k in (2, 3):
        d.cuts(V1, xs[k] + 0.1, ytop[0] + 0.02, xs[k] + 2.9, ytop[1] - 0.02)
    for k in (1, 4):
        d.rect(M2, xs[k] + 0.02, y1, xs[k] + 2.98, y2)
        d.cuts(V1, xs[k] + 0.1, ytop[0] + 0.02, xs[k] + 2.9, ytop[1] - 0.02)
        d.cuts(V2, xs[k] + 0.1, y1 + 0.06, xs[k] + 2.9, y2 - 0.06)
    d.rect(M3, xs[1] + 0.02, y1, xs[4] + 2.98, y2)
    # the caps' top plates come north on TopMetal1 over the two dummies (so that neither
    # lead passes over the other load) and down to Metal3/Metal2 at an island each
    ya, yb = ISLAND_Y
    # xa: Metal3 north to its pin, a Metal3 jog west to CLa's island
    xa_c = xs[1] + 1.5
    d.rect(M3, xa_c - 0.5, y1, xa_c + 0.5, NORTH)
    d.pin(M3, "xa", xa_c - 0.5, NORTH - 1.0, xa_c + 0.5, NORTH)
    isl = xs[0] + 1.5
    d.rect(M3, isl, ya, xa_c, yb)
    d.stack([M3, M4, M5], isl - 0.8, ya, isl + 0.8, yb)
    d.rect(TM1, isl - 1.3, MIM_Y + 25.0, isl + 1.3, yb + 0.5)
    d.cuts(TV1, isl - 0.7, ya + 0.1, isl + 0.7, yb - 0.1)
    # xb: Metal2 north to its pin, a Metal2 jog east to CLb's island
    xb_c = xs[3] + 1.5
    d.rect(M2, xb_c - 0.5, y1, xb_c + 0.5, NORTH)
    d.pin(M2, "xb", xb_c - 0.5, NORTH - 1.0, xb_c + 0.5, NORTH)
    isl = xs[5] + 1.5
    d.rect(M2, xb_c, ya, isl, yb)
    d.stack([M2, M3, M4, M5], isl - 0.8, ya, isl + 0.8, yb)
    d.rect(TM1, isl - 1.3, MIM_Y + 25.0, isl + 1.3, yb + 0.5)
    d.cuts(TV1, isl - 0.7, ya + 0.1, isl + 0.7, yb - 0.1)


def draw_sense(d, ly):
    """RSa, RSb: the sense taps at the load heads. The south head of each joins its load's
    head metal at once (RSa: RLa's segment 1 on Metal2, where the xa line comes down; RSb:
    RLb's Metal2 bar), so that the force line's metal lies outside the sense path; the north
    head goes up on Metal2 to the sense pin. Both are drawn alike, one orientation."""
    res = pcell(ly, "rsil", w=f"{SENSE_W}u", l=f"{SENSE_L}u")
    y0 = SENSE_Y
    head_s = (y0 - 0.33, y0 - 0.07)                     # the PCell's Metal1 heads
    head_n = (y0 + SENSE_L + 0.07, y0 + SENSE_L + 0.33)
    y_load = RL_Y + 9.03                                # the load heads' Metal1/Metal2 bottom
    for side, net in (("a", "xas"), ("b", "xbs")):
        x0 = SENSE_X[side]
        d.inst(res, x0, y0)   # XRSa / XRSb: at the load heads, the same cell and orientation
        x1, x2 = x0 + 0.02, x0 + SENSE_W - 0.02
        # south head: Via1 and Metal2 down onto the load head's Metal2 (RSa's strap reaches
        # west over segment 1, clear of RLb's bar, which starts at x 21.02)
        d.cuts(V1, x1 + 0.05, head_s[0] + 0.02, x2 - 0.05, head_s[1] - 0.02)
        sx1 = x1 - 0.62 if side == "a" else x1
        sx2 = x2 - 0.38 if side == "a" else x2
        d.rect(M2, sx1, y_load, sx2, head_s[1] + 0.05)
        d.rect(M2, x1, head_s[0] - 0.05, x2, head_s[1] + 0.05)
        # north head: Via1, Metal2 north to the pin
        d.cuts(V1, x1 + 0.05, head_n[0] + 0.02, x2 - 0.05, head_n[1] - 0.02)
        d.rect(M2, x0, head_n[0] - 0.05, x0 + SENSE_W, NORTH)
        d.pin(M2, net, x0, NORTH - 1.0, x0 + SENSE_W, NORTH)


def draw_rs(d, ly):
    """Rs: four rppd w=10u l=0.93u in parallel (XRs1..XRs4), stacked north from RS_Y at
    RS_PITCH in one orientation (vss head south, sr head north). Each head lies under a
    Metal2 plate with a row of Via1 along its width; the sr plates meet on a Metal3 strap at
    the east end, the vss plates on one at the west end. sr leaves the top device north on
    wide Metal2 to its pin; vss leaves the lowest south on Metal2 to the vss bar, with a
    ptap strip beside its head"""
    res = pcell(ly, "rppd", w="10u", l=f"{RS_L}u")
    ys = [RS_Y + k * RS_PITCH for k in range(4)]
    heads = {"vss": [], "sr": []}
    for y in ys:
        d.inst(res, RS_X, y)   # XRs1..XRs4: one orientation, one pitch
        heads["vss"].append((y - 0.43, y - 0.13))
        heads["sr"].append((y + RS_L + 0.13, y + RS_L + 0.43))
    for net, hs in heads.items():
        for h in hs:
            d.rect(M2, RS_X + 0.02, h[0] - 0.05, RS_X + 9.98, h[1] + 0.05)
            d.cuts(V1, RS_X + 0.1, h[0] + 0.02, RS_X + 9.9, h[1] - 0.02)
    # straps: vss at the west end, sr at the east end, Metal3 over the plates of the other net
    for net, (x1, x2) in (("vss", (RS_X + 0.2, RS_X + 2.2)), ("sr", (RS_X + 7.8, RS_X + 9.8))):
        hs = heads[net]
        d.rect(M3, x1, hs[0][0] - 0.05, x2, hs[-1][1] + 0.05)
        for h in hs:
            d.cuts(V2, x1 + 0.05, h[0] + 0.01, x2 - 0.05, h[1] - 0.01)
    # sr: wide Metal2 from the top device's north plate to the edge
    top = heads["sr"][-1]
    d.rect(M2, RS_X + 2.0, top[0] - 0.05, RS_X + 8.0, NORTH)
    d.pin(M2, "sr", RS_X + 2.0, NORTH - 1.0, RS_X + 8.0, NORTH)
    # vss: the lowest south head down on Metal2 (under the caps) to the south vss bar
    bot = heads["vss"][0]
    d.inst(pcell(ly, "ptap1", w="10u", l="1u"), RS_X, RS_Y - 2.1)   # body tie beside the vss head
    d.rect(M1, RS_X + 4.0, RS_Y - 1.6, RS_X + 6.0, bot[1])
    d.rect(M2, RS_X + 4.0, 0.0, RS_X + 6.0, bot[1] + 0.05)
    d.cuts(V1, RS_X + 4.1, RS_Y - 2.0, RS_X + 5.9, RS_Y - 1.2)
    d.cuts(V2, RS_X + 4.1, 0.1, RS_X + 5.9, 1.1)
    return RS_X + 4.0


def draw_replica(layout):
    """core_replica: returns the cell (see the module's text for the floorplan)"""
    cell = layout.create_cell("core_replica")
    d = Drawer(layout, cell)
    draw_caps(d, layout)
    draw_loads(d, layout)
    draw_sense(d, layout)
    x_vss_w = draw_rs(d, layout)
    x_vss_e = draw_logic(d, layout)
    # vss bar along the south edge (Metal3), the vss pin
    d.pin(M3, "vss", x_vss_w, 0.0, x_vss_e + 0.3, 1.2)
    return cell


def pin_boxes(cell):
    """(name, layer, box in um) of every labelled pin of the cell"""
    ly = cell.layout()
    out = []
    for metal, pin in PIN.items():
        li = ly.layer(*pin)
        boxes = [s.dbbox() for s in cell.shapes(li).each() if s.is_box()]
        for s in cell.shapes(li).each():
            if s.is_text():
                p = s.dbbox().center()
                b = next(b for b in boxes if b.contains(p))
                out.append((s.text_string, metal, b))
    return out


def main(out):
    layout = pya.Layout()
    layout.dbu = 1.0 / UM
    cell = draw_replica(layout)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)
    box = cell.dbbox()
    print(f"core_replica: {box.width():.1f} x {box.height():.1f} um, bbox {box}")
    for name, layer, b in pin_boxes(cell):
        print(f"pin {name:8s} {layer[0]}/{layer[1]} ({b.left:.3f}, {b.bottom:.3f}; "
              f"{b.right:.3f}, {b.top:.3f})")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/core_replica.gds")
