"""The integ bench's post script and its arithmetic, on recorded runs at the two ends of bend_ratio."""

from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import pytest

from gruel.measure import MeasureError, integ_figures, read_figures, read_samples
from gruel.model import Integrator, ramp

CASES = Path(__file__).parent / "cases" / "integ"
ROOT = Path(__file__).resolve().parents[1]
I_DAC = 25.6e-9


def copy_run(tmp_path: Path, point: str, r_o_scale: float = 1.0) -> tuple[Path, Path]:
    log = (CASES / f"{point}_figures.txt").read_text()
    if r_o_scale != 1.0:
        value = float(re.search(r"^r_o = (\S+)$", log, re.M)[1])
        log = re.sub(r"^r_o = \S+$", f"r_o = {value * r_o_scale:.10e}", log, flags=re.M)
    (tmp_path / "run.log").write_text(log)
    (tmp_path / "integ_ramp.txt").write_text((CASES / f"{point}_ramp.txt").read_text())
    return tmp_path / "run.log", tmp_path / "integ_ramp.txt"


# figures as signoff sim printed them for the same runs
@pytest.mark.parametrize("point, err, bend, reset", [
    ("ff_vdd_1.1", 0.284723, 0.734114, 0.00135673),
    ("ss_vdd_1.3", 0.0694843, 0.9381, 0.00482504),
    ("extracted_ff_vdd_1.1", 0.3057, 0.746822, 0.00154207),
    ("extracted_ss_vdd_1.3", 0.130038, 0.887449, 0.00526637),
])
def test_recorded(tmp_path, point, err, bend, reset):
    figures = integ_figures(*copy_run(tmp_path, point), I_DAC)
    assert figures["model_err_pct"] == pytest.approx(err, rel=1e-4)
    assert figures["bend_ratio"] == pytest.approx(bend, rel=1e-4)
    assert figures["reset_steps"] == pytest.approx(reset, rel=1e-4)


# model_bend holds bend_ratio between 0.6 and 1.3
POINTS = ["ff_vdd_1.1", "ss_vdd_1.3", "extracted_ff_vdd_1.1", "extracted_ss_vdd_1.3"]


@pytest.mark.parametrize("point", POINTS)
def test_halved_r_o_fails_model_bend(tmp_path, point):
    assert integ_figures(*copy_run(tmp_path, point, 0.5), I_DAC)["bend_ratio"] > 1.3


@pytest.mark.parametrize("point", POINTS)
def test_doubled_r_o_fails_model_bend(tmp_path, point):
    assert integ_figures(*copy_run(tmp_path, point, 2.0), I_DAC)["bend_ratio"] < 0.6


def test_no_r_o_fails_model_bend(tmp_path):
    assert integ_figures(*copy_run(tmp_path, "ff_vdd_1.1", 1e6), I_DAC)["bend_ratio"] < 0.6


def test_no_r_o_still_inside_integrator_model(tmp_path):
    # the locked row alone can't see r_o (design review T5)
    assert integ_figures(*copy_run(tmp_path, "ff_vdd_1.1", 1e6), I_DAC)["model_err_pct"] < 3


def test_sample_moved_just_past_3_pct(tmp_path):
    log, ramp = copy_run(tmp_path, "ss_vdd_1.3")
    rows = [line.split() for line in ramp.read_text().splitlines()]
    volts = [float(v) for _, v in rows]
    clean = integ_figures(log, ramp, I_DAC)["model_err_pct"]
    swing = max(volts) - min(volts)
    rows[5][1] = f"{volts[5] + (0.0301 + clean / 100) * swing:.12e}"
    ramp.write_text("".join(f"{t} {v}\n" for t, v in rows))
    assert integ_figures(log, ramp, I_DAC)["model_err_pct"] > 3


def set_figures(log: Path, **values: float) -> None:
    text = log.read_text()
    for name, value in values.items():
        text = re.sub(rf"^{name} .*$", f"{name} = {value:.10e}", text, flags=re.M)
    log.write_text(text)


# reset_steps against the 0.1 step of the reset row, each end of the reset in turn the worse
@pytest.mark.parametrize("lo, hi, steps", [
    (-0.1001, 0.05, 0.1001),
    (0.05, 0.1001, 0.1001),
    (0.0999, -0.05, 0.0999),
    (-0.05, -0.0999, 0.0999),
])
def test_reset_steps_near_the_limit(tmp_path, lo, hi, steps):
    log, ramp_path = copy_run(tmp_path, "ff_vdd_1.1")
    bench = read_figures(log, ["v_r", "c_out"])
    step = I_DAC * 10e-6 / bench["c_out"]
    set_figures(log, v_lo=bench["v_r"] + lo * step, v_hi=bench["v_r"] + hi * step)
    assert integ_figures(log, ramp_path, I_DAC)["reset_steps"] == pytest.approx(steps, rel=1e-6)


