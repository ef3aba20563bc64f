"""The drawn core's placement tables against the schematic: the DAC's common-centroid sites
(layout/nowla_dac.py), the input row's replica positions (layout/core_input.py) and the
cascode row (layout/core_signal.py). Pure tables: no GDS is drawn."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import core_input  # noqa: E402
import core_signal  # noqa: E402
import nowla_dac  # noqa: E402


def netlist_groups():
    """{group: units} from cells/nowla_dac.spice (XU_<group>_<n> instances)."""
    count = {}
    for line in (ROOT / "cells" / "nowla_dac.spice").read_text().splitlines():
        m = re.match(r"XU_(\w+?)_\d+\s", line)
        if m:
            count[m.group(1)] = count.get(m.group(1), 0) + 1
    return count


def test_dac_sites_hold_the_netlists_units():
    site = nowla_dac.assign_sites()
    nowla_dac.check_sites(site)
    placed = {}
    for g in site.values():
        placed[g] = placed.get(g, 0) + 1
    dummies = placed.pop("dummy")
    assert placed == netlist_groups()
    assert placed["base"] == 16 and placed["b5"] == 32 and placed["b0"] == 1
    assert dummies == 121 - 79


def test_dac_groups_are_point_symmetric_about_the_centre():
    site = nowla_dac.assign_sites()
    for g in set(site.values()):
        pts = [p for p, v in site.items() if v == g]
        cx = sum(p[0] for p in pts) / len(pts)
        cy = sum(p[1] for p in pts) / len(pts)
        assert (cx, cy) == (5.0, 5.0), g


def test_dac_base_keeps_the_other_groups_sites(monkeypatch):
    """The base's unused sites are its own, as dummies: against the plan with all 48 of the
    base's sites in use, only 32 base sites change (to dummies) and no binary group moves."""
    site = nowla_dac.assign_sites()
    monkeypatch.setattr(nowla_dac, "BASE_UNITS", 48)
    full = nowla_dac.assign_sites()
    changed = {p: (full[p], site[p]) for p in site if site[p] != full[p]}
    assert len(changed) == 48 - 16
    assert set(changed.values()) == {("base", "dummy")}


def test_dac_check_refuses_a_garbled_plan(monkeypatch):
    site = nowla_dac.assign_sites()
    a = next(p for p, v in site.items() if v == "b5")
    b = next(p for p, v in site.items() if v == "b4")
    bad = dict(site)
    bad[a], bad[b] = "b4", "b5"                # counts kept, symmetry broken
    with pytest.raises(ValueError):
        nowla_dac.check_sites(bad)
    with pytest.raises(ValueError):
        nowla_dac.check_sites({k: v for k, v in site.items() if k != (0, 0)})
    monkeypatch.setattr(nowla_dac, "BASE_UNITS", 31)   # no point-symmetric base of 31
    with pytest.raises(ValueError):
        nowla_dac.check_sites(nowla_dac.assign_sites())


def test_dac_tracks_pair_each_bit_with_a_fast_one():
    """Row tracks bottom to top: the base lowest, then the bits at one pitch up to vdd; two
    bits side by side always include one of 8 units or more (the order base, b0, b1, ...
    would put b1, 2 units, beside b0)."""
    y = nowla_dac.TRACK_Y
    order = sorted(y, key=y.get)
    assert sorted(order) == sorted(nowla_dac.D_NETS) and order[0] == "base"
    ys = [y[n] for n in order] + [nowla_dac.VDD_Y]
    assert all(b - a == pytest.approx(0.45) for a, b in zip(ys, ys[1:]))
    bits = order[1:]
    for a, b in zip(bits, bits[1:]):
        assert max(int(a[1]), int(b[1])) >= 3, (a, b)


def test_dac_track_rule_refuses_the_plain_order(monkeypatch):
    plain = ["base", "b0", "b1", "b2", "b3", "b4", "b5"]
    monkeypatch.setattr(nowla_dac, "TRACK_Y", {n: -0.95 + 0.45 * k for k, n in enumerate(plain)})
    with pytest.raises(AssertionError):
        test_dac_tracks_pair_each_bit_with_a_fast_one()


def test_replica_pair_is_abba_on_the_rows_centre():
    names = core_input.row_names()[2:-2]       # the 24 positions, dummies off
    assert len(names) == 24
    pos = {n: k + 1 for k, n in enumerate(names) if not n.startswith("M1")}
    assert (pos["MA1"], pos["MB1"], pos["MB2"], pos["MA2"]) == (7, 10, 15, 18)
    centre = 12.5
    assert (pos["MA1"] + pos["MA2"]) / 2 == centre
    assert (pos["MB1"] + pos["MB2"]) / 2 == centre
    assert sum(1 for n in names if n.startswith("M1")) == 20


def test_cascode_row_is_symmetric_about_the_input_row():
    row = core_signal.cascode_row()
    names = [n for n, _ in row]
    assert names == ["M2a", "M2b", "M2c", "M2d", "MA2c", "MB2c", "M2e", "M2f", "M2g", "M2h"]
    width = {n: core_signal.W_REP if n in ("MA2c", "MB2c") else core_signal.W_BIG for n in names}
    mid = core_signal.ROW_MID
    assert mid == pytest.approx(core_signal.X0 + 8.0 + (23 * 4.0 + 2.34) / 2)
    centres = [x + width[n] / 2 - mid for n, x in row]
    for a, b in zip(centres, reversed(centres)):
        assert a == pytest.approx(-b)
    # the row lies over the input row, dummies included (56 um start, 28 sites of 4 um)
    x0, x1 = row[0][1], row[-1][1] + width[row[-1][0]]
    assert core_signal.X0 < x0 and x1 < core_signal.X0 + 27 * 4.0 + 2.34
    assert sum(1 for n in names if n.startswith("M2")) == 8


def test_sense_taps_match_the_schematic_and_are_symmetric():
    """The sense resistors (layout/core_replica.py) have the schematic's size on both sides,
    sit between the xa and xb pins, mirrored about their middle, and the core's channel
    carries the sense lines beside the force lines, mirrored about them (xbs xb | xa xas)."""
    import core_replica
    import nowla_core
    net = (ROOT / "cells" / "nowla_replica.spice").read_text()
    sizes = {}
    for side in ("a", "b"):
        m = re.search(rf"^XRS{side}\s+x{side}\s+x{side}s\s+vss\s+rsil\s+w=(\S+)u\s+l=(\S+)u\s*$",
                      net, re.M)
        assert m, f"XRS{side} (x{side} to x{side}s, rsil) not in cells/nowla_replica.spice"
        sizes[side] = (float(m.group(1)), float(m.group(2)))
    assert sizes["a"] == sizes["b"] == (core_replica.SENSE_W, core_replica.SENSE_L)
    x_pin = {k: core_replica.RL_X + n * core_replica.RL_PITCH + 1.5 for k, n in (("a", 1), ("b", 3))}
    mid = (x_pin["a"] + x_pin["b"]) / 2
    c = {k: core_replica.SENSE_X[k] + core_replica.SENSE_W / 2 for k in ("a", "b")}
    assert x_pin["a"] + 1.0 < c["a"] < mid < c["b"] < x_pin["b"] - 1.0
    assert c["a"] - mid == pytest.approx(mid - c["b"])
    ch = nowla_core.CHANNEL
    k = ch.index("xa")
    assert ch[k - 2:k + 2] == ["xbs", "xb", "xa", "xas"]
    assert set(nowla_core.SENSE) == {"xas", "xbs"}
