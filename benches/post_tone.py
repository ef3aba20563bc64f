#!/usr/bin/env python3
"""Post-processing of benches/whole.sp: transducer gain of the 5.5 GHz tone.

Reads $SIGNOFF_DIR/tone.txt (wrdata of v(rfout): time and value) and the tone's start from
the deck's log line `tone_start_ns = X` ($SIGNOFF_DIR/run.log), takes the tone's amplitude at
the load by a single-bin DFT over the 55 periods (10 ns) from 5 ns after its start, and
prints gain_db: power in the 50 ohm load over the available power of the 50 ohm source
(EMF 6.3246 mV peak, -40 dBm). Exits non-zero on a missing or garbled input.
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


def main():
    d = Path(os.environ["SIGNOFF_DIR"])
    log = (d / "run.log").read_text()
    m = re.findall(r"^tone_start_ns = (\S+)\s*$", log, re.M)
    if len(m) != 1:
        raise SystemExit("post_tone: no single 'tone_start_ns = X' line in run.log")
    t_tone = float(m[0]) * 1e-9
    data = np.loadtxt(d / "tone.txt", ndmin=2)
    if data.shape[1] < 2 or data.shape[0] < 100:
        raise SystemExit("post_tone: tone.txt holds no waveform")
    t, v = data[:, 0], data[:, 1]
    t_start, t_end = t_tone + 5e-9, t_tone + 15e-9
    if t[-1] < t_end - 1e-12:
        raise SystemExit(f"post_tone: the run ends at {t[-1]:.4g} s, before {t_end:.4g} s")
    sel = (t >= t_start - 1e-10) & (t <= t_end + 1e-12)
    a = meas.tone_amplitude(t[sel], v[sel], F0, period=10e-9, t_start=t_start)
    print(f"vout_peak_mv = {a * 1e3:.6g}")
    print(f"gain_db = {meas.transducer_gain_db(EMF, RS, a, RL):.6g}")


if __name__ == "__main__":
    main()
