"""Tests of nowla_meas.noise: IEEE noise figure from .noise, known resistive cases."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "meas"))
from nowla_meas import K_BOLTZMANN, nf_db, read_noise_nf  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
T85 = 358.15


def test_shunt_match_at_t0_is_3db():
    # Rs into an equal shunt R, all at T0: Nout = 4kT0 Rs/2, Nsrc = 4kT0 Rs/4 -> F = 2
    k4 = 4 * K_BOLTZMANN * 290.0
    assert nf_db(k4 * 25.0, k4 * 12.5, 290.0) == pytest.approx(10 * np.log10(2), abs=1e-12)


def test_temperature_replaced_by_t0():
    # same circuit simulated hot: F = 1 + T/T0 (the shunt resistor stays hot)
    k4 = 4 * K_BOLTZMANN * T85
    assert nf_db(k4 * 25.0, k4 * 12.5, T85) == pytest.approx(10 * np.log10(1 + T85 / 290), abs=1e-12)
    # a noiseless amplifier reads 0 dB at any temperature
    assert nf_db(k4 * 7.0, k4 * 7.0, T85) == pytest.approx(0.0, abs=1e-12)


def test_cold_reads_lower_than_hot():
    k = 4 * K_BOLTZMANN
    cold = nf_db(k * 233.15 * 25, k * 233.15 * 12.5, 233.15)
    hot = nf_db(k * T85 * 25, k * T85 * 12.5, T85)
    assert cold < 3.0103 < hot


def test_from_ngspice_files():
    """tests/cases/meas_divider_noise.sp at 85 C: 50 into 50 ohm, and 50 into 200 ohm."""
    f, nf = read_noise_nf(CASES / "meas_divider_noise1.txt", CASES / "meas_divider_ac.txt",
                          rs=50.0, temp_c=85.0, out="v(a1)", emf="v(s1)")
    assert f[0] == pytest.approx(1e6)
    np.testing.assert_allclose(nf, 10 * np.log10(1 + T85 / 290), atol=1e-4)
    f2, nf2 = read_noise_nf(CASES / "meas_divider_noise2.txt", CASES / "meas_divider_ac.txt",
                            rs=50.0, temp_c=85.0, out="v(a2)")
    np.testing.assert_allclose(nf2, 10 * np.log10(1 + 0.25 * T85 / 290), atol=1e-4)
    # the wrong gain vector makes the source's share exceed the output: must fail
    with pytest.raises(ValueError):
        read_noise_nf(CASES / "meas_divider_noise1.txt", CASES / "meas_divider_ac.txt",
                      rs=50.0, temp_c=85.0, out="v(s1)")


@pytest.mark.parametrize("args", [
    (np.nan, 1.0, 300.0), (1.0, np.nan, 300.0), (1.0, 1.0, np.nan),
    (-1.0, 1.0, 300.0), (1.0, 0.0, 300.0), (1.0, 1.0, 0.0), ([], [], 300.0),
])
def test_bad_numbers_raise(args):
    with pytest.raises(ValueError):
        nf_db(*args)


def test_bad_files_raise(tmp_path):
    ac = CASES / "meas_divider_ac.txt"
    with pytest.raises(FileNotFoundError):
        read_noise_nf(tmp_path / "none.txt", ac, 50.0, 27.0, out="v(a1)")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError):
        read_noise_nf(empty, ac, 50.0, 27.0, out="v(a1)")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" frequency onoise_spectrum\n 1e6 7e-10\n 2e6 7e-1O\n")
    with pytest.raises(ValueError):
        read_noise_nf(garbled, ac, 50.0, 27.0, out="v(a1)")
    nospec = tmp_path / "nospec.txt"
    nospec.write_text(" frequency inoise_spectrum\n 1e6 7e-10\n")
    with pytest.raises(ValueError):
        read_noise_nf(nospec, ac, 50.0, 27.0, out="v(a1)")
    outside = tmp_path / "outside.txt"
    outside.write_text(" frequency onoise_spectrum\n 1e11 7e-10\n")
    with pytest.raises(ValueError):
        read_noise_nf(outside, ac, 50.0, 27.0, out="v(a1)")
