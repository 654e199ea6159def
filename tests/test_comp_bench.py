"""The decision bench's arithmetic, run by ngspice on a behavioural comparator with a known offset and delay."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SEQUENCE = [1, 1, -1, 1, -1, -100, 1, 100, -1, -100, 1, 100, -1, 1, 1, -1, -1, 100, 1, -100, -1]

# stand-in: decides v(INP) - v(INN) - offset at the rising CLK edge, outputs after the flop's delay
STAND_IN = """.subckt ldx_comp VDD VSS CLK INP INN OUTP OUTN
Bdiff diff 0 v = v(inp) - v(inn) - {offset}
aclk [clk] [clock] clock_level
acmp [diff] [above] sign
aflop above clock null null q qb flop
aout [q qb] [outp outn] level
.model clock_level adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
.model sign adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)
.model flop d_dff(clk_delay={delay})
.model level dac_bridge(out_low=0 out_high=1.2 t_rise=1n t_fall=1n)
.ends ldx_comp
"""


def run(tmp_path: Path, offset: float, delay: float = 300e-9, swap: bool = False,
        stand_in: str = STAND_IN) -> dict[str, float]:
    body = (ROOT / "benches" / "comp.sp").read_text().split("\n", 1)[1]
    if swap:
        body = body.replace("clk inp inn outp", "clk inn inp outp")
    deck = tmp_path / "comp.sp"
    deck.write_text(f"comp under test\n.param vdd=1.2 offset={offset} delay={delay}\n{stand_in}{body}")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120,
                            cwd=tmp_path)
    figures = dict(re.findall(r"^(decision_errors|decision_time_ns|supply_ua) = (\S+)", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}


def test_a_right_comparator_makes_no_error(tmp_path):
    figures = run(tmp_path, offset=0.0)
    assert figures["decision_errors"] == 0
    assert figures["decision_time_ns"] == pytest.approx(301, abs=1)


@pytest.mark.parametrize("offset, wrong", [(1.05e-3, SEQUENCE.count(1)), (-1.05e-3, SEQUENCE.count(-1)),
                                           (0.95e-3, 0), (-0.95e-3, 0)])
def test_an_offset_just_past_1_mv_loses_those_cycles(tmp_path, offset, wrong):
    assert run(tmp_path, offset=offset)["decision_errors"] == wrong


@pytest.mark.parametrize("rise, fall", [("1n", "401n"), ("401n", "1n")])
def test_the_slowest_cycle_sets_the_decision_time(tmp_path, rise, fall):
    # OUTP rising and falling take different times; either may be the slower one
    slow = STAND_IN.replace("t_rise=1n t_fall=1n", f"t_rise={rise} t_fall={fall}")
    assert run(tmp_path, offset=0.0, stand_in=slow)["decision_time_ns"] == pytest.approx(501, abs=1)


def test_swapped_inputs_are_all_wrong(tmp_path):
    assert run(tmp_path, offset=0.0, swap=True)["decision_errors"] == len(SEQUENCE)


def test_no_decision_prints_no_figure(tmp_path):
    # outputs that never move fail the delay measures, so the run prints nothing to judge
    stuck = re.sub(r"aout \[q qb\].*\n", "Rp outp 0 1k\nRn outn 0 1k\n", STAND_IN)
    assert run(tmp_path, offset=0.0, stand_in=stuck) == {}
