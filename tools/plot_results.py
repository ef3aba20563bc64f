#!/usr/bin/env python3
"""Plots for the README from the output folder of `signoff run signoff/nowla.toml` or of
`signoff sim signoff/nowla.toml rf mismatch --corner tt,ss_cold,ff_hot --out DIR` (schematic
runs): doc/sparams.png (S21, S11 and Rollett K against frequency at the three corners, from
the rf bench's held-code .sp runs) and, where the folder holds mismatch runs,
doc/mismatch.png (the seeds' core gm error). Generated files: this script remakes them.
Usage: python3 tools/plot_results.py [DIR, default build/signoff/nowla]
"""
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))
import nowla_meas as meas  # noqa: E402


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "nowla"
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(9, 3.6))
    for corner in ("tt", "ss_cold", "ff_hot"):
        p = run / "spec" / "rf" / corner / "sp.txt"
        net = meas.read_sparams(p)
        f = net.f / 1e9
        s = net.s
        ax1.plot(f, 20 * np.log10(abs(s[:, 1, 0])), label=f"S21 {corner}")
        ax1.plot(f, 20 * np.log10(abs(s[:, 0, 0])), "--", label=f"S11 {corner}")
        k = meas.rollett_k(s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1])
        ax2.semilogy(f, k, label=corner)
    ax1.axhline(10, color="k", lw=0.5)
    ax1.axhline(-7, color="k", lw=0.5)
    ax1.set_xlabel("frequency (GHz)")
    ax1.set_ylabel("dB")
    ax1.set_title("after calibration (schematic)")
    ax1.legend(fontsize=6)
    ax1.grid(alpha=0.3)
    ax2.axhline(1, color="k", lw=0.5)
    ax2.set_xlabel("frequency (GHz)")
    ax2.set_ylabel("Rollett K")
    ax2.legend(fontsize=7)
    ax2.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "sparams.png", dpi=90)

    errs = []
    for d in sorted((run / "spec" / "mismatch").glob("*sample_*")):
        m = re.search(r"^gm_err_pct = (\S+)$", (d / "command.log").read_text(), re.M)
        if m:
            errs.append(float(m.group(1)))
    if errs:
        fig, ax = plt.subplots(figsize=(5, 3))
        ax.hist(errs, bins=20)
        ax.axvline(-8, color="r")
        ax.axvline(8, color="r")
        ax.set_xlabel("core gm error against N/Rref (%)")
        ax.set_ylabel("seeds")
        ax.set_title(f"ss_cold, {len(errs)} mismatch seeds (schematic)")
        fig.tight_layout()
        fig.savefig(ROOT / "doc" / "mismatch.png", dpi=90)
    print("wrote doc/sparams.png" + (" and doc/mismatch.png" if errs else ""))


if __name__ == "__main__":
    main()
