"""The integrator study's post script (benches/study/integ_study.py) on hand-made runs."""

from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# With no leak a cycle adds 10 mV per nA and a 1 takes away 256 mV. The node starts 128 mV above V_TH.
NO_LEAK = 1e30


def write_run(folder: Path, currents: list[float], drop: str = "", extra: str = "") -> None:
    lines = ["v_th = 5.000000e-01", "v_r = 6.280000e-01", "c_out = 1.000000e-12"]
    for k, current in enumerate(currents):
        lines += [f"i_in_{k} = {2.5e-9 * k:e}", f"i_out_{k} = {current:e}", f"r_o_{k} = {NO_LEAK:e}"]
    lines = [line for line in lines if not (drop and line.startswith(f"{drop} "))]
    (folder / "run.log").write_text("\n".join(lines) + "\n" + extra)


def write_sweeps(folder: Path) -> None:
    # M2 gives 20 nA up to 1.0 V and 1 nA less at 1.1 V, which puts the 1 % edge at 1.02 V
    m2 = [(0.5 + 0.1 * k, 20e-9) for k in range(6)] + [(1.1, 19e-9), (1.2, 10e-9)]
    # the sink gives 25.6 nA down to 0.3 V and 5.6 nA less at 0.2 V, which puts the edge 0.256 / 5.6 of 0.1 V lower
    sink = [(0.0, 0.0), (0.1, -10e-9), (0.2, -20e-9)] + [(0.1 * k, -25.6e-9) for k in range(3, 8)]
    for name, points in (("m2", m2), ("sink", sink)):
        text = "".join(f" {v:.10e}  {i:.10e} \n" for v, i in points)
        (folder / f"integ_study_{name}.txt").write_text(text)


def post(folder: Path) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, str(ROOT / "benches" / "study" / "integ_study.py")], cwd=ROOT,
                          capture_output=True, text=True, timeout=60,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def figures(folder: Path) -> dict[str, float]:
    result = post(folder)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


def test_headroom_by_hand(tmp_path):
    write_run(tmp_path, [20e-9] * 9)
    write_sweeps(tmp_path)
    out = figures(tmp_path)
    assert out["m2_edge_v"] == pytest.approx(1.02, abs=1e-6)
    assert out["sink_edge_v"] == pytest.approx(0.3 - 0.1 * 0.256 / 5.6, abs=1e-6)
    assert out["margin_top_v"] == pytest.approx(out["m2_edge_v"] - out["node_max_v"], abs=2e-6)
    assert out["margin_bottom_v"] == pytest.approx(out["node_min_v"] - out["sink_edge_v"], abs=2e-6)


# 30 nA is past full scale and climbs 44 mV a cycle for 256 cycles. At 10 nA the node never passes its start.
@pytest.mark.parametrize("odd", [0, 4, 8])
def test_node_max_from_any_input(tmp_path, odd):
    currents = [10e-9] * 9
    currents[odd] = 30e-9
    write_run(tmp_path, currents)
    write_sweeps(tmp_path)
    out = figures(tmp_path)
    assert out["node_max_v"] == pytest.approx(0.5 + 0.128 + 256 * 0.044, abs=1e-4)
    assert out["node_min_v"] < 0.5


# 0 nA drops to 128 mV below V_TH and stays there. At 20 nA the node never falls 56 mV below V_TH.
@pytest.mark.parametrize("odd", [0, 4, 8])
def test_node_min_from_any_input(tmp_path, odd):
    currents = [20e-9] * 9
    currents[odd] = 0.0
    write_run(tmp_path, currents)
    write_sweeps(tmp_path)
    out = figures(tmp_path)
    assert out["node_min_v"] == pytest.approx(0.372, abs=1e-6)
    assert out["node_max_v"] > 0.628


# the start at V_R is each trace's low when it runs away and its high when it drops
@pytest.mark.parametrize("current, low, high", [(30e-9, 0.628, 0.5 + 0.128 + 256 * 0.044), (0.0, 0.372, 0.628)])
def test_node_limits_at_either_end_of_a_trace(tmp_path, current, low, high):
    write_run(tmp_path, [current] * 9)
    write_sweeps(tmp_path)
    out = figures(tmp_path)
    assert out["node_min_v"] == pytest.approx(low, abs=1e-4)
    assert out["node_max_v"] == pytest.approx(high, abs=1e-4)


def assert_refused(result: subprocess.CompletedProcess, name: str) -> None:
    assert result.returncode == 1
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert name in lines[0]


def test_missing_run_log_refused(tmp_path):
    write_sweeps(tmp_path)
    assert_refused(post(tmp_path), "run.log")


@pytest.mark.parametrize("drop, extra", [
    ("r_o_8", ""),
    ("", "c_out = 1.0e-12x\n"),
    ("", "i_out_3 = nan\n"),
    ("c_out", "c_out = 0\n"),
    ("r_o_5", "r_o_5 = -2e9\n"),
    ("i_out_2", "i_out_2 = -1e-9\n"),
])
def test_garbled_run_log_refused(tmp_path, drop, extra):
    write_run(tmp_path, [10e-9] * 9, drop, extra)
    write_sweeps(tmp_path)
    assert_refused(post(tmp_path), "run.log")


@pytest.mark.parametrize("name", ["m2", "sink"])
def test_missing_sweep_refused(tmp_path, name):
    write_run(tmp_path, [10e-9] * 9)
    write_sweeps(tmp_path)
    (tmp_path / f"integ_study_{name}.txt").unlink()
    assert_refused(post(tmp_path), f"integ_study_{name}.txt")


@pytest.mark.parametrize("garble", [
    lambda lines: lines[:3] + [lines[3] + " 1e-9"] + lines[4:],
    lambda lines: lines[:3] + [lines[3].replace("e-", "x-", 1)] + lines[4:],
    lambda lines: lines[:3] + [lines[2]] + lines[4:],
    lambda lines: [],
    lambda lines: lines[:2],
    lambda lines: lines[-3:],
], ids=["three fields", "not a number", "V repeated", "empty", "two points", "short of V_TH"])
@pytest.mark.parametrize("name", ["m2", "sink"])
def test_garbled_sweep_refused(tmp_path, name, garble):
    write_run(tmp_path, [10e-9] * 9)
    write_sweeps(tmp_path)
    path = tmp_path / f"integ_study_{name}.txt"
    path.write_text("".join(line + "\n" for line in garble(path.read_text().splitlines())))
    assert_refused(post(tmp_path), f"integ_study_{name}.txt")
