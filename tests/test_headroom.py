"""benches/sizing/headroom.py: the need and the figures there from held-code lines."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "sizing"))
import headroom as h  # noqa: E402


def lines(rows):
    return "\n".join(f"held code={c} gm_ms={g} vds1={v} vdss1={s} id1_ma={i} vx_mv={x}"
                     for c, g, v, s, i, x in rows)


ROWS = [(28, 38.0, 0.40, 0.20, 4.0, 6.0), (30, 38.5, 0.39, 0.21, 4.1, 2.0),
        (32, 39.0, 0.38, 0.22, 4.2, -2.0), (34, 39.4, 0.37, 0.23, 4.3, -6.0)]


def test_need_at_the_sign_change():
    r = h.at_need(h.parse(lines(ROWS)))
    assert r["need"] == pytest.approx(31.0)          # halfway between 30 and 32
    assert r["vds1"] == pytest.approx(0.385)
    assert r["vdss1"] == pytest.approx(0.215)
    assert r["slope"] == pytest.approx(0.25)         # (39.0 - 38.5) / 2
    assert r["slope_mid"] == pytest.approx(0.225)    # (39.4 - 38.5) / 4


def test_order_of_lines_does_not_matter():
    assert h.at_need(h.parse(lines(ROWS[::-1])))["need"] == pytest.approx(31.0)


def test_need_past_the_top_is_marked_not_guessed():
    rows = [(c, g, v, s, i, abs(x) + 1) for c, g, v, s, i, x in ROWS]
    r = h.at_need(h.parse(lines(rows)))
    assert r["need"] == float("inf") and r["vds1"] == pytest.approx(0.37)
    rows = [(c, g, v, s, i, -abs(x) - 1) for c, g, v, s, i, x in ROWS]
    assert h.at_need(h.parse(lines(rows)))["need"] == float("-inf")


def test_garbled_or_short_input_fails():
    with pytest.raises(h.HeadroomError):
        h.parse(lines(ROWS).replace("gm_ms=38.5", "gm_ms=3x8.5"))
    with pytest.raises(h.HeadroomError):
        h.parse(lines(ROWS[:2]))
    with pytest.raises(h.HeadroomError):      # no mid-range codes 30 and 34
        h.at_need(h.parse(lines([r for r in ROWS if r[0] != 34] + [(40, 40, .3, .2, 5, -9)])))
