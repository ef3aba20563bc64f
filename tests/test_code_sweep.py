"""Tests of benches/code_sweep.py without ngspice: the deck's per-code lines and the
code_sweep.txt writer and reader."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "meas"))

import code_sweep as cs  # noqa: E402


def test_codes():
    assert cs.CODES[:3] == [0, 4, 8]
    assert cs.CODES[-2:] == [60, 63]
    assert len(cs.CODES) == 17


def test_body_levels_for_a_code():
    # code 37 = 0b100101: b0, b2 and b5 high at vdd, the others low
    body = cs.code_body([37], 1.08)
    for b, level in (("b0", 1.08), ("b1", 0), ("b2", 1.08), ("b3", 0), ("b4", 0),
                     ("b5", 1.08)):
        assert f"alter vh_{b} dc = {level:g}\n" in body
    assert 'echo "gm_c37 = $&gm_core"' in body
    assert "wrdata sp_c37.txt s_1_1 s_2_1 s_1_2 s_2_2" in body
    # the bits are read back behind the kit buffers with the MSB weighted 32
    assert "32*(v(xtop.kb5) gt 0.54)" in body
    assert body.count("\nop\n") == 1


def test_body_one_block_a_code():
    body = cs.code_body([0, 63], 1.2)
    assert body.count("ac lin 1 1e+08 1e+08") == 2
    assert body.count("sp lin 5") == 2
    assert "alter vh_b5 dc = 0\n" in body and "alter vh_b5 dc = 1.2\n" in body


def test_round_trip(tmp_path):
    p = tmp_path / "code_sweep.txt"
    rows = [(0, 31.0047, 14.3593), (4, 32.4978, 14.7676), (63, 48.9507, 17.7729)]
    cs.write_sweep(p, rows)
    text = p.read_text()
    assert "# code gm_ms s21_db\n" in text
    code, gm, s21 = cs.read_sweep(p)
    assert list(code) == [0, 4, 63]
    assert gm == pytest.approx([31.0047, 32.4978, 48.9507])
    assert s21 == pytest.approx([14.3593, 14.7676, 17.7729])
    # columns not swapped: gm (mS) is the second column, S21 (dB) the third
    assert np.all(gm > s21)


def good_text():
    return "# code gm_ms s21_db\n0 31.0 14.4\n4 32.5 14.8\n8 33.9 15.1\n"


@pytest.mark.parametrize("bad, why", [
    ("0 31.0 14.4\n4 32.5 14.8\n", "header"),
    (good_text() + "12 35.3 x15.5\n", "not a number"),
    (good_text() + "12 35.3\n", "2 fields"),
    (good_text() + "64 35.3 15.5\n", "0..63"),
    (good_text() + "12.5 35.3 15.5\n", "0..63"),
    (good_text() + "8 35.3 15.5\n", "rising order"),
    (good_text() + "12 nan 15.5\n", "NaN"),
    ("# code gm_ms s21_db\n0 31.0 14.4\n", "fewer than two"),
])
def test_garbled(tmp_path, bad, why):
    p = tmp_path / "code_sweep.txt"
    p.write_text(bad)
    with pytest.raises(ValueError, match=why):
        cs.read_sweep(p)


def test_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        cs.read_sweep(tmp_path / "code_sweep.txt")
