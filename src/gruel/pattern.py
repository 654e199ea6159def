"""The pattern grammar and the common-centroid test."""

from __future__ import annotations

import re
import string
from dataclasses import dataclass
from fractions import Fraction

DUMMY = "dummy"  # group name of dummies
INPUT = "D"  # group name of a mirror's diode-connected input

CENTROID_TOL_UM = Fraction(1, 1000)  # 1 nm


class PatternError(ValueError):
    """A pattern that can't be used; the message says what was expected."""


@dataclass(frozen=True)
class Grid:
    """Units by row (row 0 at the bottom) and column; each entry is a group name or DUMMY."""

    rows: tuple[tuple[str, ...], ...]

    @property
    def ncols(self) -> int:
        return len(self.rows[0])

    @property
    def nrows(self) -> int:
        return len(self.rows)

    def groups(self) -> list[str]:
        """Active group names, the mirror input first, the rest in alphabetical order."""
        names = {g for row in self.rows for g in row if g != DUMMY}
        return sorted(names, key=lambda g: (g != INPUT, g))

    def count(self, group: str) -> int:
        return sum(row.count(group) for row in self.rows)


def parse(text: str, rows: int = 1, dummies: int = 0, inner_d: bool = True) -> Grid:
    """Read a pattern. inner_d: 'D' inside a row is a mirror input (False: refused, as for a pair)."""
    if rows < 1:
        raise PatternError(f"--rows: expected a whole number of 1 or more, got {rows}")
    if dummies < 0:
        raise PatternError(f"--dummies: expected a whole number of 0 or more, got {dummies}")
    if not text:
        raise PatternError("--pattern: empty; expected rows of letters A to Z separated by '/'")
    bad = sorted({c for c in text if c not in string.ascii_uppercase and c != "/"})
    if bad:
        shown = "".join(bad)
        raise PatternError(f"--pattern: characters {shown!r} not allowed; expected letters A to Z and '/'")
    given = text.split("/")
    if any(not r for r in given):
        raise PatternError(f"--pattern: empty row in {text!r}; expected letters between each '/'")
    if len(given) > 1 and rows != 1:
        raise PatternError(f"--rows: {rows} given with a pattern of {len(given)} rows; expected --rows only with a one-row pattern")
    lengths = [len(r) for r in given]
    if len(set(lengths)) > 1:
        raise PatternError(f"--pattern: rows of unequal length {lengths}; expected rows of equal length")
    if len(given) == 1:
        given = given * rows
    out = []
    for r in given:
        lead = len(r) - len(r.lstrip("D"))
        trail = len(r) - len(r.rstrip("D"))
        if lead == len(r):
            raise PatternError(f"--pattern: row {r!r} holds only dummies; expected at least one device")
        cells = []
        for i, c in enumerate(r):
            if c == "D" and (i < lead or i >= len(r) - trail):
                cells.append(DUMMY)
            elif c == "D":
                if not inner_d:
                    raise PatternError(f"--pattern: 'D' inside row {r!r}; expected 'D' only at the ends of a row here (edge dummies)")
                cells.append(INPUT)
            else:
                cells.append(c)
        out.append(tuple([DUMMY] * dummies + cells + [DUMMY] * dummies))
    return Grid(tuple(out))


def parse_ratio(text: str) -> list[int]:
    """'1:8' -> [1, 8]."""
    parts = text.split(":")
    ascii_whole = all(re.fullmatch(r"[0-9]+", p, flags=re.ASCII) for p in parts)
    terms = [int(p) for p in parts] if ascii_whole else []
    if len(terms) < 2 or any(t < 1 for t in terms):
        raise PatternError(f"--ratio: {text!r}; expected whole numbers of 1 or more joined by ':', such as 1:8")
    return terms


def check_ratio(grid: Grid, terms: list[int]) -> None:
    """The counts of the groups (input first, then outputs A to Z) must give the ratio exactly."""
    groups = grid.groups()
    counts = [grid.count(g) for g in groups]
    if INPUT not in groups:
        raise PatternError("--pattern: no diode-connected input ('D' inside a row); expected one for a mirror")
    if len(terms) != len(groups):
        raise PatternError(
            f"--ratio: {len(terms)} terms for {len(groups)} groups ({', '.join(_label(g) for g in groups)}); "
            f"expected one term per group, the input first")
    # counts proportional to terms: counts[i] * terms[0] == counts[0] * terms[i]
    if any(c * terms[0] != counts[0] * t for c, t in zip(counts, terms)):
        have = ":".join(str(c) for c in counts)
        want = ":".join(str(t) for t in terms)
        raise PatternError(f"--ratio: the pattern gives {have} ({', '.join(_label(g) for g in groups)}); expected {want}")


def check_equal_counts(grid: Grid) -> None:
    """A pair: exactly two groups of equal count."""
    groups = grid.groups()
    counts = {g: grid.count(g) for g in groups}
    if len(groups) != 2:
        raise PatternError(f"--pattern: {len(groups)} group{'s' if len(groups) != 1 else ''} ({', '.join(groups)}); expected two groups, such as A and B")
    a, b = groups
    if counts[a] != counts[b]:
        raise PatternError(f"--pattern: {counts[a]} unit{'s' if counts[a] != 1 else ''} of {a} and {counts[b]} of {b}; expected equal counts")


def _label(g: str) -> str:
    return "input D" if g == INPUT else g


def _exact(v) -> Fraction:
    """A coordinate as an exact fraction; a float is read as the decimal it prints as (1.85, not 1.8500000000000000888)."""
    return Fraction(repr(v)) if isinstance(v, float) else Fraction(v)


def centroids(units: dict[str, list[tuple[float, float]]]) -> dict[str, tuple[Fraction, Fraction]]:
    """Each group's centroid (mean of its unit centres), exact."""
    out = {}
    for g, pts in units.items():
        n = len(pts)
        if n == 0:
            raise PatternError(f"group {g}: no units")
        out[g] = (sum(_exact(x) for x, _ in pts) / n, sum(_exact(y) for _, y in pts) / n)
    return out


def check_centroid(units: dict[str, list[tuple[float, float]]], centre: tuple[float, float]) -> dict[str, tuple[Fraction, Fraction]]:
    """Every group's centroid equals centre to 1 nm in x and y; refuse otherwise, naming each centroid.

    units: group -> unit centres in um (dummies left out); centre: the array's centre in um.
    """
    cents = centroids(units)
    cx, cy = _exact(centre[0]), _exact(centre[1])
    off = [g for g, (x, y) in cents.items() if abs(x - cx) > CENTROID_TOL_UM or abs(y - cy) > CENTROID_TOL_UM]
    if off:
        listed = "; ".join(f"{_label(g)} at ({float(x):.4f}, {float(y):.4f})" for g, (x, y) in cents.items())
        raise PatternError(
            f"--pattern: not common-centroid: {listed}; expected every group at the centre "
            f"({float(cx):.4f}, {float(cy):.4f}) um to 1 nm")
    return cents
