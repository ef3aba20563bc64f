"""Two of the IHP SG13G2 kit's layout rules, measured on a drawn GDS.

The derivations follow the kit's KLayout deck ($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc):
- ihp-sg13g2.drc, general derivations: pwell = chip not PWell:block (46/21) not NWell (31/0);
  nactiv = Activ (1/0) not (pSD (14/0) or nSD:block (7/21)); pactiv = Activ and pSD;
  ptap = pactiv and pwell; nact_fet = nactiv and pwell. A substrate tie is a ptap (p+ Activ
  outside NWell, as the kit's ptap1 draws it); an N+ area outside a well is nact_fet.
  (The digisub gap term of pwell is left out: the core draws no DigiSub.)
- rule_decks/feol/7_2_latchup.drc, LU.b (LU_b = 20 um). The deck flags an N+ shape that does
  not touch the ties sized by 20 um; here every part of it must lie within the distance, and
  lu_b_max_um is the largest distance from any part of an N+ area to the nearest tie.
- rule_decks/beol/5_16_metal1.drc M1.e, M1.f; 5_17_metaln.drc M2.e..M5.e, M2.f..M5.f;
  5_25_topmetal2.drc TM2.bR: the wide part of a layer is the layer sized by -w/2 then +w/2,
  and the layer is checked for space against it with projection over a run above cr
  (projection_limits(cr + 1 nm, none)). Values from rule_decks/sg13g2_tech_default.json:
  M1_e 0.22 (w 0.3, cr 1), Mn_e 0.24 (w 0.39, cr 1), M1_f = Mn_f 0.6 (w 10, cr 10),
  TM2_bR 5 (w 5, cr 50). TopMetal2 under IND (27/0) is left out, as the deck does.
"""
import math
import os

import klayout.db as kdb

ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK, IND = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21), (27, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}
LU_B_UM = 20.0
# (space, width, run) in um, each a rule: space S beside a line wider than W over a run above R
WIDE_RULES = {"Metal1": [(0.22, 0.30, 1.0), (0.6, 10.0, 10.0)],
              **{m: [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]
                 for m in ("Metal2", "Metal3", "Metal4", "Metal5")},
              "TopMetal2": [(5.0, 5.0, 50.0)]}


def load_flat(path):
    """Flat regions of the top cell: returns (layout, {(layer, datatype): Region})."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no GDS at {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise ValueError(f"cannot read {path} as a layout: {err}") from err
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: need one top cell, found {len(tops)}")
    top = tops[0]
    if top.bbox().empty():
        raise ValueError(f"{path}: top cell {top.name} is empty")
    regions = {}
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        reg = kdb.Region(top.begin_shapes_rec(li))
        reg.merge()
        regions[(info.layer, info.datatype)] = regions.get((info.layer, info.datatype), kdb.Region()) + reg
    return layout, regions


def _get(regions, ld):
    return regions.get(ld, kdb.Region()).merged()


def lu_b_max_um(layout, regions, tol_um=0.005):
    """Largest distance (um) from any part of an N+ area outside a well to the nearest tie.

    0 without N+ area; inf when there is N+ but no tie. Found by bisection on the size d of
    the ties such that N+ not (ties sized by d) is empty. The sizing has octagon corners, as
    the deck's octagon_limit: exact along the axes and at 45 degrees, up to about 8 % short
    of the round distance between them.
    """
    dbu = layout.dbu
    chip = kdb.Region(layout.top_cells()[0].bbox())
    pwell = chip - _get(regions, PWELL_BLOCK) - _get(regions, NWELL)
    activ = _get(regions, ACTIV)
    nact = (activ - (_get(regions, PSD) + _get(regions, NSD_BLOCK))) & pwell
    ptap = (activ & _get(regions, PSD)) & pwell
    if nact.is_empty():
        return 0.0
    if ptap.is_empty():
        return math.inf

    def uncovered(d_um):
        d = int(round(d_um / dbu))
        return not (nact - ptap.sized(d, d, 2)).is_empty()  # mode 2: octagon corners

    if not uncovered(0.0):
        return 0.0
    lo, hi = 0.0, chip.bbox().width() * dbu + chip.bbox().height() * dbu
    while hi - lo > tol_um:
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if uncovered(mid) else (lo, mid)
    return hi


def wide_space_violations(layout, regions):
    """Spacing violations beside wide lines, per layer: {layer name: count}."""
    dbu = layout.dbu
    counts = {}
    for name, ld in METALS.items():
        metal = _get(regions, ld)
        if name == "TopMetal2":
            metal_w = metal - _get(regions, IND)
        else:
            metal_w = metal
        n = 0
        for space, width, run in WIDE_RULES[name]:
            half = int(round(width / 2 / dbu))
            wide = metal_w.sized(-half).sized(half)
            if wide.is_empty():
                continue
            errs = metal.separation_check(wide, int(round(space / dbu)), metrics=kdb.Metrics.Projection,
                                          min_projection=int(round((run + 0.001) / dbu)))
            n += errs.count()
        counts[name] = n
    return counts


def measure(path):
    """Both figures of a GDS: {'lu_b_max_um': float, 'wide_space_violations': int, 'per_layer': {...}}."""
    layout, regions = load_flat(path)
    per_layer = wide_space_violations(layout, regions)
    return {"lu_b_max_um": lu_b_max_um(layout, regions),
            "wide_space_violations": sum(per_layer.values()), "per_layer": per_layer}


def top_labels(path):
    """(name of the one top cell, set of the label texts drawn in it)."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no GDS at {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise ValueError(f"cannot read {path} as a layout: {err}") from err
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: need one top cell, found {len(tops)}")
    labels = set()
    for li in layout.layer_indexes():
        for s in tops[0].shapes(li).each():
            if s.is_text():
                labels.add(s.text_string)
    return tops[0].name, labels
