"""Tests of tools/datasheet_plots.py without ngspice: the two-tone spectrum's powers, the
margin's sign, the source of a row, the results table's placement, and missing or garbled
inputs, which must stop the script."""
import json
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import datasheet_plots as dp  # noqa: E402

CONFIG = ROOT / "signoff" / "nowla.toml"


@pytest.fixture(scope="module")
def cfg():
    return dp.load_config(CONFIG)


# ---------------------------------------------------------------- spectrum


def two_tone_wave(a1, a2, a3, t_end=160e-9, seed=1):
    """v(t) with tones of peak a1 at 5.50, a2 at 5.51 and a3 at 5.49 GHz on an uneven time
    grid (ngspice's steps, under 4 ps)."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1.0e-12, 3.0e-12, int(t_end / 1.5e-12))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= t_end]
    t = np.append(t, t_end)
    v = (a1 * np.cos(2 * np.pi * 5.50e9 * t + 0.3) + a2 * np.sin(2 * np.pi * 5.51e9 * t)
         + a3 * np.cos(2 * np.pi * 5.49e9 * t - 1.0) + 0.2)
    return t, v


def test_spectrum_known_powers():
    # 0.1 V peak in 50 ohm is 0.1 mW = -10 dBm; 10 mV is -30 dBm; 0.1 mV is -70 dBm
    t, v = two_tone_wave(0.1, 0.01, 1e-4)
    f, amp = dp.tone_spectrum(t, v, 60e-9, 100e-9)
    p = dp.dbm(amp)
    at = {fx: p[int(round(fx * 100e-9))] for fx in (5.50e9, 5.51e9, 5.49e9)}
    assert f[int(round(5.5e9 * 100e-9))] == pytest.approx(5.5e9)
    assert at[5.50e9] == pytest.approx(-10.0, abs=0.02)
    assert at[5.51e9] == pytest.approx(-30.0, abs=0.02)
    assert at[5.49e9] == pytest.approx(-70.0, abs=0.1)
    # the DC term is the mean, not doubled
    assert amp[0] == pytest.approx(0.2, rel=1e-3)
    # an empty bin between the tones is far down
    assert p[int(round(5.53e9 * 100e-9))] < -100


def test_dbm():
    assert dp.dbm(1.0) == pytest.approx(10.0)        # 1 V peak in 50 ohm: 10 mW
    assert dp.dbm(1.0, 25.0) == pytest.approx(10 * math.log10(20.0))


def test_spectrum_too_short():
    t, v = two_tone_wave(0.1, 0.01, 1e-4, t_end=150e-9)
    with pytest.raises(dp.InputError, match="no whole period"):
        dp.tone_spectrum(t, v, 60e-9, 100e-9)


def test_spectrum_garbled():
    t, v = two_tone_wave(0.1, 0.01, 1e-4)
    v[10] = np.nan
    with pytest.raises(dp.InputError):
        dp.tone_spectrum(t, v, 60e-9, 100e-9)


# ---------------------------------------------------------------- margins and limits


def test_margin_min_row_both_orders():
    assert dp.margin(15.9, lo=10) == pytest.approx(5.9)
    assert dp.margin(8.0, lo=10) == pytest.approx(-2.0)


def test_margin_max_row_both_orders():
    assert dp.margin(2.0, hi=5) == pytest.approx(3.0)
    assert dp.margin(6.5, hi=5) == pytest.approx(-1.5)
    # a negative limit (S11): -13 dB is 6 dB inside -7 dB, -5 dB is 2 dB outside
    assert dp.margin(-13.0, hi=-7) == pytest.approx(6.0)
    assert dp.margin(-5.0, hi=-7) == pytest.approx(-2.0)


def test_margin_two_sided_takes_the_nearer_limit():
    assert dp.margin(-87.4, lo=-110, hi=110) == pytest.approx(22.6)
    assert dp.margin(87.4, lo=-110, hi=110) == pytest.approx(22.6)
    assert dp.margin(120.0, lo=-110, hi=110) == pytest.approx(-10.0)
    assert dp.margin(-120.0, lo=-110, hi=110) == pytest.approx(-10.0)


def test_margin_without_limit():
    with pytest.raises(dp.InputError):
        dp.margin(1.0)


# ---------------------------------------------------------------- sources


def test_sources(cfg, tmp_path):
    assert dp.source_of(cfg, "rf") == "extracted core"
    assert dp.source_of(cfg, "cal") == "extracted core"
    assert dp.source_of(cfg, "iip3") == "schematic"
    assert dp.source_of(cfg, "mismatch") == "schematic"
    assert dp.source_of(cfg, "startup") == "schematic"
    assert dp.source_of(cfg, "model") == "model"
    assert dp.source_of(cfg, "logic") == "logic"
    assert dp.source_of(cfg, "flow") == "flow"
    # a `--schematic` run of a bench that lists nowla_core
    (tmp_path / "cells.spice").write_text("* The cells of bench rf\n* nowla_core\n")
    assert dp.source_of(cfg, "rf", tmp_path) == "schematic"
    (tmp_path / "cells.spice").write_text("* The cells\n* nowla_core, extracted by Magic\n")
    assert dp.source_of(cfg, "rf", tmp_path) == "extracted core"
    with pytest.raises(dp.InputError):
        dp.source_of(cfg, "nokit_bench")


# ---------------------------------------------------------------- values.csv


VALUES = ("row,where,value,unit,netlist\n"
          "s21,tt,15.9273,dB,schematic\n"
          "nf,tt,2.00934,dB,schematic\n"
          "gm_mismatch,\"ss_cold, mean of 40 samples\",1.0,,schematic\n")


def test_values(cfg, tmp_path):
    p = tmp_path / "values.csv"
    p.write_text(VALUES)
    v = dp.read_values(p, cfg)
    assert [x["row"] for x in v] == ["s21", "nf", "gm_mismatch"]
    assert v[2]["corner"] == "ss_cold"
    assert v[0]["value"] == pytest.approx(15.9273)


@pytest.mark.parametrize("line, why", [
    ("s21,tt,15.9x,dB,schematic", "not a number"),
    ("s21,tt,15.9,dB", "4 fields"),
    ("s21,nokit_corner,15.9,dB,schematic", "names no corner"),
    ("nokit_row,tt,1,,schematic", "unknown row"),
    ("s21,tt,nan,dB,schematic", "not finite"),
])
def test_values_garbled(cfg, tmp_path, line, why):
    p = tmp_path / "values.csv"
    p.write_text(VALUES + line + "\n")
    with pytest.raises(dp.InputError, match=why) as e:
        dp.read_values(p, cfg)
    assert ":5:" in str(e.value)          # the line is named


def test_values_missing_or_headless(cfg, tmp_path):
    with pytest.raises(dp.InputError, match="missing"):
        dp.read_values(tmp_path / "values.csv", cfg)
    p = tmp_path / "values.csv"
    p.write_text(VALUES.split("\n", 1)[1])
    with pytest.raises(dp.InputError, match="header"):
        dp.read_values(p, cfg)


# ---------------------------------------------------------------- a whole run folder


def write_sp(path, s21_db=16.0):
    f = np.linspace(0.5e9, 15e9, 30)
    s11 = np.full(f.size, 0.2 + 0.1j)
    s21 = np.full(f.size, 10 ** (s21_db / 20) + 0j)
    s12 = np.full(f.size, 0.01 + 0j)
    s22 = np.full(f.size, 0.3 - 0.1j)
    cols = []
    for s in (s11, s21, s12, s22):
        cols.append((s.real, s.imag))
    lines = [" frequency s_1_1 s_1_1 frequency s_2_1 s_2_1 frequency s_1_2 s_1_2 "
             "frequency s_2_2 s_2_2"]
    for k in range(f.size):
        lines.append(" ".join(f"{f[k]:.6e} {re:.6e} {im:.6e}" for re, im in
                              ((c[0][k], c[1][k]) for c in cols)))
    Path(path).write_text("\n".join(lines) + "\n")


def make_run(root):
    run = root / "run"
    (run / "spec" / "rf" / "tt").mkdir(parents=True)
    (run / "report.json").write_text(json.dumps({"version": "9.9", "verdict": "PASS"}))
    (run / "spec" / "values.csv").write_text(VALUES)
    rf = run / "spec" / "rf" / "tt"
    write_sp(rf / "sp.txt")
    (rf / "cells.spice").write_text("* The cells of bench rf\n* nowla_core, extracted by Magic\n")
    (rf / "nf_sweep.txt").write_text("# NF\n# freq_hz nf_db\n1e9 8.0\n5.5e9 1.9\n15e9 12.0\n")
    (rf / "command.log").write_text("s21_db = 16\n")
    for k, e in enumerate((-1.5, 0.4, 2.0), start=1):
        d = run / "spec" / "mismatch" / f"ss_cold_sample_{k}"
        d.mkdir(parents=True)
        (d / "command.log").write_text(f"code = 50\ngm_err_pct = {e}\n")
    d = run / "spec" / "iip3" / "tt"
    d.mkdir(parents=True)
    t, v = two_tone_wave(0.1, 0.1, 1e-4)
    v = v + 1e-4 * np.cos(2 * np.pi * 5.52e9 * t)
    d.joinpath("two_tone.txt").write_text(
        " time v(rfout)\n" + "".join(f"{a:.12e} {b:.12e}\n" for a, b in zip(t, v)))
    sw = root / "sweep" / "spec" / "code_sweep" / "tt"
    sw.mkdir(parents=True)
    (sw / "code_sweep.txt").write_text("# code gm_ms s21_db\n0 31 14.4\n63 49 17.8\n")
    (sw / "command.log").write_text("gm_c0_ms = 31\n")
    (sw / "cells.spice").write_text("* The cells\n* nowla_core\n")
    return run, root / "sweep"


def run_main(run, sweep, out, ds):
    return dp.main([str(run), "--code-sweep", str(sweep), "--out", str(out),
                    "--datasheet", str(ds), "--config", str(CONFIG)])


def test_whole_run_into_markers(tmp_path, capsys):
    run, sweep = make_run(tmp_path)
    out = tmp_path / "out"
    ds = tmp_path / "datasheet.md"
    ds.write_text(f"# Nowla\n\nbefore\n{dp.MARK_BEGIN}\nold table\n{dp.MARK_END}\nafter\n")
    assert run_main(run, sweep, out, ds) == 0
    for png in ("sparams.png", "nf.png", "gm_gain_code.png", "gm_error_hist.png",
                "two_tone.png"):
        assert (out / png).stat().st_size > 5000
    text = ds.read_text()
    assert "old table" not in text and "before" in text and "after" in text
    assert "| s21 | tt | at least 10 | 15.927 | +5.927 | dB | extracted core | spec/rf/tt |" \
        in text
    assert "| nf | tt | at most 5 | 2.0093 | +2.991 | dB |" in text
    # a row of the configuration that the run lacks is listed, not dropped
    assert "| s21 | ss_cold | at least 10 | - | - | dB |" in text
    plots = (out / "plots.md").read_text()
    assert "generated by tools/datasheet_plots.py" in plots
    assert "signoff 9.9, verdict PASS" in plots
    # the run named by its command, date and commit, never by a folder of the machine
    assert str(tmp_path) not in plots and str(tmp_path) not in text
    assert "the `signoff run signoff/nowla.toml` of" in plots
    assert "commit unknown (not in a git checkout)" in plots
    assert "tt, schematic" in plots                 # the sweep folder's own netlist
    # the two-tone caption: tones of 0.1 V peak are -10 dBm, the IM3 of 0.1 mV -70 dBm
    m = re.search(r"fundamentals (\S+) and (\S+) dBm, IM3 (\S+) dBm at 5.49 GHz and (\S+) dBm",
                  plots)
    assert [float(x) for x in m.groups()] == pytest.approx([-10, -10, -70, -70], abs=0.05)
    assert "3 mismatch samples" in plots


def test_no_markers_goes_to_results_md(tmp_path, capsys):
    run, sweep = make_run(tmp_path)
    out = tmp_path / "out"
    assert run_main(run, sweep, out, tmp_path / "none.md") == 0
    res = (out / "results.md").read_text()
    assert "| s21 | tt |" in res and str(tmp_path) not in res
    assert "results table written to" in capsys.readouterr().out


def fails(tmp_path, capsys, run, sweep, why):
    out = tmp_path / "out"
    assert run_main(run, sweep, out, tmp_path / "ds.md") == 1
    assert why in capsys.readouterr().err
    # nothing drawn is left behind: no plot without its caption
    assert not out.exists() or not any(out.iterdir())


def test_missing_sp(tmp_path, capsys):
    run, sweep = make_run(tmp_path)
    (run / "spec" / "rf" / "tt" / "sp.txt").unlink()
    fails(tmp_path, capsys, run, sweep, "sp.txt")


def test_garbled_sp(tmp_path, capsys):
    run, sweep = make_run(tmp_path)
    p = run / "spec" / "rf" / "tt" / "sp.txt"
    lines = p.read_text().splitlines()
    lines[3] = lines[3].replace("e", "#", 1)
    p.write_text("\n".join(lines) + "\n")
    fails(tmp_path, capsys, run, sweep, "not a number")


def test_garbled_values(tmp_path, capsys):
    run, sweep = make_run(tmp_path)
    p = run / "spec" / "values.csv"
    p.write_text(p.read_text() + "nf,tt,2.0;1,dB,schematic\n")
    fails(tmp_path, capsys, run, sweep, "values.csv:5")


def test_missing_nf_sweep(tmp_path, capsys):
    run, sweep = make_run(tmp_path)
    (run / "spec" / "rf" / "tt" / "nf_sweep.txt").unlink()
    fails(tmp_path, capsys, run, sweep, "nf_sweep.txt")


def test_mismatch_sample_without_figure(tmp_path, capsys):
    run, sweep = make_run(tmp_path)
    (run / "spec" / "mismatch" / "ss_cold_sample_2" / "command.log").write_text("code = 50\n")
    fails(tmp_path, capsys, run, sweep, "gm_err_pct")


def test_missing_two_tone(tmp_path, capsys):
    run, sweep = make_run(tmp_path)
    (run / "spec" / "iip3" / "tt" / "two_tone.txt").unlink()
    fails(tmp_path, capsys, run, sweep, "two_tone.txt")


def test_empty_sweep_folder(tmp_path, capsys):
    run, _ = make_run(tmp_path)
    (tmp_path / "empty").mkdir()
    fails(tmp_path, capsys, run, tmp_path / "empty", "no code_sweep.txt")


def test_no_report(tmp_path, capsys):
    run, sweep = make_run(tmp_path)
    (run / "report.json").unlink()
    fails(tmp_path, capsys, run, sweep, "report.json")


def test_nf_from_other_runs(tmp_path, capsys):
    run, sweep = make_run(tmp_path)
    nf_run = tmp_path / "nf_run"
    (nf_run / "spec" / "rf").mkdir(parents=True)
    (run / "spec" / "rf" / "tt").rename(nf_run / "spec" / "rf" / "tt")
    # the run folder lacks its rf bench: S-parameters fail, named
    out = tmp_path / "out"
    args = [str(run), "--code-sweep", str(sweep), "--out", str(out), "--datasheet",
            str(tmp_path / "ds.md"), "--config", str(CONFIG)]
    assert dp.main(args) == 1
    assert "no corner folder" in capsys.readouterr().err
    # with the rf bench back in the run and its NF from nf_run, the caption names nf_run
    run3, _ = make_run(tmp_path / "third")
    args[0] = str(run3)
    # the same corner from two --nf-run folders is refused
    assert dp.main(args + ["--nf-run", str(nf_run), str(run3)]) == 1
    assert "more than one --nf-run folder" in capsys.readouterr().err
    assert dp.main(args + ["--nf-run", str(nf_run)]) == 0
    plots = (out / "plots.md").read_text()
    nf_cap = [ln for ln in plots.splitlines() if ln.startswith("*Noise figure.*")][0]
    assert "a `signoff sim` of" in nf_cap and "folder OUTSIDE/nf_run" in nf_cap
    assert str(tmp_path) not in plots            # no folder of the machine
