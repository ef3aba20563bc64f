"""Reader for the text files that ngspice's ``wrdata`` writes.

The deck must ``set wr_vecnames`` so that the first line names the columns;
``set wr_singlescale`` is optional. ngspice writes a real vector as one column and a
complex vector as two columns (real, imaginary) under the same name; without
wr_singlescale the scale (e.g. ``frequency``) is repeated before every vector.
"""
from pathlib import Path

import numpy as np


def _is_number(tok):
    try:
        float(tok)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """Read a wrdata file into ``(scale_name, {name: array})``.

    The scale (first column) is returned under its own name as well. Complex vectors
    (a name given to two neighbouring columns) come back as complex arrays. Names are
    lower-cased. Raises FileNotFoundError for a missing file and ValueError for an
    empty file, a missing header, a line with the wrong number of fields or a field
    that is not a number, a NaN or infinity, or a repeated scale that differs.
    """
    p = Path(path)
    if not p.is_file():
        raise FileNotFoundError(f"no wrdata file {p}")
    lines = [ln for ln in p.read_text().splitlines() if ln.strip()]
    if not lines:
        raise ValueError(f"{p}: empty file")
    head = lines[0].split()
    if all(_is_number(t) for t in head):
        raise ValueError(f"{p}: no header line; write it with 'set wr_vecnames'")
    names = [t.lower() for t in head]
    ncol = len(names)
    rows = []
    for k, ln in enumerate(lines[1:], start=2):
        fields = ln.split()
        if len(fields) != ncol:
            raise ValueError(f"{p}:{k}: {len(fields)} fields, header has {ncol}")
        try:
            row = [float(x) for x in fields]
        except ValueError as exc:
            raise ValueError(f"{p}:{k}: not a number: {ln.strip()!r}") from exc
        rows.append(row)
    if not rows:
        raise ValueError(f"{p}: header but no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{p}: NaN or infinite value in the data")

    scale = names[0]
    out = {scale: data[:, 0]}
    i = 1
    while i < ncol:
        name = names[i]
        if name == scale:
            if not np.array_equal(data[:, i], data[:, 0]):
                raise ValueError(f"{p}: column {i + 1} repeats the scale with other values")
            i += 1
            continue
        if name in out:
            raise ValueError(f"{p}: vector {name} appears twice")
        if i + 1 < ncol and names[i + 1] == name:
            out[name] = data[:, i] + 1j * data[:, i + 1]
            i += 2
        else:
            out[name] = data[:, i]
            i += 1
    return scale, out
