"""The pattern module (src/gruel/pattern.py) on its own: grammar, ratio and the common-centroid test.

check_centroid takes unit centres in um; the centres here are made by hand.
"""

import pytest

from gruel.pattern import DUMMY, INPUT, PatternError, check_centroid, check_ratio, parse, parse_ratio


def centres(grid, px=2.0, py=4.0):
    """Unit centres (um) of a parsed grid on a hand-made pitch, dummies left out; and the grid's centre."""
    units = {}
    for r, row in enumerate(grid.rows):
        for c, g in enumerate(row):
            if g != DUMMY:
                units.setdefault(g, []).append((c * px + 0.5, r * py + 1.0))
    return units, ((grid.ncols - 1) * px / 2 + 0.5, (grid.nrows - 1) * py / 2 + 1.0)


@pytest.mark.parametrize("text, expected", [
    # AABB on pitch 2 um: A at x 0.5 and 2.5 (mean 1.5), B at 4.5 and 6.5 (mean 5.5)
    ("AABB", ["A at (1.5000, 1.0000)", "B at (5.5000, 1.0000)"]),
    # ABAB: A at 0.5 and 4.5 (mean 2.5), B at 2.5 and 6.5 (mean 4.5)
    ("ABAB", ["A at (2.5000, 1.0000)", "B at (4.5000, 1.0000)"]),
])
def test_non_centroid_refused(text, expected):
    units, centre = centres(parse(text, inner_d=False))
    with pytest.raises(PatternError) as e:
        check_centroid(units, centre)
    for part in expected:
        assert part in str(e.value)


def test_centroid_pattern_accepted():
    grid = parse("ABBA/BAAB", inner_d=False)
    units, centre = centres(grid)
    cents = check_centroid(units, centre)
    assert set(cents) == {"A", "B"}


@pytest.mark.parametrize("units, off", [
    # A off-centre (x 1.0), B centred (x 1.5)
    ({"A": [(0.0, 0.0), (2.0, 0.0)], "B": [(1.0, 0.0), (2.0, 0.0)]}, "A at (1.0000, 0.0000)"),
    # B off-centre (x 1.0), A centred (x 1.5)
    ({"A": [(1.0, 0.0), (2.0, 0.0)], "B": [(0.0, 0.0), (2.0, 0.0)]}, "B at (1.0000, 0.0000)"),
    # B off-centre in y only (y 0.5)
    ({"A": [(1.5, 0.0)], "B": [(1.5, 0.5)]}, "B at (1.5000, 0.5000)"),
])
def test_unequal_centroids_refused_either_order(units, off):
    with pytest.raises(PatternError) as e:
        check_centroid(units, (1.5, 0.0))
    assert off in str(e.value)
    assert "(1.5000, 0.0000)" in str(e.value)  # the centre


@pytest.mark.parametrize("dx, dy, ok", [
    (0.0015, 0.0, False), (-0.0015, 0.0, False), (0.0, 0.0015, False),  # 1.5 nm off: refused
    (0.0005, 0.0, True), (-0.0005, 0.0, True), (0.0, 0.0005, True),  # 0.5 nm off: accepted
])
def test_centroid_tolerance_1nm(dx, dy, ok):
    units = {"A": [(1.5 + dx, 2.0 + dy)], "B": [(1.0, 2.0), (2.0, 2.0)]}
    if ok:
        check_centroid(units, (1.5, 2.0))
    else:
        with pytest.raises(PatternError):
            check_centroid(units, (1.5, 2.0))


def test_parse_mirror_row():
    grid = parse("DAAAADAAAAD", rows=2)
    row = (DUMMY,) + ("A",) * 4 + (INPUT,) + ("A",) * 4 + (DUMMY,)
    assert INPUT == "D"
    assert grid.rows == (row, row)
    assert grid.groups() == ["D", "A"]
    assert (grid.count("D"), grid.count("A"), grid.count(DUMMY)) == (2, 16, 4)


def test_rows_with_multirow_pattern_refused():
    with pytest.raises(PatternError, match="--rows"):
        parse("DAAD/DAAD", rows=2)


@pytest.mark.parametrize("text", ["1:", "a:b", "0:8", "1:-8", "1to8", "1", ":8"])
def test_parse_ratio_refused(text):
    with pytest.raises(PatternError, match="--ratio"):
        parse_ratio(text)


def test_parse_ratio_good():
    assert parse_ratio("1:8") == [1, 8]
    assert parse_ratio("1:4:4") == [1, 4, 4]


def test_check_ratio():
    grid = parse("DAAAADAAAAD", rows=2)
    with pytest.raises(PatternError, match="--ratio"):
        check_ratio(grid, [1, 4])
    with pytest.raises(PatternError, match="--ratio"):
        check_ratio(grid, [1, 8, 8])
    check_ratio(grid, [1, 8])
    check_ratio(grid, [2, 16])
