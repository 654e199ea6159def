"""gruel tile ldx_bias: MOS arrays and two xhigh_po strings around a channel, against the hand-written cell."""

from __future__ import annotations

import json
from pathlib import Path

import pytest
from conftest import assert_block_is_cell, gruel_process, same_tile_twice, tile_folder

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    return tile_folder(tmp_path_factory.mktemp("tile_bias"), "ldx_bias")


def test_files_and_netlist_match_the_cell(block):
    assert_block_is_cell(block, "VDD VSS VTH VR VD VC IB1 IB2 IB3")


def test_both_resistor_strings_are_gruel_resbanks(block):
    rep = json.loads((block / "ldx_bias.placement.json").read_text())
    banks = {a["name"]: a for a in rep["arrays"] if a["report"]["unit"]["device"] == "res_xhigh_po"}
    assert sorted(banks) == ["rref", "rv"]
    assert banks["rref"]["nets"]["A0"] == "RS" and banks["rref"]["nets"]["A1"] == "VSS"
    assert banks["rv"]["nets"]["A0"] == "VR" and banks["rv"]["nets"]["A1"] == "VRD"
    assert [u["group"] for u in banks["rref"]["report"]["units"]].count("A") == 12


def test_gruel_check_passes(block):
    result = gruel_process(["check", str(block)], ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1].startswith("PASS ports: 9 ports of .subckt ldx_bias")


def test_same_bytes_twice(block, tmp_path):
    same_tile_twice(block, tmp_path)
