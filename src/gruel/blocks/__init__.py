"""Block recipes: gruel's own arrays placed side by side in one top cell and joined by the router."""

from __future__ import annotations

import importlib
from dataclasses import dataclass, field

from ..devices import Shapes, _ring_boxes
from ..tiler import Placement

BLOCK_FORMAT = "gruel-block-1"
RECIPES = ("ldx_integ", "ldx_count", "ldx_comp", "ldx_dac", "ldx_bias", "ldx_mod")


@dataclass
class Part:
    """One placed array: its shapes and report in its own frame, its origin in the block, and its nets' names there."""

    name: str
    shapes: Shapes
    placement: Placement
    report: dict
    at: tuple[int, int]
    rename: dict[str, str]  # the array's net -> the block's net; a net left out keeps its name

    def net(self, name: str) -> str:
        return self.rename.get(name, name)

    def moved(self, box) -> tuple[int, int, int, int]:
        return (box[0] + self.at[0], box[1] + self.at[1], box[2] + self.at[0], box[3] + self.at[1])


@dataclass
class Block:
    name: str
    command: str
    ports: list[str]
    parts: list[Part]
    shapes: Shapes = field(default_factory=Shapes)
    spice: str = ""
    track_points: dict[str, list[int]] = field(default_factory=dict)
    track_span: dict[str, tuple[int, int]] = field(default_factory=dict)
    instances: list = field(default_factory=list)  # kit cells placed as instances (kit.Instance)
    metal: dict = field(default_factory=dict)  # (layer, box) -> net of the metal its router drew or owned

    def __post_init__(self):
        for part in self.parts:
            for layer, boxes in part.shapes.boxes.items():
                for b in boxes:
                    self.shapes.box(layer, *part.moved(b))
            for layer, text, x, y in part.shapes.labels:
                self.shapes.label(layer, part.net(text), x + part.at[0], y + part.at[1])

    def part(self, name: str) -> Part:
        return next(p for p in self.parts if p.name == name)

    def port_box(self, part: str, layer: str, net: str) -> tuple[int, int, int, int]:
        p = self.part(part)
        if layer != "met2":
            raise KeyError(layer)
        return p.moved(p.placement.verticals[net])

    def own_port_metal(self, router) -> None:
        """Tell the router the nets of the parts' verticals, rings and plates."""
        # the router's own table, so that a block placing this one can find each net's metal afterwards
        self.metal = router.nets
        for p in self.parts:
            for net, box in p.placement.verticals.items():
                router.own("met2", p.moved(box), p.net(net))
            for ring in p.placement.rings:
                for b in _ring_boxes(ring.inner, ring.width):
                    router.own("met1", p.moved(b), p.net(ring.net))
            plates = p.placement.plates
            if "B" in plates:
                router.own("met3", p.moved(plates["B"]), p.net("B"))
            if "SH" in plates:
                router.own("met2", p.moved(plates["SH"]), p.net("SH"))
            if plates:
                for box in p.shapes.boxes.get("met4", []):
                    unit = next(u for u in p.placement.units if box[0] <= u["x"] <= box[2] and box[1] <= u["y"] <= box[3])
                    router.own("met4", p.moved(box), p.net(unit["group"]))

    def on_track(self, net: str, x: int) -> None:
        self.track_points.setdefault(net, []).append(x)

    def report(self) -> dict:
        """The placement report: every part's own report, moved into the block and with the block's net names."""
        return {"format": BLOCK_FORMAT, "cell": self.name, "command": self.command, "ports": list(self.ports),
                "cells": [{"name": i.name, "cell": i.cell, "origin_um": [i.x / 1000, i.y / 1000]} for i in self.instances],
                "arrays": [{"name": p.name, "origin_um": [p.at[0] / 1000, p.at[1] / 1000],
                            "nets": {k: p.net(k) for k in sorted(_nets_of(p.report))}, "report": p.report}
                           for p in self.parts]}


def _nets_of(rep: dict) -> set[str]:
    nets = set(rep["ports"])
    nets |= {g["net"] for g in rep["guards"]} | {s["net"] for s in rep["shields"]}
    return nets


def recipe(name: str):
    if name not in RECIPES:
        raise KeyError(name)
    return importlib.import_module(f"{__name__}.{name}")


def to_text(rep: dict) -> str:
    from .. import report

    out = [f"placement of {rep['cell']} ({rep['format']})", f"command: {rep['command']}",
           f"ports: {' '.join(rep['ports'])}", ""]
    for c in rep.get("cells", []):
        out.append(f"cell {c['name']}: {c['cell']} at ({c['origin_um'][0]:.3f}, {c['origin_um'][1]:.3f}) um")
    if rep.get("cells"):
        out.append("")
    for a in rep["arrays"]:
        nets = ", ".join(f"{k} -> {v}" for k, v in a["nets"].items() if k != v)
        out.append(f"array {a['name']} at ({a['origin_um'][0]:.3f}, {a['origin_um'][1]:.3f}) um"
                   + (f", nets {nets}" if nets else ""))
        out += ["  " + line if line else "" for line in report.to_text(a["report"]).splitlines()]
        out.append("")
    return "\n".join(out).rstrip("\n") + "\n"
