#!/usr/bin/env python3
"""Per-seed records of the calibration under mismatch at ss_cold, written into
doc/mismatch.md (a make target's records, not a CI row):

    python3 benches/mismatch_doc.py dc     bench mismatch (the gm_mismatch row's DC trim
                                           search), 40 seeds
    python3 benches/mismatch_doc.py tran   bench mismatch_tran (the transient calibration:
                                           power-up, the logic in Icarus), 40 seeds
    options: --samples N (default 40), -j CORES (default 2); --collect writes the section
    from the runs already in build/mismatch_doc/BENCH (for a run that was stopped: seeds
    without figures count as not finished, and the section says how many finished)

Each runs `signoff sim signoff/nowla.toml BENCH --corner ss_cold --samples N -j CORES` into
build/mismatch_doc/BENCH, reads every run's figures, and replaces its own section of
doc/mismatch.md (between the <!-- BENCH begin --> and <!-- BENCH end --> lines) with the
command, the time it took, a summary against the row (at least 38 of 40 within 8 %) and one
line a seed. Exits 1 when a run failed or fewer than 95 % of the seeds are within 8 %.
"""
import argparse
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sweep_util import collect, signoff_sim  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DOC = ROOT / "doc" / "mismatch.md"
CORNER = "ss_cold"
LIMIT_PCT = 8.0
MIN_SHARE = 0.95
BENCHES = {
    "dc": ("mismatch", "DC trim search (bench mismatch, the row)",
           ("code", "code_a", "code_b", "clip", "cmp_offset_mv", "gm_core_ms", "rref_ohm",
            "gm_err_pct")),
    "tran": ("mismatch_tran", "Transient calibration (bench mismatch_tran, make mismatch-tran)",
             ("code", "code_a", "code_b", "clip", "gm_core_ms", "rref_ohm", "gm_err_pct")),
}
HEADS = {"code": "code", "code_a": "code_a", "code_b": "code_b", "clip": "clip",
         "cmp_offset_mv": "offset (mV)", "gm_core_ms": "gm (mS)", "rref_ohm": "Rref (ohm)",
         "gm_err_pct": "gm error (%)"}
FORMATS = {"code": "{:.0f}", "code_a": "{:.0f}", "code_b": "{:.0f}", "clip": "{:.0f}",
           "cmp_offset_mv": "{:+.3f}", "gm_core_ms": "{:.3f}", "rref_ohm": "{:.2f}",
           "gm_err_pct": "{:+.2f}"}
SAMPLE = re.compile(r"_sample_(\d+)$")


def seed_of(name):
    m = SAMPLE.search(name)
    if not m:
        raise ValueError(f"run folder {name!r} names no sample")
    return int(m.group(1))


def summary(runs, figs):
    """(seeds within the band, seeds measured, runs with a clipped pass, final codes at 0 or
    63, mean error, sample sigma of the error, worst error by magnitude, failed runs)."""
    ok = [f for f in runs.values() if all(k in f for k in figs)]
    errs = [f["gm_err_pct"] for f in ok]
    within = sum(abs(e) <= LIMIT_PCT for e in errs)
    clipped = sum(f["clip"] > 0.5 for f in ok)
    at_end = sum(f["code"] in (0, 63) for f in ok)
    n = len(errs)
    mean = sum(errs) / n if n else float("nan")
    sigma = (sum((e - mean) ** 2 for e in errs) / (n - 1)) ** 0.5 if n > 1 else float("nan")
    worst = max(errs, key=abs) if errs else float("nan")
    return within, n, clipped, at_end, mean, sigma, worst, len(runs) - n


