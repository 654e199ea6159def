"""gruel resbank: the xhigh_po row, its netlist, bad input and gruel check.

    gruel resbank --unit res_xhigh_po:w=0.35,l=20 --pattern DAABBAAD --guard ptap -o build/resbank
"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import (GOOD_RESBANK, apply_changes, assert_refused, gds_layers, gruel_process, off_grid_points,
                      read_bad_cases)
from gruel.check import run

FILES = ["resbank.gds", "resbank.placement.json", "resbank.placement.txt", "resbank.spice"]
FAULTS = Path(__file__).parent / "cases" / "faults"
SCHEMATIC = Path(__file__).parent / "cases" / "resbank.spice"
POLY, POLY_RS, LICON, URPM, NPC, PSDM = (66, 20), (66, 13), (66, 44), (79, 20), (95, 20), (94, 20)
SIZE = "w=0.35 l=20"


def test_folder_holds_the_four_files(resbank):
    folder, _ = resbank
    assert sorted(p.name for p in folder.iterdir()) == FILES
    assert [p.name for p in folder.parent.iterdir()] == ["resbank"]


def test_spice(resbank):
    folder, _ = resbank
    lines = (folder / "resbank.spice").read_text().splitlines()
    assert ".subckt resbank A0 A1 B0 B1 VSS" in lines
    assert lines[-1] == ".ends resbank"
    devices = [ln for ln in lines if ln.startswith("X")]
    model = "sky130_fd_pr__res_xhigh_po"
    # one line a unit in the order of its string, no m=, dummies left out
    assert devices == [f"XA1 A0 A_n1 VSS {model} {SIZE}", f"XA2 A_n1 A_n2 VSS {model} {SIZE}",
                       f"XA3 A_n2 A_n3 VSS {model} {SIZE}", f"XA4 A_n3 A1 VSS {model} {SIZE}",
                       f"XB1 B0 B_n1 VSS {model} {SIZE}", f"XB2 B_n1 B1 VSS {model} {SIZE}"]


def test_schematic_for_lvs_describes_the_example(resbank):
    """tests/cases/resbank.spice, written by hand, has the build's ports and the same units."""
    folder, _ = resbank
    built = (folder / "resbank.spice").read_text().splitlines()
    hand = SCHEMATIC.read_text().splitlines()
    assert [ln for ln in hand if ln.startswith(".subckt")] == [ln for ln in built if ln.startswith(".subckt")]
    sizes = sorted(ln.split()[-3:] for ln in hand if ln.startswith("X"))
    assert sizes == sorted(ln.split()[-3:] for ln in built if ln.startswith("X"))


def test_report(resbank):
    _, rep = resbank
    assert rep["unit"] == {"device": "res_xhigh_po", "w_um": 0.35, "l_um": 20.0}
    assert rep["ports"] == ["A0", "A1", "B0", "B1", "VSS"]
    assert {g: d["count"] for g, d in rep["groups"].items()} == {"A": 4, "B": 2}
    assert rep["dummies"] == 2 and rep["common_centroid"] is True
    (ring,) = rep["guards"]
    assert (ring["kind"], ring["net"], ring["encloses"]) == ("ptap", "VSS", ["A", "B", "dummy"])


def test_drawn_bodies_and_heads(resbank):
    folder, rep = resbank
    ly, _, region = gds_layers(folder, "resbank")
    assert off_grid_points(ly)[0] == []
    bodies = [p.bbox() for p in (region(*POLY) & region(*POLY_RS)).merged().each()]
    assert len(bodies) == 8
    assert all((b.width(), b.height()) == (350, 20000) for b in bodies)
    assert sorted((b.center().x / 1000, b.center().y / 1000) for b in bodies) == \
        pytest.approx(sorted((u["x_um"], u["y_um"]) for u in rep["units"]), abs=1e-4)
    # each head 2.08 um of poly past poly_rs, a 0.19 x 2 um contact starting at the body's edge
    for poly in region(*POLY).merged().each():
        b = poly.bbox()
        assert (b.bottom, b.top) == (-2080, 22080)
        slots = [s.bbox() for s in region(*LICON).each() if b.contains(s.bbox().center())]
        assert sorted((s.bottom, s.top, s.width()) for s in slots) == [(-2000, 0, 190), (20000, 22000, 190)]
    for layer in (URPM, NPC, PSDM):
        assert (region(*POLY) - region(*layer)).is_empty(), layer


@pytest.mark.parametrize("arg, changes", read_bad_cases("resbank_bad_input.txt"))
def test_bad_input(arg, changes, gruel, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    code, out, err = gruel(apply_changes(GOOD_RESBANK, changes))
    assert_refused(code, out, err, arg, tmp_path)


def test_bad_width_by_subprocess(tmp_path):
    argv = apply_changes(GOOD_RESBANK, ["--unit", "res_xhigh_po:w=0.5,l=20"])
    res = gruel_process(argv, tmp_path)
    assert res.returncode == 2
    assert res.stderr.count("\n") == 1 and "0.35, 0.69, 1.41, 2.85, 5.73" in res.stderr
    assert list(tmp_path.iterdir()) == []


def test_check_passes(resbank, capsys):
    folder, _ = resbank
    assert run(str(folder)) == 0
    out = capsys.readouterr().out
    assert "PASS pattern: 8 units (2 dummies) on 8 drawn resistor bodies (poly under poly_rs)" in out
    assert "PASS guard: ptap ring VSS: one tap loop" in out


def test_check_fails_without_the_ring(resbank, tmp_path, capsys):
    folder, _ = resbank
    copy = tmp_path / "resbank"
    shutil.copytree(folder, copy)
    subprocess.run([sys.executable, str(FAULTS / "guard_removed.py"), str(copy / "resbank.gds")], check=True,
                   capture_output=True)
    assert run(str(copy)) == 1
    out = capsys.readouterr().out
    assert "FAIL guard: ptap ring VSS is absent: no tap on its recorded place" in out


@pytest.mark.parametrize("unit, pattern", [("res_xhigh_po:w=5.73,l=0.51", "DABBAD"), ("res_xhigh_po:w=0.69,l=3", "A"),
                                           ("res_xhigh_po:w=2.85,l=7", "ABCCBA")])
def test_other_sizes_and_patterns_build_and_check(unit, pattern, gruel, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    code, _, err = gruel(apply_changes(GOOD_RESBANK, ["--unit", unit, "--pattern", pattern]))
    assert code == 0, err
    assert run("build/resbank") == 0, capsys.readouterr().out
    _, _, region = gds_layers(tmp_path / "build" / "resbank", "resbank")
    drawn = (region(*POLY) & region(*POLY_RS)).merged()
    assert drawn.count() == len(pattern)
