"""Two rows of arrays around a channel of met3 tracks, with kit cells at the end of the top row."""

from __future__ import annotations

from dataclasses import dataclass, field

from .. import kit, netlist, report
from ..arrays import _ring_record
from ..pattern import parse
from ..route import VIA, RouteError, Router
from ..sky130 import MODELS
from ..tiler import ArraySpec, GroupNets, tile
from . import Block, Part

TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"

PAD = 320
CUT = 170  # mcon
PIN_DROP = 200
TRACK_PITCH = 700
ROW_GAP = 1500  # between the parts of a row, and from a row to the channel's nearest track
WELL_OVER = 190  # a kit cell's n-well beyond its left and right edges (VPB in the kit's LEF)
SHIFT_STEP = 250  # the top row moves right by this much until no drop from it meets one from below
SHIFT_MAX = 20000
VIA_NEAR = 700  # a drop this close to another of its net's joins that one's via on met2 (via2.2)
JUMPER_OVER = 1500  # a net's tracks are joined this far left of the leftmost drop


@dataclass
class Rows:
    """What a block of two rows needs: its arrays, their rows, the tracks in order, and its kit cells."""

    name: str
    command: str
    ports: list[str]
    built: dict[str, tuple]  # array -> (shapes, placement, report, {array net: block net})
    bottom: list[str]  # left to right, verticals up into the channel
    top: list[str]  # left to right, verticals down into the channel; the kit cells follow
    tracks: list[str]  # bottom first; a net listed twice or more gets a track at each place
    pairs: list[tuple[str, str]] = field(default_factory=list)  # nets whose tracks span alike
    cells: list[tuple] = field(default_factory=list)  # (instance, kit cell, {pin: net}), between two taps
    pins: dict[str, dict[str, tuple[int, int]]] = field(default_factory=dict)  # kit cell -> pin -> (x, y) nm
    labelled: set[str] = field(default_factory=set)  # arrays whose rings carry their own label
    ring_via_x: dict[str, int] = field(default_factory=dict)  # array -> x (nm, in the array) of its ring's via
    spice: str = ""


def array_spec(model: str, unit: tuple[int, int], pattern: str, nets: dict[str, GroupNets], rail: str,
               bottom: list[str], top: list[str], left: list[str], right: list[str]) -> ArraySpec:
    """A recipe's array of one unit size, in a p-tap ring if nMOS and an n-well ring if pMOS."""
    m = MODELS[model]
    return ArraySpec(model=m, w=unit[0], l=unit[1], grid=parse(pattern, inner_d=False), nets=nets, rail=rail,
                     bottom=bottom, top=top, left=left, right=right, guard="ptap" if m.kind == "nmos" else "nwell")


def sizes(unit: tuple[int, ...]) -> tuple:
    """A MOS or resistor unit's w and l (nm) as a netlist device's parameters."""
    return (("w", netlist.um(unit[0])), ("l", netlist.um(unit[1])))


def tile_arrays(specs: dict[str, ArraySpec], roles: dict[str, dict[str, str]], command: str) -> dict[str, tuple]:
    """Each spec tiled, with its report (no common centroid asked for), as Rows.built takes it."""
    built = {}
    for name, spec in specs.items():
        sh, pl = tile(spec)
        unit = {"device": spec.model.name, "w_um": float(netlist.um(spec.w)), "l_um": float(netlist.um(spec.l))}
        guards = [_ring_record(r, spec.grid.groups()) for r in pl.rings]
        rep = report.build(name, command, unit, pl, roles[name], guards, [], [], common_centroid=False)
        built[name] = (sh, pl, rep, {})
    return built


def build(rows: Rows) -> Block:
    """The block, with the top row at the least shift right that lets every drop through."""
    error = None
    for shift in range(0, SHIFT_MAX + 1, SHIFT_STEP):
        try:
            return _build(rows, shift)
        except RouteError as e:
            error = e
    raise error


