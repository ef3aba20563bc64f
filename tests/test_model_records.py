"""Tests of the model's records (benches/model/records.py): compression point and IIP3
extraction, the chopped two-pass search, the terms from the mismatch bench's records, and
missing or garbled inputs. No simulator."""
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import records as rec  # noqa: E402
import mismatch_dc as md  # noqa: E402

CASES = ROOT / "tests" / "cases"
PARAMS = CASES / "model_records_params.txt"
COMMAND = CASES / "model_records_command.log"
TRIM_LOG = CASES / "mismatch_dc_trim.log"


# ---------------------------------------------------------------- a cubic with known answers
def dbm(a):
    return 10 * np.log10(np.asarray(a) ** 2 / (2 * 50.0) / 1e-3)


def amp(p_dbm):
    return np.sqrt(2 * 50.0 * 1e-3 * 10 ** (np.asarray(p_dbm) / 10))


def cubic(a1, iip3_dbm, sign=-1):
    """y = a1 x + a3 x^3 with the input IP3 at iip3_dbm: A_ip3^2 = 4/3 |a1/a3|."""
    a3 = sign * 4 / 3 * a1 / amp(iip3_dbm) ** 2
    one = lambda p: dbm(np.abs(a1 * amp(p) + 0.75 * a3 * amp(p) ** 3))  # noqa: E731
    fund = lambda p: dbm(np.abs(a1 * amp(p) + 2.25 * a3 * amp(p) ** 3))  # noqa: E731
    im3 = lambda p: dbm(0.75 * abs(a3) * amp(p) ** 3)  # noqa: E731
    return one, fund, im3


def test_p1db_and_iip3_known_answer():
    # a1 = 10 (20 dB), IIP3 = -5 dBm: P1dB = IIP3 + 10 log10(0.145 * 3/4) = -14.64 dBm
    one, fund, im3 = cubic(10.0, -5.0)
    pin = np.arange(-40.0, -4.9, 1.0)
    p1 = rec.p1db_in(pin, one(pin))
    want = -5.0 + 10 * math.log10((1 - 10 ** (-1 / 20)) * 4 / 3 * 3 / 4)
    assert want == pytest.approx(-14.64, abs=0.01)
    assert p1 == pytest.approx(want, abs=0.1)
    assert rec.small_gain(pin, one(pin)) == pytest.approx(20.0, abs=0.01)
    pin2 = np.arange(-60.0, -9.9, 2.5)
    # the simulator's floor: IM3 powers add to -130 dBm
    floor = 10 * np.log10(10 ** (im3(pin2) / 10) + 10 ** (-13.0))
    f = rec.iip3_fit(pin2, fund(pin2), floor)
    assert f["iip3_dbm"] == pytest.approx(-5.0, abs=0.3)
    assert f["gain_db"] == pytest.approx(20.0, abs=0.2)
    assert f["im3_slope"] == pytest.approx(3.0, abs=0.1)
    assert f["pin_lo"] > -60.0          # the floor's points left out
    # a factor of 2 in a3 moves IIP3 by 3 dB
    _, fund2, im32 = cubic(10.0, -8.0)
    assert rec.iip3_fit(pin2, fund2(pin2), im32(pin2))["iip3_dbm"] == pytest.approx(-8.0, abs=0.3)


def test_expansion_has_no_compression_point():
    one, _, _ = cubic(10.0, -5.0, sign=+1)          # a3 > 0: the gain rises
    pin = np.arange(-40.0, -4.9, 1.0)
    assert rec.p1db_in(pin, one(pin)) is None
    # a sweep that stops before 1 dB of compression gives none either
    one, _, _ = cubic(10.0, -5.0)
    pin = np.arange(-40.0, -20.0, 1.0)
    assert rec.p1db_in(pin, one(pin)) is None


