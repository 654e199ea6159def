"""The DAC bench's arithmetic, run by ngspice on a behavioural DAC and bias with known currents and charges."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

BIAS = """.subckt ldx_bias_copy VDD VSS VTH VR VD VC IB1 IB2 IB3
Vth VTH VSS 0.55
Vd VD VSS 0.55
Vc VC VSS 0.55
Vr VR VSS 0.68
Rib1 IB1 VSS 1Meg
Rib2 IB2 VSS 1Meg
Rib3 IB3 VSS 1Meg
.ends ldx_bias_copy
"""

# stand-in: I_DAC from OUT while D is high, from VD while DB is high; slope in 1/V about OUT at 0.5 V
DAC = """.subckt ldx_dac VSS IB D DB OUT VD VC
Bout OUT VSS I = (v(D) > 0.6 ? {ib} * (1 + {slope} * (v(OUT) - 0.5)) : 0) + {leak}
Bdump VD VSS I = v(DB) > 0.6 ? {ib} : 0
Cinj D OUT {cinj}
.ends ldx_dac
"""

FIGURES = r"^(full_scale_na|compliance_pct|leak_counts|q_one_after_zero|q_one_after_one|memory_counts|event_counts) = (\S+)"


def run(tmp_path: Path, ib: float = 25e-9, slope: float = 0.0, leak: float = 0.0, cinj: float = 0.0,
        dac: str = DAC) -> dict[str, float]:
    deck = (ROOT / "benches" / "dac.sp").read_text()
    start = deck.index(".subckt ldx_bias_copy")
    end = deck.index(".ends ldx_bias_copy") + len(".ends ldx_bias_copy")
    body = deck[:start] + BIAS + dac + deck[end:]
    body = body.split("\n", 1)[1]
    path = tmp_path / "dac.sp"
    path.write_text(f"dac under test\n.param vdd=1.2 ib={ib} slope={slope} leak={leak} cinj={cinj}\n{body}")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120, cwd=tmp_path)
    return {name: float(value) for name, value in re.findall(FIGURES, result.stdout, re.M)}


def test_an_ideal_dac(tmp_path):
    figures = run(tmp_path)
    assert figures["full_scale_na"] == pytest.approx(25, rel=1e-6)
    assert figures["q_one_after_one"] == pytest.approx(1, abs=1e-3)
    assert figures["q_one_after_zero"] == pytest.approx(1, abs=1e-3)
    assert figures["compliance_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["leak_counts"] == pytest.approx(0, abs=1e-6)
    # the switch follows D's edges: on 0.5 ns into a rising one, off 1.5 ns into a fall (1 ns skew),
    # so a run of ones conducts 1 ns more than its cycles
    for name in ("memory_counts", "event_counts"):
        assert figures[name] == pytest.approx(0, abs=0.03), name


@pytest.mark.parametrize("slope, pct", [(0.016, 1.04), (0.015, 0.975)])
def test_compliance_just_either_side_of_1_percent(tmp_path, slope, pct):
    assert run(tmp_path, slope=slope)["compliance_pct"] == pytest.approx(pct, rel=2e-3)


@pytest.mark.parametrize("leak", [0.25e-9, -0.25e-9])
def test_leak_in_counts_of_a_conversion(tmp_path, leak):
    # the stand-in's leak flows at 1 as well, so full scale carries it too
    assert run(tmp_path, leak=leak)["leak_counts"] == pytest.approx(256 * leak / (25e-9 + leak), rel=1e-3)


def test_a_charge_at_each_edge_shows_in_memory_and_event_with_opposite_signs(tmp_path):
    # 1 fF from D into OUT: D rising pushes 1.2 fC into OUT, so the 1 after a 0 takes 1.2 fC less
    unit = 25e-9 * 10e-6
    ideal = run(tmp_path)
    figures = run(tmp_path, cinj=1e-15)
    assert figures["memory_counts"] - ideal["memory_counts"] == pytest.approx(-1.2e-15 / unit * 128, rel=0.03)
    assert figures["event_counts"] - ideal["event_counts"] == pytest.approx(1.2e-15 / unit * 128, rel=0.03)
    assert figures["q_one_after_zero"] - ideal["q_one_after_zero"] == pytest.approx(-1.2e-15 / unit, rel=0.03)


def test_a_missing_dac_prints_no_figure(tmp_path):
    assert run(tmp_path, dac=DAC.replace(".subckt ldx_dac", ".subckt nodac")) == {}


def test_written_bench_is_up_to_date(tmp_path):
    # the bench holds a copy of cells/ldx_bias.spice, so a change there must be written again
    for name in ("benches/make_dac_bench.py", "cells/ldx_bias.spice"):
        (tmp_path / name).parent.mkdir(exist_ok=True)
        (tmp_path / name).write_text((ROOT / name).read_text())
    result = subprocess.run(["python3", str(tmp_path / "benches" / "make_dac_bench.py")], capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "benches" / "dac.sp").read_text() == (ROOT / "benches" / "dac.sp").read_text()


def dac_source(text: str, name: str) -> tuple[list[str], list[tuple[float, int]]]:
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(f"{name} "))
    card = [lines[start]]
    while not card[-1].endswith(")"):
        card.append(lines[start + len(card)])
    points = re.findall(r"(\S+) \{vdd \* ([01])\}", " ".join(card))
    return card, [(float(t), int(level)) for t, level in points]


def level_at(points: list[tuple[float, int]], t: float) -> int:
    return [level for time, level in points if time <= t][-1]


def test_dac_bench_decisions():
    text = (ROOT / "benches" / "dac.sp").read_text()
    decisions = [int(d) for d in re.search(r"decisions one a cycle: ([01 ]+)\.", text)[1].split()]
    (d_card, d), (db_card, db) = dac_source(text, "Vd"), dac_source(text, "Vdb")
    assert max(len(line) for line in d_card + db_card) <= 100
    for points in (d, db):
        times = [t for t, _ in points]
        assert all(b > a for a, b in zip(times, times[1:]))

    # each cycle holds its decision on D and the complement on DB
    period = 10e-6
    for k, decision in enumerate(decisions):
        assert (level_at(d, (k + 0.5) * period), level_at(db, (k + 0.5) * period)) == (decision, 1 - decision), k

    # at each change the output going high moves first and the other one a gate delay later
    for k in range(1, len(decisions)):
        if decisions[k] != decisions[k - 1]:
            rising, falling = (d, db) if decisions[k] else (db, d)
            t = k * period
            assert level_at(rising, t + 1.5e-9) == 1 and level_at(falling, t + 1.5e-9) == 1, k
            assert level_at(falling, t + 2.5e-9) == 0, k

    # q_2, q_3 and q_4 are a 1 after a 0, a 1 after a 1 and a 0 after a 1, each over one cycle
    assert decisions[1:5] == [0, 1, 1, 0]
    windows = {int(k): (float(a), float(b)) for k, a, b in re.findall(r"^meas tran q_(\d) .* from=(\S+) to=(\S+)$",
                                                                      text, re.M)}
    assert sorted(windows) == list(range(1, len(decisions)))
    for k, (opens, closes) in windows.items():
        assert opens < k * period < closes
        assert closes - opens == pytest.approx(period)
    stop = float(re.search(r"^tran \S+ (\S+)$", text, re.M)[1])
    assert stop >= max(closes for _, closes in windows.values())
