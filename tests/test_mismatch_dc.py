"""Tests of benches/mismatch_dc.py, the measurement of the gm_mismatch row's DC trim search:
the logic's search rule, the final code and clip, the gm error, the range-end rows' figures
(signoff/nowla_ends.toml: within 4 %, clipped passes, final code at an end), the replay of
the deck's trials, and the parsing of the deck's log (a missing or garbled figure fails)."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import mismatch_dc as md  # noqa: E402

CASE = ROOT / "tests" / "cases" / "mismatch_dc_trim.log"


# ---- the search rule of rtl/nowla_cal.sv ----

@pytest.mark.parametrize("need", [0, 1, 17, 37, 62, 63])
def test_pass_a_finds_the_largest_code_not_above_target(need):
    # chop 0: cmp = 1 means gm above target, so the bit is cleared
    code, tried = md.sar_pass(lambda c: int(c > need), chop=0)
    assert code == need
    assert tried[0] == 32 and len(tried) == 6


@pytest.mark.parametrize("need", [0, 1, 17, 37, 62, 63])
def test_pass_b_keeps_a_bit_on_cmp_1(need):
    # chop 1: cmp = 1 means gm below target, so the bit is kept
    code, _ = md.sar_pass(lambda c: int(c <= need), chop=1)
    assert code == need


def test_swapped_sign_runs_to_the_wrong_end():
    # pass A fed pass B's sense walks to 0 and pass B fed pass A's walks to 0 too: a
    # swapped decision sign cannot pass unseen
    assert md.sar_pass(lambda c: int(c <= 37), chop=0)[0] == 0
    assert md.sar_pass(lambda c: int(c > 37), chop=1)[0] == 0


def test_trial_order_known():
    # need 37 = 0b100101: 32 kept, 48 cleared, 40 cleared, 36 kept, 38 cleared, 37 kept
    _, tried = md.sar_pass(lambda c: int(c > 37), chop=0)
    assert tried == [32, 48, 40, 36, 38, 37]


def test_decision_must_be_binary():
    with pytest.raises(md.MeasureError):
        md.sar_pass(lambda c: 0.5, chop=0)


# ---- final code and clip ----

def test_final_code_one_above_the_rounded_mean_in_both_orders():
    assert md.final_code(20, 27) == (25, 0)
    assert md.final_code(27, 20) == (25, 0)
    assert md.final_code(26, 20) == (24, 0)
    assert md.final_code(20, 26) == (24, 0)
    assert md.final_code(62, 63) == (63, 1)   # held at the DAC's top


def test_clip_at_either_end_in_either_pass():
    assert md.final_code(0, 40) == (21, 1)
    assert md.final_code(40, 0) == (21, 1)
    assert md.final_code(63, 10) == (38, 1)
    assert md.final_code(10, 63) == (38, 1)
    assert md.final_code(63, 63) == (63, 1)
    assert md.final_code(1, 62) == (33, 0)


@pytest.mark.parametrize("bad", [-1, 64, 2.5])
def test_final_code_out_of_range_fails(bad):
    with pytest.raises(md.MeasureError):
        md.final_code(bad, 30)


# ---- the range-end rows' figures ----

def test_end_figures_known_answers():
    assert md.end_figures(40, 39, 41, 3.0) == {"gm_within_4pct": 1, "clip_passes": 0,
                                               "code_at_end": 0}
    assert md.end_figures(63, 63, 63, -5.8) == {"gm_within_4pct": 0, "clip_passes": 2,
                                                "code_at_end": 1}
    # both passes at 0: the final code is 1 (one above their mean), not at an end
    assert md.end_figures(0, 0, 1, 1.0) == {"gm_within_4pct": 1, "clip_passes": 2,
                                            "code_at_end": 0}
    # one pass at an end, the final code inside; 1 and 62 are not ends
    assert md.end_figures(1, 62, 33, 0.0)["clip_passes"] == 0


@pytest.mark.parametrize("a, b, code", [(0, 40, 21), (40, 0, 21), (63, 10, 38), (10, 63, 38)])
def test_one_clipped_pass_in_either_order(a, b, code):
    assert md.end_figures(a, b, code, 0.0) == {"gm_within_4pct": 1, "clip_passes": 1,
                                               "code_at_end": 0}


def test_final_code_at_an_end_with_one_pass_clipped():
    # 62 and 63 give 63 (held at the top): the final code is at the end though pass A is not
    assert md.end_figures(62, 63, 63, 0.0) == {"gm_within_4pct": 1, "clip_passes": 1,
                                               "code_at_end": 1}
    assert md.end_figures(63, 62, 63, 0.0)["code_at_end"] == 1
    # 61 and 62 give 63 with neither pass at an end
    assert md.end_figures(61, 62, 63, 0.0) == {"gm_within_4pct": 1, "clip_passes": 0,
                                               "code_at_end": 1}


def test_within_4pct_both_signs():
    assert md.end_figures(30, 30, 31, 3.99)["gm_within_4pct"] == 1
    assert md.end_figures(30, 30, 31, -3.99)["gm_within_4pct"] == 1
    assert md.end_figures(30, 30, 31, 4.01)["gm_within_4pct"] == 0
    assert md.end_figures(30, 30, 31, -4.01)["gm_within_4pct"] == 0
    # twice the band is outside, whatever the sign
    assert md.end_figures(30, 30, 31, 8.0)["gm_within_4pct"] == 0


@pytest.mark.parametrize("a, b, code, err", [
    (None, 30, 30, 1.0), ("30", 30, 30, 1.0), (30, float("nan"), 30, 1.0),
    (30, 30, 30.5, 1.0), (64, 30, 47, 1.0), (-1, 30, 15, 1.0), (True, 1, 1, 1.0),
    (30, 30, 30, None), (30, 30, 30, float("nan")), (30, 30, 30, "1.0"),
    (20, 26, 23, 1.0),                    # not the logic's final code (24)
])
def test_end_figures_missing_or_garbled_input_fails(a, b, code, err):
    with pytest.raises(md.MeasureError):
        md.end_figures(a, b, code, err)


# ---- gm error against N/Rref ----

def test_gm_error_known_answers():
    assert md.gm_error_pct(0.040, 250.0) == pytest.approx(0.0, abs=1e-12)
    assert md.gm_error_pct(0.0412, 250.0) == pytest.approx(3.0, rel=1e-9)
    assert md.gm_error_pct(0.0388, 250.0) == pytest.approx(-3.0, rel=1e-9)
    # a factor of 2 in gm or in Rref is +100 %, not within any band
    assert md.gm_error_pct(0.080, 250.0) == pytest.approx(100.0, rel=1e-9)
    assert md.gm_error_pct(0.040, 500.0) == pytest.approx(100.0, rel=1e-9)


@pytest.mark.parametrize("gm,rref", [(-0.04, 250.0), (0.04, -250.0), (0.0, 250.0),
                                     (float("nan"), 250.0), (0.04, float("inf"))])
def test_gm_error_rejects_impossible_inputs(gm, rref):
    with pytest.raises(md.MeasureError):
        md.gm_error_pct(gm, rref)


# ---- the deck's log ----

def synthetic_log(need=40.3, vos=0.5e-3, lsb=1e-3, gm=0.0412, rref=250.0, code=None,
                  flip=None, bad=0, rref_im=0.0, drop=None, extra="", dv_of=None):
    """A log as the deck echoes it, for replica differentials that cross at `need`:
    v(xa) - v(xb) rises with the code in pass A and falls with it in pass B."""
    lines = []
    trials = []
    result = []
    for chop in (0, 1):
        sign = 1 if chop == 0 else -1

        def cmp_of(c, chop=chop, sign=sign):
            vd = sign * (c - need) * lsb
            cmp = int(vd > vos)
            if flip == (chop, c):
                cmp = 1 - cmp
            dv = 0.105 if dv_of is None else dv_of(chop, c)
            trials.append(f"trial pass={chop} code={c} vd={vd:.9g} cmp={cmp} dv={dv:.9g}")
            return cmp

        result.append(md.sar_pass(cmp_of, chop)[0])
    fin, clip = md.final_code(*result)
    figs = {"cmp_cm_v": 0.85, "offset_slope_ohm": 860.0, "cmp_offset_v": vos, "cmp_offset_res_v": 3e-6, "code_a": result[0],
            "code_b": result[1], "code": fin if code is None else code, "clip": clip,
            "gm_core_s": gm, "rref_ohm": rref, "rref_imag_ohm": rref_im, "deck_bad": bad}
    lines += ["bisect vd=-0.025 q=0", "bisect vd=0.025 q=1"] + trials
    lines += [f"{k} = {v:.9g}" for k, v in figs.items() if k != drop]
    return "\n".join(lines) + "\n" + extra


def test_known_sample():
    # pass A: cmp = 1 above code 40.8 -> 40; pass B: cmp = 1 below 39.8 -> 39; the final
    # code one above their rounded mean 40
    out = md.figures(synthetic_log())
    assert (out["code_a"], out["code_b"], out["code"], out["clip"]) == (40, 39, 41, 0)
    assert out["cmp_offset_mv"] == pytest.approx(0.5)
    assert out["gm_core_ms"] == pytest.approx(41.2)
    assert out["gm_err_pct"] == pytest.approx(3.0, rel=1e-6)
    assert out["gm_within_8pct"] == 1
    assert (out["gm_within_4pct"], out["clip_passes"], out["code_at_end"]) == (1, 0, 0)
    # the bench prints every figure that it names
    assert set(md.OUT_FIGS) <= set(out)


def test_offset_sign_moves_the_passes_apart():
    # a negative offset moves pass A up and pass B down by the same codes
    out = md.figures(synthetic_log(vos=-2.5e-3))
    assert (out["code_a"], out["code_b"], out["code"]) == (37, 42, 41)
    out = md.figures(synthetic_log(vos=2.5e-3))
    assert (out["code_a"], out["code_b"], out["code"]) == (42, 37, 41)


def test_within_band_both_signs():
    assert md.figures(synthetic_log(gm=0.0431))["gm_within_8pct"] == 1    # +7.75 %
    assert md.figures(synthetic_log(gm=0.0369))["gm_within_8pct"] == 1    # -7.75 %
    assert md.figures(synthetic_log(gm=0.0433))["gm_within_8pct"] == 0    # +8.25 %
    assert md.figures(synthetic_log(gm=0.0367))["gm_within_8pct"] == 0    # -8.25 %


def test_clipped_sample():
    out = md.figures(synthetic_log(need=70.0))
    assert (out["code_a"], out["code_b"], out["clip"]) == (63, 63, 1)
    assert (out["clip_passes"], out["code_at_end"]) == (2, 1)


def test_one_pass_clipped_sample():
    # the passes split by the offset: pass B runs past the top, the mean stays below it
    out = md.figures(synthetic_log(need=61.3, vos=-2.5e-3))
    assert (out["code_a"], out["code_b"], out["code"]) == (58, 63, 62)
    assert (out["clip"], out["clip_passes"], out["code_at_end"]) == (1, 1, 0)
    out = md.figures(synthetic_log(need=2.0, vos=2.5e-3))
    assert (out["code_a"], out["code_b"], out["code"]) == (4, 0, 3)
    assert (out["clip"], out["clip_passes"], out["code_at_end"]) == (1, 1, 0)


def test_within_4pct_of_a_sample():
    assert md.figures(synthetic_log(gm=0.0415))["gm_within_4pct"] == 1    # +3.75 %
    assert md.figures(synthetic_log(gm=0.0417))["gm_within_4pct"] == 0    # +4.25 %
    assert md.figures(synthetic_log(gm=0.0385))["gm_within_4pct"] == 1    # -3.75 %
    assert md.figures(synthetic_log(gm=0.0383))["gm_within_4pct"] == 0    # -4.25 %


def test_decision_against_the_offset_is_checked():
    with pytest.raises(md.MeasureError, match="cmp"):
        md.figures(synthetic_log(flip=(1, 32)))


def test_lost_or_moving_reference_fails():
    # one operating point with the self-biased reference off, or dV moving by 2 %
    with pytest.raises(md.MeasureError, match="reference"):
        md.figures(synthetic_log(dv_of=lambda chop, c: 1e-4 if (chop, c) == (1, 48) else 0.105))
    with pytest.raises(md.MeasureError, match="reference"):
        md.figures(synthetic_log(dv_of=lambda chop, c: 0.105 * (1 + 0.02 * chop)))
    assert md.figures(synthetic_log(dv_of=lambda chop, c: 0.105 * (1 + 0.002 * chop)))


def test_deck_code_must_match_the_replay():
    with pytest.raises(md.MeasureError, match="replay"):
        md.figures(synthetic_log(code=40))


def test_deck_failure_flag_fails():
    with pytest.raises(md.MeasureError):
        md.figures(synthetic_log(bad=1))


def test_capacitive_rref_probe_fails():
    with pytest.raises(md.MeasureError, match="Rref"):
        md.figures(synthetic_log(rref_im=5.0))


@pytest.mark.parametrize("name", md.DECK_FIGS)
def test_missing_figure_fails(name):
    with pytest.raises(md.MeasureError, match=name):
        md.figures(synthetic_log(drop=name))


def test_garbled_and_repeated_figures_fail():
    text = synthetic_log().replace("gm_core_s = 0.0412", "gm_core_s = 0.04l2")
    with pytest.raises(md.MeasureError):
        md.figures(text)
    text = synthetic_log().replace("rref_ohm = 250", "rref_ohm = nan")
    with pytest.raises(md.MeasureError):
        md.figures(text)
    with pytest.raises(md.MeasureError, match="twice"):
        md.figures(synthetic_log(extra="code = 40\n"))


def test_missing_or_garbled_trial_fails():
    text = synthetic_log()
    lines = text.splitlines()
    first = next(i for i, ln in enumerate(lines) if ln.startswith("trial pass=1"))
    with pytest.raises(md.MeasureError):
        md.figures("\n".join(lines[:first] + lines[first + 1:]))
    with pytest.raises(md.MeasureError):
        md.figures(text.replace("trial pass=0 code=32 vd=", "trial pass=0 code=32 vd=x"))
    with pytest.raises(md.MeasureError):
        md.figures("")


def test_recorded_deck_log():
    # the deck's own echo lines from a run at ss_cold (schematic, sample 2), kept as a case;
    # recorded when the final code was the passes' rounded mean (23), its code line since set
    # to the logic's present rule, one above it (24)
    out = md.figures(CASE.read_text())
    assert (out["code_a"], out["code_b"], out["code"], out["clip"]) == (26, 20, 24, 0)
    assert out["cmp_offset_mv"] == pytest.approx(-0.232368, rel=1e-5)
    assert out["gm_err_pct"] == pytest.approx(100 * (0.036811 * 271.952 / 10 - 1), abs=2e-3)
    assert (out["gm_within_4pct"], out["clip_passes"], out["code_at_end"]) == (1, 0, 0)


def test_without_signoff_the_bench_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert md.main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


@pytest.mark.parametrize("holds_core, schematic_core, ok", [
    (False, True, True), (True, False, True), (True, True, False), (False, False, False)])
def test_include_takes_one_core(tmp_path, monkeypatch, holds_core, schematic_core, ok):
    # the schematic core is added only when signoff's cells lack it; a second nowla_core, or
    # none at all, fails before ngspice runs
    header = tmp_path / "header.spice"
    header.write_text("* header with sg13g2_stdcell\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt nowla_core a b\n.ends\n" if holds_core else
                     ".subckt nowla_iref a b\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    if not ok:
        with pytest.raises(md.MeasureError, match="nowla_core"):
            md.write_include(tmp_path, schematic_core)
        return
    md.write_include(tmp_path, schematic_core)
    inc = (tmp_path / "mismatch_inc.spice").read_text()
    assert ("cells/nowla_core.spice" in inc) == schematic_core
    assert inc.count(".include") == (4 if schematic_core else 3)


def test_reference_drift_with_the_code():
    # a smooth drift of 0.1 % a code (Iref's source headroom at the top codes) is printed,
    # not refused: the search for a need of 40.3 tries codes 32 to 48, so max/min - 1 is
    # 1/0.984 - 1; 0.25 % a code (4 % over the trials) is refused
    out = md.figures(synthetic_log(dv_of=lambda chop, c: 0.105 * (1 - 0.001 * (c - 32))))
    assert out["dv_drift_pct"] == pytest.approx(100 * (1 / 0.984 - 1), rel=1e-6)
    with pytest.raises(md.MeasureError, match="reference"):
        md.figures(synthetic_log(dv_of=lambda chop, c: 0.105 * (1 - 0.0025 * (c - 32))))
    flat = md.figures(synthetic_log())
    assert flat["dv_drift_pct"] == pytest.approx(0.0)