def test_linearity_bad_inputs():
    pin = np.arange(-40.0, -20.0, 2.5)
    good = pin + 15
    with pytest.raises(ValueError):
        rec.p1db_in(pin, np.where(pin > -30, np.nan, good))
    with pytest.raises(ValueError):
        rec.p1db_in(pin[::-1], good[::-1])                 # powers must rise
    with pytest.raises(ValueError):
        rec.p1db_in(pin, good[:-1])
    with pytest.raises(ValueError):
        rec.p1db_in(pin, np.where(pin < -35, good - 3, good))   # starts compressed
    with pytest.raises(ValueError):                         # IM3 of slope 2, not 3
        rec.iip3_fit(pin, good, 2 * pin - 20)
    with pytest.raises(ValueError):                         # IM3 and fundamental swapped
        rec.iip3_fit(pin, 3 * pin - 30, good)


# ---------------------------------------------------------------- the search
def thresholds(t, n_codes=64):
    """Pass A decisions for a need between codes t and t + 1: cmp = 1 (gm above target)
    from code t + 1 on; pass B decisions: cmp = 1 (gm below target) up to code t."""
    c = np.arange(n_codes)
    return (c > t).astype(int)[None, :], (c <= t).astype(int)[None, :]


@pytest.mark.parametrize("t", [0, 1, 25, 37, 62, 63])
def test_sar_pass_finds_the_threshold(t):
    a, b = thresholds(t)
    assert rec.sar_pass(a, 0)[0] == t
    assert rec.sar_pass(b, 1)[0] == t


def test_sar_pass_ends():
    ones = np.ones((1, 64), dtype=int)
    zeros = np.zeros((1, 64), dtype=int)
    assert rec.sar_pass(ones, 0)[0] == 0       # gm above target everywhere: clear every bit
    assert rec.sar_pass(zeros, 0)[0] == 63
    assert rec.sar_pass(ones, 1)[0] == 63      # pass B keeps on cmp = 1
    assert rec.sar_pass(zeros, 1)[0] == 0


def test_sar_pass_against_the_bench_replay():
    rng = np.random.default_rng(3)
    tables = rng.integers(0, 2, size=(50, 64))
    for chop in (0, 1):
        got = rec.sar_pass(tables, chop)
        for row, g in zip(tables, got):
            want, _ = md.sar_pass(lambda c, row=row: int(row[c]), chop)
            assert g == want


def test_final_code_hand_cases_both_orders():
    code, clip = rec.final_code(np.array([37, 40, 62, 0, 0, 63, 31]),
                                np.array([40, 37, 63, 1, 0, 63, 32]))
    assert code.tolist() == [40, 40, 63, 2, 1, 63, 33]
    assert clip.tolist() == [False, False, True, True, True, True, False]
    with pytest.raises(ValueError):
        rec.final_code(np.array([64]), np.array([3]))
    with pytest.raises(ValueError):
        rec.final_code(np.array([-1]), np.array([3]))
    with pytest.raises(ValueError):
        rec.sar_pass(np.full((1, 64), 2), 0)
    with pytest.raises(ValueError):
        rec.sar_pass(np.ones((1, 63), dtype=int), 0)


CAL = dict(k_i=1e-4, i_off=0.0, p=1.0, k_g=1.0)      # gm = 1e-4 * (64 + code)


def test_search_hand_cases():
    gm0 = 1e-4 * (64 + 30.5)
    # no errors: both passes at 30, the final code one above their mean
    a, b, code, clip = rec.search(CAL, gm0, [0.0], [0.0], [0.0])
    assert (a[0], b[0], code[0], clip[0]) == (30, 30, 31, False)
    # comparator offset o = 3/94.5: pass A settles at gm0(1 - o) (code 27), pass B at
    # gm0(1 + o) (code 33); the mean is 30 again (final 31); the sign of o swaps the passes
    o = 3 / 94.5
    a, b, code, _ = rec.search(CAL, gm0, [o, -o], [0.0, 0.0], [0.0, 0.0])
    assert a.tolist() == [27, 33] and b.tolist() == [33, 27] and code.tolist() == [31, 31]
    # pair error e: pass A at gm0/(1 + e), pass B at gm0/(1 - e)
    # (e = 0.12: gm0/(1 + e) at code 20.4, gm0/(1 - e) at code 43.4)
    a, b, code, _ = rec.search(CAL, gm0, [0.0], [0.12], [0.0])
    assert (a[0], b[0], code[0]) == (20, 43, 33)
    # a large offset clips pass A at 0 and pass B at 63
    a, b, code, clip = rec.search(CAL, gm0, [0.6], [0.0], [0.0])
    assert (a[0], b[0], bool(clip[0])) == (0, 63, True)
    a, b, code, clip = rec.search(CAL, gm0, [-0.6], [0.0], [0.0])
    assert (a[0], b[0], bool(clip[0])) == (63, 0, True)
    # a shared current error of +10 % moves the code down, and the core with it
    a, b, code, _ = rec.search(CAL, gm0, [0.0], [0.0], [0.1])
    assert code[0] == math.floor(94.5 / 1.1 - 64) + 1


