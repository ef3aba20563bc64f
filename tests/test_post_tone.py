"""Tests of benches/post_tone.py: the transducer gain of the whole bench's tone."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "meas"))

import post_tone as pt  # noqa: E402

T_TONE = 3.8e-6


def wave(amp, t_tone=T_TONE, n=6000, other=0.0):
    t = np.concatenate([np.linspace(0, t_tone, 200, endpoint=False),
                        np.linspace(t_tone, t_tone + 16e-9, n)])
    v = amp * np.sin(2 * math.pi * pt.F0 * t + 0.3) * (t >= t_tone)
    v += other * np.sin(2 * math.pi * 1.1e9 * t)
    return t, v


@pytest.mark.parametrize("gain_db", [19.0, 6.0, -3.0])
def test_known_gain(gain_db):
    # 50 ohm to 50 ohm: GT = (2 Vout / EMF)^2
    amp = pt.EMF / 2 * 10 ** (gain_db / 20)
    t, v = wave(amp, other=0.01)
    a, g = pt.gain(t, v, T_TONE)
    assert a == pytest.approx(amp, rel=1e-3)
    assert g == pytest.approx(gain_db, abs=0.01)


def test_short_or_missing():
    t, v = wave(0.01)
    cut = t < T_TONE + 10e-9
    with pytest.raises(ValueError):
        pt.gain(t[cut], v[cut], T_TONE)
    with pytest.raises(ValueError):
        pt.tone_start("code = 27\n")
    with pytest.raises(ValueError):
        pt.tone_start("tone_start_ns = 1\ntone_start_ns = 2\n")
    assert pt.tone_start("x\ntone_start_ns = 3800\n") == pytest.approx(3.8e-6)
