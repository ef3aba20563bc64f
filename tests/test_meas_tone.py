"""Tests of nowla_meas.tone: single-bin DFT, transducer gain and two-tone IIP3."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "meas"))
from nowla_meas import (iip3_dbm, power_dbm, tone_amplitude, tone_phasor,  # noqa: E402
                        transducer_gain_db)

F0 = 5.5e9


def uneven_time(t_end, n, seed=1):
    """Uneven, rising time points like a transient's (fixed seed)."""
    rng = np.random.default_rng(seed)
    dt = rng.uniform(0.5, 1.5, n)
    t = np.concatenate(([0.0], np.cumsum(dt)))
    return t * (t_end / t[-1])


@pytest.mark.parametrize("window", ["rect", "hann"])
def test_sine_of_known_amplitude_and_phase(window):
    t = uneven_time(20 / F0, 20000)
    v = 0.3 + 0.125 * np.cos(2 * np.pi * F0 * t + 0.7) + 0.05 * np.cos(2 * np.pi * 2 * F0 * t)
    a = tone_phasor(t, v, F0, window=window)
    assert abs(a) == pytest.approx(0.125, rel=1e-4)
    assert np.angle(a) == pytest.approx(0.7, abs=1e-3)
    assert tone_amplitude(t, v, 2 * F0, window=window) == pytest.approx(0.05, rel=1e-3)


def test_start_time_skips_settling():
    t = uneven_time(40 / F0, 40000)
    v = np.where(t < 10 / F0, 1.0, 0.0) + 0.2 * np.sin(2 * np.pi * F0 * t)
    assert tone_amplitude(t, v, F0, t_start=12 / F0) == pytest.approx(0.2, rel=1e-4)


def test_two_tones_on_common_period():
    f1, f2 = 5.50e9, 5.51e9
    tp = 1 / 10e6
    t = np.linspace(0, 2 * tp, 400001)
    v = 0.1 * np.cos(2 * np.pi * f1 * t) + 0.02 * np.cos(2 * np.pi * f2 * t)
    assert tone_amplitude(t, v, f1, period=tp, points_per_period=16) == pytest.approx(0.1, rel=1e-4)
    assert tone_amplitude(t, v, f2, period=tp, points_per_period=16) == pytest.approx(0.02, rel=1e-4)
    with pytest.raises(ValueError):
        tone_amplitude(t, v, f1, period=1.05 / f1)   # not a whole number of cycles


def test_power_and_transducer_gain():
    # 1 V peak in 50 ohm: 10 mW = 10 dBm
    assert power_dbm(1.0, 50.0) == pytest.approx(10.0, abs=1e-9)
    # matched source into 50 ohm with unity voltage gain from the port: 0 dB
    assert transducer_gain_db(2.0, 50.0, 1.0, 50.0) == pytest.approx(0.0, abs=1e-9)
    # load voltage equal to the EMF into 50 ohm: +6.02 dB; half the EMF: 0 dB
    assert transducer_gain_db(1.0, 50.0, 1.0, 50.0) == pytest.approx(20 * np.log10(2), abs=1e-9)
    assert transducer_gain_db(0.1, 50.0, 0.5, 50.0) == pytest.approx(20.0, abs=1e-9)


def test_two_tone_cubic_known_iip3():
    """y = a1 x + a3 x^3 in 50 ohm: IIP3 amplitude^2 = (4/3) |a1/a3|, A_IIP3^2/(2R)."""
    a1, a3, r = 4.0, -30.0, 50.0
    iip3_true = 10 * np.log10((4 / 3) * abs(a1 / a3) / (2 * r) / 1e-3)
    f1, f2 = 5.50e9, 5.51e9
    tp = 1 / 10e6
    t = np.linspace(0, tp, 200001)
    amp = 2e-3                                     # small: compression negligible
    x = amp * (np.cos(2 * np.pi * f1 * t) + np.cos(2 * np.pi * f2 * t))
    y = a1 * x + a3 * x ** 3
    kw = dict(period=tp, points_per_period=4)
    pf = [power_dbm(tone_amplitude(t, y, f, **kw), r) for f in (f1, f2)]
    pim = [power_dbm(tone_amplitude(t, y, f, **kw), r) for f in (2 * f1 - f2, 2 * f2 - f1)]
    pin = power_dbm(amp, r)
    assert iip3_dbm(pin, pf, pim) == pytest.approx(iip3_true, abs=0.01)
    assert iip3_dbm(pin, pf[0], pim) == pytest.approx(iip3_true, abs=0.01)


@pytest.mark.parametrize("pim", [(-60.0, -50.0), (-50.0, -60.0)])
def test_iip3_takes_worse_side_in_both_orders(pim):
    # Pin -30 dBm, Pfund -20 dBm: sides give -30 + 15 = -15 and -30 + 20 = -10 dBm
    assert iip3_dbm(-30.0, -20.0, pim) == pytest.approx(-15.0, abs=1e-12)


@pytest.mark.parametrize("pf, pim, expect", [((-20.0, -30.0), (-60.0, -60.0), -15.0),
                                             ((-30.0, -20.0), (-60.0, -60.0), -15.0)])
def test_iip3_pairs_each_side_with_its_tone(pf, pim, expect):
    assert iip3_dbm(-30.0, pf, pim) == pytest.approx(expect, abs=1e-12)


@pytest.mark.parametrize("args", [
    (np.nan, -20.0, (-60.0, -60.0)), (-30.0, np.nan, (-60.0, -60.0)),
    (-30.0, -20.0, (-60.0, np.nan)), (-30.0, -20.0, (-60.0,)),
    (-30.0, -20.0, (-10.0, -60.0)),
])
def test_iip3_bad_input_raises(args):
    with pytest.raises(ValueError):
        iip3_dbm(*args)


def test_bad_waveforms_raise():
    t = np.linspace(0, 10 / F0, 1000)
    v = np.sin(2 * np.pi * F0 * t)
    with pytest.raises(ValueError):
        tone_amplitude(t, np.where(t > 5 / F0, np.nan, v), F0)
    with pytest.raises(ValueError):
        tone_amplitude(t[::-1], v, F0)             # time not rising
    with pytest.raises(ValueError):
        tone_amplitude(t[:10], v[:10], F0)         # less than a period
    with pytest.raises(ValueError):
        tone_amplitude(t, v[:-1], F0)              # lengths differ
    with pytest.raises(ValueError):
        tone_amplitude(t, v, F0, window="kaiser")
    with pytest.raises(ValueError):
        power_dbm(0.0, 50.0)