def test_monte_carlo_without_errors_is_the_nominal_code():
    terms = dict(o=(0.0, 0.0), e=(0.0, 0.0), m=(0.0, 0.0), r=(0.0, 0.0))
    mc = rec.monte_carlo(CAL, 30.5, terms, 5, 1)
    assert mc["code"].tolist() == [31] * 5
    assert mc["err"] == pytest.approx(100 * (95 / 94.5 - 1))
    # a core 2 % above the replica reads 2 % high
    terms["r"] = (0.02, 0.0)
    mc = rec.monte_carlo(CAL, 30.5, terms, 5, 1)
    assert mc["err"] == pytest.approx(100 * (95 / 94.5 * 1.02 - 1))


def test_stats_worst_both_orders():
    for err in ([3.0, -5.0, 1.0], [-5.0, 3.0, 1.0]):
        assert rec.stats(err, [0, 1, 0], [10, 0, 63])["worst"] == -5.0
    s = rec.stats([5.0, -3.0, 9.0], [0, 0, 0], [1, 2, 3])
    assert (s["worst"], s["within"], s["clipped"], s["at_end"]) == (9.0, 2, 0, 0)
    with pytest.raises(ValueError):
        rec.stats([1.0], [0], [1])
    with pytest.raises(ValueError):
        rec.stats([1.0, float("nan")], [0, 0], [1, 1])


# ---------------------------------------------------------------- terms from the bench's records
def trials(xa, xb, slope=1e-3, codes_a=(32, 16, 24, 28, 30, 31), codes_b=(32, 16, 24, 28, 26, 27)):
    t = [(0, c, slope * (c - xa), 0, 0.1) for c in codes_a]
    t += [(1, c, -slope * (c - xb), 0, 0.1) for c in codes_b]
    return t


def test_pass_line_and_seed_terms():
    t = trials(30.3, 25.7)
    assert rec.pass_line(t, 0) == pytest.approx((1e-3, 30.3))
    assert rec.pass_line(t, 1) == pytest.approx((-1e-3, 25.7))
    run = dict(trials=t, cmp_offset_mv=-0.5, code=28, gm_err_pct=0.0)
    out = rec.seed_terms(run, CAL)
    s = 1 / (64 + 28.0)                     # dln(gm)/dcode at x_c = 28, p = 1
    assert out["xc"] == pytest.approx(28.0)
    assert out["e"] == pytest.approx(-s * 2.3)
    assert out["o"] == pytest.approx(-s * (-0.5e-3) / 1e-3)
    assert out["r"] == pytest.approx(0.0)
    # the core reading 1 % above what code 28 gives at the need: r = +1 %
    run["gm_err_pct"] = 1.0
    assert rec.seed_terms(run, CAL)["r"] == pytest.approx(0.01)
    with pytest.raises(ValueError):                  # pass A falling with the code
        rec.pass_line(trials(30.3, 25.7, slope=-1e-3), 0)
    with pytest.raises(ValueError):                  # a pass short of six trials
        rec.pass_line(t[:5] + t[6:], 0)


def test_nominal_need():
    run = dict(trials=trials(30.3, 25.7), figs=dict(code=28))
    assert rec.nominal_need(run, CAL) == (pytest.approx(28.0), "DC trim search")
    run["trials"] = None
    assert rec.nominal_need(run, CAL) == (28.5, "code + 0.5")


