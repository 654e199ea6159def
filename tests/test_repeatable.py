"""Two builds of the same command give the same bytes."""

from __future__ import annotations

import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

from conftest import GOOD, GOOD_CAPBANK, GOOD_PAIR, GOOD_PMIR, GOOD_RESBANK

SRC = Path(__file__).resolve().parents[1] / "src"


def build(argv: list[str], cwd: Path) -> Path:
    cwd.mkdir()
    env = {**os.environ, "PYTHONPATH": str(SRC)}
    res = subprocess.run([sys.executable, "-m", "gruel", *argv], cwd=cwd, env=env, capture_output=True, text=True,
                         timeout=60)
    assert res.returncode == 0, res.stderr
    return cwd / argv[-1]


@pytest.mark.parametrize("argv", [GOOD, GOOD_PAIR, GOOD_CAPBANK, GOOD_PMIR, GOOD_RESBANK],
                         ids=["mir8", "pair", "capbank", "pmir", "resbank"])
def test_same_bytes(argv, tmp_path):
    # the same relative -o in two folders, so that the recorded command is the same too
    first = build(argv, tmp_path / "first")
    # GDS timestamps count whole seconds, so we let one go by to catch them
    time.sleep(1)
    second = build(argv, tmp_path / "second")

    names = sorted(p.name for p in first.iterdir())
    assert names == sorted(p.name for p in second.iterdir())
    assert len(names) == 4
    for name in names:
        assert (first / name).read_bytes() == (second / name).read_bytes(), name
