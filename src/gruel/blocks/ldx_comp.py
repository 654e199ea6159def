"""ldx_comp: the clocked latch comparator's arrays in two rows around a channel, with its kit cells at the end of the top row."""

from __future__ import annotations

from .. import arrays, kit, netlist, report
from ..pattern import parse
from ..route import VIA, RouteError, Router
from ..sky130 import MODELS
from ..tiler import ArraySpec, GroupNets, tile
from . import Block, Part

NAME = "ldx_comp"
PORTS = ["VDD", "VSS", "CLK", "INP", "INN", "OUTP", "OUTN"]

# sizes in nm, as in cells/ldx_comp.spice
PAIR_UNIT = (8000, 4000)  # pfet_01v8_lvt, two units a side
PAIR_PATTERN = "DABBAD"
LATCH_UNIT = (2000, 1000)  # pfet_01v8_lvt above, nfet_01v8 below
RESET_UNIT = (500, 150)  # nfet_01v8
SWITCH_UNIT = (420, 150)  # pfet_01v8, the tail's switch
TAIL_UNIT = (420, 8000)  # pfet_01v8, the tail's long device

TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
INV = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand2_1"

# Where each pin is reached, in the cell's own frame (nm): an mcon on its li1 under a 0.32 um met1 pad,
# then a via to met2. In nand2_1 the three pins sit within 1.38 um, so their met2 drops are 0.2 um wide
# and B's pad is moved left to keep m2.2 from Y's drop.
PINS = {
    INV: {"A": (405, 1195), "Y": (965, 1975)},
    NAND: {"A": (1105, 1200), "B": (200, 1190), "Y": (700, 1975)},
}
PIN_DROP = 200

# (instance, cell, {pin: net}), left to right after the first tap; a tap closes the row. CLK's inverter is
# last, away from the latch's buffers.
CELLS = [
    ("bufp", INV, {"A": "LP", "Y": "SB"}),
    ("bufn", INV, {"A": "LN", "Y": "RB"}),
    ("set", NAND, {"A": "SB", "B": "OUTN", "Y": "OUTP"}),
    ("clr", NAND, {"A": "RB", "B": "OUTP", "Y": "OUTN"}),
    ("clkb", INV, {"A": "CLK", "Y": "CLKB"}),
]

PAD = 320
CUT = 170  # mcon
TRACK_PITCH = 700
TRACK_GAP = 700  # from one net's track end to the next net's start on the same track
ROW_GAP = 1500  # between the parts of a row, and from a row to the channel's nearest track
WELL_OVER = 190  # a kit cell's n-well beyond its left and right edges (VPB in the kit's LEF)


def _spec(model: str, unit: tuple[int, int], pattern: str, nets: dict[str, GroupNets], rail: str, bottom, top, left,
          right) -> ArraySpec:
    m = MODELS[model]
    return ArraySpec(model=m, w=unit[0], l=unit[1], grid=parse(pattern, inner_d=False), nets=nets, rail=rail,
                     bottom=bottom, top=top, left=left, right=right, guard="ptap" if m.kind == "nmos" else "nwell")


