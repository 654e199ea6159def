"""gruel tile ldx_comp: arrays and kit cells in one block, the netlist against the hand-written cell, gruel check."""

from __future__ import annotations

import json

import klayout.db as kdb
import pytest
from conftest import assert_block_is_cell, assert_gruel_check_passes, gruel_process, same_tile_twice, tile_folder

from gruel.blocks import channel, ldx_comp
from gruel.devices import Shapes
from gruel.route import RouteError, Router



@pytest.fixture(scope="module")
def block(tmp_path_factory):
    return tile_folder(tmp_path_factory.mktemp("tile_comp"), "ldx_comp")


def test_files_and_netlist_match_the_cell(block):
    assert_block_is_cell(block, "VDD VSS CLK INP INN OUTP OUTN")


def test_report_records_each_array_and_cell(block):
    rep = json.loads((block / "ldx_comp.placement.json").read_text())
    arrays = {a["name"]: a for a in rep["arrays"]}
    assert sorted(arrays) == ["latch_n", "latch_p", "pair", "reset_x", "tail"]
    pair = arrays["pair"]
    assert pair["report"]["unit"] == {"device": "nfet_01v8", "w_um": 3.0, "l_um": 2.0}
    assert [g["kind"] for g in pair["report"]["guards"]] == ["ptap"]
    assert arrays["latch_n"]["report"]["unit"] == {"device": "nfet_01v8", "w_um": 1.0, "l_um": 0.5}
    assert arrays["latch_p"]["report"]["unit"] == {"device": "pfet_01v8", "w_um": 1.0, "l_um": 0.5}
    cells = sorted(c["cell"].split("__")[1] for c in rep["cells"])
    assert cells == ["inv_1"] * 2 + ["nor2_1"] * 2 + ["tapvpwrvgnd_1"] * 2


def test_regular_vt_arrays_carry_no_lvtn(block):
    # lvtn over a regular device would extract it as low-Vt; every device of the comparator is regular-Vt
    rep = json.loads((block / "ldx_comp.placement.json").read_text())
    layout = kdb.Layout()
    layout.read(str(block / "ldx_comp.gds"))
    top = layout.top_cell()
    lvtn = kdb.Region(top.begin_shapes_rec(layout.layer(125, 44)))
    for a in rep["arrays"]:
        ox, oy = (round(v * 1000) for v in a["origin_um"])
        x0, y0, x1, y1 = (round(v * 1000) for v in a["report"]["bbox_um"])
        inside = lvtn & kdb.Region(kdb.Box(x0 + ox, y0 + oy, x1 + ox, y1 + oy))
        assert inside.is_empty() == (not a["report"]["unit"]["device"].endswith("_lvt")), a["name"]


def test_gruel_check_passes(block):
    assert_gruel_check_passes(block, 7)


def test_same_bytes_twice(block, tmp_path):
    same_tile_twice(block, tmp_path)


def test_nor_pin_drops_keep_their_spacing():
    # the nor2_1 pins' met2 drops at the recipe's places and width clear m2.2; 0.3 um drops would not
    for width, ok in ((channel.PIN_DROP, True), (300, False)):
        router = Router(Shapes())
        pins = ldx_comp.PINS[ldx_comp.NOR]
        try:
            for pin, (x, y) in pins.items():
                router.via(pin, x, y, "met1", "met2")
                router.path(pin, "met2", [(x, y), (x, -2000)], width)
        except RouteError:
            assert not ok
        else:
            assert ok


def test_missing_kit_fails(tmp_path):
    result = gruel_process(["tile", "ldx_comp"], tmp_path, PDK_ROOT=str(tmp_path / "nokit"))
    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1 and "nokit" in result.stderr
    assert not (tmp_path / "build").exists()


def test_each_pair_lies_between_quiet_tracks():
    # no net that switches at the rising edge runs beside X1, X2, LN or LP
    quiet = {"VDD", "VSS", "SN", "SP", "OUTP", "OUTN"}
    tracks = ldx_comp.TRACKS
    for a, b in ldx_comp.PAIRS:
        i, j = tracks.index(a), tracks.index(b)
        assert j == i + 1
        assert tracks[i - 1] in quiet and tracks[j + 1] in quiet
        assert tracks[i - 1] == tracks[j + 1]


def test_a_net_with_no_track_is_refused():
    rows = channel.Rows("ldx_comp", "", [], {}, [], [], ldx_comp.TRACKS)
    with pytest.raises(ValueError, match="nets NEW have no track in ldx_comp.TRACKS"):
        channel._tracks(rows, {"X1": [0, 1000], "NEW": [0, 2000]})
    assert channel._tracks(rows, {"VSS": [0, 1000], "X1": [0, 1000]}) == {"VSS": [1, 4, 7], "X1": [2]}


def test_pair_tracks_span_alike():
    # equal lengths of met3, so that equal wire loads sit on both nodes of each pair
    block = ldx_comp.build("test")
    for a, b in ldx_comp.PAIRS:
        x0, x1 = block.track_span[a]
        assert block.track_span[b] == (x0, x1) and x1 - x0 > 10000
        for net in (a, b):
            assert any(bx[0] == x0 - 200 and bx[2] == x1 + 200 for bx in block.shapes.boxes["met3"]), net
