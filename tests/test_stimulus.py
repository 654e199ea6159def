"""Bench sources written out corner by corner, and the decks that use them."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from gruel import stimulus
from gruel.stimulus import StimulusError

ROOT = Path(__file__).resolve().parents[1]


def test_clock_has_both_corners_of_every_edge():
    corners = stimulus.clock(10e-6, 1e-9, 30e-6, "{vdd}")
    assert len(corners) == 12
    assert corners[:4] == [(0, "0"), (1e-9, "{vdd}"), (5e-6, "{vdd}"), (5e-6 + 1e-9, "0")]
    rises = [t for (t, v), (_, before) in zip(corners[1:], corners) if v != "0" and before == "0"]
    assert rises == pytest.approx([1e-9, 10.001e-6, 20.001e-6])


def test_clock_edge_limit():
    stimulus.clock(10e-6, 2.499e-6, 10e-6, "1")
    with pytest.raises(StimulusError, match="too long"):
        stimulus.clock(10e-6, 2.5e-6, 10e-6, "1")


def test_square_starts_mid_edge_and_swaps_sign():
    corners = stimulus.square(1e-6, 20e-9, 2e-6, "{swing/2}")
    assert corners[0] == (0.0, "0")
    assert corners[1] == (pytest.approx(10e-9), "{swing/2}")
    assert corners[3] == (pytest.approx(510e-9), "{-(swing/2)}")
    assert corners[-1] == (pytest.approx(2e-6), "0")
    assert stimulus.square(1e-6, 20e-9, 1e-6, "25m")[3][1] == "-0.025"


def test_square_edge_limit():
    stimulus.square(1e-6, 0.499e-6, 1e-6, "1")
    with pytest.raises(StimulusError, match="too long"):
        stimulus.square(1e-6, 0.5e-6, 1e-6, "1")


@pytest.mark.parametrize("period, edge, stop", [(0, 1e-9, 1e-6), (1e-6, -1e-9, 1e-6), (1e-6, 1e-9, float("nan"))])
def test_timing_must_be_positive(period, edge, stop):
    with pytest.raises(StimulusError, match="positive"):
        stimulus.clock(period, edge, stop, "1")


def test_pwl_lines_and_order():
    card = stimulus.pwl("Vclk", "clk 0", stimulus.clock(10e-6, 1e-9, 100e-6, "{vdd}"))
    assert card.startswith("Vclk clk 0 pwl(\n+ 0 0 ")
    assert card.endswith(")")
    assert max(len(line) for line in card.splitlines()) <= 100
    with pytest.raises(StimulusError, match="must rise"):
        stimulus.pwl("V1", "a 0", [(0.0, "0"), (1e-9, "1"), (1e-9, "0")])
    with pytest.raises(StimulusError, match="must rise"):
        stimulus.pwl("V1", "a 0", [])


def test_source_reads_a_marker_line():
    card = stimulus.source("Vr a b square freq=1meg edge=20n stop=1u half=25m")
    assert card == "Vr a b pwl(\n+ 0 0 1e-08 25m 4.9e-07 25m 5.1e-07 -0.025 9.9e-07 -0.025 1e-06 0)"


@pytest.mark.parametrize("line, message", [
    ("Vclk clk 0", "expected NAME"),
    ("Vclk clk 0 triangle period=1u edge=1n stop=1u high=1", "expected NAME"),
    ("Vclk clk 0 clock period=1u edge=1n stop=1u", "takes"),
    ("Vclk clk 0 clock period=1u edge=1n stop=1u high=1 low=0", "takes"),
    ("Vclk clk 0 clock period=1u edge 1n stop=1u high=1", "not key=value"),
    ("Vclk clk 0 clock period=1us edge=1n stop=1u high=1", "not a number"),
])
def test_source_refuses_a_garbled_line(line, message):
    with pytest.raises(StimulusError, match=message):
        stimulus.source(line)


DECK = """title
* sources: Vclk clk 0 clock period=10u edge=1n stop=20u high=1
old line
* end of sources
R1 clk 0 1k
"""


def test_rewrite_replaces_the_block_and_keeps_the_rest():
    text = stimulus.rewrite(DECK)
    assert "old line" not in text
    assert text.splitlines()[2] == "Vclk clk 0 pwl("
    assert text.endswith("* end of sources\nR1 clk 0 1k\n")
    assert stimulus.rewrite(text) == text


def test_rewrite_needs_the_end_marker():
    with pytest.raises(StimulusError, match="has no"):
        stimulus.rewrite(DECK.replace("* end of sources\n", ""))


def test_main_writes_nothing_when_one_deck_is_bad(tmp_path):
    good, bad = tmp_path / "good.sp", tmp_path / "bad.sp"
    good.write_text(DECK)
    bad.write_text(DECK.replace("stop=20u", "stop=x"))
    result = subprocess.run([sys.executable, "-m", "gruel.stimulus", str(good), str(bad)],
                            capture_output=True, text=True, timeout=60,
                            env={"PYTHONPATH": str(ROOT / "src"), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 2
    assert result.stderr.count("\n") == 1 and "not a number" in result.stderr
    assert good.read_text() == DECK


def test_main_refuses_a_deck_without_marker(tmp_path):
    deck = tmp_path / "plain.sp"
    deck.write_text("title\nR1 a 0 1k\n")
    assert stimulus.main([str(deck)]) == 2
    assert stimulus.main([str(tmp_path / "missing.sp")]) == 2
    assert deck.read_text() == "title\nR1 a 0 1k\n"


def benches() -> list[Path]:
    return sorted((ROOT / "benches").rglob("*.sp"))


@pytest.mark.parametrize("deck", benches(), ids=lambda p: str(p.relative_to(ROOT)))
def test_no_bench_uses_a_periodic_source(deck):
    text = deck.read_text().lower()
    assert "pulse(" not in text
    assert not re.search(r"\)\s*r\s*=", text)


@pytest.mark.parametrize("deck", [p for p in benches() if "* sources:" in p.read_text()],
                         ids=lambda p: str(p.relative_to(ROOT)))
def test_sources_are_up_to_date(deck):
    text = deck.read_text()
    assert stimulus.rewrite(text) == text


@pytest.mark.parametrize("bench", ["count", "comp", "kick"])
def test_written_bench_is_up_to_date(tmp_path, bench):
    script = tmp_path / f"make_{bench}_bench.py"
    script.write_text((ROOT / "benches" / script.name).read_text())
    result = subprocess.run([sys.executable, str(script)], capture_output=True, text=True, timeout=60,
                            env={"PYTHONPATH": str(ROOT / "src"), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0, result.stderr
    assert (tmp_path / f"{bench}.sp").read_text() == (ROOT / "benches" / f"{bench}.sp").read_text()


NESTED = DECK.replace("old line\n", "old line\n* sources: Vr r 0 square freq=1meg edge=20n stop=1u half=25m\n")


def test_rewrite_refuses_a_marker_inside_a_block():
    with pytest.raises(StimulusError, match="line 4: a sources marker inside"):
        stimulus.rewrite(NESTED)
    two = DECK + DECK.split("\n", 1)[1]
    assert stimulus.rewrite(two).count("Vclk clk 0 pwl(") == 2


def test_main_leaves_a_nested_deck_alone(tmp_path, capsys):
    deck = tmp_path / "nested.sp"
    deck.write_text(NESTED)
    assert stimulus.main([str(deck)]) == 2
    assert capsys.readouterr().err.count("\n") == 1
    assert deck.read_text() == NESTED
