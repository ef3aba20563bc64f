"""Tests of benches/range_ends.py's summary: counts within 8 %, codes at the ends, clips."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import range_ends as re_  # noqa: E402


def run(code, err, clip=0, a=None, b=None):
    return {"code": code, "code_a": a if a is not None else code,
            "code_b": b if b is not None else code, "clip": clip, "gm_err_pct": err}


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
