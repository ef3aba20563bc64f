"""Noise figure after IEEE (T0 = 290 K) from ngspice's ``.noise`` and ``.ac``.

ngspice computes every noise source at the simulated temperature T, the source
resistance Rs included. The IEEE noise factor counts the source at T0 = 290 K, so its
contribution at T is taken out and put back at T0:

    F = (Nout - Nsrc(T) + Nsrc(T0)) / Nsrc(T0),   Nsrc(T) = 4 k T Rs |A|^2

with Nout the total output noise PSD (V^2/Hz) and A the voltage gain from the source's
EMF (the node behind Rs) to the output.

ngspice's ``onoise_spectrum`` (plot noise1) is a density in V/sqrt(Hz): it is squared
here. Write it with ``set wr_vecnames`` and ``wrdata FILE onoise_spectrum``; run an
``.ac`` of the same deck with the source at ``ac 1`` and write the output node (and
optionally the EMF node) the same way.
"""
import numpy as np

from .wrdata import read_wrdata

K_BOLTZMANN = 1.380649e-23  # J/K (exact, SI 2019)
T0_IEEE = 290.0             # K
ZERO_C = 273.15             # K


def _finite_pos(name, x):
    x = np.asarray(x, dtype=float)
    if x.size == 0 or not np.all(np.isfinite(x)):
        raise ValueError(f"{name}: empty, NaN or infinite")
    if np.any(x <= 0):
        raise ValueError(f"{name}: must be positive")
    return x


def nf_db(nout_psd, nsrc_psd, temp_k, t0=T0_IEEE):
    """Noise figure in dB (IEEE) from PSDs in V^2/Hz at the same output.

    nout_psd  total output noise PSD at the simulated temperature temp_k (kelvin)
    nsrc_psd  the part of it that the source resistance makes at temp_k,
              4 k temp_k Rs |A|^2
    Arrays broadcast. Raises ValueError for non-positive or non-finite input, and when
    the output holds less noise than the source alone (a wrong gain or Rs).
    """
    nout = _finite_pos("nout_psd", nout_psd)
    nsrc = _finite_pos("nsrc_psd", nsrc_psd)
    t = float(_finite_pos("temp_k", temp_k))
    t0 = float(_finite_pos("t0", t0))
    own = nout - nsrc
    if np.any(own < -1e-9 * nout):
        raise ValueError("output noise below the source's own share: gain or Rs is wrong")
    nsrc_t0 = nsrc * (t0 / t)
    f = (np.maximum(own, 0.0) + nsrc_t0) / nsrc_t0
    out = 10.0 * np.log10(f)
    return float(out) if out.ndim == 0 else out


def read_noise_nf(noise_file, ac_file, rs, temp_c, out="v(out)", emf=None, t0=T0_IEEE):
    """NF in dB at the noise analysis' frequencies, from two wrdata files of one deck.

    noise_file  wrdata of plot noise1 with ``onoise_spectrum`` (V/sqrt(Hz))
    ac_file     wrdata of an .ac with the source at ac 1: vector ``out`` (complex), and
                ``emf`` if given (the gain is then out/emf, else out/1 V)
    rs          source resistance in ohms; temp_c the simulated temperature in C
    The gain is interpolated (magnitude, linearly in frequency) onto the noise
    frequencies, which must lie inside the .ac range. Returns (frequency, nf_db).
    """
    nscale, nv = read_wrdata(noise_file)
    if "onoise_spectrum" not in nv:
        raise ValueError(f"{noise_file}: no onoise_spectrum")
    fn = np.real(nv[nscale])
    dens = nv["onoise_spectrum"]
    if np.iscomplexobj(dens):
        raise ValueError(f"{noise_file}: onoise_spectrum is complex")
    ascale, av = read_wrdata(ac_file)
    key = out.lower()
    if key not in av:
        raise ValueError(f"{ac_file}: no vector {out}")
    fa = np.real(av[ascale])
    a = np.abs(av[key])
    if emf is not None:
        ekey = emf.lower()
        if ekey not in av:
            raise ValueError(f"{ac_file}: no vector {emf}")
        a = a / _finite_pos(emf, np.abs(av[ekey]))
    if fn.min() < fa.min() * (1 - 1e-9) or fn.max() > fa.max() * (1 + 1e-9):
        raise ValueError("noise frequencies lie outside the .ac range")
    gain = np.interp(fn, fa, a)
    t = float(temp_c) + ZERO_C
    rs = float(_finite_pos("rs", rs))
    nsrc = 4.0 * K_BOLTZMANN * t * rs * gain ** 2
    return fn, nf_db(np.asarray(dens, dtype=float) ** 2, nsrc, t, t0)