# a transient with the model's bend divided by the ratio, about the same chord
@pytest.mark.parametrize("ratio", [0.5999, 0.6001, 1.2999, 1.3001])
@pytest.mark.parametrize("point", ["ff_vdd_1.1", "extracted_ss_vdd_1.3"])
def test_bend_ratio_near_the_band(tmp_path, point, ratio):
    log, ramp_path = copy_run(tmp_path, point)
    bench = read_figures(log, ["v_th", "i_in", "n_mirror", "r_o", "c_out"])
    times, volts = zip(*read_samples(ramp_path))
    model = Integrator(r_o=bench["r_o"], c=bench["c_out"])
    predicted = [bench["v_th"] + v for v in
                 ramp(model, bench["n_mirror"], bench["i_in"], volts[0] - bench["v_th"], len(volts))]
    first, last, span = predicted[0], predicted[-1], len(predicted) - 1
    chord = [first + (last - first) * k / span for k in range(len(predicted))]
    transient = [c + (p - c) / ratio for p, c in zip(predicted, chord)]
    ramp_path.write_text("".join(f"{t:.10e} {v:.15e}\n" for t, v in zip(times, transient)))
    assert integ_figures(log, ramp_path, I_DAC)["bend_ratio"] == pytest.approx(ratio, rel=1e-6)


def move_sample(ramp_path: Path, index: int, shift: float) -> None:
    rows = [line.split() for line in ramp_path.read_text().splitlines()]
    rows[index][0] = f"{float(rows[index][0]) + shift:.15e}"
    ramp_path.write_text("".join(f"{t} {v}\n" for t, v in rows))


# the spacing is held to 10 us within 10 ns, with a middle sample moved either way
@pytest.mark.parametrize("shift", [0.999e-8, -0.999e-8])
def test_sample_moved_just_inside_the_spacing(tmp_path, shift):
    log, ramp_path = copy_run(tmp_path, "ff_vdd_1.1")
    move_sample(ramp_path, 4, shift)
    integ_figures(log, ramp_path, I_DAC)


@pytest.mark.parametrize("shift", [1.001e-8, -1.001e-8])
def test_sample_moved_just_past_the_spacing(tmp_path, shift):
    log, ramp_path = copy_run(tmp_path, "ff_vdd_1.1")
    move_sample(ramp_path, 4, shift)
    with pytest.raises(MeasureError, match="samples 3 and 4 are not 1e-05 s apart"):
        integ_figures(log, ramp_path, I_DAC)


def test_garbled_log(tmp_path):
    log, ramp = copy_run(tmp_path, "ff_vdd_1.1")
    log.write_text(re.sub(r"^c_out = \S+$", "c_out = 8.74e-13x", log.read_text(), flags=re.M))
    with pytest.raises(MeasureError, match="c_out"):
        integ_figures(log, ramp, I_DAC)


def test_missing_figure(tmp_path):
    log, ramp = copy_run(tmp_path, "ff_vdd_1.1")
    log.write_text(re.sub(r"^v_hi .*$", "", log.read_text(), flags=re.M))
    with pytest.raises(MeasureError, match="v_hi"):
        integ_figures(log, ramp, I_DAC)


def test_samples_not_10_us_apart(tmp_path):
    log, ramp = copy_run(tmp_path, "ff_vdd_1.1")
    lines = ramp.read_text().splitlines()
    ramp.write_text("\n".join(lines[:3] + lines[4:]) + "\n")
    with pytest.raises(MeasureError, match="not 1e-05 s apart"):
        integ_figures(log, ramp, I_DAC)


def post(tmp_path: Path) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, str(ROOT / "benches" / "integ.py")], cwd=ROOT, capture_output=True,
                          text=True, timeout=60, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})


def test_post_script_prints_figures(tmp_path):
    copy_run(tmp_path, "ff_vdd_1.1")
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert re.search(r"^model_err_pct = 0\.2847", result.stdout, re.M)
    assert re.search(r"^bend_ratio = 0\.734", result.stdout, re.M)


def test_post_script_missing_samples_fails(tmp_path):
    copy_run(tmp_path, "ff_vdd_1.1")
    (tmp_path / "integ_ramp.txt").unlink()
    result = post(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1 and "integ_ramp.txt" in result.stderr
