"""nowla_dac layout: 6-bit binary PMOS current DAC (first cut: devices placed, not yet wired).

Unit array of 13 x 13 sites: 11 x 11 inner (111 units, 10 dummies) and a full
dummy ring. Binary groups are placed common-centroid about the centre site.
Cascode switches sit in a column beside the array, with one n-well and n-tap
strips. Not drawn yet: the wiring, the pcs bias stack, the six kit inverters, the
transmission gates and pull-ups, and the port labels.

Run: klayout -zz -r layout/nowla_dac.py -rd out=build/gds/nowla_dac.gds
(the plain $PYTHON_EXE does not load the kit's PCells here yet: layout/core_kit.py
shows the sys.path that it needs)
"""
import math
import os
import sys

import pya

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
STDCELL_GDS = os.path.join(PDK, "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")

N = 13            # sites a side, ring included
PITCH_X = 4.0     # um, unit site pitch
PITCH_Y = 4.5
GROUPS = [("b5", 32), ("base", 48), ("b4", 16), ("b3", 8), ("b2", 4), ("b1", 2)]
N_DUMMY_INNER = 10
TAP_GAP = 2.6     # um, extra room for an ntap strip between columns 3|4 and 8|9


def col_x(i):
    return i * PITCH_X + TAP_GAP * ((i >= 4) + (i >= 9))


def um(v):
    return int(round(v * 1000))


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
    total = sum(want.values())
    done = {k: 0 for k in want}
    dummies = pairs[-want["dummy"]:]
    for a, b in dummies:
        site[a] = site[b] = "dummy"
    rest = pairs[:-want["dummy"]]
    names = [k for k in want if k != "dummy"]
    total = sum(want[k] for k in names)
    for n, (a, b) in enumerate(rest, 1):
        # largest deficit first: even spread of every group over radius
        k = max(names, key=lambda k: want[k] * n / total - done[k])
        done[k] += 1
        site[a] = site[b] = k
    return site


def pcell(layout, lib, name, params):
    cell = layout.create_cell(name, lib, params)
    if cell is None:
        raise RuntimeError("no PCell %s in %s" % (name, lib))
    return cell


def draw_dac(layout):
    top = layout.create_cell("nowla_dac")
    unit = pcell(layout, "SG13_dev", "pmos", {"w": "2u", "l": "1u", "ng": 1})
    site = assign_sites()
    used = dummy = 0
    for i in range(N):
        for j in range(N):
            inner = 0 < i < N - 1 and 0 < j < N - 1
            g = site[(i - 1, j - 1)] if inner else "dummy"
            if g == "dummy":
                dummy += 1
            else:
                used += 1
            top.insert(pya.CellInstArray(unit.cell_index(),
                       pya.Trans(um(col_x(i)), um(j * PITCH_Y))))
    # group centroid check
    c = 5
    for name, n in GROUPS + [("b0", 1)]:
        pts = [k for k, v in site.items() if v == name]
        assert len(pts) == n, (name, len(pts))
        cx = sum(p[0] for p in pts) / n
        cy = sum(p[1] for p in pts) / n
        assert abs(cx - c) < 1e-9 and abs(cy - c) < 1e-9, name
    x0 = col_x(N - 1) + 2.0 + TAP_GAP + 1.0
    # cascode switches, one column
    y = 0.0
    for name, w, ng in [("base", 24, 24), ("b5", 16, 16), ("b4", 8, 8), ("b3", 4, 4),
                        ("b2", 2, 2), ("b1", 1, 1), ("b0", 0.5, 1)]:
        cas = pcell(layout, "SG13_dev", "pmos",
                    {"w": "%gu" % w, "l": "0.5u", "ng": ng})
        top.insert(pya.CellInstArray(cas.cell_index(), pya.Trans(um(x0), um(y))))
        if w < 1:  # small contact pads: grow Metal1 to the minimum area (M1.d)
            m1 = layout.layer(8, 0)
            for sh in cas.shapes(m1).each():
                b = sh.dbbox().moved(x0, y)
                top.shapes(m1).insert(b.enlarged(0, 0.15))
        y += cas.dbbox().height() + 1.5
    # one n-well over the array and the cascode column, ntap strips inside it
    nw = layout.layer(31, 0)
    bb = top.dbbox()
    top.shapes(nw).insert(pya.DBox(bb.left - 3.0, bb.bottom - 3.7, bb.right + 3.0, bb.top + 3.7))
    tap_v = pcell(layout, "SG13_dev", "ntap1", {"w": "1u", "l": "%gu" % bb.height()})
    tap_h = pcell(layout, "SG13_dev", "ntap1", {"w": "%gu" % (bb.width() + 4.0), "l": "1u"})
    xs = [bb.left - 2.5, col_x(4) - 0.31 - 1.8, col_x(9) - 0.31 - 1.8,
          col_x(N - 1) + 1.99 + 0.8, bb.right + 1.5]
    for x in xs:
        top.insert(pya.CellInstArray(tap_v.cell_index(), pya.Trans(um(x), um(bb.bottom))))
    for yy in (bb.bottom - 3.2, bb.top + 2.2):
        top.insert(pya.CellInstArray(tap_h.cell_index(), pya.Trans(um(bb.left - 2.5), um(yy))))
    print("dac units: %d used, %d dummy, array %d x %d" % (used, dummy, N, N))
    return top


def main(out):
    layout = pya.Layout()
    layout.dbu = 0.001
    if "SG13_dev" not in pya.Library.library_names():
        for sub in ("python", "python/pycell4klayout-api"):
            sys.path.insert(0, os.path.join(PDK, "ihp-sg13g2/libs.tech/klayout", sub))
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    top = draw_dac(layout)
    b = top.dbbox()
    print("nowla_dac: %.1f x %.1f um" % (b.width(), b.height()))
    layout.write(out)


if __name__ == "__main__":
    out = globals().get("out") or (sys.argv[1] if len(sys.argv) > 1 else "build/gds/nowla_dac.gds")
    main(out)
