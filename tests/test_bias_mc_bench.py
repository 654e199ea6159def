"""The bias mismatch bench's arithmetic, run by ngspice on a stand-in with known output currents."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

STAND_IN = """.subckt ldx_bias VDD VSS VTH VR VD VC IB1 IB2 IB3
I1 VDD IB1 {i1}
I2 VDD IB2 {i2}
I3 VDD IB3 {i3}
Rload VDD VSS 1Meg
.ends ldx_bias
"""

FIGURES = r"^(ib1_na|ib12_pct|ib13_pct) = (\S+)"


def run(tmp_path: Path, i1: float, i2: float, i3: float, stand_in: str = STAND_IN) -> dict[str, float]:
    body = (ROOT / "benches" / "study" / "bias_mc.sp").read_text().split("\n", 1)[1]
    deck = tmp_path / "bias_mc.sp"
    deck.write_text(f"bias_mc under test\n.param vdd=1.2 i1={i1} i2={i2} i3={i3}\n{stand_in}{body}")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60, cwd=tmp_path)
    return {name: float(value) for name, value in re.findall(FIGURES, result.stdout, re.M)}


def test_equal_outputs_differ_by_nothing(tmp_path):
    figures = run(tmp_path, 30e-9, 30e-9, 30e-9)
    assert figures["ib1_na"] == pytest.approx(30, rel=1e-6)
    assert figures["ib12_pct"] == pytest.approx(0, abs=1e-6) and figures["ib13_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("i1, i2, pct", [(31e-9, 29e-9, 200 * 2 / 60), (29e-9, 31e-9, -200 * 2 / 60)])
def test_the_difference_keeps_its_sign_in_both_orders(tmp_path, i1, i2, pct):
    figures = run(tmp_path, i1, i2, 30e-9)
    assert figures["ib12_pct"] == pytest.approx(pct, rel=1e-6)
    assert figures["ib13_pct"] == pytest.approx(200 * (i1 - 30e-9) / (i1 + 30e-9), rel=1e-6)


def test_a_missing_bias_prints_no_figure(tmp_path):
    assert run(tmp_path, 30e-9, 30e-9, 30e-9, stand_in=STAND_IN.replace(".subckt ldx_bias", ".subckt nobias")) == {}
