"""ldx_mod: the one-bit loop, its four cells placed as doc/floorplan.md plans them and joined on met3 and met4."""

from __future__ import annotations

from .. import kit
from ..devices import Shapes, _ring_boxes
from ..maze import Maze
from ..route import Router
from ..sky130 import rule
from . import Block, Part, _nets_of, recipe

NAME = "ldx_mod"
PORTS = ["VDD", "VSS", "CLK", "START", "IIN", "BS"]

GAP = 1500  # between the parts, and between the columns
LEFT_COLUMN = 55000  # the folded counter's width; the right column starts past it or past the bias
COUNTER = 12000  # the counter's planned height, kept empty above the bias
STRAP = 2000  # VDD and VSS on met4, down the left edge and along the top
WIDE_SPACE = 400  # m3.3d and m4.3d (wide metal)

# each cell's ports on the nets of ldx_mod, in the order of cells/ldx_mod.spice
CELLS = {
    "integ": ("ldx_integ", {"VDD": "VDD", "VSS": "VSS", "IIN": "IIN", "OUT": "OUT", "START": "START", "VR": "VR"}),
    "comp": ("ldx_comp", {"VDD": "VDD", "VSS": "VSS", "CLK": "CLK", "INP": "OUT", "INN": "VTH", "OUTP": "BS",
                          "OUTN": "DB"}),
    "dac": ("ldx_dac", {"VSS": "VSS", "IB": "IB", "D": "BS", "DB": "DB", "OUT": "OUT", "VD": "VD", "VC": "VC"}),
    # IB2 and IB3 feed the other channels of the tile; in one channel they are tied off on VDD
    "bias": ("ldx_bias", {"VDD": "VDD", "VSS": "VSS", "VTH": "VTH", "VR": "VR", "VD": "VD", "VC": "VC", "IB1": "IB",
                          "IB2": "VDD", "IB3": "VDD"}),
}

# Nets in the order they are routed, each as (cell, its port) pins joined in turn. OUT goes first so
# that it takes the shortest way, then the decision, then the bias's outputs, then the supplies.
ROUTES = [
    ("OUT", [("dac", "OUT"), ("integ", "OUT"), ("comp", "INP")]),
    ("BS", [("comp", "OUTP"), ("dac", "D")]),
    ("DB", [("comp", "OUTN"), ("dac", "DB")]),
    ("VTH", [("bias", "VTH"), ("comp", "INN")]),
    ("VD", [("bias", "VD"), ("dac", "VD")]),
    ("VC", [("bias", "VC"), ("dac", "VC")]),
    ("IB", [("bias", "IB1"), ("dac", "IB")]),
    ("VR", [("bias", "VR"), ("integ", "VR")]),
    ("VDD", [(None, "VDD"), ("bias", "VDD"), ("integ", "VDD"), ("comp", "VDD"), ("bias", "IB2"), ("bias", "IB3")]),
    ("VSS", [(None, "VSS"), ("bias", "VSS"), ("integ", "VSS"), ("dac", "VSS"), ("comp", "VSS")]),
]

# labels of ldx_mod: (net, cell, port); the supplies are labelled on their pins
LABELS = [("CLK", "comp", "CLK"), ("START", "integ", "START"), ("IIN", "integ", "IIN"), ("BS", "comp", "OUTP"),
          ("VTH", "bias", "VTH"), ("VR", "bias", "VR"), ("OUT", "integ", "OUT")]


class Cell:
    """One placed cell: its block, where its frame's origin lies in ldx_mod, and its nets there."""

    def __init__(self, short: str, block: Block, at: tuple[int, int], ports: dict[str, str]):
        self.short = short
        self.block = block
        self.at = at
        self.ports = ports

    def net(self, name: str) -> str:
        return self.ports.get(name, f"{self.short}.{name}")

    def moved(self, box) -> tuple[int, int, int, int]:
        return (box[0] + self.at[0], box[1] + self.at[1], box[2] + self.at[0], box[3] + self.at[1])

    def metal(self, port: str, layers) -> list[tuple[str, tuple]]:
        return [(layer, self.moved(box)) for (layer, box), net in self.block.metal.items()
                if net == port and layer in layers]


