"""The study's generator of the minimum-L integrator, run on a copy of the cell."""

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def project(tmp_path: Path, cell: str) -> Path:
    script = tmp_path / "tests" / "cases" / "study" / "make_minl.py"
    script.parent.mkdir(parents=True)
    shutil.copy(ROOT / "tests" / "cases" / "study" / "make_minl.py", script)
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "ldx_integ.spice").write_text(cell)
    return script


def run(script: Path) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, str(script)], capture_output=True, text=True, timeout=60)


def test_writes_the_minimum_l_copy(tmp_path):
    cell = (ROOT / "cells" / "ldx_integ.spice").read_text()
    result = run(project(tmp_path, cell))
    assert result.returncode == 0, result.stderr
    written = (tmp_path / "build" / "study" / "ldx_integ_minl.spice").read_text()

    changed = [(a, b) for a, b in zip(cell.splitlines(), written.splitlines()) if a != b]
    assert len(changed) == 6
    assert sum("l=0.35" in b and "w=10" in b for _, b in changed) == 4
    assert ".subckt ldx_integ_minl VDD VSS IIN OUT START VR" in written
    assert ".ends ldx_integ_minl" in written


def test_refuses_a_cell_with_three_mirror_lines(tmp_path):
    cell = (ROOT / "cells" / "ldx_integ.spice").read_text().replace("XM2b OUT IIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20",
                                                                  "XM2b OUT IIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10")
    result = run(project(tmp_path, cell))
    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1 and "found 3 mirror lines" in result.stderr
    assert not (tmp_path / "build").exists()


def test_refuses_a_missing_cell(tmp_path):
    script = project(tmp_path, "")
    (tmp_path / "cells" / "ldx_integ.spice").unlink()
    result = run(script)
    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1
