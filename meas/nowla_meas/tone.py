"""Tones in transient waveforms: single-bin DFT, powers, transducer gain, two-tone IIP3.

ngspice's transient output has uneven time steps. tone_phasor resamples it uniformly
(linear interpolation) over a whole number of periods of the waveform's common period
(for one tone 1/f; for tones f1 and f2, 1/gcd(f1, f2), e.g. 100 ns for 5.50 and
5.51 GHz) and takes one DFT bin. Over whole periods a rectangular window is exact for
every tone on the grid of 1/period; a Hann window is for a span that is not exactly
coherent (it leaks less from far tones). Linear interpolation of a sine sampled at
steps h lowers its amplitude by about (2 pi f h)^2 / 12: keep the transient's largest
step under 1/100 of the highest tone's period (error below 0.003 dB).
"""
import numpy as np


def _check_wave(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("need time and value arrays of the same length (2 or more)")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("NaN or infinite value in the waveform")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must rise strictly")
    return t, v


def tone_phasor(t, v, freq, period=None, t_start=None, window="rect", points_per_period=64):
    """Complex peak amplitude of the tone at freq (Hz) in the waveform v(t).

    The window is the last whole number of ``period`` (default 1/freq) in
    [t_start, t[-1]] (t_start default t[0]); freq * period must be a whole number.
    Sampling: points_per_period per period of freq, at least 8 samples per period of
    freq. window 'rect' or 'hann' (the Hann result is corrected for its coherent gain).
    Returns A with v ~ Re(A exp(j 2 pi freq t)) + other tones.
    """
    t, v = _check_wave(t, v)
    freq = float(freq)
    if not np.isfinite(freq) or freq <= 0:
        raise ValueError("freq must be positive")
    period = 1.0 / freq if period is None else float(period)
    if not np.isfinite(period) or period <= 0:
        raise ValueError("period must be positive")
    cycles = freq * period
    if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles) or round(cycles) < 1:
        raise ValueError("freq * period must be a whole number")
    t0 = t[0] if t_start is None else float(t_start)
    if t0 < t[0]:
        raise ValueError("t_start lies before the waveform")
    nper = int(np.floor((t[-1] - t0) / period * (1 + 1e-12)))
    if nper < 1:
        raise ValueError("the waveform holds less than one whole period after t_start")
    span = nper * period
    ta = t[-1] - span
    n = int(max(8, points_per_period) * round(cycles) * nper)
    ts = ta + np.arange(n) * (span / n)
    vs = np.interp(ts, t, v)
    if window == "rect":
        w = np.ones(n)
    elif window == "hann":
        w = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(n) / n)
    else:
        raise ValueError(f"unknown window {window!r}")
    return 2.0 * np.sum(w * vs * np.exp(-2j * np.pi * freq * ts)) / np.sum(w)


def tone_amplitude(t, v, freq, **kw):
    """Peak amplitude |A| of the tone at freq (see tone_phasor)."""
    return float(abs(tone_phasor(t, v, freq, **kw)))


def power_dbm(v_peak, r):
    """Power of a sine of peak amplitude v_peak (V) in a resistance r (ohm), in dBm."""
    v_peak = abs(complex(v_peak))
    r = float(r)
    if not (np.isfinite(v_peak) and np.isfinite(r)) or r <= 0 or v_peak <= 0:
        raise ValueError("need a positive finite amplitude and resistance")
    return float(10.0 * np.log10(v_peak ** 2 / (2.0 * r) / 1e-3))


def transducer_gain_db(emf_peak, rs, vload_peak, rl):
    """Transducer gain in dB: power in the load over the source's available power.

    emf_peak is the peak EMF of the source behind rs (available power emf^2 / (8 rs));
    vload_peak the peak voltage across the load rl (power vload^2 / (2 rl)).
    """
    p_avail = power_dbm(emf_peak, rs) - 10.0 * np.log10(4.0)
    return float(power_dbm(vload_peak, rl) - p_avail)


def iip3_dbm(pin_dbm, pfund_dbm, pim3_dbm):
    """Two-tone input IP3 in dBm: IIP3 = Pin + (Pfund - Pim3) / 2, the worse side.

    pin_dbm    available input power of each tone
    pfund_dbm  output power of the fundamental: one value, or (lower tone, upper tone)
    pim3_dbm   output power of the IM3 products (2 f1 - f2, 2 f2 - f1); the lower
               product is paired with the lower tone, the upper with the upper
    Returns the lower of the two IIP3 values (the larger IM3 wins).
    """
    pim3 = np.atleast_1d(np.asarray(pim3_dbm, dtype=float))
    pf = np.atleast_1d(np.asarray(pfund_dbm, dtype=float))
    if pim3.size != 2:
        raise ValueError("give both IM3 sides (2 f1 - f2, 2 f2 - f1)")
    if pf.size == 1:
        pf = np.repeat(pf, 2)
    if pf.size != 2:
        raise ValueError("give one fundamental power or one for each tone")
    pin = float(pin_dbm)
    if not (np.isfinite(pin) and np.all(np.isfinite(pf)) and np.all(np.isfinite(pim3))):
        raise ValueError("NaN or infinite power")
    if np.any(pim3 >= pf):
        raise ValueError("IM3 not below the fundamental: not a small-signal two-tone test")
    return float(np.min(pin + (pf - pim3) / 2.0))