def test_terms_from_the_bench_log(tmp_path):
    # one real trial log (tests/cases), and a seed without its log, which is listed as failed
    for k in (1, 2, 3, 4, 5):
        d = tmp_path / "spec" / "mismatch" / f"ss_cold_sample_{k}"
        d.mkdir(parents=True)
        shutil.copy(TRIM_LOG, d / "dc_trim.log")
    (tmp_path / "spec" / "mismatch" / "ss_cold_sample_6").mkdir()
    runs = rec.load_mismatch_runs(tmp_path)
    assert runs["ss_cold_sample_6"] is None
    r1 = runs["ss_cold_sample_1"]
    assert (r1["code_a"], r1["code_b"]) == (26, 20)
    # pass A's vd crosses 0 V between codes 27 and 28 (-0.13 and +1.1 mV), pass B's
    # between 20 and 21 (+1.35 and -0.24 mV)
    sa, xa = rec.pass_line(r1["trials"], 0)
    sb, xb = rec.pass_line(r1["trials"], 1)
    assert 27.0 < xa < 27.3 and 20.7 < xb < 21.0 and sa > 0 > sb
    t = rec.seed_terms(r1, CAL)
    assert t["xc"] == pytest.approx((xa + xb) / 2)
    assert t["e"] < 0                                # x_a0 above x_b0
    ft = rec.fit_terms(runs, CAL)
    assert ft["seeds"] == 5 and ft["e"][1] == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(rec.RecordError):             # no usable seed
        rec.fit_terms({"a": None}, CAL)
    with pytest.raises(rec.RecordError):
        rec.load_mismatch_runs(tmp_path / "none")


# ---------------------------------------------------------------- run folders
def test_read_params_and_figs():
    p = rec.read_params(PARAMS)
    assert set(rec.MODEL_KEYS) <= set(p)
    assert p["vdd0"] == 1.2
    f = rec.read_figs(COMMAND, rec.BENCH_FIGS)
    assert f["code"] == 25
    cal = rec.cal_part(f)
    assert rec.core_current(25, cal) == pytest.approx(62.9881e-6 * 89 - 879.051e-6)
    # k_g puts the calibration part's gm at the calibrated code on the printed figure
    import run_model as rm
    assert rm.cal_gm(25, cal) == pytest.approx(39.8271e-3, rel=1e-9)


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("a3 = ", "a3 == "),                     # garbled line
    lambda t: t.replace("a3 = -0.578697459", "a3 = fast"),      # garbled value
    lambda t: "\n".join(ln for ln in t.splitlines() if not ln.startswith("cout ")),
    lambda t: t + "gm = 0.04\n",                                 # given twice
    lambda t: t.replace("rd = 242.115843", "rd = nan"),
])
def test_read_params_garbled(tmp_path, edit):
    f = tmp_path / "model_params.txt"
    f.write_text(edit(PARAMS.read_text()))
    with pytest.raises(rec.RecordError):
        rec.read_params(f)


def test_missing_inputs(tmp_path):
    with pytest.raises(rec.RecordError):
        rec.read_params(tmp_path / "model_params.txt")
    with pytest.raises(rec.RecordError):
        rec.read_figs(tmp_path / "command.log", ("code",))
    (tmp_path / "command.log").write_text("code = 25\n")
    with pytest.raises(rec.RecordError):
        rec.read_figs(tmp_path / "command.log", ("code", "cal_p"))
    with pytest.raises(rec.RecordError):
        rec.run_folder(tmp_path, "model")
    with pytest.raises(rec.RecordError):
        rec.cal_part(dict(rec.read_figs(COMMAND, rec.BENCH_FIGS), cal_k_i_ua=-1.0))
    h = tmp_path / "header.spice"
    h.write_text(".lib x\n.param vdd=1.2\n")
    with pytest.raises(rec.RecordError):
        rec.temp_line(h)
    assert rec.main(["--model", "nokit=/nowhere"]) == 1
    assert rec.main(["--model", str(tmp_path), "--out", str(tmp_path / "o")]) == 1
    assert rec.main(["--out", str(tmp_path / "o"), "--doc", str(tmp_path / "d.md")]) == 1


