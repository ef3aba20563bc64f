#!/usr/bin/env python3
"""Block diagram of Nowla for the datasheet: doc/datasheet/block_diagram.png.

Boxes and arrows only (matplotlib); the blocks and nets are those of cells/*.spice and
rtl/nowla_cal.sv. Usage: python3 tools/block_diagram.py [output]
(default doc/datasheet/block_diagram.png).
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import FancyArrowPatch, Rectangle  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "doc" / "datasheet" / "block_diagram.png"

CORE = "#dce8f5"     # drawn core (layout/)
SCHEM = "#f3ead2"    # schematic blocks outside the drawn core
LOGIC = "#e2f0dc"    # the calibration logic (RTL)
COIL = "#eeeeee"     # off-core coils (lumped models)


def box(ax, x, y, w, h, title, body="", color=CORE, ls="-"):
    ax.add_patch(Rectangle((x, y), w, h, fc=color, ec="black", lw=1.0, ls=ls))
    ax.text(x + w / 2, y + h - 0.12, title, ha="center", va="top", fontsize=8.5,
            fontweight="bold")
    if body:
        ax.text(x + w / 2, y + h - 0.42, body, ha="center", va="top", fontsize=7)


def wire(ax, pts, label="", at=0, dx=0.08, dy=0.08, both=False, ha="left"):
    """A polyline through pts with an arrow head on its last segment; label beside point at."""
    for a, b in zip(pts[:-2], pts[1:-1]):
        ax.plot([a[0], b[0]], [a[1], b[1]], color="black", lw=0.9)
    style = "<|-|>" if both else "-|>"
    ax.add_patch(FancyArrowPatch(pts[-2], pts[-1], arrowstyle=style, mutation_scale=9,
                                 color="black", lw=0.9, shrinkA=0, shrinkB=0))
    if label:
        ax.text(pts[at][0] + dx, pts[at][1] + dy, label, fontsize=7, ha=ha, va="bottom",
                color="#1a3d7c")


def port(ax, x, y, name, ha="right"):
    ax.plot([x], [y], marker="s", ms=4, color="black")
    off = -0.1 if ha == "right" else 0.1
    ax.text(x + off, y, name, fontsize=7.5, ha=ha, va="center", fontweight="bold")


def draw(out):
    fig, ax = plt.subplots(figsize=(10.0, 8.2))
    ax.set_xlim(-0.6, 14.0)
    ax.set_ylim(0.3, 11.6)
    ax.set_aspect("equal")
    ax.axis("off")

    # nowla_top: everything but the logic
    ax.add_patch(Rectangle((1.2, 3.0), 11.7, 8.3, fc="none", ec="gray", lw=1.0, ls="--"))
    ax.text(1.3, 11.2, "nowla_top (cells/nowla_top.spice): coils, core, bias, comparator, "
            "kit buffers on every logic input", fontsize=7.5, va="top", color="dimgray")
    # the drawn core
    ax.add_patch(Rectangle((3.3, 5.6), 8.3, 3.95, fc="none", ec="#1a3d7c", lw=1.6))
    ax.text(11.5, 9.48, "nowla_core: drawn, 325 x 181 um", fontsize=7.5, ha="right",
            va="top", color="#1a3d7c", fontweight="bold")

    # coils (outside the drawn core)
    box(ax, 1.6, 10.05, 1.45, 0.6, "Lg", "2.7 nH, Q 10", COIL)
    box(ax, 4.9, 10.05, 1.45, 0.6, "Ls", "0.4 nH, Q 10", COIL)
    box(ax, 6.9, 10.05, 1.45, 0.6, "Ld", "2.1 nH, Q 10", COIL)
    ax.text(6.4, 10.35, "vss", fontsize=7, va="center")
    ax.text(8.4, 10.35, "vdd", fontsize=7, va="center")

    # inside the core
    box(ax, 3.6, 7.7, 3.6, 1.35, "nowla_cascode",
        "M1 (CS, 20 x 8 um, L 0.13 um)\nM2 (cascode, 2 x M1, gate vc)\nCin, Rbias, RD 210 ohm")
    box(ax, 8.0, 7.7, 3.3, 1.35, "nowla_follower",
        "M4 (source follower, 160 um)\nM5 (sink, gate vb)\nCout 3 pF")
    box(ax, 3.6, 5.85, 2.7, 1.3, "nowla_mirror",
        "M3 + M3c: Idac to vb\nvc stack (Mik, Mka, Mkb)\nCvb, Cvc")
    box(ax, 6.75, 5.85, 2.15, 1.3, "nowla_dac",
        "16 + code units\n6 bits, b5 MSB\ncascode switches")
    box(ax, 9.15, 5.85, 2.25, 1.3, "nowla_replica",
        "MA, MB: M1 / 10, chop\nRL 400 ohm, CL 1 pF\nsense taps RS 23 ohm")

    # schematic blocks
    box(ax, 3.6, 3.4, 2.4, 1.3, "nowla_iref",
        "constant-gm reference\nrppd, start-up", SCHEM)
    box(ax, 6.55, 3.4, 2.8, 1.3, "nowla_gmref",
        "Rref 2 x 125 ohm (rppd)\nIref always on\nIref' from xa / xb", SCHEM)
    box(ax, 9.75, 3.4, 2.6, 1.3, "nowla_comparator",
        "StrongARM latch\nNAND SR latch", SCHEM)

    # the logic
    box(ax, 4.5, 0.9, 4.0, 1.55, "nowla_cal (rtl/nowla_cal.sv)",
        "chopped two-pass 6-bit SAR\n31 flip-flops, 40 MHz\ndone at clock 39", LOGIC)

    # RF path
    port(ax, 0.5, 10.35, "rfin")
    wire(ax, [(0.5, 10.35), (1.6, 10.35)])
    wire(ax, [(3.05, 10.35), (3.9, 10.35), (3.9, 9.05)], "g", at=2, dy=0.55)
    wire(ax, [(5.6, 9.05), (5.6, 10.05)], "s", at=0, dy=0.55)
    wire(ax, [(6.8, 9.05), (6.8, 9.8), (7.6, 9.8), (7.6, 10.05)], "d", at=0, dy=0.5)
    wire(ax, [(7.2, 8.35), (8.0, 8.35)], "d", at=0, dy=0.05)
    wire(ax, [(11.3, 8.35), (13.2, 8.35)], "rfout", at=0, dy=0.05)
    port(ax, 13.2, 8.35, "50 ohm", ha="left")

    # bias
    wire(ax, [(4.2, 7.15), (4.2, 7.7)], "vb", at=0, dy=0.12)
    wire(ax, [(5.7, 7.15), (5.7, 7.7)], "vc", at=0, dy=0.12)
    wire(ax, [(6.75, 6.5), (6.3, 6.5)], "Idac", at=0, dx=-0.45, dy=0.05)
    wire(ax, [(4.4, 4.7), (4.4, 5.85)], "pb", at=0, dx=0.08, dy=0.3)
    wire(ax, [(5.4, 4.7), (5.4, 5.55), (7.0, 5.55), (7.0, 5.85)], "pb", at=1, dx=0.08,
         dy=0.0)
    wire(ax, [(6.0, 4.05), (6.55, 4.05)], "pb, nb", at=0, dx=0.0, dy=0.05)
    wire(ax, [(8.5, 4.7), (8.5, 5.85)], "vb (centre tap)", at=0, dx=-1.45, dy=0.35,
         both=True)
    wire(ax, [(9.3, 4.7), (9.3, 5.85)], "ga, gb", at=0, dx=0.06, dy=0.75)
    # the comparator reads the load heads on the sense lines; Iref' has the force lines
    wire(ax, [(11.0, 5.85), (11.0, 4.7)], "xas, xbs\n(sense)", at=1, dx=0.08, dy=0.3)
    wire(ax, [(10.0, 5.85), (10.0, 5.2), (9.55, 5.2), (9.55, 4.35), (9.35, 4.35)],
         "xa, xb\n(force)", at=1, dx=0.08, dy=-0.05)
    ax.text(9.62, 4.78, "Iref'", fontsize=7, color="#1a3d7c", va="bottom")

    # logic
    port(ax, 2.6, 2.0, "clk 40 MHz")
    port(ax, 2.6, 1.4, "rst_n")
    wire(ax, [(2.6, 2.0), (4.5, 2.0)])
    wire(ax, [(2.6, 1.4), (4.5, 1.4)])
    wire(ax, [(6.3, 2.45), (6.3, 5.3), (7.6, 5.3), (7.6, 5.85)], "b0..b5 (code)", at=0,
         dx=0.08, dy=0.1)
    wire(ax, [(8.0, 2.45), (8.0, 3.4)], "chop, cal_en", at=0, dx=0.08, dy=0.15)
    wire(ax, [(8.5, 1.7), (12.7, 1.7), (12.7, 6.4), (11.4, 6.4)], "chop, cal_en", at=2,
         dx=-1.25, dy=0.05)
    wire(ax, [(8.5, 2.05), (11.6, 2.05), (11.6, 3.4)], "strobe (clk_cmp)", at=0, dx=0.1,
         dy=0.02)
    wire(ax, [(10.3, 3.4), (10.3, 2.35), (8.5, 2.35)], "cmp", at=1, dx=-0.9, dy=0.02)
    wire(ax, [(8.5, 1.15), (13.2, 1.15)], "done, clip, code", at=0, dx=0.1, dy=0.02)
    port(ax, 13.2, 1.15, "to the SoC", ha="left")

    # legend
    for i, (c, t) in enumerate([(CORE, "drawn core"),
                                (SCHEM, "schematic block"), (LOGIC, "logic (RTL)"),
                                (COIL, "lumped coil model, off core")]):
        ax.add_patch(Rectangle((0.0 + 3.6 * i, 0.35), 0.3, 0.22, fc=c, ec="black", lw=0.6))
        ax.text(0.4 + 3.6 * i, 0.46, t, fontsize=7, va="center")

    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=110, bbox_inches="tight")
    plt.close(fig)


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else OUT
    draw(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv)
