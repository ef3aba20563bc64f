"""Layout rule measures on small layouts drawn here (LU.b distance, wide-line space)."""
import math
import sys
from pathlib import Path

import pytest

kdb = pytest.importorskip("klayout.db")
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "meas"))
from nowla_meas.layout_rules import measure  # noqa: E402


def um(x):
    return int(round(x * 1000))


def write(tmp_path, boxes, name="t.gds"):
    """boxes: list of ((layer, datatype), x1, y1, x2, y2) in um."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("nokit_top")
    for (layer, dt), x1, y1, x2, y2 in boxes:
        top.shapes(ly.layer(layer, dt)).insert(kdb.Box(um(x1), um(y1), um(x2), um(y2)))
    path = tmp_path / name
    ly.write(str(path))
    return path


ACT, PSD = (1, 0), (14, 0)


def tie(x):
    return [(ACT, x, 0, x + 1, 1), (PSD, x - 0.2, -0.2, x + 1.2, 1.2)]


def nplus(x):
    return [(ACT, x, 0, x + 1, 1)]


def test_lu_b_far_n_plus_gives_its_distance(tmp_path):
    # tie at x 0..1, N+ at 31..32: farthest part (x = 32) is 31 um from the tie edge
    res = measure(write(tmp_path, tie(0) + nplus(31)))
    assert res["lu_b_max_um"] == pytest.approx(31.0, abs=0.05)
    assert res["lu_b_max_um"] > 20


def test_lu_b_near_n_plus_passes(tmp_path):
    res = measure(write(tmp_path, tie(0) + nplus(10)))
    assert res["lu_b_max_um"] == pytest.approx(10.0, abs=0.05)


def test_lu_b_n_plus_in_nwell_is_not_counted(tmp_path):
    res = measure(write(tmp_path, tie(0) + nplus(10) + nplus(60) + [((31, 0), 55, -5, 70, 6)]))
    assert res["lu_b_max_um"] == pytest.approx(10.0, abs=0.05)


@pytest.mark.parametrize("order", [(15, -45), (-45, 15)])
def test_lu_b_picks_the_worst_in_both_orders(tmp_path, order):
    # N+ at 15..16 right of the tie (farthest part 15 um away) and at -45..-44 left (45 um)
    boxes = tie(0)
    for x in order:
        boxes += nplus(x)
    res = measure(write(tmp_path, boxes))
    assert res["lu_b_max_um"] == pytest.approx(45.0, abs=0.05)


def test_lu_b_without_tie_is_infinite(tmp_path):
    assert math.isinf(measure(write(tmp_path, nplus(0)))["lu_b_max_um"])


M1, M2, TM2 = (8, 0), (10, 0), (134, 0)


def test_wide_metal1_space_fails_and_passes(tmp_path):
    # 1 um wide line with a 0.2 um line 0.20 um beside it over 5 um: M1.e (0.22) fails
    bad = [(M1, 0, 0, 1, 5), (M1, 1.2, 0, 1.4, 5)]
    assert measure(write(tmp_path, bad, "bad.gds"))["per_layer"]["Metal1"] == 1
    good = [(M1, 0, 0, 1, 5), (M1, 1.23, 0, 1.43, 5)]
    assert measure(write(tmp_path, good, "good.gds"))["wide_space_violations"] == 0


def test_narrow_or_short_run_is_not_wide_space(tmp_path):
    narrow = [(M1, 0, 0, 0.25, 5), (M1, 0.45, 0, 0.65, 5)]  # 0.25 um is not wider than 0.3
    assert measure(write(tmp_path, narrow, "n.gds"))["wide_space_violations"] == 0
    short = [(M1, 0, 0, 1, 5), (M1, 1.2, 0, 1.4, 0.8)]  # run 0.8 um
    assert measure(write(tmp_path, short, "s.gds"))["wide_space_violations"] == 0


def test_metal2_and_very_wide_rules(tmp_path):
    # Metal2: 0.23 um beside a wide line breaks 0.24; 0.5 um beside a 12 um line over 12 um
    # breaks 0.6 (and 0.24 does not)
    boxes = [(M2, 0, 0, 1, 5), (M2, 1.23, 0, 1.43, 5),
             (M2, 10, 0, 22, 12), (M2, 22.5, 0, 23, 12)]
    res = measure(write(tmp_path, boxes))
    assert res["per_layer"]["Metal2"] == 2
    assert res["per_layer"]["Metal1"] == 0


def test_topmetal2_wide_space(tmp_path):
    bad = [(TM2, 0, 0, 6, 60), (TM2, 10, 0, 12, 60)]  # 4 um beside a 6 um line over 60 um
    assert measure(write(tmp_path, bad, "bad.gds"))["per_layer"]["TopMetal2"] == 1
    good = [(TM2, 0, 0, 6, 60), (TM2, 11.5, 0, 13.5, 60)]
    assert measure(write(tmp_path, good, "good.gds"))["wide_space_violations"] == 0


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure(tmp_path / "none.gds")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    with pytest.raises(ValueError):
        measure(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    with pytest.raises(ValueError):
        measure(path)


# ---- the bench: the netlist names the cell and the ports that the drawing must label ----
BENCH = Path(__file__).resolve().parents[1] / "benches" / "layout_rules.py"


def labelled(tmp_path, labels, cell="nokit_top"):
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(cell)
    for (layer, dt), x1, y1, x2, y2 in tie(0) + nplus(5):
        top.shapes(ly.layer(layer, dt)).insert(kdb.Box(um(x1), um(y1), um(x2), um(y2)))
    for k, name in enumerate(labels):
        top.shapes(ly.layer(10, 2)).insert(kdb.Text(name, kdb.Trans(um(k), um(3))))
    path = tmp_path / "l.gds"
    ly.write(str(path))
    return path


def run_bench(tmp_path, gds, netlist_text, cell="nokit_top"):
    import os
    import subprocess
    inc = tmp_path / "cell.spice"
    inc.write_text(netlist_text)
    top = tmp_path / "cells.spice"
    top.write_text(f".include {inc}\n")
    env = dict(os.environ, SIGNOFF_NETLIST=str(top))
    return subprocess.run([sys.executable, str(BENCH), str(gds), cell], env=env,
                          capture_output=True, text=True)


def test_bench_measures_the_netlists_cell(tmp_path):
    gds = labelled(tmp_path, ["a", "b", "vss"])
    r = run_bench(tmp_path, gds, ".subckt nokit_top a b vss\n.ends\n")
    assert r.returncode == 0, r.stderr
    assert "lu_b_max_um = 5.00" in r.stdout   # the far edge of the N+ at 6 um, the tie ends at 1 um


def test_bench_fails_on_an_unlabelled_port(tmp_path):
    gds = labelled(tmp_path, ["a", "vss"])
    r = run_bench(tmp_path, gds, ".subckt nokit_top a b vss\n.ends\n")
    assert r.returncode == 1 and "not labelled: b" in r.stderr
    assert "lu_b_max_um" not in r.stdout


def test_bench_fails_on_another_cell_or_no_subckt(tmp_path):
    gds = labelled(tmp_path, ["a"], cell="nokit_other")
    r = run_bench(tmp_path, gds, ".subckt nokit_top a\n.ends\n")
    assert r.returncode == 1 and "not nokit_top" in r.stderr
    r = run_bench(tmp_path, gds, ".subckt nokit_else a\n.ends\n")
    assert r.returncode == 1 and "no .subckt nokit_top" in r.stderr