def test_tone_deck_reuses_the_model_deck(monkeypatch):
    p = rec.read_params(PARAMS)
    deck = rec.tone_deck(p, ".temp 27\n.param vdd=1.2\n", -35.0, True)
    emf = math.sqrt(8 * 50 * 10 ** (-3.5) * 1e-3)
    assert f"sin(0 {emf:.9g} 5.5e+09)" in deck and f"sin(0 {emf:.9g} 5.51e+09)" in deck
    assert "Nlna g s d rfout vdd vss nowla_lna_m" in deck and "XLg" in deck
    assert "portnum" not in deck and "sp lin" not in deck and "tran 1p" in deck
    assert "sin(0 0 5.51e+09)" in rec.tone_deck(p, ".temp 27\n.param vdd=1.2\n", -35.0, False)
    import run_model as rm
    monkeypatch.setattr(rm, "model_deck", lambda *a: "* other deck\n.end\n")
    with pytest.raises(rec.RecordError):
        rec.tone_deck(p, ".temp 27\n", -35.0, True)


def test_put_section(tmp_path):
    doc = tmp_path / "model.md"
    doc.write_text("# Model\n\ntext\n")
    rec.put_section(doc, "first")
    rec.put_section(doc, "second")
    t = doc.read_text()
    assert t.count("## Records") == 1 and "second" in t and "first" not in t
    assert t.startswith("# Model\n\ntext\n")
    doc.write_text("# Model\n" + rec.BEGIN + "\n")
    with pytest.raises(rec.RecordError):
        rec.put_section(doc, "x")


def test_tone_run_kept_only_for_the_same_deck(tmp_path, monkeypatch):
    p = rec.read_params(PARAMS)
    temp = ".temp 27\n.param vdd=1.2\n"
    d = tmp_path / "two_m35.0"
    d.mkdir()
    (d / "tone.sp").write_text(rec.tone_deck(p, temp, -35.0, True))
    (d / "powers.txt").write_text("5.5e+09 -18.5\n5.51e+09 -18.6\n5.49e+09 -90\n5.52e+09 -91\n")

    def no_sim(*a, **k):
        raise rec.BenchError("simulated")
    monkeypatch.setattr(rec, "run_ngspice", no_sim)
    got = rec.run_tone(tmp_path, p, temp, -35.0, True)
    assert got[rec.F1] == -18.5 and got[rec.F_IM[1]] == -91.0
    # another deck (the parameters changed): simulated again
    with pytest.raises(rec.BenchError):
        rec.run_tone(tmp_path, dict(p, a3=1.0), temp, -35.0, True)


def test_repeated_times_out():
    t, v = rec.repeated_times_out([0.0, 1.0, 2.0, 2.0], [5.0, 6.0, 7.0, 8.0])
    assert t.tolist() == [0.0, 1.0, 2.0] and v.tolist() == [5.0, 6.0, 7.0]
    with pytest.raises(rec.RecordError):
        rec.repeated_times_out([0.0, 2.0, 1.0], [5.0, 6.0, 7.0])


