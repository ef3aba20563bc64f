"""nowla_core: the drawn core of the LNA, assembled from its three sub-cells.

  core_signal (layout/core_signal.py): input row with the replica devices, cascode row,
      follower, the bias (nowla_mirror) and the passives; RF ports on its south edge
  core_replica (layout/core_replica.py): the replica's switches, loads and source
      resistor; turned a quarter so that its row-side pins face core_signal
  nowla_dac (layout/nowla_dac.py): the bias DAC, mirrored so that vb and pb face down

Floorplan (um, origin at core_signal's lower left):

      vss / vdd rings (Metal5), open on the RF side (south, under core_signal)
      +-------------------+ ch +---------------+
      |                   | an |   nowla_dac   |  b0..b5 east
      |    core_signal    | ne +---------------+
      |                   | l  | core_replica  |  chop cal_en ga gb east
      +-------------------+    +---------------+
        g  d gi    s   xbs xb xa xas (south)           pb vb (north)

The channel between core_signal and the other two carries the replica's nets, vb, vc and
pb: Metal4 up and down, Metal5 across, a via pad at each corner. The sense lines xas and
xbs (from the replica's load heads, no DC) have tracks of their own beside xa and xb,
mirrored about them (xbs xb | xa xas), and leave south beside them as ports; they do not
meet core_signal. Each sub-cell's pins are
read from its labels, which are then taken out, so that the only labels are the core's
ports, on metal at its edges.

Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout $PYTHON_EXE layout/nowla_core.py OUT.gds
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from core_kit import UM, pya  # noqa: E402
from core_input import rect, vias  # noqa: E402
from core_signal import draw_signal  # noqa: E402
from core_replica import draw_replica  # noqa: E402
from nowla_dac import draw_dac  # noqa: E402

M2, M3, M4, M5 = (10, 0), (30, 0), (50, 0), (67, 0)
ORDER = [M2, M3, M4, M5]
VIA = {M2: (29, 0), M3: (49, 0), M4: (66, 0)}
W = 1.0                      # signal wires in the channel
CH_X0 = 176.0                # first channel track (centre), 1.5 um pitch
CHANNEL = ["vb", "pb", "vc", "qb", "qa", "cg", "sr", "xbs", "xb", "xa", "xas"]
SENSE = ("xas", "xbs")       # the sense lines: core_replica to the south edge only
REP_X = 194.5                # core_replica's west edge (after its quarter turn)
DAC_Y = 64.0                 # nowla_dac's south edge (mirrored)
BAND = {"vc": 57.0, "vb": 59.0, "pb": 61.0}   # Metal5 across, above core_replica
# supply rings: (x1, y1, x2, y2) of the inner (vdd) and outer (vss) loop, 3 um wide
RING = {"vdd": (-7.0, -7.0, 306.0, 162.0), "vss": (-11.0, -11.0, 310.0, 166.0)}
RING_W = 3.0
RING_OPEN = 140.0            # the bottom side runs only east of this x (RF ports west of it)
EDGE = {"s": -13.0, "w": -13.0, "n": 168.0, "e": 312.0}   # port ends, outside the rings


def read_pins(cell, trans):
    """{name: (metal, DBox in the core)} from the sub-cell's labels (on metal/2 or
    metal/25) and pin shapes (metal/2); both are then removed, so that the core's own
    labels are its only ports."""
    ly = cell.layout()
    boxes, texts, purge = {}, [], []
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.datatype not in (2, 25):
            continue
        purge.append(li)
        for s in cell.shapes(li).each():
            if s.is_box() and info.datatype == 2:
                boxes.setdefault(info.layer, []).append(s.dbbox())
            elif s.is_text():
                texts.append((info.layer, s.text_string, s.dbbox().center()))
    out = {}
    for layer, name, p in texts:
        hit = [b for b in boxes.get(layer, []) if b.contains(p)]
        if not hit:
            raise RuntimeError(f"{cell.name}: label {name} has no pin shape")
        out[name] = ((layer, 0), trans * hit[0])
    for li in purge:
        cell.shapes(li).clear()
    return out


class Core:
    def __init__(self, layout, top):
        self.ly, self.top = layout, top

    def r(self, layer, x1, y1, x2, y2):
        rect(self.top, layer, x1, y1, x2, y2)

    def pad(self, lo, hi, x, y, w=W, h=W):
        """metal lo..hi over a w x h box centred at (x, y), with via arrays between"""
        a, b = ORDER.index(lo), ORDER.index(hi)
        box = (x - w / 2, y - h / 2, x + w / 2, y + h / 2)
        for k in range(a, b + 1):
            self.r(ORDER[k], *box)
        for k in range(a, b):
            vias(self.top, VIA[ORDER[k]], *box)

    def stub(self, pin, side, length=1.5, width=W, at=None, up=M5):
        """a wire on the pin's own metal out of the pin's side, ending in a pad up to `up`;
        returns the pad's centre"""
        metal, b = pin
        if side in "ew":
            y = at if at is not None else b.center().y
            x0 = b.right if side == "e" else b.left
            x1 = x0 + length if side == "e" else x0 - length
            self.r(metal, min(x0, x1) - (0 if side == "e" else 0), y - width / 2,
                   max(x0, x1), y + width / 2)
            c = (x1 - W / 2 if side == "e" else x1 + W / 2, y)
        else:
            x = at if at is not None else b.center().x
            y0 = b.top if side == "n" else b.bottom
            y1 = y0 + length if side == "n" else y0 - length
            self.r(metal, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))
            c = (x, y1 - W / 2 if side == "n" else y1 + W / 2)
        if ORDER.index(up) > ORDER.index(metal):
            self.pad(metal, up, *c)
        return c

    def path(self, pts, w=W):
        """Metal5 across, Metal4 up and down, a via pad at every inner corner"""
        for (x1, y1), (x2, y2) in zip(pts, pts[1:]):
            if abs(y1 - y2) < 1e-9:
                self.r(M5, min(x1, x2) - w / 2, y1 - w / 2, max(x1, x2) + w / 2, y1 + w / 2)
            elif abs(x1 - x2) < 1e-9:
                self.r(M4, x1 - w / 2, min(y1, y2) - w / 2, x1 + w / 2, max(y1, y2) + w / 2)
            else:
                raise ValueError("paths are straight")
        for x, y in pts[1:-1]:
            self.pad(M4, M5, x, y, w, w)

    def port(self, name, metal, x1, y1, x2, y2):
        """a core port: metal, its pin shape and its label (metal/2)"""
        self.r(metal, x1, y1, x2, y2)
        self.r((metal[0], 2), x1, y1, x2, y2)
        li = self.ly.layer(metal[0], 2)
        self.top.shapes(li).insert(pya.Text(name, pya.Trans(round((x1 + x2) / 2 * UM),
                                                            round((y1 + y2) / 2 * UM))))

    def port_out(self, name, pin, side, width=None):
        """the pin's metal straight out to the core's edge on that side, labelled there"""
        metal, b = pin
        e = EDGE[side]
        if side == "s":
            self.port(name, metal, b.left, e, b.right, b.bottom)
            self.r(metal, b.left, e, b.right, e + 1.0)
        elif side == "n":
            self.port(name, metal, b.left, b.top, b.right, e)
        elif side == "e":
            self.port(name, metal, b.right, b.bottom, e, b.top)
        else:
            self.port(name, metal, e, b.bottom, b.left, b.top)


