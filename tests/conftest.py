"""Shared helpers: the good mir8 command and an in-process run of the gruel command line."""

from __future__ import annotations

import json
from pathlib import Path

import pytest

from gruel.cli import main

CASES = Path(__file__).parent / "cases"

# The step-1 command (architecture: Commands), with -o relative to the working folder.
GOOD = ["mirror", "--unit", "nfet_01v8_lvt:w=2,l=1", "--ratio", "1:8", "--pattern", "DAAAADAAAAD",
        "--rows", "2", "--guard", "ptap", "-o", "build/mir8"]


def run_gruel(argv: list[str], capsys) -> tuple[int, str, str]:
    """gruel.cli.main(argv) in this process: (exit status, stdout, stderr)."""
    capsys.readouterr()
    try:
        code = main(list(argv))
    except SystemExit as e:  # argparse's own errors
        code = e.code
    out, err = capsys.readouterr()
    return code, out, err


@pytest.fixture
def gruel(capsys):
    return lambda argv: run_gruel(argv, capsys)


@pytest.fixture(scope="module")
def mir8(tmp_path_factory):
    """The good build, once a module, in its own temporary folder: (folder, placement report)."""
    import subprocess
    import sys

    base = tmp_path_factory.mktemp("mir8")
    argv = GOOD[:-1] + [str(base / "build" / "mir8")]
    res = subprocess.run([sys.executable, "-m", "gruel", *argv], capture_output=True, text=True, timeout=60)
    assert res.returncode == 0, res.stderr
    folder = base / "build" / "mir8"
    return folder, json.loads((folder / "mir8.placement.json").read_text())
