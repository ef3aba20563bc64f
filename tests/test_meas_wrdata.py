"""Tests of nowla_meas.read_wrdata: layouts ngspice writes, and bad files that must fail."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "meas"))
from nowla_meas import read_wrdata  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_singlescale_complex_from_ngspice():
    scale, v = read_wrdata(CASES / "meas_rc_sp.txt")
    assert scale == "frequency"
    assert v["frequency"][0] == 1e9
    assert np.iscomplexobj(v["s_2_1"])
    assert v["s_2_1"][0] == pytest.approx(6.38652244e-01 - 1.33759013e-01j, rel=1e-8)


def test_repeated_scale_and_real_vectors(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text(" time v(a) time v(b)\n 0 1 0 -2\n 1e-9 3 1e-9 4\n")
    scale, v = read_wrdata(p)
    assert scale == "time"
    assert not np.iscomplexobj(v["v(a)"])
    np.testing.assert_array_equal(v["v(b)"], [-2.0, 4.0])


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "nothing.txt")


@pytest.mark.parametrize("text", [
    "",                                          # empty
    "\n\n",                                      # blank
    " 1 2\n 3 4\n",                              # no header
    " frequency v(a)\n",                         # header, no data
    " frequency v(a)\n 1 2\n 3\n",               # short line
    " frequency v(a)\n 1 2\n 3 x4\n",            # garbled number
    " frequency v(a)\n 1 2\n 3 nan\n",           # NaN
    " frequency v(a)\n 1 inf\n",                 # infinity
    " time v(a) time v(b)\n 0 1 0 2\n 1 1 2 2\n",  # repeated scale that differs
])
def test_bad_files_raise(tmp_path, text):
    p = tmp_path / "bad.txt"
    p.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(p)
