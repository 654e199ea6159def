"""Periodic bench sources written out as pwl lists with every corner."""

from __future__ import annotations

import math
import re
import sys
from pathlib import Path

# ngspice 45 loses the breakpoint at the end of some rising edges of a periodic pulse source, and of a
# pwl with r=, through rounding. The step after such an edge starts near 15 ns and jumps the whole 1 ns
# ramp, so flops clocked by it miscount. Every corner is therefore written out.

Corner = tuple[float, str]

BEGIN = re.compile(r"^\* sources: (.*)$")
END = "* end of sources"


class StimulusError(ValueError):
    """A source that can't be written; the message names it."""


def _positive(name: str, value: float) -> None:
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise StimulusError(f"{name} must be a positive number, not {value!r}")


def clock(period: float, edge: float, stop: float, high: str) -> list[Corner]:
    """A square from 0 to high, rising at k x period and falling half a period later."""
    for name, value in (("period", period), ("edge", edge), ("stop", stop)):
        _positive(name, value)
    if 2 * edge >= period / 2:
        raise StimulusError(f"edge {edge:g} s is too long for a period of {period:g} s")

    corners: list[Corner] = []
    k = 0
    while k * period < stop:
        start = k * period
        corners += [(start, "0"), (start + edge, high), (start + period / 2, high),
                    (start + period / 2 + edge, "0")]
        k += 1
    return corners


def square(period: float, edge: float, stop: float, half: str) -> list[Corner]:
    """A square of +half and -half about 0 that starts mid-edge at t = 0 and rises first."""
    for name, value in (("period", period), ("edge", edge), ("stop", stop)):
        _positive(name, value)
    if edge >= period / 2:
        raise StimulusError(f"edge {edge:g} s is too long for a period of {period:g} s")

    if half.startswith("{") and half.endswith("}"):
        low = "{-(" + half[1:-1] + ")}"
    else:
        low = f"{-_number(half):g}"
    corners: list[Corner] = [(0.0, "0")]
    k = 0
    while k * period < stop:
        start = k * period
        corners += [(start + edge / 2, half), (start + period / 2 - edge / 2, half),
                    (start + period / 2 + edge / 2, low), (start + period - edge / 2, low)]
        k += 1
    corners.append((k * period, "0"))
    return corners


def pwl(name: str, nodes: str, corners: list[Corner]) -> str:
    """The source's card, continued over lines of at most 100 characters."""
    times = [t for t, _ in corners]
    if not corners or any(b <= a for a, b in zip(times, times[1:])):
        raise StimulusError(f"{name}: the corners' times must rise")
    words = [f"{t:.10g} {v}" for t, v in corners]
    lines, line = [f"{name} {nodes} pwl("], "+"
    for word in words:
        if len(line) + 1 + len(word) > 100:
            lines.append(line)
            line = "+"
        line += " " + word
    if len(line) + 1 > 100:
        lines.append(line)
        line = "+"
    lines.append(line + ")")
    return "\n".join(lines)


def _number(text: str) -> float:
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"(-?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise StimulusError(f"{text!r} is not a number")
    return float(match.group(1)) * units.get(match.group(2) or "", 1.0)


def source(line: str) -> str:
    """The card for one marker line: NAME NODE NODE clock|square key=value ..."""
    words = line.split()
    if len(words) < 4 or words[3] not in ("clock", "square"):
        raise StimulusError(f"'{line}': expected NAME NODE NODE clock|square key=value ...")
    name, nodes, kind = words[0], f"{words[1]} {words[2]}", words[3]
    settings = {}
    for word in words[4:]:
        key, sep, value = word.partition("=")
        if not sep or not value:
            raise StimulusError(f"'{line}': '{word}' is not key=value")
        settings[key] = value

    if "freq" in settings and "period" not in settings:
        settings["period"] = str(1 / _number(settings.pop("freq")))
    level = "high" if kind == "clock" else "half"
    wanted = {"period", "edge", "stop", level}
    if set(settings) != wanted:
        raise StimulusError(f"'{line}': {kind} takes edge, stop, {level} and period or freq")
    timing = {key: _number(settings[key]) for key in ("period", "edge", "stop")}
    if kind == "clock":
        corners = clock(timing["period"], timing["edge"], timing["stop"], settings["high"])
    else:
        corners = square(timing["period"], timing["edge"], timing["stop"], settings["half"])
    return pwl(name, nodes, corners)


def rewrite(text: str) -> str:
    """The deck with every block between a sources marker and its end written afresh."""
    out: list[str] = []
    lines = text.splitlines()
    i = 0
    while i < len(lines):
        match = BEGIN.match(lines[i])
        out.append(lines[i])
        i += 1
        if not match:
            continue
        cards = [source(part) for part in match.group(1).split(";")]
        while i < len(lines) and lines[i] != END:
            if BEGIN.match(lines[i]):
                raise StimulusError(f"line {i + 1}: a sources marker inside another's block")
            i += 1
        if i == len(lines):
            raise StimulusError(f"'{match.group(0)}' has no '{END}'")
        out += cards
    return "\n".join(out) + "\n"


def main(argv: list[str] | None = None) -> int:
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        print("usage: python -m gruel.stimulus DECK ...", file=sys.stderr)
        return 2
    written = {}
    try:
        for path in paths:
            text = Path(path).read_text()
            if not any(BEGIN.match(line) for line in text.splitlines()):
                raise StimulusError(f"{path}: no '* sources:' marker")
            written[path] = rewrite(text)
    except (OSError, StimulusError) as e:
        print(f"gruel stimulus: {e}", file=sys.stderr)
        return 2
    for path, text in written.items():
        Path(path).write_text(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