def place(top, cell, trans):
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return trans


def draw_core(layout):
    top = layout.create_cell("nowla_core")
    c = Core(layout, top)
    sig = draw_signal(layout)
    rep = draw_replica(layout)
    dac = draw_dac(layout)
    t_sig = place(top, sig, pya.DCplxTrans(1, 0, False, 0, 0))
    rb = rep.dbbox()                                   # quarter turn: north pins face west
    t_rep = place(top, rep, pya.DCplxTrans(1, 90, False, REP_X + rb.top, -rb.left))
    db = dac.dbbox()                                   # mirrored: vb and pb face down
    t_dac = place(top, dac, pya.DCplxTrans(1, 0, True, REP_X - db.left, DAC_Y + db.top))
    ps = read_pins(sig, t_sig)
    pr = read_pins(rep, t_rep)
    pd = read_pins(dac, t_dac)

    track = {n: CH_X0 + 1.5 * k for k, n in enumerate(CHANNEL)}
    # the replica's row-side nets across the channel
    for n in ("qa", "qb", "cg", "sr", "xa", "xb"):
        a = c.stub(ps[n], "e")
        b = c.stub(pr[n], "w", at=pr[n][1].center().y)
        c.path([a, (track[n], a[1]), (track[n], b[1]), b])
    # vc: core_signal's cascode gates and bias, to the cut driver on core_replica's far side
    a = c.stub(ps["vc"], "e")
    b = c.stub(pr["vc"], "e")
    c.path([a, (track["vc"], a[1]), (track["vc"], BAND["vc"]), (b[0] + 1.0, BAND["vc"]),
            (b[0] + 1.0, b[1]), b])
    # vb: core_signal (M3, Rbias, M5) to the DAC's output, and out north as a port
    a = c.stub(ps["vb"], "e")
    d = pd["vb"][1].center()
    c.path([a, (track["vb"], a[1]), (track["vb"], BAND["vb"]), (d.x, BAND["vb"]),
            (d.x, pd["vb"][1].bottom + 0.5)])
    c.pad(M3, M5, d.x, pd["vb"][1].bottom + 0.5)
    c.path([(track["vb"], BAND["vb"]), (track["vb"], EDGE["n"] - 1.0)])
    c.port("vb", M4, track["vb"] - W / 2, EDGE["n"] - 1.0, track["vb"] + W / 2, EDGE["n"])
    # pb: the DAC's unit bias, core_signal's vc source (if drawn there), out north
    d = pd["pb"][1].center()
    pts = [(track["pb"], EDGE["n"] - 1.0), (track["pb"], BAND["pb"]), (d.x, BAND["pb"]),
           (d.x, pd["pb"][1].bottom + 0.5)]
    c.path(pts)
    c.pad(M3, M5, d.x, pd["pb"][1].bottom + 0.5)
    if "pb" in ps:
        a = c.stub(ps["pb"], "e")
        c.path([a, (track["pb"], a[1]), (track["pb"], BAND["pb"])])
    c.port("pb", M4, track["pb"] - W / 2, EDGE["n"] - 1.0, track["pb"] + W / 2, EDGE["n"])
    # xa, xb (force: the drains and Iref') also leave south, to nowla_gmref
    for n in ("xa", "xb"):
        y = ps[n][1].center().y
        c.path([(track[n], y), (track[n], EDGE["s"] + 1.0)])
        c.port(n, M4, track[n] - W / 2, EDGE["s"], track[n] + W / 2, EDGE["s"] + 1.0)
    # xas, xbs (sense: the load heads, no DC) from core_replica's pins south on their own
    # tracks, to the comparator
    for n in SENSE:
        b = c.stub(pr[n], "w", at=pr[n][1].center().y)
        c.path([b, (track[n], b[1]), (track[n], EDGE["s"] + 1.0)])
        c.port(n, M4, track[n] - W / 2, EDGE["s"], track[n] + W / 2, EDGE["s"] + 1.0)

    # ports straight out of the sub-cells' edges
    for n in ("g", "gi", "d", "s"):
        c.port_out(n, ps[n], "s")
    c.port_out("rfout", ps["rfout"], "w")
    for n in ("chop", "cal_en", "ga", "gb"):
        c.port_out(n, pr[n], "e")
    for k in range(6):
        c.port_out(f"b{k}", pd[f"b{k}"], "e")

    # supply rings, Metal5, open under core_signal's RF ports
    for net, (x1, y1, x2, y2) in RING.items():
        w = RING_W
        c.r(M5, x1, y1 + w, x1 + w, y2)              # west
        c.r(M5, x1, y2 - w, x2, y2)                  # north
        c.r(M5, x2 - w, y1, x2, y2)                  # east
        c.r(M5, RING_OPEN, y1, x2, y1 + w)           # south, east part
        c.port(net, M5, x1, y2 - w, x1 + 3 * w, y2)
    ring_y = {net: (RING[net][3] - RING_W / 2) for net in RING}      # north side centres
    ring_x = {net: (RING[net][2] - RING_W / 2) for net in RING}      # east side centres
    # core_signal's supplies: Metal4 up to the north side of each ring
    for net in ("vdd", "vss"):
        b = ps[net][1]
        x = b.center().x
        c.pad(M3, M4, x, b.top - 1.0, b.width(), 2.0)
        c.r(M4, x - 1.0, b.top - 2.0, x + 1.0, ring_y[net] + 1.5)
        c.pad(M4, M5, x, ring_y[net], 2.0, RING_W)
    # the DAC's supplies: Metal3 west into the clear space above core_signal, then up
    for net, x in (("vdd", 174.0), ("vss", 171.5)):
        b = pd[net][1]
        y = b.center().y
        c.r(M3, x - 0.5, y - 0.5, b.right, y + 0.5)
        c.pad(M3, M4, x, y)
        c.r(M4, x - 0.5, y - 0.5, x + 0.5, ring_y[net] + 1.5)
        c.pad(M4, M5, x, ring_y[net], 1.0, RING_W)
    # core_replica's vdd (south) down to the vdd ring, its vss bar east to the vss ring
    b = pr["vdd"][1]
    y_ring = RING["vdd"][1] + RING_W / 2
    c.r(M3, b.left, y_ring - 1.0, b.right, b.top)
    c.pad(M3, M5, b.center().x, y_ring, b.width(), RING_W)
    b = pr["vss"][1]
    y = 12.0
    c.r(M3, b.left, y - 1.0, ring_x["vss"] + 1.5, y + 1.0)
    c.pad(M3, M5, ring_x["vss"], y, RING_W, 2.0)
    return top


def main(out):
    layout = pya.Layout()
    layout.dbu = 1.0 / UM
    top = draw_core(layout)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)
    box = top.dbbox()
    print(f"nowla_core: {box.width():.1f} x {box.height():.1f} um = {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/nowla_core.gds")
