"""gruel tile ldx_mod: the loop's four cells placed as the floorplan plans them, its labels and gruel check."""

from __future__ import annotations

import json
from collections import Counter

import klayout.db as kdb
import pytest
from conftest import assert_block_is_cell, assert_gruel_check_passes, gruel_process, labels, same_tile_twice, tile_folder

from gruel.devices import Shapes
from gruel.maze import Maze
from gruel.route import RouteError, Router

PORTS = ["VDD", "VSS", "CLK", "START", "IIN", "BS"]
MET1_LABEL, MET2_LABEL, MET4_LABEL = (68, 5), (69, 5), (71, 5)


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    return tile_folder(tmp_path_factory.mktemp("tile_mod"), "ldx_mod")


@pytest.fixture(scope="module")
def texts(block):
    layout = kdb.Layout()
    layout.read(str(block / "ldx_mod.gds"))
    return labels(layout, layout.top_cell())


def cell_boxes(block) -> dict[str, tuple[float, float, float, float]]:
    """Each cell's box in ldx_mod (um), from its arrays in the placement report."""
    rep = json.loads((block / "ldx_mod.placement.json").read_text())
    out: dict[str, list] = {}
    for a in rep["arrays"]:
        x0, y0, x1, y1 = a["report"]["bbox_um"]
        ox, oy = a["origin_um"]
        out.setdefault(a["name"].split(".")[0], []).append((x0 + ox, y0 + oy, x1 + ox, y1 + oy))
    return {cell: (min(b[0] for b in bs), min(b[1] for b in bs), max(b[2] for b in bs), max(b[3] for b in bs))
            for cell, bs in out.items()}


def test_files_and_netlist_match_the_cell(block):
    assert_block_is_cell(block, " ".join(PORTS))


def test_signal_ports_and_probes_are_labelled_once(texts):
    count = Counter(text for *_, text, _, _ in texts)
    for net in ["CLK", "START", "IIN", "BS", "VTH", "VR", "OUT"]:
        assert count[net] == 1, net


def test_supplies_have_one_pin_each_and_label_only_rings_and_the_shield_besides(texts):
    # gruel check reads a ring's net on its met1 and the bank's shield's on its met2
    for net, others in (("VDD", {MET1_LABEL}), ("VSS", {MET1_LABEL, MET2_LABEL})):
        pins = [t for t in texts if t[2] == net and (t[0], t[1]) == MET4_LABEL]
        rest = {(t[0], t[1]) for t in texts if t[2] == net and (t[0], t[1]) != MET4_LABEL}
        assert len(pins) == 1 and rest == others, net


def test_no_label_names_a_cell_port_of_another_net(texts):
    # INP is OUT, INN is VTH, OUTP and D are BS, IB1 is IB, IB2 and IB3 are VDD in ldx_mod
    assert {t[2] for t in texts} <= set(PORTS) | {"VTH", "VR", "OUT", "VC"}


def test_parts_follow_the_floorplan(block):
    boxes = cell_boxes(block)
    bias, integ, dac, comp = (boxes[c] for c in ("bias", "integ", "dac", "comp"))
    assert bias[:2] == (0, 0)
    column = max(55.0, bias[2]) + 1.5
    assert min(integ[0], dac[0], comp[0]) == pytest.approx(column)
    assert integ[3] + 1.5 <= dac[1] + 1e-6 and dac[3] + 1.5 <= comp[1] + 1e-6


def test_report_carries_every_array_and_kit_cell(block):
    rep = json.loads((block / "ldx_mod.placement.json").read_text())
    cells = {a["name"].split(".")[0] for a in rep["arrays"]}
    assert cells == {"bias", "integ", "dac", "comp"}
    mirror = next(a for a in rep["arrays"] if a["name"] == "integ.mirror")
    assert mirror["nets"]["IN"] == "IIN" and mirror["nets"]["OUT"] == "OUT"
    dac = next(a for a in rep["arrays"] if a["name"] == "dac.mirror")
    assert dac["nets"]["IN"] == "IB"
    assert [c["name"] for c in rep["cells"]][:2] == ["comp.tap0", "comp.bn"] and len(rep["cells"]) == 6


def test_gruel_check_passes(block):
    assert_gruel_check_passes(block, 6)


def test_same_bytes_twice(block, tmp_path):
    same_tile_twice(block, tmp_path)


def test_wrong_folder_is_refused(tmp_path):
    result = gruel_process(["tile", "ldx_mod", "-o", "build/other"], tmp_path)
    assert result.returncode == 2 and result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1 and "folder name 'other'" in result.stderr
    assert not (tmp_path / "build").exists()


def test_the_grid_router_names_the_net_it_cannot_route():
    shapes = Shapes()
    router = Router(shapes)
    for box, net in (((0, 0, 1000, 1000), "A"), ((20000, 0, 21000, 1000), "A")):
        shapes.box("met3", *box)
        router.own("met3", box, net)
    maze = Maze(router, (0, 0, 21000, 5000))
    maze.keep_out((8000, 0, 12000, 5000))
    with pytest.raises(RouteError, match="route A"):
        maze.connect("A", [[("met3", (0, 0, 1000, 1000))], [("met3", (20000, 0, 21000, 1000))]])