def build(command: str) -> Block:
    cells = {short: recipe(name).build(command) for short, (name, _) in CELLS.items()}
    placed, column = _place(cells)
    block = Block(NAME, command, PORTS, [])
    block.parts = [part for cell in placed.values() for part in _parts(cell)]
    block.shapes = _compose(placed)
    block.instances = [kit.Instance(i.cell, f"{cell.short}.{i.name}", i.x + cell.at[0], i.y + cell.at[1])
                       for cell in placed.values() for i in cell.block.instances]

    router = Router(block.shapes)
    block.metal = router.nets
    for cell in placed.values():
        for (layer, box), net in cell.block.metal.items():
            router.own(layer, cell.moved(box), cell.net(net))
    _kit_obstacles(router, block.instances)

    right, top = _extent(block.shapes)
    bias_top = placed["bias"].moved(_extent_box(placed["bias"].block))[3]
    left = column - GAP
    top = max(top, bias_top + GAP + COUNTER + GAP + 2 * STRAP + rule("m4_space"))
    supplies = _supplies(router, left, top)

    maze = Maze(router, (0, 0, right, top))
    # the counter's place and the straps beside it stay clear of the loop's wiring
    maze.keep_out((0, bias_top, left, top))
    # nothing but the bank's own plates lies on met3 or met4 over a MIM bank
    banks = [part.moved(part.placement.bbox) for part in block.parts if part.placement.plates]
    # the bank's met3 bottom plate is wider than 3 um, so m3.3d wants 0.4 um of space around it
    for box in banks:
        maze.keep_out((box[0] - WIDE_SPACE, box[1] - WIDE_SPACE, box[2] + WIDE_SPACE, box[3] + WIDE_SPACE))

    for net, pins in ROUTES:
        shapes = []
        for short, port in pins:
            if short is None:
                shapes.append(supplies[port])
                continue
            cell = placed[short]
            # metal under a bank's keep-out (its bottom plate) cannot be reached from the grid
            found = [(layer, box) for layer, box in cell.metal(port, ("met3", "met4"))
                     if not any(_overlap(box, bank) for bank in banks)]
            if not found:
                met2 = max((b for _, b in cell.metal(port, ("met2",))), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
                found = [maze.access(net, met2)]
            shapes.append(found)
        maze.connect(net, shapes)

    for net, short, port in LABELS:
        _label(block.shapes, net, placed[short].metal(port, ("met2", "met3", "met4")))
    for net, boxes in supplies.items():
        _label(block.shapes, net, boxes)
    block.spice = _spice(command)
    return block


def _extent_box(block: Block) -> tuple[int, int, int, int]:
    boxes = [box for layer in block.shapes.boxes.values() for box in layer]
    boxes += [p.moved(p.placement.bbox) for p in block.parts]
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def _extent(shapes: Shapes) -> tuple[int, int]:
    boxes = [box for layer in shapes.boxes.values() for box in layer]
    return max(b[2] for b in boxes), max(b[3] for b in boxes)


def _place(cells: dict[str, Block]) -> tuple[dict[str, Cell], int]:
    """The bias at the origin; integrator, DAC and comparator stacked in the right column, and its x."""
    boxes = {short: _extent_box(block) for short, block in cells.items()}
    bias = boxes["bias"]
    out = {"bias": Cell("bias", cells["bias"], (-bias[0], -bias[1]), CELLS["bias"][1])}
    x = max(LEFT_COLUMN, bias[2] - bias[0]) + GAP
    y = 0
    for short in ("integ", "dac", "comp"):
        box = boxes[short]
        out[short] = Cell(short, cells[short], (x - box[0], y - box[1]), CELLS[short][1])
        y += box[3] - box[1] + GAP
    return out, x


def _parts(cell: Cell) -> list[Part]:
    parts = []
    for p in cell.block.parts:
        rename = {net: cell.net(p.net(net)) for net in _nets_of(p.report)}
        parts.append(Part(f"{cell.short}.{p.name}", p.shapes, p.placement, p.report,
                          (p.at[0] + cell.at[0], p.at[1] + cell.at[1]), rename))
    return parts


def _compose(placed: dict[str, Cell]) -> Shapes:
    """Every cell's shapes, moved. Of their labels only those of rings and shields stay, on ldx_mod's nets."""
    shapes = Shapes()
    for cell in placed.values():
        for layer, boxes in cell.block.shapes.boxes.items():
            for box in boxes:
                shapes.box(layer, *cell.moved(box))
        for layer, text, x, y in cell.block.shapes.labels:
            if _on_ring_or_shield(cell.block, layer, x, y):
                shapes.label(layer, cell.net(text), x + cell.at[0], y + cell.at[1])
    return shapes


def _on_ring_or_shield(block: Block, layer: str, x: int, y: int) -> bool:
    """Whether a cell's label names a guard ring's or a shield's net, which gruel check reads there."""
    for p in block.parts:
        if layer == "met1":
            for ring in p.placement.rings:
                if any(_inside(p.moved(b), x, y) for b in _ring_boxes(ring.inner, ring.width)):
                    return True
        for shield in p.report["shields"]:
            if layer == shield["layer"] and "SH" in p.placement.plates and _inside(p.moved(p.placement.plates["SH"]), x, y):
                return True
    return False


def _overlap(a, b) -> bool:
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def _inside(box, x: int, y: int) -> bool:
    return box[0] <= x <= box[2] and box[1] <= y <= box[3]


def _kit_obstacles(router: Router, instances) -> None:
    if not instances:
        return
    for layer, box, _ in kit.metal(kit.read_cells({i.cell for i in instances}), instances):
        router.block(layer, box)


def _supplies(router: Router, left: int, top: int) -> dict[str, list[tuple[str, tuple]]]:
    """VSS down the left edge and along the top, VDD inside it; each strap's top left end is its pin."""
    space = rule("m4_space")
    half = STRAP // 2
    vss_x, vdd_x = half, STRAP + space + half
    vss_y, vdd_y = top - half, top - STRAP - space - half
    router.path("VSS", "met4", [(vss_x, half), (vss_x, vss_y), (left - half, vss_y)], STRAP)
    router.path("VDD", "met4", [(vdd_x, half), (vdd_x, vdd_y), (left - half, vdd_y)], STRAP)
    return {net: [(layer, box) for (layer, box), owner in router.nets.items() if owner == net and layer == "met4"]
            for net in ("VDD", "VSS")}


def _label(shapes: Shapes, net: str, metal) -> None:
    """A label in the middle of the net's widest piece of metal."""
    layer, box = max(metal, key=lambda m: (min(m[1][2] - m[1][0], m[1][3] - m[1][1]), m[1][2] - m[1][0]))
    x = (box[0] + box[2]) // 2 // 5 * 5
    y = (box[1] + box[3]) // 2 // 5 * 5
    shapes.label(layer, net, x, y)


def _spice(command: str) -> str:
    """ldx_mod's own subcircuit; the cells' subcircuits are their own netlists."""
    lines = [f"* {NAME}: the one-bit sigma-delta loop, written by gruel from", f"*   {command}",
             "* The cells' subcircuits are in their own netlists.", f".subckt {NAME} {' '.join(PORTS)}"]
    for short, (name, ports) in CELLS.items():
        order = recipe(name).PORTS
        lines.append(f"X{short} {' '.join(ports[p] for p in order)} {name}")
    lines.append(f".ends {NAME}")
    return "\n".join(lines) + "\n"