def _build(rows: Rows, shift: int) -> Block:
    built = rows.built

    # the bottom row on y = 0, its tops below the channel
    parts, x = [], 0
    for name in rows.bottom:
        sh, pl, rep, rename = built[name]
        bb = pl.bbox
        at = (x - bb[0], -bb[1])
        parts.append(Part(name, sh, pl, rep, at, rename))
        x = at[0] + bb[2] + ROW_GAP
    channel_lo = max(p.at[1] + p.placement.bbox[3] for p in parts) + ROW_GAP

    # the kit cells' pins, to know how many tracks the channel needs before the top row is placed
    order, width, layout = [], {}, None
    if rows.cells:
        names = {c for _, c, _ in rows.cells} | {TAP}
        width = kit.widths(names)
        layout = kit.read_cells(names)
        order = [("tap0", TAP, {})] + rows.cells + [("tap1", TAP, {})]

    # the top row's x places; its y follows from the channel
    top_x, x = [], shift
    for name in rows.top:
        bb = built[name][1].bbox
        top_x.append(x - bb[0])
        x = x - bb[0] + bb[2] + ROW_GAP
    kit_x0 = x + WELL_OVER

    pins, cx = [], kit_x0
    for name, cell, nets in order:
        for pin, net in nets.items():
            px, py = rows.pins[cell][pin]
            pins.append((net, cx + px, py))
        cx += width[cell]

    # nets and their x spans in the channel
    points: dict[str, list[int]] = {}
    for p in parts:
        for net, box in p.placement.verticals.items():
            points.setdefault(p.net(net), []).append((box[0] + box[2]) // 2 + p.at[0])
    for name, ox in zip(rows.top, top_x):
        for net, box in built[name][1].verticals.items():
            points.setdefault(built[name][3].get(net, net), []).append((box[0] + box[2]) // 2 + ox)
    for net, px, _ in pins:
        points.setdefault(net, []).append(px)
    for net, xs in _supply_points(rows, parts, top_x, kit_x0, width).items():
        points.setdefault(net, []).extend(xs)
    tracked = {net: xs for net, xs in points.items() if len(xs) > 1}
    track_ys = {net: [channel_lo + k * TRACK_PITCH for k in ks] for net, ks in _tracks(rows, tracked).items()}
    channel_hi = max(max(ys) for ys in track_ys.values())

    # the top row: arrays with their bottoms ROW_GAP above the channel, kit cells with VGND there too
    row_y = channel_hi + ROW_GAP
    for name, ox in zip(rows.top, top_x):
        sh, pl, rep, rename = built[name]
        parts.append(Part(name, sh, pl, rep, (ox, row_y - pl.bbox[1]), rename))
    kit_y = row_y + 240  # VGND's met1 reaches 0.24 um below the cell
    instances, cx = [], kit_x0
    for name, cell, _ in order:
        instances.append(kit.Instance(cell, name, cx, kit_y))
        cx += width[cell]

    block = Block(rows.name, rows.command, rows.ports, parts)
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
    for layer, box, rail in kit.metal(layout, instances):
        router.block(layer, box, rail)

    # the arrays' verticals to their tracks
    for p in parts:
        below = p.name in rows.bottom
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
        if p.name not in rows.labelled:
            y = ring.inner[1] - ring.width // 2 if p.name in rows.bottom else ring.inner[3] + ring.width // 2
            block.shapes.label("met1", net, p.at[0] + ring.inner[0] + ring.width // 5 * 5, p.at[1] + y // 5 * 5)
        xc, y = _ring_via(rows, p)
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
            # a port with no track: a short stub below the row, clear of the tracks, with its label
            stub = row_y - TRACK_PITCH
            router.path(net, "met2", [(px, y), (px, stub)], PIN_DROP)
            block.shapes.label("met2", net, px, stub)
    # the kit rails: VGND at the first tap, VPWR at the last
    if instances:
        for net, inst, y in (("VSS", instances[0], kit_y), ("VDD", instances[-1], kit_y + kit.ROW_HEIGHT)):
            xc = inst.x + width[TAP] // 2 // 5 * 5
            router.via(net, xc, y, "met1", "met2")
            drop(net, xc, y)

    # a net on several tracks (VSS) joins them by a met2 jumper left of every drop
    spans = {key: (min(xs), max(xs)) for key, xs in on_track.items()}
    for a, b in rows.pairs:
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
            if net in rows.ports:
                block.shapes.label("met3", net, (x0 + x1) // 2 // 5 * 5, y)
    # a port on one array's vertical alone, with no label yet, is labelled there
    labelled = {text for _, text, _, _ in block.shapes.labels}
    for net in rows.ports:
        if net in labelled:
            continue
        for p in parts:
            box = next((b for n, b in p.placement.verticals.items() if p.net(n) == net), None)
            if box is not None:
                bx = p.moved(box)
                block.shapes.label("met2", net, (bx[0] + bx[2]) // 2 // 5 * 5, (bx[1] + bx[3]) // 2 // 5 * 5)
                break
    block.spice = rows.spice
    return block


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


def _ring_via(rows: Rows, p: Part) -> tuple[int, int]:
    """The middle of the ring's side that faces the channel, on the grid."""
    ring = p.placement.rings[0]
    x = p.at[0] + _ring_x(rows, p.name, ring)
    if p.name in rows.bottom:
        y = ring.inner[3] + ring.width // 2
    else:
        y = ring.inner[1] - ring.width // 2
    return x, p.at[1] + y // 5 * 5


def _ring_x(rows: Rows, name: str, ring) -> int:
    """x of the ring's via in its array: the middle of its side on the grid, unless the recipe gives one."""
    if name in rows.ring_via_x:
        return rows.ring_via_x[name]
    return (ring.inner[0] + ring.inner[2]) // 2 // 5 * 5


def _supply_points(rows: Rows, parts: list[Part], top_x: list[int], kit_x0: int, width: dict) -> dict[str, list[int]]:
    """x of every drop onto the supply tracks: the rings' vias and the kit rails' vias."""
    out: dict[str, list[int]] = {}
    for p in parts:
        out.setdefault(p.net(p.placement.rings[0].net), []).append(_ring_via(rows, p)[0])
    for name, ox in zip(rows.top, top_x):
        ring = rows.built[name][1].rings[0]
        out.setdefault(rows.built[name][3].get(ring.net, ring.net), []).append(ox + _ring_x(rows, name, ring))
    if rows.cells:
        out.setdefault("VSS", []).append(kit_x0 + width[TAP] // 2 // 5 * 5)
        end = kit_x0 + width[TAP] + sum(width[c] for _, c, _ in rows.cells)
        out.setdefault("VDD", []).append(end + width[TAP] // 2 // 5 * 5)
    return out


def _tracks(rows: Rows, points: dict[str, list[int]]) -> dict[str, list[int]]:
    """Each net's tracks, as indices into rows.tracks."""
    unknown = sorted(set(points) - set(rows.tracks))
    if unknown:
        raise ValueError(f"nets {', '.join(unknown)} have no track in {rows.name}.TRACKS")
    out: dict[str, list[int]] = {}
    for k, net in enumerate(rows.tracks):
        if net in points:
            out.setdefault(net, []).append(k)
    return out