def _specs() -> dict[str, ArraySpec]:
    """Every array but the input pair; group names follow the hand-written cell's devices."""
    return {
        # XM3 (A) and XM4 (B): the latch's pMOS, sources on X1 and X2
        "latch_p": _spec("pfet_01v8_lvt", LATCH_UNIT, "DABD",
                         {"A": GroupNets(gate="LP", drain="LN", source="X1"), "B": GroupNets(gate="LN", drain="LP", source="X2")},
                         "VDD", ["X1", "X2", "VDD"], ["LP", "LN"], ["X1", "LN"], ["X2", "LP"]),
        # XM5 (A) and XM6 (B): the latch's nMOS
        "latch_n": _spec("nfet_01v8", LATCH_UNIT, "DABD",
                         {"A": GroupNets(gate="LP", drain="LN", source="VSS"), "B": GroupNets(gate="LN", drain="LP", source="VSS")},
                         "VSS", ["VSS"], ["LP", "LN"], ["LN"], ["LP"]),
        # XR1 and XR2 (W, X): the reset switches of X1 and X2, and XR3 and XR4 (Y, Z) of LN and LP. CLKB's
        # vertical stands alone on the left, and VSS trunks lie between CLKB and each pair of trunks, so that
        # the falling CLKB pulls on both nodes of a pair alike
        "reset_x": _spec("nfet_01v8", RESET_UNIT, "WX",
                         {"W": GroupNets(gate="CLKB", drain="X1", source="VSS"), "X": GroupNets(gate="CLKB", drain="X2", source="VSS")},
                         "VSS", ["VSS"], ["CLKB", "VSS", "X1", "X2", "VSS"], ["CLKB"], ["X1", "X2"]),
        "reset_l": _spec("nfet_01v8", RESET_UNIT, "YZ",
                         {"Y": GroupNets(gate="CLKB", drain="LN", source="VSS"), "Z": GroupNets(gate="CLKB", drain="LP", source="VSS")},
                         "VSS", ["VSS"], ["CLKB", "VSS", "LN", "LP", "VSS"], ["CLKB"], ["LN", "LP"]),
        # XMs (S): the tail's switch
        "switch": _spec("pfet_01v8", SWITCH_UNIT, "S", {"S": GroupNets(gate="CLKB", drain="SW", source="VDD")},
                        "VDD", ["VDD"], ["CLKB", "SW"], ["CLKB"], ["SW"]),
        # XMt (T): the tail's long device, held on by its gate on VSS
        "tail": _spec("pfet_01v8", TAIL_UNIT, "T", {"T": GroupNets(gate="VSS", drain="TAIL", source="SW")},
                      "VDD", ["SW", "VDD"], ["VSS", "TAIL"], ["SW", "VSS"], ["TAIL"]),
    }


ROLES = {"latch_p": {"A": "latch", "B": "latch"}, "latch_n": {"A": "latch", "B": "latch"},
         "reset_x": {"W": "switch", "X": "switch"}, "reset_l": {"Y": "switch", "Z": "switch"}, "switch": {"S": "switch"}, "tail": {"T": "tail"}}


def _part_report(name: str, command: str, spec: ArraySpec, pl) -> dict:
    unit = {"device": spec.model.name, "w_um": float(netlist.um(spec.w)), "l_um": float(netlist.um(spec.l))}
    ring = pl.rings[0]
    guard = {"kind": ring.kind, "layer": "tap", "net": ring.net, "encloses": list(spec.grid.groups()) + ["dummy"],
             "inner_um": [round(v / 1000, 4) for v in ring.inner], "width_um": round(ring.width / 1000, 4)}
    return report.build(name, command, unit, pl, ROLES[name], [guard], [], [], common_centroid=False)


BOTTOM = ["pair", "latch_p", "latch_n"]  # left to right, verticals up into the channel
TOP = ["switch", "tail", "reset_x", "reset_l"]  # left to right, verticals down into the channel; the kit cells follow


SHIFT_STEP = 250  # the top row moves right by this much until no drop from it meets one from below
SHIFT_MAX = 20000


def build(command: str) -> Block:
    """The block, with the top row at the least shift right that lets every drop through."""
    error = None
    for shift in range(0, SHIFT_MAX + 1, SHIFT_STEP):
        try:
            return _build(command, shift)
        except RouteError as e:
            error = e
    raise error


