"""Tests of nowla_meas.sparam: known two-ports, worst over a band in both orders."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "meas"))
from nowla_meas import (k_min, mu_min, read_sparams, rollett_k, s11_max_db,  # noqa: E402
                        s21_db)
from nowla_meas.sparam import make_network  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def flat(s, f=(1e9, 2e9, 3e9, 4e9, 5e9)):
    """A 2-port with the same S matrix at every frequency."""
    f = np.asarray(f, dtype=float)
    return make_network(f, np.repeat(np.asarray(s, dtype=complex)[None], f.size, axis=0))


def attenuator_db(a_db, z0=50.0):
    """A matched resistive pi attenuator of a_db, as S from its ABCD matrix."""
    k = 10 ** (a_db / 20)
    rsh = z0 * (k + 1) / (k - 1)
    rse = z0 * (k * k - 1) / (2 * k)
    y = 1 / rsh
    a = np.array([[1, 0], [y, 1]]) @ np.array([[1, rse], [0, 1]]) @ np.array([[1, 0], [y, 1]])
    A, B, C, D = a[0, 0], a[0, 1], a[1, 0], a[1, 1]
    den = A + B / z0 + C * z0 + D
    return np.array([[(A + B / z0 - C * z0 - D) / den, 2 * (A * D - B * C) / den],
                     [2 / den, (-A + B / z0 - C * z0 + D) / den]])


def test_20db_attenuator():
    n = flat(attenuator_db(20.0))
    assert s21_db(n, 2.5e9) == pytest.approx(-20.0, abs=1e-9)
    assert s11_max_db(n, 1e9, 5e9) < -200          # matched: S11 = 0
    # matched, S21 = S12 = 0.1: K = (1 + 0.01^2) / (2 * 0.01) = 50.005
    assert k_min(n, 1e9, 5e9) == pytest.approx(50.005, rel=1e-9)
    assert mu_min(n, 1e9, 5e9) == pytest.approx(100.0, rel=1e-9)


def test_matched_load_and_reflection():
    zl = 50.0
    g = (zl - 50) / (zl + 50)
    assert s11_max_db(flat([[g, 0], [0, 0]]), 1e9, 5e9) < -200
    # 150 ohm: Gamma = 0.5, -6.02 dB
    n = flat([[0.5, 0.01], [0.1, 0]])
    assert s11_max_db(n, 1e9, 5e9) == pytest.approx(20 * np.log10(0.5), abs=1e-9)


def test_known_stable_and_unstable():
    # S11 = S22 = 0.5, S21 = 4, S12 = 0.2: D = -0.55, K = 0.8025 / 1.6 = 0.5015625
    un = flat([[0.5, 0.2], [4.0, 0.5]])
    assert k_min(un, 1e9, 5e9) == pytest.approx(0.5015625, rel=1e-12)
    assert mu_min(un, 1e9, 5e9) < 1
    # S11 = S22 = 0, S21 = 2, S12 = 0.3: |D| = 0.6, K = 1.36 / 1.2
    st = flat([[0, 0.3], [2.0, 0]])
    assert k_min(st, 1e9, 5e9) == pytest.approx(1.36 / 1.2, rel=1e-12)
    assert mu_min(st, 1e9, 5e9) == pytest.approx(1 / 0.6, rel=1e-12)


def test_k_agrees_with_scikit_rf():
    n = flat([[0.3 + 0.2j, 0.05 - 0.02j], [3.0 + 1j, -0.4 + 0.1j]])
    ref = np.min(n.stability)
    assert k_min(n, 1e9, 5e9) == pytest.approx(ref, rel=1e-9)


def test_unilateral_k_is_infinite():
    assert np.isinf(rollett_k(0.1, 0.0, 3.0, 0.2))


def _sweep(values11, values21):
    f = np.array([1e9, 2e9, 3e9, 4e9])
    s = np.zeros((4, 2, 2), dtype=complex)
    s[:, 0, 0] = values11
    s[:, 1, 0] = values21
    s[:, 0, 1] = 0.05
    s[:, 1, 1] = 0.1
    return make_network(f, s)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_s11_and_k_in_both_orders(order):
    s11 = np.array([0.1, 0.2, 0.4, 0.3])[::order]
    n = _sweep(s11, 2.0)
    assert s11_max_db(n, 1e9, 4e9) == pytest.approx(20 * np.log10(0.4), abs=1e-9)
    ks = rollett_k(s11, 0.05, 2.0, 0.1)
    assert k_min(n, 1e9, 4e9) == pytest.approx(ks.min(), rel=1e-12)
    assert ks.min() != ks.max()
    # a band that leaves the worst point out sees the next worse one
    lo, hi = (1e9, 2.5e9) if order == 1 else (2.5e9, 4e9)
    assert s11_max_db(n, lo, hi) == pytest.approx(20 * np.log10(0.3), abs=1e-9)


def test_band_edge_is_interpolated():
    n = _sweep([0.1, 0.5, 0.1, 0.1], 2.0)
    # from 1.5 GHz on: S11 at 1.5 GHz interpolates to 0.3; the point at 2 GHz (0.5) is in
    assert s11_max_db(n, 1.5e9, 4e9) == pytest.approx(20 * np.log10(0.5), abs=1e-9)
    assert s11_max_db(n, 2.5e9, 4e9) == pytest.approx(20 * np.log10(0.3), abs=1e-9)


def test_s21_interpolated():
    n = _sweep(0.1, [0.1, 0.2, 0.3, 0.4])
    assert s21_db(n, 2.5e9) == pytest.approx(20 * np.log10(0.25), abs=1e-9)
    with pytest.raises(ValueError):
        s21_db(n, 5e9)                        # outside the sweep


def test_rc_two_port_from_ngspice():
    """tests/cases/meas_rc_sp.sp: series 50 ohm, 1 pF shunt at port 2, 50 ohm ports."""
    n = read_sparams(CASES / "meas_rc_sp.txt")
    assert n.nports == 2 and len(n.f) == 9
    w = 2 * np.pi * n.f
    zp = 1 / (1 / 50 + 1j * w * 1e-12)             # port 2 load: 50 ohm || C
    s21 = 2 * zp / (100 + zp)                       # 2 V2 / EMF
    zin = 50 + zp
    s11 = (zin - 50) / (zin + 50)
    np.testing.assert_allclose(n.s[:, 1, 0], s21, rtol=1e-6)
    np.testing.assert_allclose(n.s[:, 0, 0], s11, rtol=1e-6)
    assert s21_db(n, 1e9) == pytest.approx(20 * np.log10(abs(s21[0])), abs=1e-6)
    # passive: K >= 1 (a series R alone gives K = 1 exactly); the least over the band
    k_ref = rollett_k(s11, s21, s21, n.s[:, 1, 1]).min()
    assert k_ref >= 1 - 1e-6
    assert k_min(n, 1e9, 9e9) == pytest.approx(k_ref, rel=1e-6)


@pytest.mark.parametrize("text", [
    " frequency s_1_1 s_1_1\n 1e9 0.1 0\n 2e9 nan 0\n",
    " frequency s_1_1 s_1_1 s_2_1 s_2_1\n 1e9 0 0 1 0\n",           # 2-port incomplete
    " time s_1_1 s_1_1\n 1e9 0.1 0\n",                                # wrong scale
    " frequency s_1_1 s_1_1\n 2e9 0.1 0\n 1e9 0.1 0\n",              # falling frequency
    " frequency v(a) v(a)\n 1e9 0.1 0\n",                             # no S vector
])
def test_bad_sparams_raise(tmp_path, text):
    p = tmp_path / "s.txt"
    p.write_text(text)
    with pytest.raises(ValueError):
        read_sparams(p)


def test_missing_sparam_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_sparams(tmp_path / "none.txt")


def test_nan_network_raises():
    with pytest.raises(ValueError):
        flat([[np.nan, 0], [1, 0]])
