"""Bad input to gruel mirror, from tests/cases/mirror_bad_input.txt."""

import subprocess
import sys

import pytest

from conftest import GOOD, apply_changes, assert_refused, read_bad_cases


def snapshot(folder):
    return {p.relative_to(folder): p.read_bytes() for p in sorted(folder.rglob("*")) if p.is_file()}


@pytest.mark.parametrize("arg, changes", read_bad_cases("mirror_bad_input.txt"))
def test_bad_input(arg, changes, gruel, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    code, out, err = gruel(apply_changes(GOOD, changes))
    assert_refused(code, out, err, arg, tmp_path)


def test_cases_file_read():
    assert len(read_bad_cases("mirror_bad_input.txt")) >= 16


@pytest.mark.parametrize("pattern, ratio", [("DAADAAAAAAD", "1:8"), ("DAABBDAABBD", "1:4:4")])
def test_centroid_check_refuses(pattern, ratio, gruel, tmp_path, monkeypatch):
    """The ratio fits, so the common-centroid check is what refuses; the line gives each group's centroid."""
    monkeypatch.chdir(tmp_path)
    code, _, err = gruel(apply_changes(GOOD, ["--pattern", pattern, "--ratio", ratio]))
    assert code == 2
    assert "not common-centroid" in err
    assert "input D at (" in err and "A at (" in err


def test_bad_input_by_subprocess(tmp_path):
    """The same through python -m gruel: the process's own exit status."""
    argv = apply_changes(GOOD, ["--ratio", "1:4"])
    res = subprocess.run([sys.executable, "-m", "gruel", *argv], cwd=tmp_path, capture_output=True, text=True,
                         timeout=60)
    assert res.returncode == 2
    assert len(res.stderr.splitlines()) == 1 and "--ratio" in res.stderr
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("changes", [["--pattern", "DAADAAAAAAD"], ["--ratio", "1:4"], ["--unit", "nokit_nfet:w=2,l=1"]])
def test_bad_input_leaves_existing_folder_alone(changes, gruel, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    folder = tmp_path / "build" / "mir8"
    folder.mkdir(parents=True)
    (folder / "marker.txt").write_bytes(b"made by the test\n")
    (folder / "mir8.spice").write_bytes(b"* an earlier netlist\n")
    before = snapshot(tmp_path)
    code, _, _ = gruel(apply_changes(GOOD, changes))
    assert code == 2
    assert snapshot(tmp_path) == before
    assert sorted(p.name for p in (tmp_path / "build").iterdir()) == ["mir8"]


# A check that can't run must fail: a garbled --unit exits 2 with --unit in the line.
@pytest.mark.parametrize("unit", [
    "nfet_01v8_lvt",  # no colon
    "nfet_01v8_lvt:",  # no sizes
    "nfet_01v8_lvt:w=,l=1",
    "nfet_01v8_lvt:w=x,l=1",
    "nfet_01v8_lvt:w=2,w=3,l=1",  # w twice
    "nfet_01v8_lvt:w=2",  # no l
    "nfet_01v8_lvt:w=2,l=1,",
    "nfet_01v8_lvt:W=2,l=1",
    "nfet_01v8_lvt:w=nan,l=1",
    "nfet_01v8_lvt:w=-2,l=1",
    ":w=2,l=1",
    "nfet_01v8_lvt:w=2_0,l=1",  # '_' between digits (Decimal() took it as w=20 before the ASCII-only parse)
    "nfet_01v8_lvt:w=\uff12,l=1",  # a fullwidth 2 (Decimal() took it as w=2 before the ASCII-only parse)
])
def test_garbled_unit_exits_2(unit, gruel, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    code, _, err = gruel(apply_changes(GOOD, ["--unit", unit]))
    assert code == 2
    assert len(err.splitlines()) == 1
    assert "--unit" in err
    assert list(tmp_path.iterdir()) == []


def test_nonascii_ratio_exits_2(gruel, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    code, _, err = gruel(apply_changes(GOOD, ["--ratio", "\uff11:\uff18"]))
    assert code == 2
    assert "--ratio" in err
