"""Tests of the logic bench's reader (benches/logic/run_logic.py)."""
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("run_logic", ROOT / "benches/logic/run_logic.py")
run_logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(run_logic)
parse = run_logic.parse_logic_output
Err = run_logic.LogicOutputError

GOOD = """case mid, no offset  T= 20.50 ...
FAIL t=1000: something went wrong
LOGIC checks = 7898
LOGIC failures = 2
LOGIC reset_unknowns = 3
LOGIC done_clocks = 27
LOGIC END
tb_nowla_cal.sv:252: $finish called at 55488500 (1ps)
"""


def test_known_output_gives_its_counts():
    assert parse(GOOD) == {"checks": 7898, "failures": 2, "reset_unknowns": 3, "done_clocks": 27}


def test_counts_are_not_swapped():
    swapped = GOOD.replace("failures = 2", "failures = 5").replace("reset_unknowns = 3", "reset_unknowns = 0")
    got = parse(swapped)
    assert got["failures"] == 5 and got["reset_unknowns"] == 0


@pytest.mark.parametrize("text", [
    "",                                                   # no output at all
    None,
    GOOD.replace("LOGIC END\n", ""),                      # stopped early (watchdog, crash)
    GOOD.replace("LOGIC failures = 2\n", ""),             # a count missing
    GOOD.replace("LOGIC reset_unknowns = 3\n", ""),
    GOOD.replace("failures = 2", "failures = two"),       # garbled value
    GOOD.replace("failures = 2", "failures = 2.5"),
    GOOD.replace("LOGIC failures = 2\n", "LOGIC failures = 2\nLOGIC failures = 0\n"),  # repeated
    GOOD.replace("checks = 7898", "checks = 0"),          # no checks made
    GOOD.replace("failures = 2", "failures = 9000"),      # more failures than checks
    GOOD + "LOGIC failures = 0\n",                        # a count after END
])
def test_missing_or_garbled_output_raises(text):
    with pytest.raises(Err):
        parse(text)
