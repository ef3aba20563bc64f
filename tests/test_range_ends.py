"""Tests of benches/range_ends.py: the old summary (counts within 8 %, codes at the ends,
clips; benches/mismatch_200.py uses it), the range-end summary of one corner, the targets
that the rows of signoff/nowla_ends.toml set for a number of seeds, and the doc writer on a
small case (tests/cases/range_ends: the command.log of each run of `signoff sim
signoff/nowla_ends.toml mismatch --corner C --samples 2 -j 2` at the four corners,
schematic, 2026-12-25)."""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import range_ends as re_  # noqa: E402
from sweep_util import collect  # noqa: E402

CASE = ROOT / "tests" / "cases" / "range_ends"
CORNERS = ["ss_hot_wcs", "ss_hot_bcs", "ff_cold_bcs", "ff_cold_wcs"]


def run(code, err, clip=0, a=None, b=None):
    return {"code": code, "code_a": a if a is not None else code,
            "code_b": b if b is not None else code, "clip": clip, "gm_err_pct": err}


def end_run(a, b, err):
    """One sample's printed figures as benches/mismatch_dc.py gives them."""
    code = min(63, (a + b + 3) >> 1)
    ends = sum(x in (0, 63) for x in (a, b))
    return {"code": code, "code_a": a, "code_b": b, "clip": int(ends > 0),
            "gm_err_pct": err, "gm_within_8pct": int(abs(err) <= 8),
            "gm_within_4pct": int(abs(err) <= 4), "clip_passes": ends,
            "code_at_end": int(code in (0, 63))}


# ---- the old summary ----

def test_known_counts():
    runs = {"s1": run(30, 1.0), "s2": run(63, -8.5, 1), "s3": run(0, 8.0, 1), "s4": run(20, -3.0)}
    assert re_.summary(runs) == (3, 2, 2, 0)


def test_sign_of_error_does_not_matter():
    assert re_.summary({"a": run(30, -8.01)})[0] == 0
    assert re_.summary({"a": run(30, +8.01)})[0] == 0
    assert re_.summary({"a": run(30, -7.99), "b": run(30, +7.99)})[0] == 2


def test_missing_figure_counts_as_failed():
    runs = {"s1": run(30, 1.0), "s2": {"code": 30, "clip": 0}}
    assert re_.summary(runs) == (1, 0, 0, 1)


# ---- one corner's range-end summary ----

def test_corner_summary_known_answers():
    runs = {"s1": end_run(40, 44, 1.0), "s2": end_run(63, 50, -5.0),
            "s3": end_run(63, 63, -9.0), "s4": end_run(10, 20, 3.0)}
    s = re_.corner_summary(runs)
    assert (s["n"], s["failed"]) == (4, 0)
    assert (s["within_8"], s["within_4"]) == (3, 2)
    assert (s["clipped_passes"], s["code_at_end"]) == (3, 1)
    assert s["err_mean"] == pytest.approx(-2.5)
    assert s["err_sigma"] == pytest.approx(math.sqrt(((3.5 ** 2) + 2.5 ** 2 + 6.5 ** 2
                                                       + 5.5 ** 2) / 3))
    assert s["err_worst"] == pytest.approx(-9.0)
    assert (s["code_min"], s["code_max"]) == (16, 63)
    assert (s["pass_min"], s["pass_max"]) == (10, 63)


def test_worst_error_is_the_largest_magnitude_in_both_orders_and_signs():
    for errs, worst in (((1.0, -6.0), -6.0), ((-6.0, 1.0), -6.0),
                        ((6.0, -1.0), 6.0), ((-1.0, 6.0), 6.0)):
        runs = {f"s{i}": end_run(30, 32, e) for i, e in enumerate(errs)}
        assert re_.corner_summary(runs)["err_worst"] == worst


def test_code_ranges_in_both_orders():
    lo, hi = end_run(2, 8, 0.0), end_run(50, 61, 0.0)
    for runs in ({"a": lo, "b": hi}, {"a": hi, "b": lo}):
        s = re_.corner_summary(runs)
        assert (s["code_min"], s["code_max"], s["pass_min"], s["pass_max"]) == (6, 57, 2, 61)


@pytest.mark.parametrize("broken", [
    {"gm_within_4pct": None},             # a figure left out
    {"clip_passes": 3},                   # not a count of two passes
    {"gm_within_8pct": 0.5},              # not 0 or 1
    {"code": 64},                         # not a code
    {"code_a": 12.5},
    {"gm_err_pct": float("nan")},
])
def test_missing_or_garbled_run_counts_as_failed(broken):
    bad = end_run(30, 32, 1.0)
    for k, v in broken.items():
        if v is None:
            del bad[k]
        else:
            bad[k] = v
    s = re_.corner_summary({"good": end_run(30, 32, 1.0), "bad": bad})
    assert (s["n"], s["failed"], s["within_8"], s["within_4"]) == (2, 1, 1, 1)
    assert s["err_sigma"] is None          # one valid run: no sigma


