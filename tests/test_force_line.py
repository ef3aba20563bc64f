"""benches/force_line.py (make force-line): the test copies of nowla_top, the copied
configuration, the figures it reads and its verdict. No simulation."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import force_line as fl  # noqa: E402

TOP = (ROOT / "cells" / "nowla_top.spice").read_text()


def instance(text, name):
    """The nets of the instance line `name` (without its subcircuit's name)."""
    lines = [ln.split() for ln in text.splitlines() if ln.split()[:1] == [name]]
    assert len(lines) == 1, name
    return lines[0][1:-1]


def test_the_product_top_senses_on_its_own_lines():
    """The comparator on xas, xbs; nowla_gmref on the force pins xa, xb; no test element."""
    assert instance(TOP, "Xcmp")[:2] == ["xas", "xbs"]
    assert instance(TOP, "Xgmref")[3:5] == ["xa", "xb"]
    core = instance(TOP, "Xcore")
    assert core[8:12] == ["xa", "xb", "xas", "xbs"]
    assert "Rtest" not in TOP and "xaf" not in TOP


def test_sensed_copy_puts_the_resistance_in_the_force_lines_only():
    t = fl.case_top(TOP, "sensed_5ohm")
    assert instance(t, "Xgmref")[3:5] == ["xaf", "xbf"]
    assert instance(t, "Xcmp")[:2] == ["xas", "xbs"]
    assert "Rtest_fa xaf xa 5\n" in t and "Rtest_fb xbf xb 5\n" in t
    assert instance(t, "Xcore") == instance(TOP, "Xcore")


def test_force_copy_moves_the_comparator_to_gmrefs_end():
    t = fl.case_top(TOP, "force_5ohm", r_ohm=7)
    assert instance(t, "Xcmp")[:2] == ["xaf", "xbf"]       # not xbf, xaf: the sign kept
    assert instance(t, "Xgmref")[3:5] == ["xaf", "xbf"]
    assert "Rtest_fa xaf xa 7\n" in t


def test_copies_include_the_cells_folder():
    t = fl.case_top(TOP, "sensed_5ohm", cells=Path("/x/cells"))
    assert ".include /x/cells/nowla_coil.spice" in t


def test_garbled_tops_fail():
    old = TOP.replace("Xcmp xas xbs", "Xcmp xa xb")          # the connection before the sense lines
    with pytest.raises(fl.ForceLineError):
        fl.case_top(old, "sensed_5ohm")
    with pytest.raises(fl.ForceLineError):
        fl.case_top(TOP.replace("Xgmref", "Xgm"), "force_5ohm")
    with pytest.raises(fl.ForceLineError):
        fl.case_top(TOP, "as_built")
    with pytest.raises(fl.ForceLineError):
        fl.case_top(TOP, "sensed_5ohm", r_ohm=0)


def test_config_copy_changes_the_cal_command_only():
    cfg = (ROOT / "signoff" / "nowla.toml").read_text()
    out = fl.case_config(cfg, "force_5ohm")
    diff = [(a, b) for a, b in zip(cfg.splitlines(), out.splitlines()) if a != b]
    assert len(diff) == 1 and len(cfg.splitlines()) == len(out.splitlines())
    assert "benches/force_line.py bench build/force_line/top_force_5ohm.spice" in diff[0][1]
    with pytest.raises(fl.ForceLineError):
        fl.case_config(cfg.replace("nowla_bench.py cal", "nowla_bench.py kal"), "force_5ohm")


def figs(gm_err, code=30):
    return {"code": code, "code_a": code, "code_b": code, "clip": 0, "gm_core_ms": 40.0,
            "gm_err_pct": gm_err, "gm_slope_final_ms": 0.4}


def test_verdict_known_answer():
    res = {"as_built": figs(-2.04), "sensed_5ohm": figs(-2.0), "force_5ohm": figs(-0.84, 31)}
    d_s, d_f, per_code, miss = fl.verdict(res)
    assert d_s == pytest.approx(0.04) and d_f == pytest.approx(1.2)
    assert per_code == pytest.approx(1.0)
    assert miss == []


def test_verdict_catches_a_moving_sensed_gm_and_a_swapped_sign():
    res = {"as_built": figs(-2.04), "sensed_5ohm": figs(-1.04), "force_5ohm": figs(-3.24)}
    _, d_f, _, miss = fl.verdict(res)
    assert d_f == pytest.approx(-1.2)
    assert len(miss) == 2 and "with sensing" in miss[0] and "without sensing" in miss[1]
    res["sensed_5ohm"], res["force_5ohm"] = figs(-2.04), figs(+0.36)   # twice the target
    assert len(fl.verdict(res)[3]) == 1


def test_case_figures_refuse_missing_or_extra_runs():
    with pytest.raises(fl.ForceLineError):
        fl.case_figures({}, "as_built")
    with pytest.raises(fl.ForceLineError):
        fl.case_figures({"a": figs(0), "b": figs(0)}, "as_built")
    bad = figs(0)
    del bad["gm_err_pct"]
    with pytest.raises(fl.ForceLineError):
        fl.case_figures({"a": bad}, "as_built")
    assert fl.case_figures({"a": figs(1.5)}, "as_built")["gm_err_pct"] == 1.5


def test_record_names_a_failed_case_and_misses_it():
    res = {"as_built": figs(-2.04), "sensed_5ohm": figs(-2.04)}
    text, miss = fl.record(res, fl.datetime.datetime(2026, 12, 26, tzinfo=fl.datetime.timezone.utc),
                           {"force_5ohm": "signoff sim exit 1"})
    assert "| force_5ohm |" in text and "failed: signoff sim exit 1" in text
    assert miss
    assert "/work/" not in text and "/tmp/" not in text
