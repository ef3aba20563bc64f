"""Tests of tools/runref.py: how generated records name a run (command, date, commit) and
never a folder of the machine."""
import datetime as dt
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import runref  # noqa: E402


def git(cwd, *args):
    subprocess.run(["git", "-c", "user.name=nowla-test", "-c", "user.email=test@nokit.invalid",
                    *args], cwd=cwd, check=True, capture_output=True, text=True)


@pytest.fixture
def clone(tmp_path):
    """A checkout elsewhere on the machine, with one commit and a run folder in it."""
    top = tmp_path / "Some_Clone"
    run = top / "build" / "signoff" / "nowla"
    run.mkdir(parents=True)
    (top / "README.md").write_text("x\n")
    git(top, "init", "-q")
    git(top, "add", "README.md")
    git(top, "commit", "-q", "-m", "First cut of the blocks")
    return top, run


def test_a_clone_folder_is_shown_relative_to_the_clone(clone, tmp_path):
    top, run = clone
    assert runref.shown(run) == "CLONE/build/signoff/nowla"
    c = runref.commit(run)
    assert c.startswith("commit ") and '("First cut of the blocks")' in c
    assert "uncommitted" not in c
    (top / "README.md").write_text("changed\n")
    assert runref.commit(run).endswith(", with uncommitted changes")


def test_project_folders_relative_to_the_project():
    assert runref.shown(ROOT / "build" / "signoff" / "nowla") == "build/signoff/nowla"
    assert runref.shown(ROOT / "doc" / "model.md") == "doc/model.md"
    assert runref.commit(ROOT).startswith("commit ")


def test_outside_any_checkout(tmp_path):
    d = tmp_path / "Run"
    d.mkdir()
    s = runref.shown(d)
    assert str(tmp_path) not in s and s == "OUTSIDE/Run"
    assert runref.commit(d) == "commit unknown (not in a git checkout)"


def test_command_shows_paths_only(clone, tmp_path):
    _, run = clone
    cmd = runref.shown_command([str(run), "--code-sweep", "build/code_sweep/nokit",
                                f"tt={run}/spec", "--out", "-j", "2"])
    # existing paths (also after NAME=) shown by their checkout; other words as given
    assert cmd == ("CLONE/build/signoff/nowla --code-sweep build/code_sweep/nokit "
                   "tt=CLONE/build/signoff/nowla/spec --out -j 2")
    assert str(tmp_path) not in cmd


def test_long_subject_is_cut(tmp_path):
    top = tmp_path / "c"
    top.mkdir()
    (top / "f").write_text("1\n")
    git(top, "init", "-q")
    git(top, "add", "f")
    git(top, "commit", "-q", "-m", "word " * 40)
    c = runref.commit(top)
    subject = c.split('("', 1)[1].rsplit('")', 1)[0]
    assert len(subject) == runref.SUBJECT_MAX and subject.endswith("...")


def test_commit_before_the_run(clone):
    # a record written after a later commit names the commit that the run had
    top, run = clone
    first = runref.commit(run)
    t_run = dt.datetime.now(dt.timezone.utc) + dt.timedelta(seconds=1)
    later = (t_run + dt.timedelta(seconds=5)).isoformat()
    (top / "README.md").write_text("y\n")
    git(top, "add", "README.md")
    subprocess.run(["git", "-c", "user.name=nowla-test", "-c", "user.email=test@nokit.invalid",
                    "commit", "-q", "-m", "A later commit"], cwd=top, check=True,
                   capture_output=True,
                   env={**os.environ, "GIT_COMMITTER_DATE": later, "GIT_AUTHOR_DATE": later})
    assert runref.commit(run, t_run) == first
    assert '("A later commit")' in runref.commit(run)
    assert runref.commit(run, t_run - dt.timedelta(days=3650)).startswith("commit unknown")
