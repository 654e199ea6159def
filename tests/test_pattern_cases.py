"""The pattern checker on its own, from the cases in tests/cases/patterns/cases.txt."""

import json
import re
from decimal import Decimal
from fractions import Fraction

import pytest

from conftest import CASES

from gruel.pattern import PatternError, check_centroid

UNITS = {"pair": ("pfet_01v8_lvt:w=4,l=0.5", "nwell"), "mirror": ("nfet_01v8_lvt:w=2,l=1", "ptap")}
TOL = 2e-4  # um: the message prints each figure to 0.1 nm, and an offset is a difference of two of them
NUM = r"(-?\d+\.\d+)"


def read_cases():
    rows = []
    for line in (CASES / "patterns" / "cases.txt").read_text().splitlines()[1:]:
        if not line.strip() or line.startswith("#"):
            continue
        kind, pattern, nrows, ndum, ratio, verdict, cents = (s.strip() for s in line.split("|"))
        offsets = {}
        if cents != "-":
            for item in cents.split():
                g, xy = item.split("=")
                dx, dy = xy.split(",")
                offsets[g] = (Fraction(dx), Fraction(dy))
        rows.append(pytest.param(kind, pattern, int(nrows), int(ndum), ratio, verdict, offsets,
                                 id=f"{kind}-{pattern}-r{nrows}-d{ndum}-{ratio}"))
    return rows


def argv_of(kind, pattern, nrows, ndum, ratio):
    unit, guard = UNITS[kind]
    argv = [kind, "--unit", unit, "--pattern", pattern, "--rows", str(nrows), "--dummies", str(ndum),
            "--guard", guard, "-o", "build/cell"]
    if kind == "mirror":
        argv += ["--ratio", ratio]
    return argv


@pytest.mark.parametrize("kind, pattern, nrows, ndum, ratio, verdict, offsets", read_cases())
def test_pattern_case(kind, pattern, nrows, ndum, ratio, verdict, offsets, gruel, tmp_path, monkeypatch,
                      request):
    monkeypatch.chdir(tmp_path)
    code, out, err = gruel(argv_of(kind, pattern, nrows, ndum, ratio))
    if verdict == "pass":
        assert (code, err) == (0, "")
        rep = json.loads((tmp_path / "build" / "cell" / "cell.placement.json").read_text())
        assert rep["groups"]
        for g, d in rep["groups"].items():
            assert d["centroid_um"] == pytest.approx(rep["centre_um"], abs=1e-4), g
        return

    arg, _, text = verdict.removeprefix("fail ").partition(": ")
    assert code == 2
    assert out == ""
    lines = err.splitlines()
    assert len(lines) == 1, err
    assert re.search(rf"(^|[\s'\"]){re.escape(arg)}([:\s'\"]|$)", lines[0]), lines[0]
    assert text in lines[0]
    assert list(tmp_path.iterdir()) == []  # no build/, no output folder, no temporary folder
    if not offsets:
        return

    # each group's centroid in the message, against the hand figures
    named = {g: (float(x), float(y)) for g, x, y in re.findall(rf"(?:input )?\b([A-Z]) at \({NUM}, {NUM}\)", lines[0])}
    assert sorted(named) == sorted(offsets), lines[0]
    (cx, cy), = [(float(x), float(y)) for x, y in re.findall(rf"centre \({NUM}, {NUM}\)", lines[0])]
    # pitches of the same unit: from the good build of the kind (tests/conftest.py); a mirror's pitch_y
    # depends on its number of output groups, so a y offset is only given for a mirror with one output
    _, rep = request.getfixturevalue("pair" if kind == "pair" else "mir8")
    px, py = rep["pitch_um"]
    if kind == "mirror" and any(dy for _, dy in offsets.values()):
        assert len(ratio.split(":")) == 2, "a y offset needs the mir8 pitch_y: one output group"
    for g, (dx, dy) in offsets.items():
        gx, gy = named[g]
        assert gx - cx == pytest.approx(float(dx) * px, abs=TOL), (g, lines[0])
        assert gy - cy == pytest.approx(float(dy) * py, abs=TOL), (g, lines[0])


def test_cases_file():
    cases = read_cases()
    assert len(cases) >= 40
    kinds = {(c.values[0], c.values[5].split(":")[0]) for c in cases}
    assert {("pair", "pass"), ("pair", "fail --pattern"), ("mirror", "pass"), ("mirror", "fail --pattern")} <= kinds
    # the cases the issue names
    listed = {(c.values[0], c.values[1], c.values[5].split()[0]) for c in cases}
    for kind, pattern, verdict in [("pair", "ABBA/BAAB", "pass"), ("pair", "ABAB", "fail"), ("pair", "AABB", "fail"),
                                   ("pair", "AAAA/BBBB", "fail"), ("pair", "ABBA/ABBA", "pass"),
                                   ("pair", "ABB", "fail"), ("pair", "ABDBA", "fail")]:
        assert (kind, pattern, verdict) in listed


