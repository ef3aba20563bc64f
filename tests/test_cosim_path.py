"""The calibrating benches from a folder whose path holds capitals: ngspice lowercases
d_cosim's sim_args, so benches/nowla_bench.py copies the logic's image into the run folder
and names it relative to it; a co-simulator that loads with mismatched ports fails the
bench with a clear message. The plain decks (whole, power) name the image by $ROOT, which
signoff turns into a lowercase link in each run folder: one `signoff sim` of the whole bench
into a folder with capitals, elsewhere than the default run folder, shows it (marked slow:
about 5 minutes, run by `make unit` as by CI). Needs `make rtl`
(build/rtl/nowla_cal_cosim.vvp), ngspice, and for the slow test signoff and `make`."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import nowla_bench as nb  # noqa: E402

# reset released at 52 ns, 40 MHz clock: after reset cal_en = 1 and the first trial code is 32
DECK = """* logic alone in d_cosim
.param vdd = 1.2
.include nowla_logic.inc
vsup vdd 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 5n 100p 100p 12.4n 25n)
rclk clk_s clk 50
cclk clk 0 10f
vrst rst_n 0 pwl(0 0 52n 0 52.1n {vdd})
vcmp cmp 0 0
.control
tran 100p 150n
meas tran cal_en_end find v(l_cal_en) at=149n
meas tran b5_end find v(l_b5) at=149n
.endc
.end
"""


@pytest.fixture
def capital_dir(tmp_path, monkeypatch):
    d = tmp_path / "Nowla_Run" / "Cal"
    d.mkdir(parents=True)
    header = tmp_path / "Header.spice"
    header.write_text("* empty header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(header))
    return d


def test_logic_loads_from_a_path_with_capitals(capital_dir):
    nb.setup(capital_dir)
    log = nb.run_ngspice(capital_dir, "logic", DECK, cpu_minutes=2)
    f = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in ("cal_en_end", "b5_end"):
            f[parts[0].strip()] = float(parts[1].split()[0])
    assert f["cal_en_end"] > 1.1      # cal_en high during the search
    assert f["b5_end"] > 1.1          # first trial code 32: the MSB set


def test_mismatched_cosim_fails_clearly(capital_dir):
    nb.setup(capital_dir)
    inc = capital_dir / "nowla_logic.inc"
    # the image named by an absolute path with capitals, as before the copy: not found
    inc.write_text(inc.read_text().replace("./nowla_cal_cosim.vvp",
                                           str(capital_dir / "nowla_cal_cosim.vvp")))
    with pytest.raises(nb.BenchError, match="d_cosim"):
        nb.run_ngspice(capital_dir, "logic", DECK, cpu_minutes=2)


def test_include_names_the_image_by_root():
    # the plain decks include benches/nowla_logic.inc as it is: the image by $ROOT, which
    # signoff replaces by a link in the run folder; nothing relative to a fixed folder depth
    inc = (ROOT / "benches" / "nowla_logic.inc").read_text()
    args = re.findall(r"sim_args=\[\"([^\"]*)\"\]", inc)
    assert args == [nb.LOGIC_VVP_ROOT]
    assert "../" not in inc
    assert (ROOT / nb.LOGIC_VVP_ROOT.replace("$ROOT/", "")).resolve() == \
        (ROOT / "build" / "rtl" / "nowla_cal_cosim.vvp").resolve()
    for deck in ("whole.sp", "power.sp"):
        assert ".include benches/nowla_logic.inc" in (ROOT / "benches" / deck).read_text()


@pytest.mark.slow
def test_whole_bench_into_a_folder_with_capitals(tmp_path):
    """`signoff sim signoff/nowla.toml whole --corner tt --out DIR`, DIR with capitals and at
    another depth than build/signoff/NAME: the logic loads and calibrates, the tone's gain
    meets the function row."""
    out = tmp_path / "Run_Out" / "Whole_Case"
    proc = subprocess.run(["signoff", "sim", "signoff/nowla.toml", "whole", "--corner", "tt",
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=40 * 60)
    text = proc.stdout + proc.stderr
    assert proc.returncode == 0, text[-3000:]
    run = out / "spec" / "whole" / "tt"
    deck = (run / "run.sp").read_text()
    (arg,) = re.findall(r"sim_args=\[\"([^\"]*)\"\]", deck)
    # a name inside the run folder, lowercase, that reaches the logic's image
    assert arg == arg.lower() and "/" not in arg.removeprefix("./"), arg
    assert (run / arg).resolve() == (ROOT / "build" / "rtl" / "nowla_cal_cosim.vvp").resolve()
    log = (run / "run.log").read_text()
    assert not re.search(r"mismatched XSPICE|unable to open", log, re.I)
    fig = dict(re.findall(r"\b(done|clip|code|gain_db)=(\S+?),?(?=\s|$)", text))
    assert float(fig["done"]) == 1 and float(fig["clip"]) == 0, text[-2000:]
    assert 10 <= float(fig["code"]) <= 53
    assert float(fig["gain_db"]) >= 10
    assert re.search(r"row function_tt, met\b", text), text[-2000:]
