"""The kit's standard cells, read from $PDK_ROOT at build time and placed as instances, never copied."""

from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

LIBRARY = "sky130_fd_sc_hd"
ROW_HEIGHT = 2720


class KitError(ValueError):
    """A kit file that is missing or lacks a cell."""


def library_path(kind: str) -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    path = root / "libs.ref" / LIBRARY / kind / f"{LIBRARY}.{kind}"
    if not path.is_file():
        raise KitError(f"{path}: missing; the standard cells are read from the kit at build time")
    return path


@dataclass(frozen=True)
class Instance:
    cell: str  # the kit's cell name
    name: str  # the instance's name in the block
    x: int
    y: int


def widths(cells: set[str]) -> dict[str, int]:
    """Each cell's width in nm, from the SIZE line of its MACRO in the kit's LEF."""
    found: dict[str, int] = {}
    macro = None
    for line in library_path("lef").read_text().splitlines():
        words = line.split()
        if words[:1] == ["MACRO"]:
            macro = words[1] if words[1] in cells else None
        elif macro and words[:1] == ["SIZE"]:
            found[macro] = round(float(words[1]) * 1000)
            macro = None
    missing = sorted(cells - set(found))
    if missing:
        raise KitError(f"{library_path('lef')}: no MACRO {', '.join(missing)}")
    return found


def read_cells(cells: set[str]):
    """The kit's GDS, loaded into a klayout Layout, with a check that every cell is in it."""
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.read(str(library_path("gds")))
    missing = sorted(c for c in cells if not layout.has_cell(c))
    if missing:
        raise KitError(f"{library_path('gds')}: no cell {', '.join(missing)}")
    return layout


def boxes(layout, cell: str, layer: tuple[int, int]) -> list[tuple[int, int, int, int]]:
    """The bounding box of every shape of one layer in a kit cell, in nm."""
    index = layout.find_layer(*layer)
    if index is None:
        return []
    scale = layout.dbu * 1000  # nm per database unit
    out = []
    iterator = layout.cell(cell).begin_shapes_rec(index)
    while not iterator.at_end():
        b = iterator.shape().bbox().transformed(iterator.trans())
        out.append(tuple(round(v * scale) for v in (b.left, b.bottom, b.right, b.top)))
        iterator.next()
    return out


def metal(layout, instances) -> list[tuple[str, tuple[int, int, int, int], str | None]]:
    """Every met1 and met2 box of the placed cells, moved, with VSS or VDD for a met1 rail and None otherwise."""
    out = []
    for inst in instances:
        for layer, gds in (("met1", (68, 20)), ("met2", (69, 20))):
            for b in boxes(layout, inst.cell, gds):
                rail = {0: "VSS", ROW_HEIGHT: "VDD"}.get((b[1] + b[3]) // 2) if layer == "met1" else None
                out.append((layer, (b[0] + inst.x, b[1] + inst.y, b[2] + inst.x, b[3] + inst.y), rail))
    return out
