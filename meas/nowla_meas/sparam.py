"""S-parameters from ngspice's ``.sp`` analysis, and the figures taken from them.

ngspice-45 runs an S-parameter analysis on ports that are voltage sources with
``portnum=N z0=50`` (e.g. ``V1 in 0 dc 0 ac 1 portnum 1 z0 50``) and the control command
``sp lin N fstart fstop`` (or ``dec``/``oct``). The plot holds complex vectors
``S_i_j`` (also ``Y_i_j``, ``Z_i_j``) over ``frequency``. Write them with
``set wr_vecnames`` and ``wrdata FILE s_1_1 s_2_1 s_1_2 s_2_2`` and read the file with
read_sparams.

Worst-case figures over a band use the simulated points inside the band plus the values
interpolated at both band edges, so a band edge between two points is not missed.
"""
import re

import numpy as np
import skrf

from .wrdata import read_wrdata

_SNAME = re.compile(r"^s_(\d+)_(\d+)$")


def read_sparams(path, z0=50.0):
    """Read a wrdata file of ``s_i_j`` vectors into a skrf.Network.

    Every S_i_j of an n-port must be present (n = the largest port index found). The
    scale must be called ``frequency``, rise strictly and be positive. Raises ValueError
    otherwise (and as read_wrdata does).
    """
    scale, vecs = read_wrdata(path)
    if scale != "frequency":
        raise ValueError(f"{path}: scale is {scale!r}, not 'frequency'")
    f = np.real(vecs[scale])
    idx = {}
    for name, v in vecs.items():
        m = _SNAME.match(name)
        if m:
            idx[(int(m.group(1)), int(m.group(2)))] = v
    if not idx:
        raise ValueError(f"{path}: no s_i_j vectors")
    n = max(max(k) for k in idx)
    s = np.zeros((len(f), n, n), dtype=complex)
    for i in range(1, n + 1):
        for j in range(1, n + 1):
            if (i, j) not in idx:
                raise ValueError(f"{path}: s_{i}_{j} missing for a {n}-port")
            s[:, i - 1, j - 1] = idx[(i, j)]
    return make_network(f, s, z0)


def make_network(f, s, z0=50.0):
    """A skrf.Network from frequencies in Hz and an (nf, n, n) S array, after checks."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=complex)
    if f.ndim != 1 or f.size < 1:
        raise ValueError("need a 1-D frequency array with at least one point")
    if s.shape[0] != f.size or s.ndim != 3 or s.shape[1] != s.shape[2]:
        raise ValueError(f"S array of shape {s.shape} does not fit {f.size} frequencies")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise ValueError("NaN or infinite value in frequency or S")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must be positive and rise strictly")
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=s, z0=z0)


def _sij(ntwk, i, j):
    if ntwk.nports < max(i, j):
        raise ValueError(f"a {ntwk.nports}-port has no S{i}{j}")
    s = ntwk.s[:, i - 1, j - 1]
    if not np.all(np.isfinite(s)):
        raise ValueError("NaN or infinite S-parameter")
    return s


def _at(f, y, f0):
    """Complex y linearly interpolated at f0 (inside [f[0], f[-1]] only)."""
    if not np.isfinite(f0):
        raise ValueError("frequency is not finite")
    if f0 < f[0] or f0 > f[-1]:
        raise ValueError(f"{f0:g} Hz lies outside the simulated {f[0]:g}..{f[-1]:g} Hz")
    return np.interp(f0, f, y.real) + 1j * np.interp(f0, f, y.imag)


def _band(ntwk, y, fmin, fmax):
    """Values of y at the points in [fmin, fmax] and interpolated at both edges."""
    f = ntwk.f
    if not fmin < fmax:
        raise ValueError(f"empty band {fmin:g}..{fmax:g} Hz")
    inside = (f > fmin) & (f < fmax)
    return np.concatenate(([_at(f, y, fmin)], y[inside], [_at(f, y, fmax)]))


def _db(x):
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(x))


def s21_db(ntwk, f0):
    """|S21| in dB at f0 (Hz), from S21 interpolated linearly (real and imaginary parts)."""
    return float(_db(_at(ntwk.f, _sij(ntwk, 2, 1), f0)))


def s11_max_db(ntwk, fmin, fmax):
    """The largest (worst) |S11| in dB over [fmin, fmax] Hz."""
    return float(np.max(_db(_band(ntwk, _sij(ntwk, 1, 1), fmin, fmax))))


def rollett_k(s11, s12, s21, s22):
    """Rollett's K = (1 - |S11|^2 - |S22|^2 + |D|^2) / (2 |S12 S21|), D = S11 S22 - S12 S21.

    Arrays or scalars; +inf where S12*S21 = 0 (a unilateral two-port).
    """
    s11, s12, s21, s22 = (np.asarray(x, dtype=complex) for x in (s11, s12, s21, s22))
    d = s11 * s22 - s12 * s21
    num = 1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(d) ** 2
    den = 2 * abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(den > 0, num / np.where(den > 0, den, 1.0), np.inf)


def mu(s11, s12, s21, s22):
    """Edwards-Sinsky mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|).

    mu > 1 alone proves unconditional stability.
    """
    s11, s12, s21, s22 = (np.asarray(x, dtype=complex) for x in (s11, s12, s21, s22))
    d = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - d * np.conj(s11)) + abs(s12 * s21))


def _two_port_band(ntwk, fmin, fmax):
    if ntwk.nports != 2:
        raise ValueError(f"stability needs a 2-port, got {ntwk.nports} ports")
    return [_band(ntwk, _sij(ntwk, i, j), fmin, fmax) for (i, j) in ((1, 1), (1, 2), (2, 1), (2, 2))]


def k_min(ntwk, fmin, fmax):
    """The least Rollett K over [fmin, fmax] Hz."""
    return float(np.min(rollett_k(*_two_port_band(ntwk, fmin, fmax))))


def mu_min(ntwk, fmin, fmax):
    """The least mu over [fmin, fmax] Hz."""
    return float(np.min(mu(*_two_port_band(ntwk, fmin, fmax))))
