"""How generated records name a run: by its command, date and commit, never by a folder of
the machine that made it.

    shown(path)         a path as a record prints it: relative to this project
                        (build/signoff/nowla); in another git checkout, such as CI's clean
                        clone, relative to that one behind CLONE/ (CLONE/build/signoff/nowla);
                        outside both, its last name behind OUTSIDE/
    shown_command(args) a command line with every argument that names an existing or an
                        absolute file or folder (also NAME=PATH) shown so
    commit(path, when)  'commit abc1234 ("subject", cut at 72 characters)': the last commit
                        before `when` (the run's time; else the latest) of the checkout that
                        holds path (', with uncommitted changes' when that is the checkout's
                        HEAD and its tracked files differ from it now); 'commit unknown
                        (...)' outside one

Used by tools/datasheet_plots.py, tools/write_s2p.py and benches/model/records.py.
"""
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SUBJECT_MAX = 72          # a commit's subject is cut to this many characters
CLONE = "CLONE"           # stands for another checkout of the repository
OUTSIDE = "OUTSIDE"       # stands for a folder outside any checkout


def _git(folder, *args):
    """git's stdout in `folder`, or None when git is missing or fails there."""
    try:
        p = subprocess.run(["git", "-C", str(folder), *args], capture_output=True, text=True,
                           stdin=subprocess.DEVNULL, timeout=60)
    except (OSError, subprocess.TimeoutExpired):
        return None
    return p.stdout.strip() if p.returncode == 0 else None


def _folder(path):
    """The nearest existing folder at or above path."""
    d = Path(path).absolute()
    if d.is_file():
        d = d.parent
    while not d.is_dir():
        d = d.parent
    return d


def checkout(path):
    """The root of the git checkout that holds path, or None."""
    top = _git(_folder(path), "rev-parse", "--show-toplevel")
    return Path(top) if top else None


def _relative(p, base):
    for a, b in ((p, Path(base).absolute()), (p.resolve(), Path(base).resolve())):
        try:
            return str(a.relative_to(b))
        except ValueError:
            continue
    return None


def shown(path):
    p = Path(path).absolute()
    rel = _relative(p, ROOT)
    if rel is not None:
        return rel
    top = checkout(p)
    if top is not None:
        rel = _relative(p, top)
        if rel is not None:
            return f"{CLONE}/{rel}" if rel != "." else CLONE
    return f"{OUTSIDE}/{p.name}"


def _is_path(word):
    return bool(word) and not word.startswith("-") and (word.startswith("/")
                                                        or Path(word).exists())


def shown_command(args):
    """The arguments joined by spaces, each path (or NAME=PATH) that exists or is absolute
    shown by shown()."""
    out = []
    for arg in args:
        arg = str(arg)
        name, eq, val = arg.partition("=")
        if eq and not arg.startswith("-") and _is_path(val):
            out.append(f"{name}={shown(val)}")
        elif _is_path(arg):
            out.append(shown(arg))
        else:
            out.append(arg)
    return " ".join(out)


def commit(path, when=None):
    """when (a datetime with its time zone, the run's time): the checkout's last commit
    before it, so that a record written later names the commit that the run had."""
    top = checkout(path)
    if top is None:
        return "commit unknown (not in a git checkout)"
    args = ["log", "-1", "--format=%H %h %s"]
    if when is not None:
        args.append(f"--before={when.isoformat()}")
    line = _git(top, *args)
    if not line:
        return "commit unknown (no commit in its checkout" + (
            " before the run)" if when is not None else ")")
    full, h, subject = (line.split(" ", 2) + [""])[:3]
    if len(subject) > SUBJECT_MAX:
        subject = subject[:SUBJECT_MAX - 3].rstrip() + "..."
    dirty = (_git(top, "rev-parse", "HEAD") == full
             and _git(top, "status", "--porcelain", "--untracked-files=no"))
    return f'commit {h} ("{subject}")' + (", with uncommitted changes" if dirty else "")
