"""Tests of benches/mismatch_doc.py: the summary of the per-seed records (count within 8 %,
the worst error in both orders, clips, failed runs), the doc section and its replacement."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import mismatch_doc as mdoc  # noqa: E402

FIGS = mdoc.BENCHES["tran"][2]


def run(err, code=30, clip=0):
    return {"code": code, "code_a": code, "code_b": code, "clip": clip, "gm_core_ms": 37.0,
            "rref_ohm": 270.0, "gm_err_pct": err}


def test_known_summary():
    runs = {"ss_cold_sample_1": run(1.0), "ss_cold_sample_2": run(-8.5, 63, 1),
            "ss_cold_sample_3": run(8.0, 0, 1), "ss_cold_sample_4": run(-3.0)}
    within, n, clipped, at_end, mean, sigma, worst, failed = mdoc.summary(runs, FIGS)
    assert (within, n, clipped, at_end, failed) == (3, 4, 2, 2, 0)
    assert mean == pytest.approx(-0.625)
    assert sigma == pytest.approx(6.94472, rel=1e-5)   # sqrt(144.6875/3)
    assert worst == -8.5


def test_worst_in_both_orders():
    a = {"s_sample_1": run(-5.0), "s_sample_2": run(3.0)}
    b = {"s_sample_1": run(3.0), "s_sample_2": run(-5.0)}
    assert mdoc.summary(a, FIGS)[6] == -5.0
    assert mdoc.summary(b, FIGS)[6] == -5.0
    c = {"s_sample_1": run(5.0), "s_sample_2": run(-3.0)}
    d = {"s_sample_1": run(-3.0), "s_sample_2": run(5.0)}
    assert mdoc.summary(c, FIGS)[6] == 5.0
    assert mdoc.summary(d, FIGS)[6] == 5.0


def test_band_edges_both_signs():
    runs = {f"x_sample_{i}": run(e) for i, e in enumerate([-8.01, 8.01, -7.99, 7.99, 8.0])}
    assert mdoc.summary(runs, FIGS)[0] == 3


def test_failed_run_counts_and_misses_the_row():
    runs = {f"ss_cold_sample_{i}": run(0.5) for i in range(1, 40)}
    runs["ss_cold_sample_40"] = {"code": 30}
    assert mdoc.summary(runs, FIGS)[-1] == 1
    text, met = mdoc.section("tran", runs, "cmd", 60.0, 2)
    assert not met
    assert "| 40 | failed |" in text


def test_section_met_and_sorted_by_seed():
    runs = {f"ss_cold_sample_{i}": run(0.1 * i) for i in (10, 2, 1)}
    runs.update({f"ss_cold_sample_{i}": run(9.0) for i in (3,)})
    text, met = mdoc.section("tran", runs, "cmd", 60.0, 2)
    assert not met                           # 3 of 4 is under 95 %
    seeds = [int(ln.split("|")[1]) for ln in text.splitlines() if ln.startswith("| ")
             and ln.split("|")[1].strip().isdigit()]
    assert seeds == [1, 2, 3, 10]
    runs = {f"ss_cold_sample_{i}": run(1.0) for i in range(1, 21)}
    assert mdoc.section("tran", runs, "cmd", 60.0, 2)[1]


def test_seed_name_garbled_fails():
    with pytest.raises(ValueError):
        mdoc.seed_of("ss_cold")


def test_replace_section():
    doc = "# t\n\nintro\n\n<!-- mismatch begin -->\nold\n<!-- mismatch end -->\n\ntail\n"
    new = "<!-- mismatch begin -->\nnew\n<!-- mismatch end -->"
    out = mdoc.replace_section(doc, "mismatch", new)
    assert "old" not in out and "new" in out and out.endswith("tail\n")
    # the transient section is not the DC one: it is appended, the DC one kept
    new_tran = "<!-- mismatch_tran begin -->\nT\n<!-- mismatch_tran end -->"
    out2 = mdoc.replace_section(out, "mismatch_tran", new_tran)
    assert "new" in out2 and out2.rstrip().endswith("<!-- mismatch_tran end -->")


def test_stopped_run_says_so_and_misses():
    runs = {f"ss_cold_sample_{i}": run(0.5) for i in range(1, 7)}
    text, met = mdoc.section("tran", runs, "cmd", None, 2, requested=40)
    assert not met
    assert "stopped after 6 of 40 seeds" in text
    assert "6 of 6 seeds within 8 %" in text and "no verdict" in text
