"""Tests of the transient mismatch bench's Rref from a current step (benches/nowla_bench.py,
rref_from_step): a known resistance under a probe tone, the sign of the step, and a missing
or garbled record, which must fail."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "meas"))

import nowla_bench as nb  # noqa: E402

F = 100e6
T_STEP = 60e-9
I_STEP = 100e-6


def write_step(path, rref, ripple=2e-3, n=4000, names=("v(xtop.ga)", "v(xtop.gb)")):
    """V(ga), V(gb) around vb = 0.7 V with dV = 130 mV, a current step i from ga into gb at
    T_STEP (gb up, ga down by i*Rref/2 each, 0.2 ns rise) and a 100 MHz ripple on both."""
    t = np.linspace(0.0, T_STEP + 30e-9, n)
    step = I_STEP * rref * np.clip((t - T_STEP) / 0.2e-9, 0, 1)
    tone = ripple * np.sin(2 * math.pi * F * t)
    vga = 0.635 - 0.5 * step + tone + 0.1 * tone
    vgb = 0.765 + 0.5 * step + tone
    lines = [f" time {names[0]} time {names[1]}"]
    lines += [f" {a:.9e} {b:.9e} {a:.9e} {c:.9e}" for a, b, c in zip(t, vga, vgb)]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("rref", [250.0, 272.3, 500.0])
def test_known_rref(tmp_path, rref):
    p = write_step(tmp_path / "probe.txt", rref)
    got = nb.rref_from_step(p, T_STEP, I_STEP, 1 / F, 1 / F)
    assert got == pytest.approx(rref, rel=2e-3)


def test_step_sign(tmp_path):
    # a step of the other sign reads a negative resistance, which the bench refuses
    p = write_step(tmp_path / "probe.txt", -250.0)
    assert nb.rref_from_step(p, T_STEP, I_STEP, 1 / F, 1 / F) == pytest.approx(-250.0, rel=2e-3)


def test_missing_vector_fails(tmp_path):
    p = write_step(tmp_path / "probe.txt", 250.0, names=("v(xtop.ga)", "v(xtop.gc)"))
    with pytest.raises(nb.BenchError):
        nb.rref_from_step(p, T_STEP, I_STEP, 1 / F, 1 / F)


def test_missing_file_and_garbled_data_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        nb.rref_from_step(tmp_path / "none.txt", T_STEP, I_STEP, 1 / F, 1 / F)
    p = write_step(tmp_path / "probe.txt", 250.0)
    p.write_text(p.read_text().replace("e-", "x-", 3))
    with pytest.raises(ValueError):
        nb.rref_from_step(p, T_STEP, I_STEP, 1 / F, 1 / F)


def test_window_outside_the_record_fails(tmp_path):
    p = write_step(tmp_path / "probe.txt", 250.0)
    with pytest.raises(nb.BenchError):
        nb.rref_from_step(p, T_STEP, I_STEP, 1 / F, 40e-9)
    with pytest.raises(nb.BenchError):
        nb.rref_from_step(p, T_STEP, 0.0, 1 / F, 1 / F)
