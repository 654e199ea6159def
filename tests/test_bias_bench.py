"""The bias and start-up benches' arithmetic, run by ngspice on stand-ins with known currents and levels."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# stand-in: IB1 an ideal current from VDD, V_TH, V_R and VD ideal, and 1 Meg across the supply
STAND_IN = """.subckt ldx_bias VDD VSS VTH VR VD VC IB1 IB2 IB3
Iout VDD IB1 {ib}
Vth VTH VSS {vth}
Vr VR VSS {vr}
Vd VD VSS {vth}
Vc VC VSS {vth}
Rload VDD VSS 1Meg
.ends ldx_bias
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
C1 c0 c1 {cunit}
.ends sky130_fd_pr__cap_mim_m3_1
"""

FIGURES = r"^(ib_na|vth|vr|vd_mv|supply_ua|c_pf|step_v|dv_steps|not_started) = (\S+)"


def run(tmp_path: Path, bench: str, ib: float = 25e-9, vth: float = 0.55, vr: float = 0.675,
        cunit: float = 0.25e-12, stand_in: str = STAND_IN) -> dict[str, float]:
    body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)[1]
    deck = tmp_path / f"{bench}.sp"
    deck.write_text(f"{bench} under test\n.param vdd=1.2 ib={ib} vth={vth} vr={vr} cunit={cunit}\n{stand_in}{body}")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120, cwd=tmp_path)
    return {name: float(value) for name, value in re.findall(FIGURES, result.stdout, re.M)}


def test_bias_figures_from_known_levels(tmp_path):
    # 25 nA for 10 us on 1 pF is a step of 0.25 V, so 0.125 V is half a step
    figures = run(tmp_path, "bias")
    assert figures["ib_na"] == pytest.approx(25, rel=1e-6)
    assert figures["c_pf"] == pytest.approx(1.0, rel=1e-6)
    assert figures["step_v"] == pytest.approx(0.25, rel=1e-6)
    assert figures["dv_steps"] == pytest.approx(0.5, rel=1e-6)
    assert figures["vth"] == pytest.approx(0.55) and figures["vr"] == pytest.approx(0.675)
    assert figures["supply_ua"] == pytest.approx(1.2 + 0.025, rel=1e-6)


@pytest.mark.parametrize("vr, steps", [(0.55 + 0.71 * 0.25, 0.71), (0.55 + 0.29 * 0.25, 0.29)])
def test_vr_just_past_either_end_of_the_window(tmp_path, vr, steps):
    assert run(tmp_path, "bias", vr=vr)["dv_steps"] == pytest.approx(steps, rel=1e-6)


@pytest.mark.parametrize("cunit, steps", [(0.5e-12, 1.0), (0.125e-12, 0.25)])
def test_a_larger_bank_makes_a_smaller_step(tmp_path, cunit, steps):
    assert run(tmp_path, "bias", cunit=cunit)["dv_steps"] == pytest.approx(steps, rel=1e-6)


def test_a_missing_bias_prints_no_figure(tmp_path):
    assert run(tmp_path, "bias", stand_in=STAND_IN.replace(".subckt ldx_bias", ".subckt nobias")) == {}


@pytest.mark.parametrize("ib, vth, stuck", [(30e-9, 0.55, 0), (15.5e-9, 0.55, 0), (14.5e-9, 0.55, 3), (0.0, 0.55, 3),
                                            (30e-9, 0.39, 3), (30e-9, 0.41, 0), (30e-9, 0.71, 3), (30e-9, 0.69, 0)])
def test_startup_counts_each_stuck_ramp(tmp_path, ib, vth, stuck):
    assert run(tmp_path, "startup", ib=ib, vth=vth)["not_started"] == stuck


def test_startup_counts_one_ramp_alone(tmp_path):
    # a stand-in that runs only above 1.15 V: the copy whose ramp stops at 1.1 V has no current
    above = STAND_IN.replace("Iout VDD IB1 {ib}", "Bout VDD IB1 I = v(VDD) > 1.15 ? {ib} : 0")
    assert run(tmp_path, "startup", ib=30e-9, stand_in=above)["not_started"] == 1
