"""gruel tile ldx_integ: the compact drawing, with the bank over the mirror and the reset column beside it."""

from __future__ import annotations

import json

import klayout.db as kdb
import pytest
from conftest import gds_layers, tile_folder

TARGET_NM = (50000, 28000)


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    folder = tile_folder(tmp_path_factory.mktemp("tile_integ"), "ldx_integ")
    rep = json.loads((folder / "ldx_integ.placement.json").read_text())
    return folder, {a["name"]: a for a in rep["arrays"]}


def _box(array) -> kdb.Box:
    ox, oy = (round(v * 1000) for v in array["origin_um"])
    x0, y0, x1, y1 = (round(v * 1000) for v in array["report"]["bbox_um"])
    return kdb.Box(x0 + ox, y0 + oy, x1 + ox, y1 + oy)


def _shield(array) -> kdb.Box:
    ox, oy = (round(v * 1000) for v in array["origin_um"])
    x0, y0, x1, y1 = (round(v * 1000) for v in array["report"]["shields"][0]["box_um"])
    return kdb.Box(x0 + ox, y0 + oy, x1 + ox, y1 + oy)


def test_fits_the_floorplan(block):
    folder, _ = block
    _, top, _ = gds_layers(folder, "ldx_integ")
    box = top.bbox()
    assert box.width() <= TARGET_NM[0] and box.height() <= TARGET_NM[1], box


def test_mirror_is_two_rows_of_two_cross_coupled(block):
    _, arrays = block
    mirror = arrays["mirror"]["report"]
    assert (mirror["rows"], mirror["cols"], mirror["dummies"]) == (2, 2, 0)
    grid = {(u["row"], u["col"]): u["group"] for u in mirror["units"]}
    assert grid == {(0, 0): "D", (0, 1): "A", (1, 0): "A", (1, 1): "D"}
    assert mirror["unit"] == {"device": "pfet_01v8_lvt", "w_um": 10.0, "l_um": 20.0}
    assert mirror["common_centroid"]


def test_bank_lies_over_the_mirror(block):
    _, arrays = block
    mirror, bank = _box(arrays["mirror"]), _box(arrays["bank"])
    assert mirror.left <= bank.left and bank.right <= mirror.right
    assert (bank & mirror).area() >= 0.99 * bank.area()


def test_mirror_keeps_to_li_and_met1_under_the_shield(block):
    # met2 under the bank is the shield alone, and no via of the mirror reaches up to it
    folder, arrays = block
    _, _, region = gds_layers(folder, "ldx_integ")
    shield = kdb.Region(_shield(arrays["bank"]))
    assert (region(68, 44) & shield).is_empty()
    met2 = (region(69, 20) & shield).merged()
    assert met2.count() == 1 and met2.holes().is_empty()


def test_reset_column_stands_beside_the_mirror(block):
    _, arrays = block
    mirror, gate_n, gate_p = (_box(arrays[n]) for n in ("mirror", "gate_n", "gate_p"))
    assert arrays["gate_n"]["origin_um"][0] == arrays["gate_p"]["origin_um"][0]
    for gate in (gate_n, gate_p):
        assert gate.bottom >= mirror.bottom and gate.top <= mirror.top
    assert gate_n.left > mirror.right
    assert gate_n.top < gate_p.bottom


def test_the_pmos_wells_are_one(block):
    # the mirror's n-well and the reset pMOS's would stand under nwell.2a apart, so they are drawn as one
    folder, arrays = block
    _, _, region = gds_layers(folder, "ldx_integ")
    wells = region(64, 20).merged()
    assert wells.count() == 1
    for name in ("mirror", "gate_p"):
        assert (kdb.Region(_box(arrays[name])) - wells).area() < 0.01 * _box(arrays[name]).area()
