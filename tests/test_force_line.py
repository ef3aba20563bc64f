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


def test_config_copies_change_the_cal_command_and_add_the_probe():
    cfg = (ROOT / "signoff" / "nowla.toml").read_text()
    n = len(cfg.rstrip("\n").splitlines())
    out = fl.case_config(cfg, "force_5ohm").splitlines()
    diff = [(a, b) for a, b in zip(cfg.splitlines(), out[:n]) if a != b]
    assert len(diff) == 1
    assert "benches/force_line.py bench build/force_line/top_force_5ohm.spice" in diff[0][1]
    added = "\n".join(out[n:])
    assert 'name = "sense_probe"' in added
    assert "benches/force_line.py probe build/force_line/top_force_5ohm.spice" in added
    base = fl.case_config(cfg, "as_built").splitlines()
    assert base[:n] == cfg.rstrip("\n").splitlines()           # the product's cal bench kept
    assert "benches/force_line.py probe cells/nowla_top.spice" in "\n".join(base[n:])
    with pytest.raises(fl.ForceLineError):
        fl.case_config(cfg.replace("nowla_bench.py cal", "nowla_bench.py kal"), "force_5ohm")


def test_comparator_inputs_follow_the_copy():
    assert fl.comparator_inputs(TOP) == ("xas", "xbs")
    assert fl.comparator_inputs(fl.case_top(TOP, "force_5ohm")) == ("xaf", "xbf")
    with pytest.raises(fl.ForceLineError):
        fl.comparator_inputs(TOP.replace("Xcmp", "Xcomp"))


def test_probe_deck_holds_every_code_in_both_chop_states():
    deck = fl.probe_deck("* inc\n", "xaf", "xbf", "* held\n")
    assert deck.count("\nop\n") == 128
    assert deck.count("let vd = v(xtop.xaf) - v(xtop.xbf)") == 128
    assert 'echo "probe chop=1 code=63 vd=$&vd"' in deck
    # code 37 = 100101b: b0, b2 and b5 high
    k = deck.index('echo "probe chop=0 code=36')
    block = deck[k:deck.index('echo "probe chop=0 code=37')]
    assert "alter vh_b0 dc = $hv" in block and "alter vh_b1 dc = 0" in block
    assert "alter vh_b5 dc = $hv" in block and "alter vh_b4 dc = 0" in block


def ramp(cross, slope):
    return {k: slope * (k - cross) for k in range(64)}


def test_crossings_known_answer():
    x = fl.crossings({0: ramp(19.4, 2e-3), 1: ramp(19.9, -2e-3)})
    assert x[0] == pytest.approx(19.4) and x[1] == pytest.approx(19.9)


def test_crossings_refuse_a_wrong_sign_a_missing_code_and_two_turns():
    with pytest.raises(fl.ForceLineError):
        fl.crossings({0: ramp(19.4, -2e-3), 1: ramp(19.9, -2e-3)})   # pass A falling
    short = ramp(19.4, 2e-3)
    del short[40]
    with pytest.raises(fl.ForceLineError):
        fl.crossings({0: short, 1: ramp(19.9, -2e-3)})
    wavy = ramp(19.4, 2e-3)
    wavy[50] = -1.0
    with pytest.raises(fl.ForceLineError):
        fl.crossings({0: wavy, 1: ramp(19.9, -2e-3)})
    with pytest.raises(fl.ForceLineError):
        fl.crossings({0: ramp(70, 2e-3), 1: ramp(19.9, -2e-3)})      # no crossing


def figs(gm_err, code=30, cross=30.5):
    return {"code": code, "code_a": code, "code_b": code, "clip": 0, "gm_core_ms": 40.0,
            "gm_err_pct": gm_err, "gm_slope_final_ms": 0.4, "cross_a": cross, "cross_b": cross,
            "cross_mean": cross}


def test_verdict_known_answer():
    res = {"as_built": figs(-2.04), "sensed_5ohm": figs(-2.0, cross=30.52),
           "force_5ohm": figs(-0.84, 31, cross=31.7)}
    v, miss = fl.verdict(res)
    assert v["d_s"] == pytest.approx(0.04) and v["d_f"] == pytest.approx(1.2)
    assert v["per_code"] == pytest.approx(1.0)
    assert v["p_s"] == pytest.approx(0.02) and v["p_f"] == pytest.approx(1.2)
    assert miss == []


def test_verdict_catches_a_moving_sensed_gm_and_a_swapped_sign():
    res = {"as_built": figs(-2.04), "sensed_5ohm": figs(-1.04, cross=31.5),
           "force_5ohm": figs(-3.24, cross=29.3)}
    v, miss = fl.verdict(res)
    assert v["d_f"] == pytest.approx(-1.2) and v["p_f"] == pytest.approx(-1.2)
    assert len(miss) == 4
    assert all("with sensing" in m for m in miss[:2])
    assert all("without sensing" in m for m in miss[2:])
    res["sensed_5ohm"], res["force_5ohm"] = figs(-2.04), figs(+0.36, cross=32.9)   # twice
    assert len(fl.verdict(res)[1]) == 2
    res["as_built"]["gm_slope_final_ms"] = 0.0
    with pytest.raises(fl.ForceLineError):
        fl.verdict(res)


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
    with pytest.raises(fl.ForceLineError):
        fl.case_figures({"a": {"cross_a": 1.0}}, "as_built", ("cross_a", "cross_mean"))


def test_record_names_a_failed_case_and_misses_it():
    res = {"as_built": figs(-2.04), "sensed_5ohm": figs(-2.04)}
    when = fl.datetime.datetime(2026, 12, 26, tzinfo=fl.datetime.timezone.utc)
    text, miss = fl.record(res, when, {"force_5ohm": "signoff sim cal exit 1"})
    assert "| force_5ohm |" in text and "failed: signoff sim cal exit 1" in text
    assert miss
    assert "/work/" not in text and "/tmp/" not in text


def test_record_of_three_cases_gives_the_verdict():
    res = {"as_built": figs(-2.04), "sensed_5ohm": figs(-2.04, cross=30.51),
           "force_5ohm": figs(-0.84, 31, cross=31.7)}
    when = fl.datetime.datetime(2026, 12, 26, tzinfo=fl.datetime.timezone.utc)
    text, miss = fl.record(res, when, {})
    assert miss == []
    assert "| force_5ohm | nowla_gmref's xa, xb (force, old connection) | 5 ohm each | 31 | 31 " \
        "| 31 | 40.000 | -0.84 | +1.20 | 31.700 | 31.700 | +1.200 |" in text
    assert "+0.010 % by the crossings (met)" in text