def section(key, runs, cmd, seconds, cores, view="schematic", requested=None):
    """The doc section and whether the row's share is met. requested: the seeds asked for,
    when fewer finished (a stopped run); seconds is None when the run was not timed here."""
    bench, title, figs = BENCHES[key]
    within, n, clipped, at_end, mean, sigma, worst, failed = summary(runs, figs)
    total = len(runs)
    met = total > 0 and failed == 0 and within >= MIN_SHARE * total
    if requested is not None and requested > total:
        met = False
        made = (f"Made by `{cmd}` ({view}, fixed seeds), stopped after {total} of "
                f"{requested} seeds had finished; written here by "
                f"`python3 benches/mismatch_doc.py {key} --collect`.")
    else:
        made = (f"Made by `{cmd}` ({view}, fixed seeds 1..{total}, {seconds / 60:.1f} min on "
                f"{cores} cores, {seconds / max(total, 1) * cores:.0f} CPU-s a seed), written "
                f"here by `python3 benches/mismatch_doc.py {key}`.")
    stopped = requested is not None and requested > total
    verdict = "a stopped run, no verdict" if stopped else ("row met" if met else "row missed")
    lines = [f"<!-- {bench} begin -->", f"## {title}", "", made, "",
             f"**{within} of {total} seeds within {LIMIT_PCT:g} %** "
             f"({verdict}: at least {MIN_SHARE:.0%}); error "
             f"{mean:+.2f} % +- {sigma:.2f} % (mean, sigma), worst {worst:+.2f} %; {clipped} "
             f"runs with a clipped pass; {at_end} final codes at 0 or 63; {failed} failed runs.",
             "", "| seed | " + " | ".join(HEADS[k] for k in figs) + " |",
             "|---" * (len(figs) + 1) + "|"]
    for name in sorted(runs, key=seed_of):
        f = runs[name]
        if not all(k in f for k in figs):
            lines.append(f"| {seed_of(name)} | failed" + " |" * len(figs))
            continue
        lines.append(f"| {seed_of(name)} | "
                     + " | ".join(FORMATS[k].format(f[k]) for k in figs) + " |")
    lines.append(f"<!-- {bench} end -->")
    return "\n".join(lines), met


def replace_section(text, bench, new):
    """text with the lines from <!-- bench begin --> to <!-- bench end --> replaced by new
    (appended when the doc has no such section)."""
    pat = re.compile(rf"^<!-- {re.escape(bench)} begin -->$.*?^<!-- {re.escape(bench)} end -->$",
                     re.M | re.S)
    if pat.search(text):
        return pat.sub(lambda _: new, text, count=1)
    return text.rstrip("\n") + "\n\n" + new + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("which", choices=sorted(BENCHES))
    ap.add_argument("--samples", type=int, default=40)
    ap.add_argument("-j", type=int, default=2, dest="cores")
    ap.add_argument("--collect", action="store_true")
    a = ap.parse_args(argv)
    bench = BENCHES[a.which][0]
    out = ROOT / "build" / "mismatch_doc" / bench
    extra = ("--samples", str(a.samples), "-j", str(a.cores))
    cmd = (f"signoff sim signoff/nowla.toml {bench} --corner {CORNER} --samples {a.samples} "
           f"-j {a.cores}")
    # the DC bench includes the schematic core itself; the transient one simulates what
    # signoff gives for nowla_core (the extracted core once drawn)
    view = "schematic" if a.which == "dc" else "the extracted nowla_core"
    rc, seconds = 0, None
    if not a.collect:
        t0 = time.time()
        rc, log = signoff_sim(ROOT / "signoff" / "nowla.toml", bench, out, CORNER, extra=extra)
        seconds = time.time() - t0
        print(log)
    try:
        runs = collect(out, bench)
    except FileNotFoundError as e:
        print(f"mismatch_doc: {e}", file=sys.stderr)
        return 1
    requested = None
    if a.collect:
        runs = {k: f for k, f in runs.items() if f}
        requested = a.samples
        if seconds is None and len(runs) >= a.samples:
            print("mismatch_doc: --collect found every seed; rerun without it for the time",
                  file=sys.stderr)
            return 1
    text, met = section(a.which, runs, cmd, seconds, a.cores, view, requested)
    DOC.write_text(replace_section(DOC.read_text(), bench, text))
    print(text)
    return 0 if met and rc == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
