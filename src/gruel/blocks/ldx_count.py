"""ldx_count: the kit's cells for the 9-bit ripple counter in one row with taps, routed above the row."""

from __future__ import annotations

from .. import kit
from ..route import Router
from . import Block

NAME = "ldx_count"
PORTS = ["VDD", "VSS", "CLK", "BS", "EN", "START"] + [f"Q{k}" for k in range(9)]

TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
FLOP = "sky130_fd_sc_hd__dfrbp_1"

# Where each pin is reached, in the cell's own frame (nm): an mcon on its li1 (or a via on the met1 of
# RESET_B) under a 0.32 um met1 pad. Chosen from the kit's LEF and GDS so that every pad keeps m1.2
# from the cell's own met1 and every pin's met2 drop keeps m2.2 from its neighbours.
PINS = {
    "sky130_fd_sc_hd__inv_1": {"A": (405, 1195, "li"), "Y": (965, 1975, "li")},
    "sky130_fd_sc_hd__and2_1": {"A": (440, 1200, "li"), "B": (1165, 1200, "li"), "X": (2090, 1200, "li")},
    "sky130_fd_sc_hd__xor2_1": {"A": (1115, 1175, "li"), "B": (545, 1220, "li"), "X": (2970, 2000, "li")},
    FLOP: {"CLK": (250, 1400, "li"), "D": (1645, 775, "li"), "RESET_B": (7205, 1120, "met1"),
           "Q": (8840, 865, "li"), "Q_N": (10310, 1885, "li")},
}

# (instance, cell, {pin: net}), left to right; a tap goes before the first cell and after every flop
CELLS = [
    ("clear", "sky130_fd_sc_hd__inv_1", {"A": "START", "Y": "RESETB"}),
    ("count", "sky130_fd_sc_hd__and2_1", {"A": "BS", "B": "EN", "X": "BEN"}),
    ("toggle", "sky130_fd_sc_hd__xor2_1", {"A": "Q0", "B": "BEN", "X": "D0"}),
] + [(f"F{k}", FLOP, {"CLK": "CLK" if k == 0 else f"QN{k - 1}", "D": "D0" if k == 0 else f"QN{k}",
                      "RESET_B": "RESETB", "Q": f"Q{k}", "Q_N": f"QN{k}"}) for k in range(9)]

PAD = 320
CUT = 170  # mcon
TRACK_PITCH = 700
TRACK_GAP = 700  # from one net's track end to the next net's start on the same track
CHANNEL_Y = kit.ROW_HEIGHT + 700  # the first track's centre above the row


def build(command: str) -> Block:
    names = {c for _, c, _ in CELLS} | {TAP}
    width = kit.widths(names)
    layout = kit.read_cells(names)

    # the row: a tap, the three gates, then a tap after each flop so that no diffusion is 15 um from one
    instances, pins = [], []
    x = 0
    order = [(f"tap{0}", TAP, {})] + CELLS[:3]
    for k in range(9):
        order += [CELLS[3 + k], (f"tap{k + 1}", TAP, {})]
    for name, cell, nets in order:
        instances.append(kit.Instance(cell, name, x, 0))
        for pin, net in nets.items():
            px, py, layer = PINS[cell][pin]
            pins.append((net, x + px, py, layer))
        x += width[cell]
    row_width = x

    block = Block(NAME, command, PORTS, [])
    block.instances = instances
    router = Router(block.shapes)
    for layer, box, _ in kit.metal(layout, instances):
        router.block(layer, box)

    # each pin up to met2: mcon and a met1 pad on an li1 pin, then the via
    for net, px, py, layer in pins:
        if layer == "li":
            block.shapes.box("mcon", px - CUT // 2, py - CUT // 2, px + CUT - CUT // 2, py + CUT - CUT // 2)
            router.path(net, "met1", [(px, py), (px, py)], PAD)
        else:
            for b in _owned(router, "met1", px, py):
                router.own("met1", b, net)
        router.via(net, px, py, "met1", "met2")

    # nets of two pins or more share the channel's met3 tracks, left edge first
    by_net: dict[str, list[int]] = {}
    for net, px, _, _ in pins:
        by_net.setdefault(net, []).append(px)
    spans = sorted((min(xs), max(xs), net) for net, xs in by_net.items() if len(xs) > 1)
    track_end: list[int] = []
    track_of: dict[str, int] = {}
    for x0, x1, net in spans:
        k = next((i for i, end in enumerate(track_end) if x0 - end >= TRACK_GAP), len(track_end))
        if k == len(track_end):
            track_end.append(x1)
        track_end[k] = x1
        track_of[net] = k
    top = CHANNEL_Y + len(track_end) * TRACK_PITCH

    labelled: set[str] = set()
    for net, px, py, _ in pins:
        if net in track_of:
            y = CHANNEL_Y + track_of[net] * TRACK_PITCH
            router.path(net, "met2", [(px, py), (px, y)])
            router.via(net, px, y, "met2", "met3")
        if net in PORTS and net not in labelled:
            router.path(net, "met2", [(px, py), (px, top)])
            block.shapes.label("met2", net, px, top)
            labelled.add(net)
    for x0, x1, net in spans:
        y = CHANNEL_Y + track_of[net] * TRACK_PITCH
        router.path(net, "met3", [(x0, y), (x1, y)])

    # the supplies' labels on the first tap's rails
    tap = width[TAP] // 2 // 5 * 5
    block.shapes.label("met1", "VDD", tap, kit.ROW_HEIGHT)
    block.shapes.label("met1", "VSS", tap, 0)
    block.row_width = row_width
    block.spice = _cells_spice(command)
    return block


def _owned(router: Router, layer: str, x: int, y: int) -> list[tuple[int, int, int, int]]:
    """The cell's metal under (x, y) and every box that touches it: a pin on the cell's own metal."""
    boxes = router.obstacles.get(layer, [])
    found = [b for b in boxes if b[0] <= x <= b[2] and b[1] <= y <= b[3]]
    if not found:
        raise ValueError(f"no {layer} under ({x}, {y}) nm")
    grown = True
    while grown:
        grown = False
        for b in boxes:
            if b not in found and any(b[0] <= f[2] and f[0] <= b[2] and b[1] <= f[3] and f[1] <= b[3] for f in found):
                found.append(b)
                grown = True
    return found


def _cells_spice(command: str) -> str:
    lines = [f"* {NAME}: the counter's kit cells, written by gruel's netlister from", f"*   {command}",
             f".subckt {NAME} {' '.join(PORTS)}"]
    order = {"sky130_fd_sc_hd__inv_1": ["A"], "sky130_fd_sc_hd__and2_1": ["A", "B"],
             "sky130_fd_sc_hd__xor2_1": ["A", "B"], FLOP: ["CLK", "D", "RESET_B"]}
    outputs = {"sky130_fd_sc_hd__inv_1": ["Y"], "sky130_fd_sc_hd__and2_1": ["X"], "sky130_fd_sc_hd__xor2_1": ["X"],
               FLOP: ["Q", "Q_N"]}
    for name, cell, nets in CELLS:
        pins = [nets[p] for p in order[cell]] + ["VSS", "VSS", "VDD", "VDD"] + [nets[p] for p in outputs[cell]]
        lines.append(f"X{name} {' '.join(pins)} {cell}")
    lines.append(f".ends {NAME}")
    return "\n".join(lines) + "\n"
