#!/usr/bin/env python3
"""Post-processing of benches/whole.sp: transducer gain of the 5.5 GHz tone.

Reads $SIGNOFF_DIR/tone.txt (wrdata of v(rfout): time and value) and the tone's start from
the deck's log line `tone_start_ns = X` ($SIGNOFF_DIR/run.log), takes the tone's amplitude at
the load by a single-bin DFT over the 55 periods (10 ns) from 5 ns after its start, and
prints gain_db: power in the 50 ohm load over the available power of the 50 ohm source
(EMF 6.3246 mV peak, -40 dBm). Exits non-zero on a missing or garbled input, and when the
log shows that the logic's co-simulator loaded with mismatched ports.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "meas"))
import nowla_meas as meas  # noqa: E402

F0 = 5.5e9
EMF = 6.3246e-3
RS = RL = 50.0


def tone_start(log):
    """The tone's start (s) from the deck's single `tone_start_ns = X` line."""
    m = re.findall(r"^tone_start_ns = (\S+)\s*$", log, re.M)
    if len(m) != 1:
        raise ValueError("no single 'tone_start_ns = X' line in the log")
    return float(m[0]) * 1e-9


def gain(t, v, t_tone):
    """(peak output amplitude, transducer gain in dB) of the 5.5 GHz tone in v(t) over the
    55 periods from 5 ns after t_tone."""
    t_start, t_end = t_tone + 5e-9, t_tone + 15e-9
    if t.size < 100 or t[-1] < t_end - 1e-12:
        raise ValueError(f"the waveform ends before {t_end:.4g} s")
    sel = (t >= t_start - 1e-10) & (t <= t_end + 2e-11)
    a = meas.tone_amplitude(t[sel], v[sel], F0, period=10e-9, t_start=t_start)
    return a, meas.transducer_gain_db(EMF, RS, a, RL)


def cosim_loaded(log):
    """Fails when ngspice reports that the co-simulator's ports do not match the deck's
    (as when the .vvp path was not found: the logic then never runs)."""
    m = re.search(r"^.*mismatched XSPICE/co-simulator.*$", log, re.M | re.I)
    if m:
        raise ValueError("the calibration logic did not load in d_cosim "
                         f"({m.group(0).strip()}): check the .vvp path (`make rtl`)")


def main():
    d = Path(os.environ["SIGNOFF_DIR"])
    log = (d / "run.log").read_text()
    cosim_loaded(log)
    t_tone = tone_start(log)
    data = np.loadtxt(d / "tone.txt", ndmin=2)
    if data.shape[1] < 2:
        raise ValueError("tone.txt holds no waveform")
    a, g = gain(data[:, 0], data[:, 1], t_tone)
    print(f"vout_peak_mv = {a * 1e3:.6g}")
    print(f"gain_db = {g:.6g}")


if __name__ == "__main__":
    main()