def test_make_runs_asks_signoff_for_what_is_missing(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(rec, "signoff_sim",
                        lambda cfg, bench, out, corner, at=(), extra=(): (
                            calls.append((bench, corner, tuple(at), tuple(extra))) or (0, "")))
    model, mism, iip3, bias = rec.default_dirs(tmp_path)
    mism = {e: tmp_path / f"mismatch_{e}" for e in rec.END_NAMES}
    done = tmp_path / "mismatch_tt" / "spec" / "mismatch" / "tt_sample_1"
    done.mkdir(parents=True)
    (done / "command.log").write_text("code = 3\n")          # tt's mismatch run is there
    rec.make_runs(model, mism, iip3, bias, 2)
    assert ("model", "ss_cold", ("temp=85",), ()) in calls
    assert ("model", "ff_hot", ("temp=-40",), ()) in calls
    assert ("iip3", "tt", (), ()) in calls
    assert ("mismatch", "ss_cold", (), ("--samples", "200", "-j", "2")) in calls
    assert ("bias_dc", "ss_cold", (), ("--samples", "40", "-j", "2")) in calls
    assert not any(c[0] == "mismatch" and c[1] == "tt" for c in calls)
    assert len(calls) == 5 + 4 + 1 + 1


def test_make_runs_takes_a_run_folder_itself(tmp_path, monkeypatch):
    # a `signoff run` folder's spec/model/tt is a run itself: never simulated into again
    calls = []
    monkeypatch.setattr(rec, "signoff_sim",
                        lambda cfg, bench, out, corner, at=(), extra=(): (
                            calls.append((bench, corner, str(out))) or (0, "")))
    model, mism, iip3, bias = rec.default_dirs(tmp_path)
    mism = {e: tmp_path / f"mismatch_{e}" for e in rec.END_NAMES}
    run = tmp_path / "Clone" / "build" / "signoff" / "nowla" / "spec" / "model" / "tt"
    run.mkdir(parents=True)
    (run / "command.log").write_text("s21_db = 14.8\n")
    model["tt"] = run
    rec.make_runs(model, mism, iip3, bias, 2)
    assert not any(c[0] == "model" and c[1] == "tt" for c in calls)
    assert ("model", "ss_cold", str(model["ss_cold"])) in calls
    assert len(calls) == 4 + 5 + 1 + 1


def test_other_checkouts_names_clone_runs_by_commit(tmp_path):
    import subprocess
    # folders of this project: nothing to add
    assert rec.other_checkouts([rec.ROOT / "build" / "mismatch_200", rec.ROOT / "doc"]) == ""
    # a run folder in another checkout (a clean clone) and one outside any
    top = tmp_path / "Clone"
    run = top / "build" / "signoff" / "nowla"
    run.mkdir(parents=True)
    (top / "f").write_text("1\n")
    for args in (["init", "-q"], ["add", "f"], ["commit", "-q", "-m", "The clone's commit"]):
        subprocess.run(["git", "-c", "user.name=t", "-c", "user.email=t@nokit.invalid", *args],
                       cwd=top, check=True, capture_output=True)
    out = tmp_path / "Loose"
    out.mkdir()
    s = rec.other_checkouts([run, rec.ROOT / "doc", out])
    assert "CLONE/build/signoff/nowla" in s and '("The clone\'s commit")' in s
    assert "OUTSIDE/Loose" in s and "commit unknown" in s
    assert str(tmp_path) not in s and "doc" not in s.replace("OUTSIDE", "")


def test_recorded_refs_read_the_summary_lines(tmp_path):
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "mismatch.md").write_text(
        "x\n**39 of 40 seeds within 8 %** (row met: at least 95%); error -1.07 % +- 1.52 % "
        "(mean, sigma), worst +4.44 %; 3 runs with a clipped pass; 0 final codes at 0 or 63\n")
    (tmp_path / "doc" / "mismatch_200.md").write_text(
        "200 of 200 within 8 %; 0 final codes at 0 or 63; 2 runs with a clipped pass; 0 failed "
        "runs. gm error +1.43 +- 1.48 % (mean +- sigma), worst -5.26 %; final codes 8 to 43.\n")
    r40, r200 = rec.recorded_refs(tmp_path)
    assert (r40["n"], r40["within"], r40["mean"], r40["sigma"], r40["worst"], r40["clipped"]) \
        == (40, 39, -1.07, 1.52, 4.44, 3)
    assert (r200["n"], r200["within"], r200["mean"], r200["sigma"], r200["worst"],
            r200["clipped"]) == (200, 200, 1.43, 1.48, -5.26, 2)
    # a summary line that is missing or garbled fails
    (tmp_path / "doc" / "mismatch_200.md").write_text("200 of 200 within 8 %; gm error n/a\n")
    with pytest.raises(rec.RecordError):
        rec.recorded_refs(tmp_path)
    (tmp_path / "doc" / "mismatch_200.md").unlink()
    with pytest.raises(OSError):
        rec.recorded_refs(tmp_path)
