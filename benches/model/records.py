#!/usr/bin/env python3
"""Records of the behavioural model that are too long for CI (`make model-records`):

1. linearity over input power on the model (model/nowla_lna.va) at each end (tt, ss_cold,
   ff_hot and the two ends of the ranges), with the parameters that the model bench
   (benches/model/run_model.py) fitted to the extracted core at that end: one tone at
   5.5 GHz (output power, the input-referred 1 dB compression point) and two tones at
   5.50/5.51 GHz (IM3 against input power, the IIP3 fitted on the slope-1/slope-3
   region), the model in nowla_top's coil environment as the model bench places it for
   S21 (its model_deck and top_lines, with the ports replaced by tone sources behind
   50 ohm and a 50 ohm load); at -35 dBm a tone against the transistor iip3 bench at tt;
2. the calibration part of the model (fit_cal, cal_gm) with the chopped two-pass search
   of rtl/nowla_cal.sv over many seeds (numpy, fixed seed), its offset and mismatch terms
   fitted from the mismatch bench's runs at the same end (benches/mismatch_dc.py: each
   seed's comparator offset and trial records), against the transistors' gm errors;
3. the model parameters of each end.

Usage:
  records.py [--sim] [-j N] [--out DIR] [--model END=DIR]... [--mismatch END=DIR]...
             [--iip3 DIR] [--bias DIR] [--seeds N] [--doc FILE] [--png FILE]
Ends: tt, ss_cold, ff_hot, ss_hot (ss, 85 C, 1.08 V, wcs: ss_cold at 85 C) and ff_cold
(ff, -40 C, 1.32 V, bcs: ff_hot at -40 C). Run folders (signoff sim's --out folders):
  model    DIR of `signoff sim signoff/nowla.toml model --corner C [--at temp=T] --out DIR`
           (default OUT/model_END)
  mismatch DIR of `signoff sim signoff/nowla.toml mismatch --corner C [--at temp=T]
           --samples S --out DIR` (defaults: build/mismatch_200 for ss_cold (`make
           mismatch-200`), build/range_ends/ss_hot_wcs and build/range_ends/ff_cold_bcs for
           the range ends (`make range-ends` runs the same points and seeds there, by
           signoff/nowla_ends.toml's corners of those names), OUT/mismatch_tt and
           OUT/mismatch_ff_hot)
  iip3     DIR of `signoff sim signoff/nowla.toml iip3 --corner tt --out DIR` (OUT/iip3)
  bias     DIR of `signoff sim signoff/nowla.toml bias_dc --corner ss_cold --samples 40
           --out DIR` (OUT/bias_dc_ss_cold): a cross-check of the shared current's spread
With --sim, the runs whose folders hold no result are made first by `signoff sim` (N at
a time, default 2, one thread each); without it a missing folder fails. OUT defaults to
build/model_records; the model's own tone runs go to OUT/tones_END (a run whose deck is
unchanged is not repeated: its powers stay in powers.txt beside it). Writes the section
"Records" of doc/model.md (between its markers) and doc/model_records.png. Exits 1 on any
missing, garbled or failed input or simulation (a one-tone run of the model that fails at a
high input power ends that sweep instead, and is named in the doc).
Cost: the model's tone runs take about 4 minutes on 2 cores; with --sim and no folders,
signoff sim takes 4 to 7 CPU-minutes a model run, 8 for iip3, about 1 a mismatch seed (about
400 seeds in all, 200 of them at ss_cold) and 10 for bias_dc (40 samples).
"""
import argparse
import concurrent.futures
import datetime
import math
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
for p in (HERE, ROOT / "benches", ROOT / "meas", ROOT / "tools"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

import run_model as rm  # noqa: E402
import runref  # noqa: E402
import mismatch_dc as md  # noqa: E402
import nowla_meas as meas  # noqa: E402
from nowla_bench import BenchError, run_ngspice  # noqa: E402
from sweep_util import signoff_sim  # noqa: E402

CONFIG = ROOT / "signoff" / "nowla.toml"
# (name, signoff corner, --at, title)
ENDS = (("tt", "tt", None, "tt (1.2 V, 27 C)"),
        ("ss_cold", "ss_cold", None, "ss_cold (1.08 V, -40 C)"),
        ("ff_hot", "ff_hot", None, "ff_hot (1.32 V, 85 C)"),
        ("ss_hot", "ss_cold", "temp=85", "ss, 85 C, 1.08 V, wcs"),
        ("ff_cold", "ff_hot", "temp=-40", "ff, -40 C, 1.32 V, bcs"))
END_NAMES = tuple(e[0] for e in ENDS)
MISMATCH_DEFAULT = {"ss_cold": ROOT / "build" / "mismatch_200",
                    "ss_hot": ROOT / "build" / "range_ends" / "ss_hot_wcs",
                    "ff_cold": ROOT / "build" / "range_ends" / "ff_cold_bcs"}
MISMATCH_SAMPLES = {"tt": 40, "ss_cold": 200, "ff_hot": 40, "ss_hot": 40, "ff_cold": 40}

# the model's parameters that model_params.txt must hold (model/nowla_lna.va)
MODEL_KEYS = rm.Y_PARAMS + ("a2", "a3", "id0", "vg0", "vgs0", "vs0", "vm0", "vd0", "vgs40",
                            "vfs0", "vdd0")
# the model bench's figures read beside it (its command.log)
BENCH_FIGS = ("code", "s21_tran_db", "s21_model_db", "s21_err_db", "s21_gm_worst_db",
              "y_fit_err", "gm_ms", "gm_dc_ms", "a2", "a3", "cal_k_i_ua", "cal_i_off_ua",
              "cal_p", "gm_cal_model_ms", "gm_cal_tran_ms", "gm_cal_err_pct")

F1, F2 = 5.50e9, 5.51e9
F_IM = (2 * F1 - F2, 2 * F2 - F1)
PERIOD = 100e-9                     # the common period of 5.50 and 5.51 GHz
T_SETTLE = 60e-9                    # as the transistor bench: 60 ns settling, 100 ns window
T_STOP = 160e-9
T_MAX_STEP = 1.5e-12                # under 1/100 of 5.52 GHz's period (meas.tone)
R0 = 50.0
PIN_ONE = tuple(np.round(np.arange(-45.0, -2.4, 2.5), 2))     # one tone, dBm
PIN_TWO = tuple(np.round(np.arange(-55.0, -12.4, 2.5), 2))    # two tones, dBm a tone
PIN_CMP = -35.0                     # the transistor iip3 bench's level
SMALL_DB = 0.2                      # slope-1 region: gain within 0.2 dB of the small-signal gain
IM3_SLOPE = (2.7, 3.3)              # the fitted IM3 slope must lie here (a slope-3 region)

BITS = 6
TOP = (1 << BITS) - 1
N_SEEDS = 1000
SEED = 20261225
LIMIT_PCT = 8.0
FIT_TRIALS = 4                      # the last trials of a pass (within 8 codes) set its line
# the summaries that benches/mismatch_doc.py and benches/mismatch_200.py write: read from
# the docs as they stand, so that the side-by-side table follows the recorded runs
NUM = r"([+-]?\d+(?:\.\d+)?)"
REF_DOCS = (
    ("doc/mismatch.md", "40 seeds",
     re.compile(r"\*\*(\d+) of (\d+) seeds within 8 %\*\*.*?error " + NUM + r" % \+- " + NUM
                + r" % \(mean, sigma\), worst " + NUM + r" %; (\d+) runs with a clipped pass")),
    ("doc/mismatch_200.md", "200 seeds",
     re.compile(r"(\d+) of (\d+) within 8 %; \d+ final codes at 0 or 63; (\d+) runs with a "
                r"clipped pass; \d+ failed runs\. gm error " + NUM + r" \+- " + NUM
                + r" % \(mean \+- sigma\), worst " + NUM + r" %")),
)


class RecordError(RuntimeError):
    pass


# ---------------------------------------------------------------- reading run folders
NUM_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_params(path):
    """The model's parameters from a model_params.txt (`name = number` a line): every key of
    MODEL_KEYS once, finite. Raises RecordError on a missing file, a garbled line, a
    repeated, missing or non-finite parameter."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    out = {}
    for k, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        m = NUM_LINE.match(line)
        if not m:
            raise RecordError(f"{path}:{k}: not a `name = number` line: {line!r}")
        try:
            val = float(m.group(2))
        except ValueError as e:
            raise RecordError(f"{path}:{k}: unparsed value {m.group(2)!r}") from e
        if not math.isfinite(val):
            raise RecordError(f"{path}:{k}: {m.group(1)} is not finite")
        if m.group(1) in out:
            raise RecordError(f"{path}: {m.group(1)} given twice")
        out[m.group(1)] = val
    missing = [k for k in MODEL_KEYS if k not in out]
    if missing:
        raise RecordError(f"{path}: parameters missing: {missing}")
    return out


def read_figs(path, names):
    """The `name = number` figures of a run's command.log; each of names once, finite."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    out = {}
    for line in path.read_text().splitlines():
        m = NUM_LINE.match(line)
        if m and m.group(1) in names:
            try:
                val = float(m.group(2))
            except ValueError as e:
                raise RecordError(f"{path}: unparsed value in {line!r}") from e
            if m.group(1) in out and out[m.group(1)] != val:
                raise RecordError(f"{path}: {m.group(1)} printed twice, differently")
            out[m.group(1)] = val
    missing = [n for n in names if n not in out or not math.isfinite(out[n])]
    if missing:
        raise RecordError(f"{path}: figures missing or not finite: {missing}")
    return out


def run_folder(out_dir, bench, name="model_params.txt"):
    """The one run folder of `bench` under a signoff --out folder holding `name` (or the
    folder itself if it holds it)."""
    out_dir = Path(out_dir)
    if (out_dir / name).is_file():
        return out_dir
    found = sorted(out_dir.glob(f"spec/{bench}/*/{name}"))
    if len(found) != 1:
        raise RecordError(f"{out_dir}: {len(found)} runs of bench {bench} with {name}, "
                          "expected one")
    return found[0].parent


def temp_line(header_path):
    """The .temp and .param vdd lines of a run's header (as the model bench takes them)."""
    header = Path(header_path).read_text()
    m = re.search(r"^\.temp\s+\S+\s*$", header, re.M)
    pv = re.search(r"^\.param\s+vdd\s*=\s*\S+\s*$", header, re.M)
    if not m or not pv:
        raise RecordError(f"{header_path}: no .temp or .param vdd line")
    return m.group(0) + "\n" + pv.group(0) + "\n"


def load_model_run(out_dir):
    """{params, figs, temp_line, dir} of a model bench run."""
    d = run_folder(out_dir, "model")
    trials = None
    if (d / "dc_trim.log").is_file():            # the bench's DC trim search, when it ran one
        try:
            _, trials = md.parse_log((d / "dc_trim.log").read_text())
        except md.MeasureError as e:
            raise RecordError(f"{d / 'dc_trim.log'}: {e}") from e
    return dict(dir=d, params=read_params(d / "model_params.txt"),
                figs=read_figs(d / "command.log", BENCH_FIGS),
                temp_line=temp_line(d / "header.spice"), trials=trials)


def nominal_need(run, cal):
    """The replica's need (a real code) without mismatch: where the model run's DC trim
    search's two passes cross 0 V, averaged (as seed_terms' x_c); the calibrated code + 0.5
    when the run made no DC search. Returns (need, source)."""
    if run["trials"] is None:
        return run["figs"]["code"] + 0.5, "code + 0.5"
    _, xa = pass_line(run["trials"], 0)
    _, xb = pass_line(run["trials"], 1)
    return (xa + xb) / 2, "DC trim search"


def cal_part(figs):
    """The model's calibration part (fit_cal's dict) from the model bench's printed
    figures: k_i, i_off and p as printed; k_g from gm_cal_model_ms at the calibrated code."""
    k_i = figs["cal_k_i_ua"] * 1e-6
    i_off = figs["cal_i_off_ua"] * 1e-6
    p = figs["cal_p"]
    i_code = k_i * (64 + figs["code"]) + i_off
    if not (k_i > 0 and i_code > 0 and 0.3 < p < 1.5):
        raise RecordError(f"calibration part not usable: k_i {k_i:g} A, I(code) {i_code:g} A, "
                          f"p {p:g}")
    return dict(k_i=k_i, i_off=i_off, p=p, k_g=figs["gm_cal_model_ms"] * 1e-3 / i_code ** p)


def load_mismatch_runs(out_dir):
    """Per seed of a mismatch bench run: {name: dict(figs of mismatch_dc.figures, trials)};
    a seed whose deck log is missing or fails the bench's checks is listed with None."""
    base = Path(out_dir) / "spec" / "mismatch"
    if not base.is_dir():
        raise RecordError(f"{base}: no mismatch runs")
    runs = {}
    for d in sorted(base.iterdir(), key=lambda p: (len(p.name), p.name)):
        if not d.is_dir() or "_sample_" not in d.name:
            continue
        log = d / "dc_trim.log"
        try:
            text = log.read_text()
            figs = md.figures(text)
            _, trials = md.parse_log(text)
            runs[d.name] = dict(figs, trials=trials)
        except (OSError, md.MeasureError):
            runs[d.name] = None
    if not any(runs.values()):
        raise RecordError(f"{base}: no usable mismatch run")
    return runs


BIAS_FIGS = ("code_need", "iu_ua")


def load_bias_runs(out_dir):
    """bias_dc's code_need and iu_ua: (nominal run's dict, [each sample's dict]). Raises
    RecordError without the nominal run or with fewer than 5 samples; a sample whose run.log
    lacks a figure is left out."""
    base = Path(out_dir) / "spec" / "bias_dc"
    if not base.is_dir():
        raise RecordError(f"{base}: no bias_dc runs")
    nominal, samples = None, []
    for d in sorted(base.iterdir()):
        try:
            f = read_figs(d / "run.log", BIAS_FIGS)
        except RecordError:
            continue
        if "_sample_" in d.name:
            samples.append(f)
        else:
            nominal = f
    if nominal is None or len(samples) < 5:
        raise RecordError(f"{base}: {'no nominal run' if nominal is None else ''} "
                          f"{len(samples)} samples with code_need (need 5)")
    return nominal, samples


# ---------------------------------------------------------------- linearity: extraction
def _check_sweep(pin, *cols):
    pin = np.asarray(pin, dtype=float)
    out = [np.asarray(c, dtype=float) for c in cols]
    if pin.ndim != 1 or pin.size < 4 or any(c.shape != pin.shape for c in out):
        raise ValueError("need at least 4 input powers with one figure each")
    if not all(np.all(np.isfinite(c)) for c in [pin] + out):
        raise ValueError("NaN or infinite power in the sweep")
    if np.any(np.diff(pin) <= 0):
        raise ValueError("input powers must rise strictly")
    return [pin] + out


def small_gain(pin, pout, n=3):
    """Small-signal gain (dB): the mean of pout - pin over the n lowest input powers."""
    pin, pout = _check_sweep(pin, pout)
    return float(np.mean(pout[:n] - pin[:n]))


def p1db_in(pin, pout):
    """Input-referred 1 dB compression point (dBm): the lowest input power at which the
    gain pout - pin falls 1 dB under the small-signal gain (small_gain), interpolated
    linearly between the sweep's points. Returns None if the sweep never compresses by
    1 dB (a model that expands, or a sweep that stops short)."""
    pin, pout = _check_sweep(pin, pout)
    g = pout - pin
    drop = small_gain(pin, pout) - g - 1.0            # >= 0 from the compression point on
    idx = np.nonzero(drop >= 0)[0]
    if idx.size == 0:
        return None
    k = int(idx[0])
    if k == 0:
        raise ValueError("the sweep starts compressed: no small-signal gain")
    a, b = drop[k - 1], drop[k]
    return float(pin[k - 1] + (pin[k] - pin[k - 1]) * (-a) / (b - a))


def iip3_fit(pin, pfund, pim3):
    """Two-tone IIP3 (dBm) from sweeps of the fundamental and the IM3 output power (each
    tone's available input power pin, dBm). The slope-1 region: the fundamental's gain within
    SMALL_DB of its small-signal gain. Within it, the longest run of points joined by IM3
    steps of slope 2.8 to 3.2 (under it IM3 meets the simulator's floor). Lines of
    slope 1 and 3 are fitted there; IIP3 is the input power where they cross. Returns
    dict(iip3_dbm, gain_db, im3_slope (free fit), points, pin_lo, pin_hi). Raises
    ValueError with fewer than 3 such points or a free IM3 slope outside IM3_SLOPE."""
    pin, pf, pi3 = _check_sweep(pin, pfund, pim3)
    g0 = small_gain(pin, pf)
    inside = np.abs(pf - pin - g0) <= SMALL_DB
    steps = np.diff(pi3) / np.diff(pin)
    good = inside[:-1] & inside[1:] & (steps >= 2.8) & (steps <= 3.2)
    # the longest run of good steps: points k .. top
    best, k, top, start = 0, 0, 0, None
    for j, g in enumerate(list(good) + [False]):
        if g and start is None:
            start = j
        elif not g and start is not None:
            if j - start > best:
                best, k, top = j - start, start, j
            start = None
    sel = np.arange(k, top + 1) if best else np.arange(0)
    if np.any(pi3[sel] >= pf[sel]):
        raise ValueError("IM3 not under the fundamental in the slope-1 region")
    if sel.size < 3:
        raise ValueError(f"{sel.size} points with IM3 of slope 3 in the slope-1 region, need 3")
    gain = float(np.mean(pf[sel] - pin[sel]))
    c3 = float(np.mean(pi3[sel] - 3 * pin[sel]))
    slope = float(np.polyfit(pin[sel], pi3[sel], 1)[0])
    if not IM3_SLOPE[0] <= slope <= IM3_SLOPE[1]:
        raise ValueError(f"IM3 slope {slope:.2f} dB/dB in the slope-1 region: not 3")
    return dict(iip3_dbm=(gain - c3) / 2, gain_db=gain, im3_slope=slope,
                points=int(sel.size), pin_lo=float(pin[k]), pin_hi=float(pin[top]))


# ---------------------------------------------------------------- linearity: the model's runs
PORT_LINES = "Vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50\nVp2 rfout 0 dc 0 portnum 2 z0 50\n"


def tone_deck(params, temp, pin_dbm, two_tone):
    """The model bench's deck (run_model.model_deck, gm unscaled) with its ports replaced by
    one tone at F1 (or two at F1, F2, each pin_dbm available) behind 50 ohm and a 50 ohm
    load, and a transient in place of its .sp. Raises RecordError if the deck's port or
    control lines are not where they were (the model bench changed them)."""
    _, env = rm.top_lines()
    deck = rm.model_deck(params, 1.0, env, temp)
    if deck.count(PORT_LINES) != 1 or deck.count(".control\n") != 1:
        raise RecordError("run_model.model_deck: port or .control lines not as expected")
    emf = math.sqrt(8 * R0 * 10 ** (pin_dbm / 10) * 1e-3)
    emf2 = emf if two_tone else 0.0
    src = (f"V1 s1 0 dc 0 sin(0 {emf:.9g} {F1:g})\nV2 s2 s1 dc 0 sin(0 {emf2:.9g} {F2:g})\n"
           f"Rsrc s2 rfin {R0:g}\nRload rfout 0 {R0:g}\n")
    deck = deck.replace(PORT_LINES, src)
    head = deck[:deck.index(".control\n")]
    return (head + ".option reltol=1e-6 vntol=1e-9 abstol=1e-15\n.control\n"
            f"tran 1p {T_STOP:g} 0 {T_MAX_STEP:g}\nset wr_vecnames\n"
            "wrdata tone.txt v(rfout)\n.endc\n.end\n")


def tone_powers(path):
    """Output powers (dBm in R0) at F1, F2 and the IM3 frequencies from a tone run."""
    _, vec = meas.read_wrdata(path)
    t, v = vec.get("time"), vec.get("v(rfout)")
    if t is None or v is None:
        raise RecordError(f"{path}: time or v(rfout) missing")
    t, v = repeated_times_out(t.real, v.real)
    out = {}
    for f in (F1, F2) + F_IM:
        a = meas.tone_amplitude(t, v, f, period=PERIOD, t_start=T_SETTLE)
        out[f] = meas.power_dbm(a, R0) if a > 0 else -400.0
    return out


def repeated_times_out(t, v):
    """The waveform without a point that repeats the time before it (ngspice may write the
    last time twice); a time that falls is garbled output and raises RecordError."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    d = np.diff(t)
    if np.any(d < 0):
        raise RecordError("transient output with falling time")
    keep = np.concatenate([[True], d > 0])
    return t[keep], v[keep]


def run_tone(work, params, temp, pin, two):
    tag = f"{'two' if two else 'one'}_{pin:+.1f}".replace("+", "p").replace("-", "m")
    d = work / tag
    d.mkdir(parents=True, exist_ok=True)
    (d / ".spiceinit").write_text(f"set num_threads=1\nosdi {rm.OSDI}\n")
    deck = tone_deck(params, temp, pin, two)
    saved = d / "powers.txt"             # a run of this very deck done before: its powers
    if saved.is_file() and (d / "tone.sp").is_file() and (d / "tone.sp").read_text() == deck:
        try:
            val = dict(ln.split() for ln in saved.read_text().splitlines())
            return {f: float(val[f"{f:g}"]) for f in (F1, F2) + F_IM}
        except (ValueError, KeyError):
            pass                         # garbled: simulate again
    saved.unlink(missing_ok=True)
    run_ngspice(d, "tone", deck, cpu_minutes=5)
    out = tone_powers(d / "tone.txt")
    (d / "tone.txt").unlink()            # 4 MB a run; the deck, its log and the powers stay
    saved.write_text("".join(f"{f:g} {p:.12g}\n" for f, p in out.items()))
    return out


def linearity(work, run, jobs):
    """One- and two-tone sweeps of the model with the run's parameters (jobs at a time)."""
    if not rm.OSDI.is_file():
        raise RecordError(f"{rm.OSDI} is missing: run `make model` first")
    p, temp = run["params"], run["temp_line"]
    pts = [(pin, False) for pin in PIN_ONE] + [(pin, True) for pin in PIN_TWO]
    def tone(a):
        try:
            return run_tone(work, p, temp, *a)
        except BenchError as e:          # the polynomial past its range: the sweep ends here
            return str(e)

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as ex:
        res = list(ex.map(tone, pts))
    one, fail_one = upto_failure(res[:len(PIN_ONE)], PIN_ONE)
    two, fail_two = upto_failure(res[len(PIN_ONE):], PIN_TWO)
    pin_one, pin_two = np.array(PIN_ONE[:len(one)]), np.array(PIN_TWO[:len(two)])
    if PIN_CMP not in pin_two:
        raise RecordError(f"the model's two-tone run failed at {PIN_CMP} dBm: {fail_two}")
    pout = np.array([r[F1] for r in one])
    pf = np.array([min(r[F1], r[F2]) for r in two])
    pi3 = np.array([max(r[F_IM[0]], r[F_IM[1]]) for r in two])
    k = PIN_TWO.index(PIN_CMP)
    r35 = two[k]
    iip3_35 = meas.iip3_dbm(PIN_CMP, (r35[F1], r35[F2]), (r35[F_IM[0]], r35[F_IM[1]]))
    fit = iip3_fit(pin_two, pf, pi3)
    return dict(pin_one=pin_one, pout=pout, gain_db=small_gain(pin_one, pout),
                p1db_dbm=p1db_in(pin_one, pout), pin_two=pin_two, pfund=pf,
                pim3=pi3, fit=fit, pfund_35=min(r35[F1], r35[F2]),
                pim3_35=max(r35[F_IM[0]], r35[F_IM[1]]), iip3_35=iip3_35,
                fail_one=fail_one, fail_two=fail_two)


def im3_parts(work, run):
    """IM3 (dBm, worse side) of the model at PIN_CMP with a2 = 0 and with a3 = 0: which of
    M1's terms makes the model's IM3."""
    out = {}
    for key in ("a2", "a3"):
        p = dict(run["params"], **{key: 0.0})
        r = run_tone(work / f"no_{key}", p, run["temp_line"], PIN_CMP, True)
        out[key] = max(r[F_IM[0]], r[F_IM[1]])
    return out


def upto_failure(results, pins):
    """The results up to the first failed run (a string), and that run's input power and
    message (None if every run worked)."""
    for k, r in enumerate(results):
        if isinstance(r, str):
            return results[:k], (pins[k], r)
    return results, None


# ---------------------------------------------------------------- calibration: the search
def sar_pass(cmp, chop):
    """One pass of rtl/nowla_cal.sv over many seeds at once. cmp: (seeds, 64) array of the
    comparator's decision (0/1) at each trial code for each seed; trial codes from the MSB,
    the bit under test kept when cmp == chop (pass A, chop 0: cmp = 1 means gm above
    target; pass B, chop 1: cmp = 1 means gm below target). Returns the codes (seeds,)."""
    cmp = np.asarray(cmp)
    if cmp.ndim != 2 or cmp.shape[1] != TOP + 1:
        raise ValueError(f"decisions of shape {cmp.shape}, expected (seeds, {TOP + 1})")
    if not np.all((cmp == 0) | (cmp == 1)):
        raise ValueError("decisions must be 0 or 1")
    if chop not in (0, 1):
        raise ValueError(f"chop {chop!r} is not 0 or 1")
    rows = np.arange(cmp.shape[0])
    code = np.zeros(cmp.shape[0], dtype=int)
    for bit in range(BITS - 1, -1, -1):
        trial = code | (1 << bit)
        keep = cmp[rows, trial] == chop
        code = np.where(keep, trial, code)
    return code


def final_code(code_a, code_b):
    """(code, clip) after both passes: min(63, (a + b + 3) >> 1) as rtl/nowla_cal.sv; clip when either
    pass ended at 0 or 63. Arrays of codes in 0..63."""
    a = np.asarray(code_a)
    b = np.asarray(code_b)
    for c in (a, b):
        if not np.issubdtype(c.dtype, np.integer) or np.any((c < 0) | (c > TOP)):
            raise ValueError(f"pass codes must be integers in 0..{TOP}")
    code = np.minimum((a + b + 3) >> 1, TOP)
    clip = np.isin(a, (0, TOP)) | np.isin(b, (0, TOP))
    return code, clip


def core_current(code, cal, mirror_err=0.0):
    """The calibration part's core current at (real) codes, as run_model.cal_gm forms it."""
    return (cal["k_i"] * (64 + np.asarray(code, dtype=float)) + cal["i_off"]) * (1 + mirror_err)


def gm_table(cal, mirror_err):
    """(seeds, 64) gm of the replica (times N) at every code by run_model.cal_gm, each seed
    with its own current error mirror_err (the M3, DAC and Iref spread that the replica and
    the core share)."""
    m = np.atleast_1d(np.asarray(mirror_err, dtype=float))
    return np.array([[rm.cal_gm(c, cal, mirror_err=float(e)) for c in range(TOP + 1)]
                     for e in m])


def search(cal, gm0, o, e, m):
    """The chopped search on the calibration part, many seeds. gm0: the target N/Rref (S);
    o: comparator offset as a share of the comparison's swing, e: the chopped replica error
    (pair dVT and load mismatch over dV), m: the shared current error. Pass A's comparator
    says 1 when gm(1 + e) > gm0(1 - o) (so it settles at gm0(1 - o)/(1 + e)), pass B's when
    gm(1 - e) < gm0(1 + o) (settles at gm0(1 + o)/(1 - e)). Returns (code_a, code_b, code,
    clip)."""
    o, e, m = (np.atleast_1d(np.asarray(x, dtype=float)) for x in (o, e, m))
    g = gm_table(cal, m)
    cmp_a = (g * (1 + e)[:, None] > gm0 * (1 - o)[:, None]).astype(int)
    cmp_b = (g * (1 - e)[:, None] < gm0 * (1 + o)[:, None]).astype(int)
    a = sar_pass(cmp_a, 0)
    b = sar_pass(cmp_b, 1)
    code, clip = final_code(a, b)
    return a, b, code, clip


# ---------------------------------------------------------------- calibration: the terms
def pass_line(trials, chop):
    """Line vd = slope*(code - x0) through a pass's last FIT_TRIALS trial records
    (mismatch_dc.parse_log's (pass, code, vd, cmp, dv)): returns (slope V/code, x0)."""
    rec = [(c, vd) for p, c, vd, _, _ in trials if p == chop]
    if len(rec) != BITS:
        raise ValueError(f"pass {chop}: {len(rec)} trial records, not {BITS}")
    c, v = np.array(rec[-FIT_TRIALS:], dtype=float).T
    if np.ptp(c) == 0:
        raise ValueError(f"pass {chop}: the last trials share one code")
    slope, icpt = np.polyfit(c, v, 1)
    want = 1 if chop == 0 else -1          # vd rises with gm in pass A, falls in pass B
    if slope * want <= 0:
        raise ValueError(f"pass {chop}: vd against code has slope {slope:.3g} V, wrong sign")
    return float(slope), float(-icpt / slope)


def seed_terms(run, cal):
    """A mismatch seed's terms in shares of gm: o (comparator), e (chopped replica), the
    replica's need x_c (codes) and r (the core against N x replica). run: dict of
    mismatch_dc.figures with its trials. The passes' lines meet vd = 0 at x_a0 (pass A) and
    x_b0 (pass B); x_c is their mean, h = (x_a0 - x_b0)/2; the offset moves pass A to
    x_a0 + vos/slope_a. With s = dln(gm)/dcode of the calibration part at x_c:
    e = -s*h, o = -s*vos/slope (slope: the mean of |slope_a| and |slope_b|)."""
    sa, xa = pass_line(run["trials"], 0)
    sb, xb = pass_line(run["trials"], 1)
    xc, h = (xa + xb) / 2, (xa - xb) / 2
    if not -8 <= xc <= TOP + 8:
        raise ValueError(f"the replica's need at code {xc:.1f}: outside the DAC")
    s = cal["p"] * cal["k_i"] / core_current(xc, cal)
    slope = (sa - sb) / 2
    vos = run["cmp_offset_mv"] * 1e-3
    pred = (core_current(run["code"], cal) / core_current(xc, cal)) ** cal["p"]
    r = (1 + run["gm_err_pct"] / 100) / pred - 1
    dv = float(np.mean([t[4] for t in run["trials"]]))
    return dict(o=float(-s * vos / slope), e=float(-s * h), xc=float(xc), r=float(r),
                slope_mv=1e3 * slope, vos_mv=vos * 1e3, e_mv=float(-s * h) * dv * 1e3)


def fit_terms(runs, cal):
    """Means and sigmas of the terms over a mismatch run's usable seeds; m, the shared
    current error, from the spread of the replica's need: 1 + m = I(mean x_c)/I(x_c)."""
    ok = [r for r in runs.values() if r is not None]
    per = [seed_terms(r, cal) for r in ok]
    if len(per) < 5:
        raise RecordError(f"{len(per)} usable mismatch seeds, need 5")
    arr = {k: np.array([p[k] for p in per]) for k in per[0]}
    i_ref = core_current(np.mean(arr["xc"]), cal)
    arr["m"] = i_ref / core_current(arr["xc"], cal) - 1
    out = {k: (float(np.mean(v)), float(np.std(v, ddof=1))) for k, v in arr.items()}
    out["seeds"] = len(per)
    return out


def monte_carlo(cal, need, terms, n, seed):
    """The chopped search on the calibration part over n seeds: o, e, r drawn normal with the
    fitted means and sigmas, m normal with the fitted sigma about 0; the target gm0 is the
    calibration part's gm at the (real) code need. Returns dict of arrays."""
    rng = np.random.default_rng(seed)
    o = rng.normal(*terms["o"], n)
    e = rng.normal(*terms["e"], n)
    m = rng.normal(0.0, terms["m"][1], n)
    r = rng.normal(*terms["r"], n)
    gm0 = float(rm.cal_gm(need, cal))
    a, b, code, clip = search(cal, gm0, o, e, m)
    gm = np.array([rm.cal_gm(int(c), cal, mirror_err=float(x)) for c, x in zip(code, m)])
    err = 100 * (gm * (1 + r) / gm0 - 1)
    return dict(code_a=a, code_b=b, code=code, clip=clip, err=err)


def stats(err, clip, code):
    """(mean, sigma, worst by |.|, count within LIMIT_PCT, clipped passes, final codes at
    0 or 63, n) of gm errors in %."""
    err = np.asarray(err, dtype=float)
    if err.size < 2 or not np.all(np.isfinite(err)):
        raise ValueError("need 2 or more finite gm errors")
    k = int(np.argmax(np.abs(err)))
    code = np.asarray(code)
    return dict(mean=float(np.mean(err)), sigma=float(np.std(err, ddof=1)),
                worst=float(err[k]), within=int(np.sum(np.abs(err) <= LIMIT_PCT)),
                clipped=int(np.sum(np.asarray(clip) > 0)),
                at_end=int(np.sum((code == 0) | (code == TOP))), n=int(err.size))


def recorded_ref(text, doc, label, pattern):
    """{doc, label, n, within, mean, sigma, worst, clipped} from a mismatch record's summary
    line; RecordError when it is not there."""
    m = pattern.search(text)
    if not m:
        raise RecordError(f"{doc}: no summary line of the mismatch runs")
    g = m.groups()
    if doc == "doc/mismatch.md":
        within, n, mean, sigma, worst, clipped = g
    else:
        within, n, clipped, mean, sigma, worst = g
    return dict(doc=doc, label=label, n=int(n), within=int(within), mean=float(mean),
                sigma=float(sigma), worst=float(worst), clipped=int(clipped))


def recorded_refs(root=ROOT):
    return [recorded_ref((Path(root) / doc).read_text(), doc, label, pat)
            for doc, label, pat in REF_DOCS]


def tran_stats(runs, names=None):
    sel = [r for k, r in runs.items() if r is not None and (names is None or k in names)]
    return stats([r["gm_err_pct"] for r in sel], [r["clip"] for r in sel],
                 [int(r["code"]) for r in sel])


# ---------------------------------------------------------------- the runs
def default_dirs(out):
    return ({e: out / f"model_{e}" for e in END_NAMES},
            {e: MISMATCH_DEFAULT.get(e, out / f"mismatch_{e}") for e in END_NAMES},
            out / "iip3", out / "bias_dc_ss_cold")


def has_result(out_dir, bench):
    """A run of `bench` under a signoff --out folder, or the folder is a run itself (a
    `signoff run` folder's spec/BENCH/CORNER, as run_folder takes it)."""
    if (Path(out_dir) / "command.log").is_file():
        return True
    base = Path(out_dir) / "spec" / bench
    return base.is_dir() and any(base.glob("*/command.log"))


def make_runs(model_dirs, mm_dirs, iip3_dir, bias_dir, jobs):
    """signoff sim for every run folder that holds no result yet."""
    todo = []
    for name, corner, at, _ in ENDS:
        ats = (at,) if at else ()
        if not has_result(model_dirs[name], "model"):
            todo.append(("model", model_dirs[name], corner, ats, ()))
        if not has_result(mm_dirs[name], "mismatch"):
            todo.append(("mismatch", mm_dirs[name], corner, ats,
                         ("--samples", str(MISMATCH_SAMPLES[name]), "-j", str(jobs))))
    if not has_result(iip3_dir, "iip3"):
        todo.append(("iip3", iip3_dir, "tt", (), ()))
    if not (Path(bias_dir) / "spec" / "bias_dc").is_dir():
        todo.append(("bias_dc", bias_dir, "ss_cold", (), ("--samples", "40", "-j", str(jobs))))
    single = [t for t in todo if t[0] not in ("mismatch", "bias_dc")]
    for t in single:
        print("signoff sim", CONFIG.name, t[0], "--corner", t[2], *[f"--at {a}" for a in t[3]],
              "--out", t[1], flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as ex:
        for (b, o, c, at, ex_args), (rc, log) in zip(
                single, ex.map(lambda t: signoff_sim(CONFIG, t[0], t[1], t[2], t[3], t[4]),
                               single)):
            if rc != 0:
                print(log[-2000:], file=sys.stderr)
    for b, o, c, at, ex_args in todo:
        if b in ("mismatch", "bias_dc"):
            print("signoff sim", CONFIG.name, b, "--corner", c, *[f"--at {a}" for a in at],
                  *ex_args, "--out", o, flush=True)
            signoff_sim(CONFIG, b, o, c, at, ex_args)


# ---------------------------------------------------------------- the doc
BEGIN, END = "<!-- records begin -->", "<!-- records end -->"


def put_section(doc, text):
    """doc/model.md with its Records section (between BEGIN and END) replaced by text, or
    appended with a heading if there is none."""
    doc = Path(doc)
    old = doc.read_text()
    block = f"{BEGIN}\n{text.rstrip()}\n{END}\n"
    if BEGIN in old and END in old:
        i, j = old.index(BEGIN), old.index(END) + len(END)
        new = old[:i] + block.rstrip("\n") + old[j:]
    elif BEGIN in old or END in old:
        raise RecordError(f"{doc}: only one of the Records markers is there")
    else:
        new = old.rstrip("\n") + "\n\n## Records\n\n" + block
    doc.write_text(new)


def draw_png(path, lin_tt, mc_ss, tran_ss, tr):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(1, 2, figsize=(10, 4))
    a = ax[0]
    a.plot(lin_tt["pin_one"], lin_tt["pout"], "o-", ms=3, label="one tone, output")
    a.plot(lin_tt["pin_two"], lin_tt["pfund"], "s-", ms=3, label="two tones, fundamental")
    a.plot(lin_tt["pin_two"], lin_tt["pim3"], "^-", ms=3, label="two tones, IM3")
    f = lin_tt["fit"]
    a.plot([PIN_CMP, PIN_CMP], [tr["pfund_dbm"], tr["pim3_dbm"]], "kx", ms=8, mew=2,
           label="transistors (iip3 bench), -35 dBm")
    x = np.linspace(min(lin_tt["pin_two"]), f["iip3_dbm"], 50)
    a.plot(x, x + f["gain_db"], "k:", lw=1)
    a.plot(x, 3 * x + f["gain_db"] - 2 * f["iip3_dbm"], "k:", lw=1)
    a.set_xlabel("input power a tone (dBm)")
    a.set_ylabel("output power (dBm)")
    a.set_title("model at tt: 5.50 / 5.51 GHz")
    a.set_ylim(-200, 30)
    a.grid(alpha=0.3)
    a.legend(fontsize=7)
    b = ax[1]
    bins = np.arange(-9, 9.01, 0.5)
    b.hist(mc_ss["err"], bins=bins, density=True, alpha=0.6, label=f"model, {len(mc_ss['err'])} seeds")
    b.hist(tran_ss, bins=bins, density=True, histtype="step", lw=1.5,
           label=f"transistors, {len(tran_ss)} seeds")
    b.axvline(-LIMIT_PCT, color="k", lw=0.8)
    b.axvline(LIMIT_PCT, color="k", lw=0.8)
    b.set_xlabel("core gm error after calibration (%)")
    b.set_ylabel("density")
    b.set_title("ss_cold with mismatch")
    b.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def rel(p):
    """A run folder as the records name it: relative to its checkout (tools/runref.py),
    never a folder of the machine."""
    return runref.shown(p)


def other_checkouts(dirs):
    """A sentence naming the run folders that lie in another checkout than this project's
    (a clean clone's `signoff run`), each with that checkout's commit; '' when none does."""
    here = runref.checkout(ROOT)
    other = {}
    for d in dirs:
        top = runref.checkout(d)
        if here is not None and top is not None and Path(top).resolve() == Path(here).resolve():
            continue
        other.setdefault(runref.commit(d), set()).add(rel(d))
    if not other:
        return ""
    return (f" Run folders of another checkout ({runref.CLONE}: such as CI's clean clone) or "
            f"of none ({runref.OUTSIDE}): " + "; ".join(
                f"{', '.join(sorted(v))} ({k})" for k, v in sorted(other.items())) + ".")


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--sim", action="store_true")
    ap.add_argument("-j", type=int, default=2)
    ap.add_argument("--out", type=Path, default=ROOT / "build" / "model_records")
    ap.add_argument("--model", action="append", default=[])
    ap.add_argument("--mismatch", action="append", default=[])
    ap.add_argument("--iip3", type=Path)
    ap.add_argument("--bias", type=Path)
    ap.add_argument("--seeds", type=int, default=N_SEEDS)
    ap.add_argument("--doc", type=Path, default=ROOT / "doc" / "model.md")
    ap.add_argument("--png", type=Path, default=ROOT / "doc" / "model_records.png")
    a = ap.parse_args(argv)
    a.argv = list(argv)
    if not 1 <= a.j <= 2:
        print("records: -j must be 1 or 2 (the machine is shared)", file=sys.stderr)
        return 2
    model_dirs, mm_dirs, iip3_dir, bias_dir = default_dirs(a.out)
    try:
        for opt, dirs in ((a.model, model_dirs), (a.mismatch, mm_dirs)):
            for item in opt:
                name, sep, d = item.partition("=")
                if not sep or name not in END_NAMES or not d:
                    raise RecordError(f"{item!r}: give END=DIR with END one of {END_NAMES}")
                dirs[name] = Path(d)
        iip3_dir = a.iip3 or iip3_dir
        bias_dir = a.bias or bias_dir
        if a.sim:
            make_runs(model_dirs, mm_dirs, iip3_dir, bias_dir, a.j)
        text = records(a, model_dirs, mm_dirs, iip3_dir, bias_dir)
    except (RecordError, BenchError, ValueError, OSError, KeyError) as e:
        print(f"records: {e}", file=sys.stderr)
        return 1
    put_section(a.doc, text)
    print(text)
    return 0


def records(a, model_dirs, mm_dirs, iip3_dir, bias_dir):
    runs = {e: load_model_run(model_dirs[e]) for e in END_NAMES}
    iip3_run = run_folder(iip3_dir, "iip3", "command.log")
    tr = read_figs(iip3_run / "command.log", ("code", "pfund_dbm", "pim3_dbm", "iip3_dbm"))
    bias_nom, bias_smp = load_bias_runs(bias_dir)
    lin, mc, terms, mm, cals, needs = {}, {}, {}, {}, {}, {}
    for k, e in enumerate(END_NAMES):
        try:
            lin[e] = linearity(a.out / f"tones_{e}", runs[e], a.j)
        except ValueError as err:
            raise RecordError(f"{e}: {err}") from err
        cals[e] = cal_part(runs[e]["figs"])
        mm[e] = load_mismatch_runs(mm_dirs[e])
        terms[e] = fit_terms(mm[e], cals[e])
        needs[e] = nominal_need(runs[e], cals[e])
        mc[e] = monte_carlo(cals[e], needs[e][0], terms[e], a.seeds, [SEED, k])
    title = {e[0]: e[3] for e in ENDS}
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    cmd = "python3 benches/model/records.py " + runref.shown_command(a.argv)
    dirs = ([model_dirs[e] for e in END_NAMES] + [mm_dirs[e] for e in END_NAMES]
            + [iip3_dir, bias_dir])
    L = [f"Made by `{cmd}` on {date} (UTC) at {runref.commit(ROOT)}."
         f"{other_checkouts(dirs)} The figures of the model come from "
         "model/nowla_lna.va (OpenVAF, ngspice) with the parameters that the model bench "
         "fitted to the extracted core (build/gds/nowla_core.gds, capacitance extraction) "
         "at the same corner; the transistor figures come from the benches named beside "
         "them.", "",
         "### Model parameters per corner", "",
         "From the model bench's run folders (`signoff sim signoff/nowla.toml model --corner C [--at temp=T] --out DIR`, or a `signoff run` folder's spec/model/C) "
         "(model_params.txt and command.log of each run folder; need: the replica's need "
         "without mismatch, where the passes of the bench's DC trim search cross 0 V):", ""]
    L += ["| corner | run folder | code | need (code) | S21 transistors / model (dB) | "
          "y_fit_err | gm RF / DC (mS) | a2 (1/V) | a3 (1/V²) | gm_cal model / transistors "
          "(mS) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for e in END_NAMES:
        f = runs[e]["figs"]
        nd = f"{needs[e][0]:.2f}" + ("" if needs[e][1] == "DC trim search" else
                                     f" ({needs[e][1]})")
        L.append(f"| {title[e]} | {rel(runs[e]['dir'])} | {f['code']:.0f} | {nd} | "
                 f"{f['s21_tran_db']:.2f} / {f['s21_model_db']:.2f} | {f['y_fit_err']:.3f} | "
                 f"{f['gm_ms']:.1f} / {f['gm_dc_ms']:.1f} | {f['a2']:.2f} | {f['a3']:.2f} | "
                 f"{f['gm_cal_model_ms']:.2f} / {f['gm_cal_tran_ms']:.2f} |")
    L += ["", "Every parameter of the model (model_params.txt; DC levels in V, conductances "
          "in S, capacitances in F, resistances in ohm):", "",
          "| parameter | " + " | ".join(e for e in END_NAMES) + " |",
          "|---|" + "---|" * len(END_NAMES)]
    for key in MODEL_KEYS:
        L.append(f"| {key} | " + " | ".join(f"{runs[e]['params'][key]:.4g}" for e in END_NAMES)
                 + " |")
    L += ["", "### Linearity over input power (model)", "",
          f"The model in nowla_top's coil environment (run_model.model_deck and top_lines, the "
          f"ports replaced by sources behind 50 ohm and a 50 ohm load), transients of "
          f"{T_STOP * 1e9:.0f} ns (largest step {T_MAX_STEP * 1e12:.1f} ps, reltol 1e-6), the "
          f"tones by single-bin DFTs over the last {PERIOD * 1e9:.0f} ns (nowla_meas.tone). "
          f"One tone at 5.5 GHz, {PIN_ONE[0]:.0f} to {PIN_ONE[-1]:.1f} dBm; two tones at 5.50 "
          f"and 5.51 GHz, {PIN_TWO[0]:.0f} to {PIN_TWO[-1]:.1f} dBm a tone (worse IM3 side, "
          f"weaker tone). IIP3 fitted: lines of slope 1 and 3 through the points whose gain is "
          f"within {SMALL_DB} dB of the small-signal gain; the free IM3 slope is printed as "
          f"a check. Tone runs in {rel(a.out)}/tones_END.", "",
          "| corner | gain (dB) | P1dB in (dBm) | IIP3 fitted (dBm) | fitted over (dBm) | "
          "IM3 slope | IIP3 at -35 dBm (dBm) |", "|---|---|---|---|---|---|---|"]
    for e in END_NAMES:
        x = lin[e]
        if x["p1db_dbm"] is None:
            top = x["pin_one"][-1]
            drop = x["gain_db"] - (x["pout"][-1] - top)
            p1 = f"above {top:.1f} ({drop:.2f} dB down there)"
        else:
            p1 = f"{x['p1db_dbm']:+.1f}"
        L.append(f"| {title[e]} | {x['gain_db']:.2f} | {p1} | "
                 f"{x['fit']['iip3_dbm']:+.1f} | {x['fit']['pin_lo']:.1f} to "
                 f"{x['fit']['pin_hi']:.1f} | {x['fit']['im3_slope']:.2f} | "
                 f"{x['iip3_35']:+.1f} |")
    for e in END_NAMES:
        for kind, fail in (("one-tone", lin[e]["fail_one"]), ("two-tone", lin[e]["fail_two"])):
            if fail:
                msg = re.sub(r"\s*\(log: .*\)$", "", fail[1]).split(";")[0]
                L.append(f"\n{title[e]}: the {kind} sweep ends at {fail[0]:.1f} dBm, where "
                         f"the model's run failed ({msg.strip()}); the points below it are "
                         "used.")
    x = lin["tt"]
    parts = im3_parts(a.out / "tones_tt", runs["tt"])
    made = (f"`signoff run signoff/nowla.toml`, {runref.commit(iip3_dir)}, folder "
            f"{rel(iip3_dir)}"
            if (Path(iip3_dir) / "report.json").is_file() else
            f"`signoff sim signoff/nowla.toml iip3 --corner tt --out {rel(iip3_dir)}`")
    L += ["", f"Against the transistors at tt, {PIN_CMP:.0f} dBm a tone: the iip3 bench "
          f"({made}, "
          "benches/nowla_bench.py iip3: the code by the DC trim search, then the same "
          "tones; the schematic core, as its row sets it):", "",
          "| | fundamental (dBm) | IM3 (dBm) | IIP3 (dBm) |", "|---|---|---|---|",
          f"| transistors (iip3 bench, code {tr['code']:.0f}) | {tr['pfund_dbm']:.2f} | "
          f"{tr['pim3_dbm']:.2f} | {tr['iip3_dbm']:+.2f} |",
          f"| model (tt parameters) | {x['pfund_35']:.2f} | {x['pim3_35']:.2f} | "
          f"{x['iip3_35']:+.2f} |",
          f"| model − transistors | {x['pfund_35'] - tr['pfund_dbm']:+.2f} | "
          f"{x['pim3_35'] - tr['pim3_dbm']:+.2f} | {x['iip3_35'] - tr['iip3_dbm']:+.2f} |", "",
          f"The model's nonlinearity is M1's gm(v) (a2, a3 from the model bench's DC sweep "
          "of the gate bias) and the follower's, which takes the same normalised gm(u) (M4 "
          "is M1's width at M1's current); both hold over +-vlin = 0.1 V and go on by their "
          f"tangents. At tt and {PIN_CMP:.0f} dBm its IM3 is {x['pim3_35']:.1f} dBm; with "
          f"a3 = 0 it is {parts['a3']:.1f} dBm and with a2 = 0 {parts['a2']:.1f} dBm, so "
          "it comes mostly from a2, and it lies "
          f"{abs(tr['pim3_dbm'] - x['pim3_35']):.1f} dB "
          f"{'under' if x['pim3_35'] < tr['pim3_dbm'] else 'over'} the transistors'. "
          "With M1 alone nonlinear the model's IM3 lay some 32 dB under them "
          "(doc/design_notes.md): in the model the follower's term, whose output current "
          "swings by a large share of its bias, makes most of the IM3 (a2 and a3 act on M1 "
          "and the follower alike in the two runs above). A one-tone sweep ends "
          "where the model's run fails, if it does; the table gives the compression reached "
          "before it. On transistors, two tones of -25 dBm each "
          "compress the output by 1 dB (benches/nowla_bench.py, iip3's notes).", ""]
    L += ["### Calibration over many seeds (model's calibration part)", "",
          "The calibration part (run_model.fit_cal's k_i, i_off, p from each model run's "
          "command.log; k_g from its gm_cal_model_ms; run_model.cal_gm) with the chopped "
          "two-pass search of "
          "rtl/nowla_cal.sv in numpy: pass A's comparator says 1 when gm(1 + e) > "
          "gm0(1 − o), pass B's when gm(1 − e) < gm0(1 + o); pass A keeps a trial bit when "
          "it says 0, pass B when it says 1; code = min(63, (a + b + 3) >> 1); clip when a pass ends "
          "at 0 or 63. gm0 = N/Rref is the calibration part's gm at the replica's need "
          "without mismatch: where the two passes of the model bench's own DC trim search "
          "(on the extracted core, its dc_trim.log) cross 0 V, as x_c below (the calibrated "
          "code + 0.5 for a run without that search). Per seed (numpy default_rng, seed "
          f"[{SEED}, corner index], {a.seeds} seeds a corner): o, e and r normal with the "
          "fitted means and sigmas, m normal about 0 with its fitted sigma. The core's gm is "
          "cal_gm(code, mirror_err = m)·(1 + r); its error is against gm0.", "",
          "The terms, all from the mismatch bench's runs at the same corner (benches/"
          "mismatch_dc.py, the DC trim search on the schematic, one run a seed; "
          "`signoff sim signoff/nowla.toml mismatch --corner C [--at temp=T] --samples S`): "
          "each seed's cmp_offset_mv (the comparator's offset, bisected in place behind the "
          "replica's loads) and its twelve trial records (v(xa) − v(xb) at each trial code). "
          f"A line through each pass's last {FIT_TRIALS} trials meets 0 V at x_a0 (pass A) "
          "and x_b0 (pass B). The chopped replica error (pair ΔVT and load mismatch) is "
          "e = −s·(x_a0 − x_b0)/2 and the comparator's o = −s·Vos/slope, with s = dln(gm)/dcode "
          "of the calibration part; the replica's need x_c = (x_a0 + x_b0)/2 spreads with "
          "the current that replica and core share (M3, DAC units, Iref: m, 1 + m = "
          "I(mean x_c)/I(x_c)); r, the core against N × replica (replica against core ΔVT and "
          "ΔL, Iref' against Iref, systematic), is the seed's gm_err_pct against what "
          "its final code gives at x_c.", "",
          "| corner | mismatch runs | seeds | Vos (mV) | slope (mV/code) | o (%) | e (%) | "
          "e·ΔV (mV) | m σ (%) | r (%) | x_c (code) |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for e in END_NAMES:
        t = terms[e]
        pm = lambda k, s=100: f"{t[k][0] * s:+.2f} ± {t[k][1] * s:.2f}"  # noqa: E731
        L.append(f"| {title[e]} | {rel(mm_dirs[e])} | {t['seeds']} | {pm('vos_mv', 1)} | "
                 f"{t['slope_mv'][0]:.2f} | {pm('o')} | {pm('e')} | {pm('e_mv', 1)} | "
                 f"{t['m'][1] * 100:.2f} | "
                 f"{pm('r')} | {t['xc'][0]:.1f} ± {t['xc'][1]:.1f} |")
    L += ["", "The mismatch runs: " + "; ".join(
        f"{title[e]}: `signoff sim signoff/nowla.toml mismatch --corner {c}"
        f"{' --at ' + at if at else ''} --samples {len(mm[e])} --out {rel(mm_dirs[e])}`"
        for e, c, at, _ in ENDS) + " (ss_cold's as `make mismatch-200` makes it; `make "
        "range-ends` runs the range ends' points and seeds by signoff/nowla_ends.toml's corners "
        "ss_hot_wcs and ff_cold_bcs into the same folders, when they are the defaults)."]
    need = np.array([b["code_need"] for b in bias_smp])
    iu = np.array([b["iu_ua"] for b in bias_smp])
    L += ["", "(mean ± sigma over the seeds.) The architecture's budget at ss_cold "
          "(Nowla architecture, section Budgets: calibration error of the core gm): pair ΔVT e σ "
          "3.4 % (3.4 mV over 100 mV), comparator offset and RL mismatch o σ ≤ 1.5 %. Here "
          "the load mismatch falls into e: its offset in v(xa) − v(xb) moves the two passes' "
          "zero crossings apart as the pair's ΔVT does, and the bench's offset bisection "
          "sees the comparator alone.", "",
          "Cross-check of the shared current's spread by a block bench: `signoff sim "
          f"signoff/nowla.toml bias_dc --corner ss_cold --samples {len(bias_smp)} -j 2 --out "
          f"{rel(bias_dir)}` (benches/bias/dc.sp: the references, the DAC and a diode standing "
          f"in for M3) gives code_need {bias_nom['code_need']:.1f} without mismatch and "
          f"{np.mean(need):.1f} ± {np.std(need, ddof=1):.1f} codes over {len(bias_smp)} "
          f"samples, the DAC unit {np.mean(iu):.3f} µA ± {100 * np.std(iu, ddof=1) / np.mean(iu):.2f} %; "
          f"the mismatch bench's x_c at ss_cold spreads by {terms['ss_cold']['xc'][1]:.1f} codes.",
          "",
          "| corner | source | seeds | gm error mean ± σ (%) | worst (%) | within 8 % | "
          "clipped passes | final code 0 or 63 | final codes |", "|---|---|---|---|---|---|---|---|---|"]
    for e in END_NAMES:
        s = stats(mc[e]["err"], mc[e]["clip"], mc[e]["code"])
        L.append(f"| {title[e]} | model | {s['n']} | {s['mean']:+.2f} ± {s['sigma']:.2f} | "
                 f"{s['worst']:+.2f} | {s['within']} | {s['clipped']} | {s['at_end']} | "
                 f"{mc[e]['code'].min()} to {mc[e]['code'].max()} |")
        st = tran_stats(mm[e])
        codes = [int(r["code"]) for r in mm[e].values() if r is not None]
        failed = sum(r is None for r in mm[e].values())
        L.append(f"| {title[e]} | transistors ({rel(mm_dirs[e])}) | {st['n']}"
                 f"{f' ({failed} failed)' if failed else ''} | {st['mean']:+.2f} ± "
                 f"{st['sigma']:.2f} | {st['worst']:+.2f} | {st['within']} | {st['clipped']} | "
                 f"{st['at_end']} | {min(codes)} to {max(codes)} |")
    first40 = {f"ss_cold_sample_{k}" for k in range(1, 41)}
    s = stats(mc["ss_cold"]["err"], mc["ss_cold"]["clip"], mc["ss_cold"]["code"])
    s40 = tran_stats(mm["ss_cold"], first40)
    sall = tran_stats(mm["ss_cold"])
    L += ["", "Side by side at ss_cold (the row gm_mismatch's corner):", "",
          "| | seeds | mean (%) | σ (%) | worst (%) | within 8 % | clipped passes |",
          "|---|---|---|---|---|---|---|",
          f"| model, calibration part | {s['n']} | {s['mean']:+.2f} | {s['sigma']:.2f} | "
          f"{s['worst']:+.2f} | {s['within']} of {s['n']} | {s['clipped']} |",
          f"| transistors, seeds 1 to 40 of the runs used | {s40['n']} | {s40['mean']:+.2f} | "
          f"{s40['sigma']:.2f} | {s40['worst']:+.2f} | {s40['within']} of {s40['n']} | "
          f"{s40['clipped']} |",
          f"| transistors, every seed of the runs used | {sall['n']} | {sall['mean']:+.2f} | "
          f"{sall['sigma']:.2f} | {sall['worst']:+.2f} | {sall['within']} of {sall['n']} | "
          f"{sall['clipped']} |"]
    m_ss = mc["ss_cold"]
    tail = np.abs(m_ss["err"]) > 5.0
    edge = m_ss["clip"] | (m_ss["code"] == 0) | (m_ss["code"] == TOP)
    n_edge = int(np.sum(tail & edge))
    reading = (f"At ss_cold {int(np.sum(tail))} of the model's {s['n']} seeds lie beyond ±5 %, "
               f"{n_edge} of them with a clipped pass or a final code at 0 or 63"
               + (": there the normal draws of the shared current error m carry the need "
                  "to the DAC's ends." if n_edge else ".")
               + f" The transistors' {sall['n']} seeds here: "
               f"{sall['clipped']} clipped passes, {sall['at_end']} final codes at 0 or 63.")
    for ref in recorded_refs():
        L.append(f"| transistors, {ref['doc']}, {ref['label']} (as recorded there; clipped: "
                 f"runs with a clipped pass) | {ref['n']} | {ref['mean']:+.2f} | "
                 f"{ref['sigma']:.2f} | {ref['worst']:+.2f} | {ref['within']} of {ref['n']} | "
                 f"{ref['clipped']} |")
    L += ["", reading]
    if a.png:
        draw_png(a.png, lin["tt"], mc["ss_cold"],
                 [r["gm_err_pct"] for r in mm["ss_cold"].values() if r is not None], tr)
        L += ["", f"![model records]({a.png.name}) Left: the model's output power, two-tone "
              "fundamental and IM3 against input power at tt, with the fitted slope-1 and "
              "slope-3 lines. Right: gm error after calibration at ss_cold, the model's "
              "calibration part against the transistors' DC trim search."]
    return "\n".join(L) + "\n"


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
