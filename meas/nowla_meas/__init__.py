"""nowla_meas: measurements on ngspice output for the Nowla LNA.

Modules
-------
wrdata  read_wrdata: a file written by ngspice's ``wrdata`` (with ``set wr_vecnames``)
sparam  read_sparams -> skrf.Network; s21_db, s11_max_db, k_min, mu_min, rollett_k, mu
noise   nf_db (IEEE, T0 = 290 K), read_noise_nf: NF from ``.noise`` and ``.ac`` output
tone    tone_phasor / tone_amplitude (single-bin DFT), power_dbm, transducer_gain_db,
        iip3_dbm (two-tone, worse IM3 side)

Every function raises ValueError (or FileNotFoundError) on missing, empty, garbled or
non-finite input rather than returning a figure that was not measured.
"""
from .wrdata import read_wrdata
from .sparam import (read_sparams, s21_db, s11_max_db, rollett_k, mu, k_min, mu_min)
from .noise import K_BOLTZMANN, T0_IEEE, nf_db, read_noise_nf
from .tone import (tone_phasor, tone_amplitude, power_dbm, transducer_gain_db, iip3_dbm)

__all__ = [
    "read_wrdata",
    "read_sparams", "s21_db", "s11_max_db", "rollett_k", "mu", "k_min", "mu_min",
    "K_BOLTZMANN", "T0_IEEE", "nf_db", "read_noise_nf",
    "tone_phasor", "tone_amplitude", "power_dbm", "transducer_gain_db", "iip3_dbm",
]
