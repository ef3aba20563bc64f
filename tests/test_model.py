"""Tests of the model bench's fitting and measurement code (benches/model/run_model.py)."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "model"))

import run_model as rm  # noqa: E402

P = dict(gm=42e-3, gmb=9e-3, cgs=180e-15, cgd=45e-15, cin=2.0e-12, rbias=9e3, cg=40e-15,
         rg=4.0, cs=120e-15, gds1=0.5e-3, cm=320e-15, gm2=60e-3, gds2=4e-3, rd=180.0,
         cd=250e-15, cdm=40e-15, gm4=35e-3, gfs=12e-3, cgs4=90e-15, cfs=350e-15, cout=3.2e-12)


def test_y_model_hand_values():
    # Cin huge, rg tiny, M2 strong (m is an AC ground): gi is g, and with g driven and the
    # other ports shorted Y[g,g] = 1/Rbias + jw(Cg + Cgs + Cgd), Y[d,g] = gm - jwCgd (M2
    # passes M1's current and Cgd's), Y[s,g] = -gm - jwCgs; with s driven
    # Y[s,s] = gm + gmb + gds1 + jw(Cgs + Cs)
    p = dict(P, cin=1e-6, rg=1e-6, gm2=1e6)
    f = 5.5e9
    w = 2 * math.pi * f
    y = rm.y_model(p, f)
    assert y[0, 0] == pytest.approx(1 / p["rbias"] + 1j * w * (p["cg"] + p["cgs"] + p["cgd"]),
                                    rel=1e-5)
    assert y[2, 0] == pytest.approx(p["gm"] - 1j * w * p["cgd"], rel=1e-4)
    assert y[1, 0] == pytest.approx(-p["gm"] - 1j * w * p["cgs"], rel=1e-5)
    assert y[1, 1] == pytest.approx(p["gm"] + p["gmb"] + p["gds1"]
                                    + 1j * w * (p["cgs"] + p["cs"]), rel=1e-5)
    # the follower: d driven, rfout shorted, Cout huge: fs is rfout's short, so Y[o,d] is
    # -gm4 (its current flows into fs and out through the port) - jwCgs4
    p = dict(P, cout=1e-6)
    y = rm.y_model(p, f)
    assert y[3, 2] == pytest.approx(-p["gm4"] - 1j * w * p["cgs4"], rel=1e-5)


def test_fit_y_recovers_known_circuit():
    f = np.array(rm.FREQS)
    ys = np.array([rm.y_model(P, x) for x in f])
    p, err = rm.fit_y(f, ys)
    assert err < 1e-3
    for k in ("gm", "gmb", "cgs", "rd", "cd", "gm4", "cgs4", "cout"):
        assert p[k] == pytest.approx(P[k], rel=0.03), k


def test_fit_y_rejects_bad_input():
    f = np.array(rm.FREQS)
    ys = np.array([rm.y_model(P, x) for x in f])
    ys[1, 2, 0] = np.nan
    with pytest.raises(ValueError):
        rm.fit_y(f, ys)
    with pytest.raises(ValueError):
        rm.fit_y(f, ys[:, :3, :3])
    with pytest.raises(ValueError):
        rm.fit_y(f, np.zeros((3, 4, 4)))


def test_y_from_currents_sign_and_order():
    y = np.arange(16).reshape(4, 4) + 1j * np.arange(16).reshape(4, 4)[::-1]
    # cur[j][i] = -Y[i, j]: port i's source current with port j driven
    cur = -np.transpose(y)[None, :, :]
    got = rm.y_from_currents(cur)[0]
    assert np.array_equal(got, y)
    with pytest.raises(ValueError):
        rm.y_from_currents(np.zeros((2, 3, 4)))


def test_fit_poly_known_answer():
    v = np.linspace(-0.06, 0.06, 25)
    i = 4e-3 + 0.04 * (v + 3.0 * v**2 / 2 - 5.0 * v**3 / 3)
    r = rm.fit_poly(v, i, 0.04)
    assert r["gm"] == pytest.approx(0.04, rel=1e-6)
    assert r["a2"] == pytest.approx(3.0, rel=1e-6)
    assert r["a3"] == pytest.approx(-5.0, rel=1e-6)
    assert r["id0"] == pytest.approx(4e-3, rel=1e-9)


def test_fit_poly_rejects_bad_input():
    v = np.linspace(-0.06, 0.06, 25)
    with pytest.raises(ValueError):
        rm.fit_poly(v[:3], v[:3] * 0.04, 0.04)
    with pytest.raises(ValueError):
        rm.fit_poly(v, -0.04 * v, 0.04)          # falling current: gm < 0
    bad = 0.04 * v
    bad[3] = np.inf
    with pytest.raises(ValueError):
        rm.fit_poly(v, bad, 0.04)


def test_worst_db_both_orders():
    assert rm.worst_db(11.2, 13.5) == 11.2
    assert rm.worst_db(13.5, 11.2) == 11.2
    with pytest.raises(ValueError):
        rm.worst_db(float("nan"), 12.0)


def test_fit_cal_and_predict():
    codes = np.array([0, 16, 32, 48, 63])
    i = 60e-6 * (64 + codes) + 50e-6
    g = 0.5 * i**0.8
    cal = rm.fit_cal(codes, i, g)
    assert cal["k_i"] == pytest.approx(60e-6, rel=1e-6)
    assert cal["i_off"] == pytest.approx(50e-6, rel=1e-4)
    assert cal["p"] == pytest.approx(0.8, rel=1e-6)
    i25 = 60e-6 * 89 + 50e-6
    assert rm.cal_gm(25, cal) == pytest.approx(0.5 * i25**0.8, rel=1e-6)
    # +2 % mirror error raises the current by 2 % and gm by p x 2 %
    assert rm.cal_gm(25, cal, mirror_err=0.02) / rm.cal_gm(25, cal) == pytest.approx(
        1.02**0.8, rel=1e-9)
    # a +5 mV comparator offset against a 125 mV comparison is +4 % of gm
    assert rm.cal_gm(25, cal, cmp_offset_v=5e-3, dv=0.125) / rm.cal_gm(25, cal) == \
        pytest.approx(1.04, rel=1e-9)
    with pytest.raises(ValueError):
        rm.cal_gm(64, cal)
    with pytest.raises(ValueError):
        rm.cal_gm(25, cal, cmp_offset_v=5e-3)
    with pytest.raises(ValueError):
        rm.fit_cal(codes[:2], i[:2], g[:2])
    with pytest.raises(ValueError):
        rm.fit_cal(codes, -i, g)


def test_read_dc_missing_and_garbled(tmp_path):
    with pytest.raises(FileNotFoundError):
        rm.read_dc(tmp_path / "none.txt", 0.0)
    p = tmp_path / "dc.txt"
    p.write_text(" v-sweep i(v_s)\n 0.0 1e-3\n 0.005 abc\n")
    with pytest.raises(ValueError):
        rm.read_dc(p, 0.0)
    p.write_text(" v-sweep other\n 0.0 1e-3\n")
    with pytest.raises(rm.BenchError):
        rm.read_dc(p, 0.0)
    p.write_text(" v-sweep i(v_s)\n 0.00 4.0e-3\n 0.01 3.6e-3\n")
    v, i = rm.read_dc(p, 0.0)
    # V(s) up by 10 mV is v = -10 mV: the sign that makes gm positive
    assert v[1] == pytest.approx(-0.01)
    assert i[1] == pytest.approx(3.6e-3)