def _build(command: str, shift: int) -> Block:
    pair = arrays.pair(MODELS["pfet_01v8_lvt"], *PAIR_UNIT, parse(PAIR_PATTERN, inner_d=False), "nwell", "pair", command)
    built = {"pair": (pair.shapes, pair.placement, pair.report,
                      {"GA": "INP", "GB": "INN", "DA": "X1", "DB": "X2", "S": "TAIL", "NW": "VDD"})}
    for name, spec in _specs().items():
        sh, pl = tile(spec)
        built[name] = (sh, pl, _part_report(name, command, spec, pl), {})

    # the bottom row on y = 0, its tops below the channel
    parts, x = [], 0
    for name in BOTTOM:
        sh, pl, rep, rename = built[name]
        bb = pl.bbox
        at = (x - bb[0], -bb[1])
        parts.append(Part(name, sh, pl, rep, at, rename))
        x = at[0] + bb[2] + ROW_GAP
    channel_lo = max(p.at[1] + p.placement.bbox[3] for p in parts) + ROW_GAP

    # the kit cells' pins, to know how many tracks the channel needs before the top row is placed
    names = {c for _, c, _ in CELLS} | {TAP}
    width = kit.widths(names)
    layout = kit.read_cells(names)
    order = [("tap0", TAP, {})] + CELLS + [("tap1", TAP, {})]

    # the top row's x places; its y follows from the channel
    top_x, x = [], shift
    for name in TOP:
        bb = built[name][1].bbox
        top_x.append(x - bb[0])
        x = x - bb[0] + bb[2] + ROW_GAP
    kit_x0 = x + WELL_OVER

    pins, cx = [], kit_x0
    for name, cell, nets in order:
        for pin, net in nets.items():
            px, py = PINS[cell][pin]
            pins.append((net, cx + px, py))
        cx += width[cell]

    # nets and their x spans in the channel
    points: dict[str, list[int]] = {}
    for p in parts:
        for net, box in p.placement.verticals.items():
            points.setdefault(p.net(net), []).append((box[0] + box[2]) // 2 + p.at[0])
    for name, ox in zip(TOP, top_x):
        for net, box in built[name][1].verticals.items():
            points.setdefault(net, []).append((box[0] + box[2]) // 2 + ox)
    for net, px, _ in pins:
        points.setdefault(net, []).append(px)
    supply_x = _supply_points(parts, built, top_x, kit_x0, width)
    for net, xs in supply_x.items():
        points.setdefault(net, []).extend(xs)
    tracked = {net: xs for net, xs in points.items() if len(xs) > 1}
    track_ys = {net: [channel_lo + k * TRACK_PITCH for k in ks] for net, ks in _tracks(tracked).items()}
    channel_hi = max(max(ys) for ys in track_ys.values())

    # the top row: arrays with their bottoms ROW_GAP above the channel, kit cells with VGND there too
    row_y = channel_hi + ROW_GAP
    for name, ox in zip(TOP, top_x):
        sh, pl, rep, rename = built[name]
        parts.append(Part(name, sh, pl, rep, (ox, row_y - pl.bbox[1]), rename))
    kit_y = row_y + 240  # VGND's met1 reaches 0.24 um below the cell
    instances, cx = [], kit_x0
    for name, cell, _ in order:
        instances.append(kit.Instance(cell, name, cx, kit_y))
        cx += width[cell]

    block = Block(NAME, command, PORTS, parts)
    block.instances = instances
    # a net whose drops all meet within VIA_NEAR joins on met2 at its track's height, with no met3
    met2_only = {net for net, xs in tracked.items() if max(xs) - min(xs) < VIA_NEAR and len(track_ys[net]) == 1}
    on_track: dict[tuple[str, int], list[int]] = {}

    def drop(net: str, x: int, y_from: int, width: int | None = None) -> None:
        # a net on several tracks (VSS): a drop from below takes the lowest, one from above the highest
        ys = track_ys[net]
        y = min(ys) if y_from < min(ys) else max(ys)
        _drop(router, on_track.setdefault((net, y), []), net, x, y_from, y, net not in met2_only, width)

    router = Router(block.shapes)
    block.own_port_metal(router)
    for inst in instances:
        for layer, gds in (("met1", (68, 20)), ("met2", (69, 20))):
            for b in kit.boxes(layout, inst.cell, gds):
                rail = {0: "VSS", kit.ROW_HEIGHT: "VDD"}.get((b[1] + b[3]) // 2) if layer == "met1" else None
                router.block(layer, (b[0] + inst.x, b[1] + inst.y, b[2] + inst.x, b[3] + inst.y), rail)

    # the arrays' verticals to their tracks
    for p in parts:
        below = p.name in BOTTOM
        for net, box in p.placement.verticals.items():
            n = p.net(net)
            if n not in track_ys:
                continue
            xc = (box[0] + box[2]) // 2 + p.at[0]
            y_from = (box[3] if below else box[1]) + p.at[1]
            drop(n, xc, y_from)

    # the rings to the supply tracks: a via on the side that faces the channel; a label on the far side
    for p in parts:
        ring = p.placement.rings[0]
        net = p.net(ring.net)
        if p.name != "pair":  # the pair's own ring carries its label
            y = ring.inner[1] - ring.width // 2 if p.name in BOTTOM else ring.inner[3] + ring.width // 2
            block.shapes.label("met1", net, p.at[0] + ring.inner[0] + ring.width // 5 * 5, p.at[1] + y // 5 * 5)
        xc, y = _ring_via(p)
        router.via(net, xc, y, "met1", "met2")
        drop(net, xc, y)

    # the kit cells: each pin through an mcon and a pad to met2, then down to its track or, for a port, a label
    for net, px, py in pins:
        y = py + kit_y
        block.shapes.box("mcon", px - CUT // 2, y - CUT // 2, px + CUT - CUT // 2, y + CUT - CUT // 2)
        router.path(net, "met1", [(px, y), (px, y)], PAD)
        router.via(net, px, y, "met1", "met2")
        if net in track_ys:
            drop(net, px, y, PIN_DROP)
        else:
            # a port with no track (CLK): a short stub below the row, clear of the tracks, with its label
            stub = row_y - TRACK_PITCH
            router.path(net, "met2", [(px, y), (px, stub)], PIN_DROP)
            block.shapes.label("met2", net, px, stub)
    # the kit rails: VGND at the first tap, VPWR at the last
    for net, inst, y in (("VSS", instances[0], kit_y), ("VDD", instances[-1], kit_y + kit.ROW_HEIGHT)):
        xc = inst.x + width[TAP] // 2 // 5 * 5
        router.via(net, xc, y, "met1", "met2")
        drop(net, xc, y)

    # a net on two tracks (VSS) joins them by a met2 jumper left of every drop
    spans = {key: (min(xs), max(xs)) for key, xs in on_track.items()}
    for a, b in PAIRS:
        (ka,), (kb,) = ([k for k in spans if k[0] == n] for n in (a, b))
        spans[ka] = spans[kb] = (min(spans[ka][0], spans[kb][0]), max(spans[ka][1], spans[kb][1]))
    left = min(x0 for x0, _ in spans.values()) - JUMPER_OVER
    right = max(x1 for _, x1 in spans.values())
    for net, ys in track_ys.items():
        if len(ys) > 1:
            for y in ys:
                spans[(net, y)] = (left, max(spans.get((net, y), (left, right))[1], right))
                router.via(net, left, y, "met2", "met3")
            router.path(net, "met2", [(left, min(ys)), (left, max(ys))])
    for (net, y), (x0, x1) in sorted(spans.items()):
        if net in met2_only:
            continue
        router.path(net, "met3", [(x0, y), (x1, y)])
        if net not in block.track_span:
            block.track_span[net] = (x0, x1)
            if net in PORTS:
                block.shapes.label("met3", net, (x0 + x1) // 2 // 5 * 5, y)
    block.spice = _spice(command)
    return block


VIA_NEAR = 700  # a drop this close to another of its net's joins that one's via on met2 (via2.2)


def _drop(router: Router, xs: list[int], net: str, x: int, y_from: int, y_track: int, via: bool, width: int | None) -> None:
    """A met2 drop from y_from to a track at y_track, with the via2 onto it (none where via is False); xs
    holds the drops already on that track."""
    router.path(net, "met2", [(x, y_from), (x, y_track)], width)
    near = [xv for xv in xs if abs(xv - x) < VIA_NEAR]
    if near:
        # as tall as the via's met2 pad, so that no notch is left beside it
        router.path(net, "met2", [(x, y_track), (near[0], y_track)], VIA["via2"][2])
        return
    if via:
        router.via(net, x, y_track, "met2", "met3")
    xs.append(x)


def _ring_via(p: Part) -> tuple[int, int]:
    """The middle of the ring's side that faces the channel, on the grid."""
    ring = p.placement.rings[0]
    x = p.at[0] + (ring.inner[0] + ring.inner[2]) // 2 // 5 * 5
    if p.name in BOTTOM:
        y = ring.inner[3] + ring.width // 2
    else:
        y = ring.inner[1] - ring.width // 2
    return x, p.at[1] + y // 5 * 5


def _supply_points(parts: list[Part], built: dict, top_x: list[int], kit_x0: int, width: dict) -> dict[str, list[int]]:
    """x of every drop onto the VDD and VSS tracks: the rings' vias and the kit rails' vias."""
    out: dict[str, list[int]] = {}
    for p in parts:
        out.setdefault(p.net(p.placement.rings[0].net), []).append(_ring_via(p)[0])
    for name, ox in zip(TOP, top_x):
        ring = built[name][1].rings[0]
        out.setdefault(ring.net, []).append(ox + (ring.inner[0] + ring.inner[2]) // 2 // 5 * 5)
    out["VSS"].append(kit_x0 + width[TAP] // 2 // 5 * 5)
    end = kit_x0 + width[TAP] + sum(width[c] for _, c, _ in CELLS)
    out["VDD"].append(end + width[TAP] // 2 // 5 * 5)
    return out


# The channel's tracks, bottom first. Each pair of the latch's nodes lies on adjacent tracks between quiet
# nets (the supplies and nets that move only after the decision), and the nets that switch at the rising
# edge (TAIL, SW, CLKB) lie at the channel's ends, so that no switching net runs beside one node of a pair.
# VSS has three tracks, so that both pairs lie between VSS tracks.
TRACKS = ["TAIL", "VDD", "VSS", "X1", "X2", "VSS", "LN", "LP", "VSS", "SB", "RB", "OUTP", "OUTN", "SW", "CLKB"]
PAIRS = [("X1", "X2"), ("LN", "LP")]  # each pair's tracks span the same x, for equal loads
JUMPER_OVER = 1500  # a net's two tracks are joined this far left of the leftmost drop


def _tracks(points: dict[str, list[int]]) -> dict[str, list[int]]:
    """Each net's tracks, as indices into TRACKS."""
    unknown = sorted(set(points) - set(TRACKS))
    if unknown:
        raise ValueError(f"nets {', '.join(unknown)} have no track in ldx_comp.TRACKS")
    out: dict[str, list[int]] = {}
    for k, net in enumerate(TRACKS):
        if net in points:
            out.setdefault(net, []).append(k)
    return out


def _spice(command: str) -> str:
    """The block's netlist from the recipe's sizes, with the devices and ports of cells/ldx_comp.spice."""
    lvt_p, reg_p, reg_n = (MODELS[m].spice for m in ("pfet_01v8_lvt", "pfet_01v8", "nfet_01v8"))

    def size(unit):
        return (("w", netlist.um(unit[0])), ("l", netlist.um(unit[1])))

    devices = [
        netlist.Device("Ms", ("SW", "CLKB", "VDD", "VDD"), reg_p, size(SWITCH_UNIT)),
        netlist.Device("Mt", ("TAIL", "VSS", "SW", "VDD"), reg_p, size(TAIL_UNIT)),
    ]
    devices += [netlist.Device(f"M1{s}", ("X1", "INP", "TAIL", "VDD"), lvt_p, size(PAIR_UNIT)) for s in "ab"]
    devices += [netlist.Device(f"M2{s}", ("X2", "INN", "TAIL", "VDD"), lvt_p, size(PAIR_UNIT)) for s in "ab"]
    devices += [netlist.Device("M3", ("LN", "LP", "X1", "VDD"), lvt_p, size(LATCH_UNIT)),
                netlist.Device("M4", ("LP", "LN", "X2", "VDD"), lvt_p, size(LATCH_UNIT)),
                netlist.Device("M5", ("LN", "LP", "VSS", "VSS"), reg_n, size(LATCH_UNIT)),
                netlist.Device("M6", ("LP", "LN", "VSS", "VSS"), reg_n, size(LATCH_UNIT))]
    devices += [netlist.Device(f"R{k + 1}", (d, "CLKB", "VSS", "VSS"), reg_n, size(RESET_UNIT))
                for k, d in enumerate(("X1", "X2", "LN", "LP"))]
    header = [f"{NAME}: the clocked latch comparator, written by gruel's netlister from", f"  {command}",
              f"Input pair {PAIR_PATTERN} (2 dummies drawn and not listed); the latch's arrays have a dummy at each end."]
    text = netlist.subckt(NAME, PORTS, devices, header)
    cells = [("Xclkb", "CLK", "CLKB", INV), ("Xbufp", "LP", "SB", INV), ("Xbufn", "LN", "RB", INV)]
    lines = [f"{name} {a} VSS VSS VDD VDD {y} {cell}" for name, a, y, cell in cells]
    lines += [f"Xset SB OUTN VSS VSS VDD VDD OUTP {NAND}", f"Xclr RB OUTP VSS VSS VDD VDD OUTN {NAND}"]
    return text.replace(f".ends {NAME}", "\n".join(lines) + f"\n.ends {NAME}")
