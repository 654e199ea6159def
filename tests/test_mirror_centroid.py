"""Step 1: the centroids of DAAAADAAAAD on 2 rows against a hand calculation.

Unit centre: x = col * pitch_x + diff_len / 2, y = row * pitch_y + w / 2 (um), the unit's diffusion drawn
from (col * pitch_x, row * pitch_y). diff_len is twice the x of column 0.
"""

import pytest

TOL = 1e-4  # um


def test_centroids_by_hand(mir8):
    _, rep = mir8
    px, py = rep["pitch_um"]
    w = rep["unit"]["w_um"]
    first = next(u for u in rep["units"] if u["row"] == 0 and u["col"] == 0)
    diff_len = 2 * first["x_um"]

    def x(col):
        return col * px + diff_len / 2

    def y(row):
        return row * py + w / 2

    # D: the inner D, column 5 of rows 0 and 1
    d_x = (x(5) + x(5)) / 2
    d_y = (y(0) + y(1)) / 2
    # A: columns 1-4 and 6-9 of rows 0 and 1 (mean column (1+2+3+4+6+7+8+9)/8 = 5)
    a_cols = [1, 2, 3, 4, 6, 7, 8, 9]
    a_x = sum(x(c) for c in a_cols) * 2 / 16
    a_y = sum(y(r) for r in (0, 1)) * 8 / 16
    # array centre: all 22 units, columns 0-10 of both rows
    c_x = sum(x(c) for c in range(11)) / 11
    c_y = (y(0) + y(1)) / 2
    assert d_x == pytest.approx(5 * px + diff_len / 2, abs=TOL)
    assert d_y == pytest.approx(py / 2 + w / 2, abs=TOL)

    groups = rep["groups"]
    assert groups["D"]["centroid_um"] == pytest.approx([d_x, d_y], abs=TOL)
    assert groups["A"]["centroid_um"] == pytest.approx([a_x, a_y], abs=TOL)
    assert rep["centre_um"] == pytest.approx([c_x, c_y], abs=TOL)
    # every unit at its hand-computed place
    for u in rep["units"]:
        assert [u["x_um"], u["y_um"]] == pytest.approx([x(u["col"]), y(u["row"])], abs=TOL), u


def test_counts(mir8):
    _, rep = mir8
    assert rep["groups"]["D"]["count"] == 2
    assert rep["groups"]["D"]["role"] == "input"
    assert rep["groups"]["A"]["count"] == 16
    assert rep["groups"]["A"]["role"] == "output"
    assert rep["dummies"] == 4
    dummies = sorted((u["row"], u["col"]) for u in rep["units"] if u["group"] == "dummy")
    assert dummies == [(0, 0), (0, 10), (1, 0), (1, 10)]
    assert (rep["rows"], rep["cols"]) == (2, 11)
