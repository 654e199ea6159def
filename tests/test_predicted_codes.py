"""benches/study/predicted_codes.py on run folders written by the test, with known parts."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "study" / "predicted_codes.py"
POINTS = [(c, v) for c in ("tt", "ss", "ff") for v in ("1.1", "1.2", "1.3")]


def write(folder: Path, bench: str, values: dict[str, float]) -> None:
    for corner, vdd in POINTS:
        run = folder / "spec" / bench / f"{corner}_vdd_{vdd}"
        run.mkdir(parents=True, exist_ok=True)
        (run / "run.log").write_text("".join(f"{k} = {v!r}\n" for k, v in values.items()))


def folders(tmp_path: Path, i_dac_na: float = 25.6, offset_mv: float = 0.0, q10_ratio: float = 1.0, kick_fc: float = 0.0):
    channel, study, offset = tmp_path / "channel", tmp_path / "study", tmp_path / "offset"
    q = i_dac_na * 10.0  # fC: I_DAC x 10 us
    write(channel, "bias", {"vth": 0.55, "vr": 0.55 + q / 1000 / 2})
    write(channel, "dac", {"full_scale_na": i_dac_na, "q_one_after_one_fc": q, "q_one_after_zero_fc": q10_ratio * q,
                           "q_zero_after_one_fc": 0.0})
    write(channel, "kick", {"kick_above_fc": kick_fc})
    write(offset, "offset", {"offset_mv": offset_mv})
    study_values = {"c_out": 1e-12}
    for k in range(9):
        study_values[f"i_out_{k}"] = k * 2.5e-9
        study_values[f"r_o_{k}"] = 1e15
    write(study, "study", study_values)
    return channel, study, offset


def run(*args) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True, timeout=60,
                          env={"PYTHONPATH": str(ROOT / "src"), "PATH": "/usr/bin:/bin"})


def rows(stdout: str) -> dict[str, list[str]]:
    out = {}
    for line in stdout.splitlines()[2:]:
        cells = [c.strip() for c in line.strip("|").split("|")]
        out[cells[0]] = cells[1:]
    return out


def test_ideal_parts_read_the_ideal_codes(tmp_path):
    result = run(*folders(tmp_path))
    assert result.returncode == 0, result.stderr
    table = rows(result.stdout)
    assert all(abs(int(c) - 100) <= 1 for c in table["10 nA"])  # 256 x 10 / 25.6
    assert all(int(c) <= 1 for c in table["0 nA"])
    assert all(abs(float(g.split()[0])) < 1.0 for g in table["gain error"])


def test_a_larger_dac_reads_a_negative_gain_error(tmp_path):
    table = rows(run(*folders(tmp_path, i_dac_na=28.16)).stdout)  # 10 % over 25.6 nA
    assert all(-10.5 < float(g.split()[0]) < -7.5 for g in table["gain error"])


def test_a_missing_run_fails_with_one_line(tmp_path):
    channel, study, offset = folders(tmp_path)
    result = run(channel, study, tmp_path / "nowhere")
    assert result.returncode == 2 and result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def test_wrong_arguments_fail(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 2 and "expected [--ideal-comparator] CHANNEL_RUN STUDY_RUN OFFSET_RUN" in result.stderr


def test_a_kick_that_outweighs_the_input_fails(tmp_path):
    # -0.1 fC a cycle is -10 pA, more than I(OUT) at 0 nA (0 here): no code is made up for it
    result = run(*folders(tmp_path, kick_fc=-0.1))
    assert result.returncode == 2 and result.stdout == ""
    assert "outweighs I(OUT)" in result.stderr and len(result.stderr.strip().splitlines()) == 1


def test_ideal_comparator_drops_offset_and_kick(tmp_path):
    # an offset of -200 mV moves the 0 nA code, and --ideal-comparator must take it out
    parts = folders(tmp_path, offset_mv=-200.0, kick_fc=0.05)
    real = rows(run(*parts).stdout)
    ideal = run("--ideal-comparator", *parts)
    assert ideal.returncode == 0, ideal.stderr
    clean = rows(run(*folders(tmp_path / "clean")).stdout)
    assert rows(ideal.stdout) == clean
    assert real["0 nA"] != clean["0 nA"]
