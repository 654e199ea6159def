"""gruel tile ldx_integ: the block's four files, its netlist against the hand-written cell, and gruel check on it."""

from __future__ import annotations

import json
import re
from pathlib import Path

import klayout.db as kdb
import pytest
from conftest import assert_block_is_cell, gruel_process, same_tile_twice, tile_folder

ROOT = Path(__file__).resolve().parents[1]
FILES = ["ldx_integ.gds", "ldx_integ.placement.json", "ldx_integ.placement.txt", "ldx_integ.spice"]


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    return tile_folder(tmp_path_factory.mktemp("tile"), "ldx_integ")


def test_files_and_netlist_match_the_cell(block):
    assert_block_is_cell(block, "VDD VSS IIN OUT START VR")


def test_report_records_each_array(block):
    rep = json.loads((block / "ldx_integ.placement.json").read_text())
    assert rep["format"] == "gruel-block-1"
    assert [a["name"] for a in rep["arrays"]] == ["mirror", "bank", "gate_n", "gate_p"]
    nets = {a["name"]: a["nets"] for a in rep["arrays"]}
    assert nets["mirror"]["IN"] == "IIN" and nets["bank"]["SH"] == "VSS" and nets["bank"]["T3"] == "OUT"
    rings = {a["name"]: [g["net"] for g in a["report"]["guards"]] for a in rep["arrays"]}
    assert rings == {"mirror": ["VDD"], "bank": [], "gate_n": ["VSS"], "gate_p": ["VDD"]}


def test_gruel_check_passes(block):
    result = gruel_process(["check", str(block)], ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert sum(line.startswith("PASS guard: ") and "ring" in line for line in lines) == 3
    assert any(line.startswith("PASS shield: bank: met2 plane VSS") for line in lines)
    assert lines[-1].startswith("PASS ports: 6 ports of .subckt ldx_integ")


def test_same_bytes_twice(block, tmp_path):
    same_tile_twice(block, tmp_path)


def test_a_ring_taken_out_of_the_block_fails(block, tmp_path):
    # every tap of the reset gate's ptap ring removed: the check must find it inside the block
    copy = tmp_path / "ldx_integ"
    copy.mkdir()
    for name in FILES:
        (copy / name).write_bytes((block / name).read_bytes())
    rep = json.loads((copy / "ldx_integ.placement.json").read_text())
    gate = next(a for a in rep["arrays"] if a["name"] == "gate_n")
    ox, oy = (round(v * 1000) for v in gate["origin_um"])
    x0, y0, x1, y1 = (round(v * 1000) for v in gate["report"]["bbox_um"])
    layout = kdb.Layout()
    layout.read(str(copy / "ldx_integ.gds"))
    tap = layout.layer(65, 44)
    box = kdb.Box(x0 + ox, y0 + oy, x1 + ox, y1 + oy)
    top = layout.top_cell()
    for shape in list(top.shapes(tap).each_overlapping(box)):
        top.shapes(tap).erase(shape)
    options = kdb.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(copy / "ldx_integ.gds"), options)
    result = gruel_process(["check", str(copy)], ROOT)
    assert result.returncode == 1
    assert re.search(r"^FAIL guard: gate_n: ptap ring VSS is absent", result.stdout, re.M), result.stdout


@pytest.mark.parametrize("argv, message", [
    (["tile", "ldx_nocell"], "no recipe for 'ldx_nocell'"),
    (["tile", "ldx_integ", "-o", "build/other"], "folder name 'other'"),
])
def test_bad_input(tmp_path, argv, message):
    result = gruel_process(argv, tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1 and message in result.stderr
    assert not (tmp_path / "build").exists()
