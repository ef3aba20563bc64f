"""Tests of tools/write_s2p.py: the Touchstone views read back as written, in Touchstone's
S11 S21 S12 S22 order, and a missing or garbled run fails."""
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import write_s2p as ws  # noqa: E402

F = np.array([1e9, 5.5e9, 15e9])
# unequal entries, so that a swapped S21/S12 or a conjugate is seen
S = {"s_1_1": [0.1 + 0.2j, -0.3 + 0.05j, 0.2 - 0.1j],
     "s_2_1": [2.0 - 1.0j, 5.0 + 3.0j, 0.5 + 0.1j],
     "s_1_2": [0.01 + 0.0j, 0.02 - 0.01j, 0.03 + 0.02j],
     "s_2_2": [-0.2 + 0.1j, 0.1 + 0.1j, -0.05 - 0.3j]}


def fake_run(tmp_path, corners=ws.CORNERS, code_lines="code = 25\n"):
    run = tmp_path / "run"
    for c in corners:
        d = run / "spec" / "rf" / c
        d.mkdir(parents=True)
        head = " frequency " + " ".join(f"{n} {n}" for n in S)
        rows = [head]
        for k, f in enumerate(F):
            rows.append(f" {f:.12e} " + " ".join(f"{S[n][k].real:.12e} {S[n][k].imag:.12e}"
                                                 for n in S))
        (d / "sp.txt").write_text("\n".join(rows) + "\n")
        (d / "command.log").write_text("s21_db = 16\n" + code_lines)
    return run


def test_round_trip(tmp_path):
    out = tmp_path / "views"
    paths = ws.write_views(fake_run(tmp_path), out)
    assert [p.name for p in paths] == [f"nowla_{c}.s2p" for c in ws.CORNERS]
    n = skrf.Network(str(paths[0]))
    assert np.allclose(n.f, F)
    assert np.allclose(n.s[:, 1, 0], S["s_2_1"])      # S21, not S12
    assert np.allclose(n.s[:, 0, 1], S["s_1_2"])
    assert np.allclose(n.s[:, 0, 0], S["s_1_1"])
    assert np.allclose(n.s[:, 1, 1], S["s_2_2"])
    text = paths[0].read_text()
    assert "code 25" in text and "generated" in text
    # the run by its command and commit, never by a folder of the machine
    assert str(tmp_path) not in text and "commit unknown (not in a git checkout)" in text


def test_missing_corner_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        ws.write_views(fake_run(tmp_path, corners=("tt", "ss_cold")), tmp_path / "v")
    with pytest.raises(FileNotFoundError):
        ws.write_views(tmp_path / "none", tmp_path / "v")


def test_garbled_fails(tmp_path):
    run = fake_run(tmp_path)
    (run / "spec" / "rf" / "tt" / "sp.txt").write_text(" frequency s_1_1 s_1_1\n 1e9 x 0\n")
    with pytest.raises(ValueError):
        ws.write_views(run, tmp_path / "v")


@pytest.mark.parametrize("lines", ["", "code = 25\ncode = 26\n"])
def test_code_must_be_one(tmp_path, lines):
    with pytest.raises(ValueError, match="code"):
        ws.write_views(fake_run(tmp_path, code_lines=lines), tmp_path / "v")