# ---------------------------------------------------------------------------------------------
# check_centroid on hand-made unit centres (um)

# ABBA/BAAB on a 1 um by 2 um pitch: columns at x 0.5 to 3.5, rows at y 1 and 3; every group at (2, 2).
BASE = {
    "A": [("0.5", "1"), ("3.5", "1"), ("1.5", "3"), ("2.5", "3")],
    "B": [("1.5", "1"), ("2.5", "1"), ("0.5", "3"), ("3.5", "3")],
}
CENTRE = (2.0, 2.0)


def shifted(group: str, axis: int, nm: str, units: str = "all") -> dict[str, list[tuple[float, float]]]:
    """BASE with `group` moved by `nm` along axis 0 (x) or 1 (y): every unit (units="all", the centroid moves
    by nm) or its first unit by 4 x nm (units="one", the centroid moves by nm). Decimal first, then float."""
    out = {}
    for g, pts in BASE.items():
        moved = []
        for i, p in enumerate(pts):
            p = [Decimal(v) for v in p]
            if g == group and (units == "all" or i == 0):
                p[axis] += Decimal(nm) / 1000 * (1 if units == "all" else 4)
            moved.append((float(p[0]), float(p[1])))
        out[g] = moved
    return out


def test_base_is_centroid():
    units = {g: [(float(x), float(y)) for x, y in pts] for g, pts in BASE.items()}
    cents = check_centroid(units, CENTRE)
    assert {g: (float(x), float(y)) for g, (x, y) in cents.items()} == {"A": (2.0, 2.0), "B": (2.0, 2.0)}


OFF_CASES = [(g, axis, sign, units, first)
             for g in ("A", "B") for axis in (0, 1) for sign in ("", "-") for units in ("all", "one")
             for first in ("A", "B")]


def ordered(units: dict, first: str) -> dict:
    return {g: units[g] for g in sorted(units, key=lambda g: g != first)}


@pytest.mark.parametrize("group, axis, sign, units, first", OFF_CASES,
                         ids=[f"{g}-{'xy'[a]}-{s or '+'}-{u}-{f}first" for g, a, s, u, f in OFF_CASES])
def test_1p5nm_off_refused(group, axis, sign, units, first):
    pts = ordered(shifted(group, axis, sign + "1.5", units), first)
    assert list(pts)[0] == first
    with pytest.raises(PatternError) as e:
        check_centroid(pts, CENTRE)
    msg = str(e.value)
    assert msg.startswith("--pattern: not common-centroid")
    named = {g: (float(x), float(y)) for g, x, y in re.findall(rf"\b([A-Z]) at \({NUM}, {NUM}\)", msg)}
    assert sorted(named) == ["A", "B"]  # each group's centroid in the message
    want = [2.0, 2.0]
    want[axis] += (-1 if sign else 1) * 0.0015
    assert named[group] == pytest.approx(tuple(want), abs=1e-4)
    other = "B" if group == "A" else "A"
    assert named[other] == pytest.approx((2.0, 2.0), abs=1e-4)
    assert "centre (2.0000, 2.0000)" in msg


@pytest.mark.parametrize("group, axis, sign, units, first", OFF_CASES,
                         ids=[f"{g}-{'xy'[a]}-{s or '+'}-{u}-{f}first" for g, a, s, u, f in OFF_CASES])
def test_0p5nm_off_accepted(group, axis, sign, units, first):
    cents = check_centroid(ordered(shifted(group, axis, sign + "0.5", units), first), CENTRE)
    want = [Fraction(2), Fraction(2)]
    want[axis] += Fraction(sign + "0.5") / 1000
    assert cents[group] == tuple(want)  # exact: each coordinate is read as the decimal it prints as


@pytest.mark.parametrize("nm, ok", [("1.0", True), ("-1.0", True), ("1.005", False), ("-1.005", False)])
def test_1nm_is_the_edge(nm, ok):
    """The centroid equals the centre to 1 nm: 1.0 nm off is accepted, 1.005 nm off is refused."""
    pts = shifted("A", 0, nm)
    if ok:
        check_centroid(pts, CENTRE)
    else:
        with pytest.raises(PatternError):
            check_centroid(pts, CENTRE)
