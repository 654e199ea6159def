"""gruel tile ldx_bias: MOS arrays and one xhigh_po string around a channel, against the hand-written cell."""

from __future__ import annotations

import json

import pytest
from conftest import assert_block_is_cell, assert_gruel_check_passes, same_tile_twice, tile_folder



@pytest.fixture(scope="module")
def block(tmp_path_factory):
    return tile_folder(tmp_path_factory.mktemp("tile_bias"), "ldx_bias")


def test_files_and_netlist_match_the_cell(block):
    assert_block_is_cell(block, "VDD VSS VTH VR VD VC IB1 IB2 IB3")


def test_the_reference_resistor_is_one_gruel_resbank_of_two_units(block):
    rep = json.loads((block / "ldx_bias.placement.json").read_text())
    banks = {a["name"]: a for a in rep["arrays"] if a["report"]["unit"]["device"] == "res_xhigh_po"}
    assert sorted(banks) == ["rref"]
    assert banks["rref"]["nets"]["A0"] == "RS" and banks["rref"]["nets"]["A1"] == "VSS"
    groups = [u["group"] for u in banks["rref"]["report"]["units"]]
    assert groups == ["A", "A"]


def test_ring_via_goes_where_the_recipe_puts_it():
    from types import SimpleNamespace

    from gruel.blocks import channel

    rows = channel.Rows("x", "", [], {}, [], [], [], ring_via_x={"a": 1235})
    ring = SimpleNamespace(inner=(0, 0, 1000, 500))
    assert channel._ring_x(rows, "a", ring) == 1235
    assert channel._ring_x(rows, "b", ring) == 500


def test_without_the_shared_drop_the_block_does_not_route(monkeypatch):
    # with the ring's via in the middle of the two units, no shift of the top row routes
    from gruel.blocks import channel, ldx_bias
    from gruel.route import RouteError

    monkeypatch.setattr(channel, "_ring_x", lambda rows, name, ring: (ring.inner[0] + ring.inner[2]) // 2 // 5 * 5)
    with pytest.raises(RouteError):
        ldx_bias.build("gruel tile ldx_bias")


def test_every_pmos_is_one_unit_size(block):
    # the kit's models are binned by width, so a w=8 unit does not carry four times a w=2 unit
    rep = json.loads((block / "ldx_bias.placement.json").read_text())
    units = {(a["report"]["unit"]["w_um"], a["report"]["unit"]["l_um"]) for a in rep["arrays"]
             if a["report"]["unit"]["device"] == "pfet_01v8_lvt"}
    assert units == {(4.0, 4.0)}


def test_gruel_check_passes(block):
    assert_gruel_check_passes(block, 9)


def test_same_bytes_twice(block, tmp_path):
    same_tile_twice(block, tmp_path)
