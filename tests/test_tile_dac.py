"""gruel tile ldx_dac: the mirror, switches and drivers around a channel, against the hand-written cell."""

from __future__ import annotations

import json

import pytest
from conftest import assert_block_is_cell, assert_gruel_check_passes, same_tile_twice, tile_folder

from gruel.devices import mos_unit
from gruel.sky130 import rule



@pytest.fixture(scope="module")
def block(tmp_path_factory):
    return tile_folder(tmp_path_factory.mktemp("tile_dac"), "ldx_dac")


def test_files_and_netlist_match_the_cell(block):
    assert_block_is_cell(block, "VSS IB D DB OUT VD VC")


def test_the_mirror_is_a_gruel_mirror_with_its_input_drain_apart(block):
    rep = json.loads((block / "ldx_dac.placement.json").read_text())
    mirror = next(a for a in rep["arrays"] if a["name"] == "mirror")
    assert mirror["nets"]["IN"] == "IB" and mirror["nets"]["ND"] == "N1" and mirror["nets"]["OUT"] == "S"
    assert [g["kind"] for g in mirror["report"]["guards"]] == ["ptap"]
    assert sorted(a["name"] for a in rep["arrays"]) == ["driver_n", "driver_p", "mirror", "switches"]


def test_gruel_check_passes(block):
    assert_gruel_check_passes(block, 7)


def test_same_bytes_twice(block, tmp_path):
    same_tile_twice(block, tmp_path)


@pytest.mark.parametrize("w", [420, 1000, 2000, 4000, 8000, 10000])
def test_poly_pad_keeps_li_space_from_the_source_strip(w):
    # at w = 4 um the last diffusion contact's li ended 0.155 um under the poly pad
    for kind in ("nmos", "pmos"):
        unit = mos_unit(w, 1000, kind)
        assert unit.pc[0] - unit.sd_li[1] >= rule("li_space")


def test_a_mirror_with_its_input_drain_apart():
    from gruel import arrays
    from gruel.pattern import parse
    from gruel.sky130 import MODELS

    built = arrays.mirror(MODELS["nfet_01v8"], 2000, 4000, parse("DADDAD"), "1:1", "ptap", "m", "test", input_drain="ND")
    lines = built.spice.splitlines()
    assert ".subckt m IN ND OUT VSS" in lines
    assert "XIN ND IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 m=2" in lines
    plain = arrays.mirror(MODELS["nfet_01v8"], 2000, 4000, parse("DADDAD"), "1:1", "ptap", "m", "test")
    assert "XIN IN IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 m=2" in plain.spice.splitlines()
    assert "ND" in built.placement.verticals and "ND" not in plain.placement.verticals