def test_no_valid_run_gives_no_statistics():
    s = re_.corner_summary({"x": {"code": 1.0}})
    assert s["failed"] == 1 and s["err_mean"] is None and s["code_min"] is None


def test_garbled_log_line_is_a_missing_figure(tmp_path):
    d = tmp_path / "spec" / "mismatch" / "ss_hot_wcs_sample_1"
    d.mkdir(parents=True)
    good = (CASE / "ss_hot_wcs/spec/mismatch/ss_hot_wcs_sample_1/command.log").read_text()
    (d / "command.log").write_text(good.replace("clip_passes = 0", "clip_passes = zero"))
    runs = collect(tmp_path, "mismatch")
    assert re_.corner_summary(runs)["failed"] == 1


# ---- the targets of signoff/nowla_ends.toml ----

def test_config_corners_and_rows():
    corners, rows = re_.read_config()
    assert [n for n, _ in corners] == CORNERS
    assert dict(corners)["ss_hot_bcs"] == "ss, 85 C, 1.08 V, bcs passives"
    assert dict(corners)["ff_cold_wcs"] == "ff, -40 C, 1.32 V, wcs passives"
    assert rows["gm_within_8pct"][1] == 0.95 and rows["gm_within_4pct"][1] == 0.975
    assert rows["clip_passes"][2] == 0.05 and rows["code_at_end"][2] == 0


@pytest.mark.parametrize("n, w8, w4, clips", [(40, 38, 39, 2), (20, 19, 20, 1)])
def test_targets_at_n_seeds(n, w8, w4, clips):
    need = re_.targets(re_.read_config()[1], n)
    ok = {k: t for k, (_, t) in need.items()}
    assert ok["within_8"](w8) and not ok["within_8"](w8 - 1)
    assert ok["within_4"](w4) and not ok["within_4"](w4 - 1)
    assert ok["clipped_passes"](clips) and not ok["clipped_passes"](clips + 1)
    assert ok["code_at_end"](0) and not ok["code_at_end"](1)


def test_config_without_a_row_fails(tmp_path):
    text = (ROOT / "signoff" / "nowla_ends.toml").read_text()
    cut = text.replace('figure = "mismatch.gm_within_4pct"', 'figure = "mismatch.other"')
    (tmp_path / "ends.toml").write_text(cut)
    with pytest.raises(KeyError):
        re_.targets(re_.read_config(tmp_path / "ends.toml")[1], 40)


# ---- the doc writer on the small case ----

def case_results():
    return {c: collect(CASE / c, "mismatch") for c in CORNERS}


def test_doc_on_the_case():
    corners, rows = re_.read_config()
    text, bad = re_.write_doc(case_results(), corners, rows, 2, "signoff sim X", "a date")
    lines = text.splitlines()
    row = {c: next(ln for ln in lines if ln.startswith(f"| {c} (")) for c in CORNERS}
    # ss_hot_bcs: both seeds end at 63 with both passes clipped; one seed is at -5.83 %
    assert "| 2 of 2 | 1 of 2 | 4 | 2 | -4.52 +- 1.86 | -5.83 | 63 to 63 | 63 to 63 | 0 | missed" \
        in row["ss_hot_bcs"]
    assert "| 2 of 2 | 2 of 2 | 0 | 0 | +2.79 +- 0.95 | +3.46 | 41 to 59 | 38 to 61 | 0 | met |" \
        in row["ss_hot_wcs"]
    assert "| -0.67 +- 0.79 | -1.23 | 18 to 41 | 16 to 41 | 0 | met |" in row["ff_cold_bcs"]
    assert "| +0.35 +- 0.54 | +0.73 | 18 to 42 | 15 to 43 | 0 | met |" in row["ff_cold_wcs"]
    assert bad == 1
    assert "(of 4)" in text and "at most 0 of 4 passes clipped (clipped_passes)" in text
    # every seed in seed order under its corner
    i = lines.index("## ss_hot_bcs: ss, 85 C, 1.08 V, bcs passives")
    assert lines[i + 4] == "| ss_hot_bcs_sample_1 | 63 | 63 | 63 | 2 | -5.83 |"
    assert lines[i + 5] == "| ss_hot_bcs_sample_2 | 63 | 63 | 63 | 2 | -3.20 |"


def test_doc_names_corners_not_run_and_short_runs():
    corners, rows = re_.read_config()
    res = {"ff_cold_wcs": case_results()["ff_cold_wcs"]}
    text, bad = re_.write_doc(res, corners, rows, 40, "signoff sim X", "a date")
    assert "Not run: ss_hot_wcs, ss_hot_bcs, ff_cold_bcs." in text
    # 2 runs where 40 were asked: missed, also the shares (2 of 40 within 8 %)
    assert bad == 1 and "2 runs, not 40" in text


def test_seed_order():
    names = ["c_sample_10", "c_sample_2", "c_sample_1"]
    assert sorted(names, key=re_.sample_key) == ["c_sample_1", "c_sample_2", "c_sample_10"]
