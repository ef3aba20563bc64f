"""benches/nowla_bench.py run_ngspice: its limit counts ngspice's CPU time, not wall time.
A deck that spins is ended at its CPU limit with a clear error; a deck that waits longer than
the limit (a child process that sleeps, as a run waits for a core at nice 19) while using
little CPU itself is not ended. Needs ngspice."""
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import nowla_bench as nb  # noqa: E402

SPIN = """* spins in the interpreter until its CPU limit
r1 1 0 1k
.control
let i = 0
while 1
  let i = i + 1
end
.endc
.end
"""

WAIT = """* waits 4 s of wall time in a child process, then prints a figure
r1 1 0 1k
.control
op
shell sleep 4
echo waited = 1
.endc
.end
"""


def test_spinning_deck_ends_at_its_cpu_limit(tmp_path):
    t0 = time.monotonic()
    with pytest.raises(nb.BenchError, match=r"limit of .* CPU-minutes"):
        nb.run_ngspice(tmp_path, "spin", SPIN, cpu_minutes=2 / 60)
    # ended near 2 CPU-s (a limit read as minutes, 120 s, would not end by now)
    assert time.monotonic() - t0 < 60
    assert (tmp_path / "spin.log").exists()


def test_waiting_is_not_counted(tmp_path):
    t0 = time.monotonic()
    log = nb.run_ngspice(tmp_path, "wait", WAIT, cpu_minutes=2 / 60)
    assert time.monotonic() - t0 >= 4          # longer than the 2 s limit in wall time
    assert nb.figures(log, ["waited"]) == {"waited": 1.0}


def test_a_failing_deck_is_not_taken_for_the_limit(tmp_path):
    # a deck that exits with an error fails as such, not as a CPU limit
    with pytest.raises(nb.BenchError, match="failed") as e:
        nb.run_ngspice(tmp_path, "bad", "* bad\n.control\nsource no_such_file.sp\nquit 1\n"
                       ".endc\n.end\n", cpu_minutes=1)
    assert "CPU-minutes" not in str(e.value)
