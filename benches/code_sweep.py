#!/usr/bin/env python3
"""Command bench code_sweep: the core's gm and S21 at 5.5 GHz against the DAC code held.

    signoff sim signoff/nowla.toml code_sweep --corner tt [--schematic] [--out DIR]

No row reads it: it draws the datasheet's curves against the code (tools/datasheet_plots.py).
There is no calibration run: the deck of benches/nowla_bench.py that holds a code after
calibration (cal_en = 0, chop = 1, strobe low, the bits as levels through the kit buffers)
is run once, and its .control steps the held bits with `alter` through the codes 0, 4, 8,
..., 60, 63. At each code: an operating point (the bits are read back behind the kit buffers
and must give the code), the core's gm as the cal bench measures it (AC at 100 MHz from the
input port, gm = Re(i_s / (V(gi) - V(s))) with i_s = V(s)/Z(Ls)), and .sp from 5.3 to 5.7 GHz
(sp_cN.txt), whose S21 at 5.5 GHz nowla_meas reads.

Writes code_sweep.txt in $SIGNOFF_DIR ('# code gm_ms s21_db', a line a code) and prints
gm_cN_ms and s21_cN_db for every code. Any simulation failure or missing value exits non-zero.
"""
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "meas"))

import nowla_bench as nb  # noqa: E402
import nowla_meas as meas  # noqa: E402

CODES = list(range(0, 64, 4)) + [63]
# the code bits behind nowla_top's kit buffers, b0 first (read back at each code)
CODE_NETS = ("xtop.kb0", "xtop.kb1", "xtop.kb2", "xtop.kb3", "xtop.kb4", "xtop.kb5")
F_GM = 100e6                  # the cal bench's gm frequency
SP_BAND = (5.3e9, 5.7e9)      # five points, 5.5 GHz in the middle
HEADER = "# code gm_ms s21_db"


def code_body(codes, vdd):
    """The .control lines after the held deck's operating point: for each code, the six bit
    levels altered, the bits read back behind the buffers, gm at 100 MHz, S at 5.3-5.7 GHz."""
    ls = nb.LS_NH * 1e-9
    r_ls = 2 * math.pi * nb.F0 * ls / nb.Q_COIL
    x_ls = 2 * math.pi * F_GM * ls
    lines = ["set wr_vecnames"]
    for code in codes:
        hold = nb.held_levels(code)
        for b in nb.BITS:
            lines.append(f"alter vh_{b} dc = {hold[b] * vdd:g}")
        readback = " + ".join(f"{1 << i}*(v({net}) gt {vdd / 2:g})"
                              for i, net in enumerate(CODE_NETS))
        lines += [
            "op",
            f"let code_rb = {readback}",
            f'echo "code_rb_c{code} = $&code_rb"',
            f"ac lin 1 {F_GM:g} {F_GM:g}",
            f"let gm_core = real((v(xtop.s)/({r_ls:.9g} + j({x_ls:.9g})))"
            "/(v(xtop.gi) - v(xtop.s)))",
            f'echo "gm_c{code} = $&gm_core"',
            f"sp lin 5 {SP_BAND[0]:g} {SP_BAND[1]:g}",
            f"wrdata sp_c{code}.txt s_1_1 s_2_1 s_1_2 s_2_2",
        ]
    return "\n".join(lines) + "\n"


def write_sweep(path, rows):
    """code_sweep.txt: a comment naming the bench, the header, then code gm_ms s21_db."""
    text = ("# gm of the core and S21 at 5.5 GHz with the DAC code held (benches/code_sweep.py)\n"
            + HEADER + "\n"
            + "".join(f"{c:d} {g:.6g} {s:.6g}\n" for c, g, s in rows))
    Path(path).write_text(text)


def read_sweep(path):
    """(codes, gm_ms, s21_db) arrays from a code_sweep.txt. Fails (ValueError, or
    FileNotFoundError) on a missing file, a missing header, a line that is not three numbers,
    a code out of 0..63 or not whole, a repeated or unordered code, a non-finite value, or
    fewer than two codes."""
    p = Path(path)
    if not p.is_file():
        raise FileNotFoundError(f"no code sweep file {p}")
    lines = p.read_text().splitlines()
    if HEADER not in [ln.strip() for ln in lines]:
        raise ValueError(f"{p}: the header line {HEADER!r} is missing")
    rows = []
    for k, ln in enumerate(lines, start=1):
        s = ln.strip()
        if not s or s.startswith("#"):
            continue
        f = s.split()
        try:
            vals = [float(x) for x in f]
        except ValueError:
            raise ValueError(f"{p}:{k}: not a number: {s!r}") from None
        if len(vals) != 3:
            raise ValueError(f"{p}:{k}: {len(vals)} fields, expected code gm_ms s21_db")
        if not all(math.isfinite(v) for v in vals):
            raise ValueError(f"{p}:{k}: NaN or infinite value")
        if vals[0] != round(vals[0]) or not 0 <= vals[0] <= 63:
            raise ValueError(f"{p}:{k}: code {f[0]} is not a whole number in 0..63")
        rows.append(vals)
    if len(rows) < 2:
        raise ValueError(f"{p}: fewer than two codes")
    a = np.array(rows)
    if np.any(np.diff(a[:, 0]) <= 0):
        raise ValueError(f"{p}: codes repeat or are not in rising order")
    return a[:, 0].astype(int), a[:, 1], a[:, 2]


def sweep(run_dir, inc, vdd, codes=CODES):
    deck = nb.held_deck(inc, codes[0], code_body(codes, vdd))
    log = nb.run_ngspice(run_dir, "code_sweep", deck, cpu_minutes=30)
    names = [f"code_rb_c{c}" for c in codes] + [f"gm_c{c}" for c in codes]
    fig = nb.figures(log, names)
    rows = []
    for c in codes:
        if int(round(fig[f"code_rb_c{c}"])) != c:
            raise nb.BenchError(f"code {c} read back as {fig[f'code_rb_c{c}']:g} behind the "
                                "kit buffers: the held levels did not change")
        net = meas.read_sparams(run_dir / f"sp_c{c}.txt")
        rows.append((c, fig[f"gm_c{c}"] * 1e3, meas.s21_db(net, nb.F0)))
    return rows


def main(argv):
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        run_dir = Path(nb.env("SIGNOFF_DIR"))
        run_dir.mkdir(parents=True, exist_ok=True)
        vdd = float(nb.env("SIGNOFF_VDD"))
        inc = nb.setup(run_dir)
        rows = sweep(run_dir, inc, vdd)
        write_sweep(run_dir / "code_sweep.txt", rows)
        read_sweep(run_dir / "code_sweep.txt")
    except (nb.BenchError, ValueError, OSError) as e:
        print(f"code_sweep: {e}", file=sys.stderr)
        return 1
    for c, g, _ in rows:
        print(f"gm_c{c}_ms = {g:.6g}")
    for c, _, s in rows:
        print(f"s21_c{c}_db = {s:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
