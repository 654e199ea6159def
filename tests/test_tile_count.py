"""gruel tile ldx_count: the kit's cells placed as instances, the netlist against the hand-written cell."""

from __future__ import annotations

import json
from pathlib import Path

import klayout.db as kdb
import pytest
from conftest import gruel_process

from gruel.blocks import ldx_count
from gruel.devices import Shapes
from gruel.route import RouteError, Router

ROOT = Path(__file__).resolve().parents[1]
FILES = ["ldx_count.gds", "ldx_count.placement.json", "ldx_count.placement.txt", "ldx_count.spice"]


def gruel(argv: list[str], cwd: Path):
    return gruel_process(argv, cwd)


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    base = tmp_path_factory.mktemp("tile_count")
    result = gruel(["tile", "ldx_count"], base)
    assert result.returncode == 0, result.stderr
    return base / "build" / "ldx_count"


def instances(text: str) -> list[tuple[str, ...]]:
    return sorted(tuple(line.split()[1:]) for line in text.splitlines() if line[:1].upper() == "X")


def test_netlist_matches_the_cell(block):
    drawn = (block / "ldx_count.spice").read_text()
    hand = (ROOT / "cells" / "ldx_count.spice").read_text()
    assert instances(drawn) == instances(hand)


def test_kit_cells_are_instances_not_shapes(block):
    layout = kdb.Layout()
    layout.read(str(block / "ldx_count.gds"))
    top = layout.top_cell()
    assert top.name == "ldx_count"
    children = sorted(layout.cell(i.cell_index).name for i in top.each_inst())
    assert children.count("sky130_fd_sc_hd__dfrbp_1") == 9
    assert children.count("sky130_fd_sc_hd__tapvpwrvgnd_1") == 10
    rep = json.loads((block / "ldx_count.placement.json").read_text())
    assert len(rep["cells"]) == len(children) and rep["arrays"] == []


def test_taps_keep_every_cell_within_reach(block):
    # LU.2 and LU.3: no diffusion more than 15 um from a tap, so no gap between taps of 30 um or more
    rep = json.loads((block / "ldx_count.placement.json").read_text())
    taps = [c["origin_um"][0] for c in rep["cells"] if c["cell"].endswith("tapvpwrvgnd_1")]
    assert taps[0] == 0 and max(b - a for a, b in zip(taps, taps[1:])) < 30


def test_gruel_check_passes(block):
    result = gruel(["check", str(block)], ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1].startswith("PASS ports: 15 ports of .subckt ldx_count")


def test_same_bytes_twice(block, tmp_path):
    result = gruel(["tile", "ldx_count"], tmp_path)
    assert result.returncode == 0, result.stderr
    for name in FILES:
        assert (tmp_path / "build" / "ldx_count" / name).read_bytes() == (block / name).read_bytes(), name


def test_a_pad_on_a_cells_metal_is_refused():
    # the flop's internal met1 runs at y 1.075 to 1.305 um from x 0.82 um; a pad there must not be drawn
    router = Router(Shapes())
    router.block("met1", (820, 1075, 6045, 1305))
    with pytest.raises(RouteError, match="would cross another net"):
        router.path("D0", "met1", [(1645, 1140), (1645, 1140)], ldx_count.PAD)


def test_missing_kit_fails(tmp_path):
    result = gruel_process(["tile", "ldx_count"], tmp_path, PDK_ROOT=str(tmp_path / "nokit"))
    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1 and "nokit" in result.stderr
    assert not (tmp_path / "build").exists()
