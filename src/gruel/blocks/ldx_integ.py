"""ldx_integ: the pMOS mirror, the MIM bank under its shield and the reset gate, placed and routed."""

from __future__ import annotations

from .. import arrays, netlist, report
from ..pattern import Grid, parse
from ..route import Router
from ..sky130 import MODELS
from ..tiler import ArraySpec, GroupNets, tile
from . import Block, Part

NAME = "ldx_integ"
PORTS = ["VDD", "VSS", "IIN", "OUT", "START", "VR"]

MIRROR_UNIT = (10000, 20000)  # pfet_01v8_lvt w, l
MIRROR_PATTERN = "DADDAD"
CAP_UNIT = (11000, 11000)
CAP_COUNT = 4
GATE_N = (1680, 150)  # nfet_01v8_lvt of the reset gate and of START's inverter
GATE_P = (2520, 500)  # pfet_01v8_lvt

TRACK_PITCH = 700  # met3 tracks of the channel between the mirror and the row above it
CHANNEL_NETS = ["VDD", "VSS", "STARTB", "START", "VR", "OUT"]  # bottom track first
ROW_GAP = 1500  # from the channel's top track to the row above, and between the parts of that row
BANK_DROP = 1500  # the bank's OUT via stack sits this far right of its shield


def _reset_array(kind: str) -> tuple[ArraySpec, object, object]:
    """The reset gate's device T and START's inverter I, side by side in one ring."""
    grid = Grid(rows=(("T", "I"),))
    if kind == "nmos":
        w, l = GATE_N
        nets = {"T": GroupNets(gate="START", drain="OUT", source="VR"), "I": GroupNets(gate="START", drain="STARTB", source="VSS")}
        spec = ArraySpec(model=MODELS["nfet_01v8_lvt"], w=w, l=l, grid=grid, nets=nets, rail="VSS", bottom=["VR", "VSS"],
                         top=["START", "STARTB", "OUT"], left=["VR", "START"], right=["STARTB", "OUT"], guard="ptap")
    else:
        w, l = GATE_P
        nets = {"T": GroupNets(gate="STARTB", drain="OUT", source="VR"), "I": GroupNets(gate="START", drain="STARTB", source="VDD")}
        spec = ArraySpec(model=MODELS["pfet_01v8_lvt"], w=w, l=l, grid=grid, nets=nets, rail="VDD", bottom=["VR", "VDD"],
                         top=["STARTB", "START", "OUT"], left=["VR", "STARTB"], right=["START", "OUT"], guard="nwell")
    sh, pl = tile(spec)
    return spec, sh, pl


def _reset_report(name: str, command: str, spec: ArraySpec, pl) -> dict:
    unit = {"device": spec.model.name, "w_um": float(netlist.um(spec.w)), "l_um": float(netlist.um(spec.l))}
    ring = pl.rings[0]
    guard = {"kind": ring.kind, "layer": "tap", "net": ring.net, "encloses": ["T", "I"],
             "inner_um": [round(v / 1000, 4) for v in ring.inner], "width_um": round(ring.width / 1000, 4)}
    return report.build(name, command, unit, pl, {"T": "switch", "I": "inverter"}, [guard], [], [],
                        common_centroid=False)


def build(command: str) -> Block:
    mirror = arrays.mirror(MODELS["pfet_01v8_lvt"], *MIRROR_UNIT, parse(MIRROR_PATTERN, inner_d=True), "1:1", "nwell",
                           "mirror", command)
    bank = arrays.capbank(MODELS["cap_mim_m3_1"], *CAP_UNIT, CAP_COUNT, "met2", "bank", command)
    gate_n = _reset_array("nmos")
    gate_p = _reset_array("pmos")

    # the mirror at the origin, the channel above it, then the reset gate and the bank in one row
    mb = mirror.placement.bbox
    track_y = {net: mb[3] + ROW_GAP + k * TRACK_PITCH for k, net in enumerate(CHANNEL_NETS)}
    row_y = track_y[CHANNEL_NETS[-1]] + 200 + ROW_GAP
    out_x = mirror.placement.verticals["OUT"][0] + (mirror.placement.verticals["OUT"][2] - mirror.placement.verticals["OUT"][0]) // 2
    bb = bank.placement.bbox
    bank_at = (out_x - BANK_DROP - bb[2], row_y - bb[1])
    pb = gate_p[2].bbox
    p_at = (bank_at[0] + bb[0] - ROW_GAP - pb[2], row_y - pb[1])
    nb = gate_n[2].bbox
    n_at = (p_at[0] + pb[0] - ROW_GAP - nb[2], row_y - nb[1])

    bank_names = {f"T{i}": "OUT" for i in range(CAP_COUNT)} | {"B": "VSS", "SH": "VSS"}
    parts = [
        Part("mirror", mirror.shapes, mirror.placement, mirror.report, (0, 0), {"IN": "IIN", "OUT": "OUT", "VDD": "VDD"}),
        Part("bank", bank.shapes, bank.placement, bank.report, bank_at, bank_names),
        Part("gate_n", gate_n[1], gate_n[2], _reset_report("gate_n", command, gate_n[0], gate_n[2]), n_at, {}),
        Part("gate_p", gate_p[1], gate_p[2], _reset_report("gate_p", command, gate_p[0], gate_p[2]), p_at, {}),
    ]
    block = Block(NAME, command, PORTS, parts)
    router = Router(block.shapes)
    block.own_port_metal(router)

    _route_bank(block, router, bank, bank_at, out_x, track_y)
    _route_gates(block, router, gate_n, n_at, gate_p, p_at, track_y)
    _route_supplies(block, router, mirror, gate_n, n_at, gate_p, p_at, track_y, bank, bank_at)
    _route_tracks(block, router, track_y)

    # port labels the parts do not carry
    for net, ring, at in (("VSS", gate_n[2].rings[0], n_at), ("VDD", gate_p[2].rings[0], p_at)):
        x = at[0] + ring.inner[0] + ring.width
        block.shapes.label("met1", net, x - x % 5, at[1] + (ring.inner[1] - ring.width // 2) // 5 * 5)
    for net in ("START", "VR"):
        x0, x1 = block.track_span[net]
        block.shapes.label("met3", net, (x0 + x1) // 2 // 5 * 5, track_y[net])
    block.spice = _spice(command)
    return block


def _centre(box) -> tuple[int, int]:
    return ((box[0] + box[2]) // 2 // 5 * 5, (box[1] + box[3]) // 2 // 5 * 5)


def _drop(block: Block, router: Router, net: str, x: int, y_from: int, track_y: dict[str, int]) -> None:
    """A met2 drop from (x, y_from) to the net's track, with the via2 onto it."""
    router.path(net, "met2", [(x, y_from), (x, track_y[net])])
    router.via(net, x, track_y[net], "met2", "met3")
    block.on_track(net, x)


def _route_bank(block: Block, router: Router, bank, at, out_x: int, track_y: dict[str, int]) -> None:
    # one met4 plate over all four top plates: straps between them left notches that Magic's met4.5a flags
    ux = sorted({int(u["x"]) for u in bank.placement.units})
    uy = sorted({int(u["y"]) for u in bank.placement.units})
    half = (ux[-1] - ux[0] + CAP_UNIT[0]) // 2
    centre = (at[0] + (ux[0] + ux[-1]) // 2, at[1] + (uy[0] + uy[-1]) // 2)
    router.path("OUT", "met4", [centre, centre], 2 * half)
    strap = 1000
    y_out = at[1] + uy[0]
    router.path("OUT", "met4", [(at[0] + ux[-1], y_out), (out_x, y_out)], strap)
    router.via("OUT", out_x, y_out, "met2", "met4")
    mirror_out = block.port_box("mirror", "met2", "OUT")
    router.path("OUT", "met2", [(out_x, y_out), (out_x, _centre(mirror_out)[1])])
    router.via("OUT", out_x, track_y["OUT"], "met2", "met3")
    block.on_track("OUT", out_x)

    # the bottom plate to its shield, and the shield down to the VSS track
    b = bank.placement.plates["B"]
    cap = min(int(u["x"]) for u in bank.placement.units) - CAP_UNIT[0] // 2  # capm's left edge
    x = at[0] + (b[0] + cap) // 2 // 5 * 5
    for y in uy:
        router.via("VSS", x, at[1] + y, "met2", "met3")
    sh = bank.placement.plates["SH"]
    _drop(block, router, "VSS", at[0] + ux[0], at[1] + sh[1] + 200, track_y)


def _route_gates(block: Block, router: Router, gate_n, n_at, gate_p, p_at, track_y) -> None:
    for (spec, sh, pl), at in ((gate_n, n_at), (gate_p, p_at)):
        for net, box in pl.verticals.items():
            x, y = _centre(box)
            _drop(block, router, net, at[0] + x, at[1] + box[1], track_y)


def _route_supplies(block: Block, router: Router, mirror, gate_n, n_at, gate_p, p_at, track_y, bank, bank_at) -> None:
    # a via on the middle of a ring's bottom side (top side for the mirror), then met2 to the track
    for net, ring, at, side in (("VSS", gate_n[2].rings[0], n_at, "bottom"), ("VDD", gate_p[2].rings[0], p_at, "bottom"),
                                ("VDD", mirror.placement.rings[0], (0, 0), "top")):
        x = at[0] + (ring.inner[0] + ring.inner[2]) // 2 // 5 * 5
        y = at[1] + (ring.inner[1] - ring.width // 2 if side == "bottom" else ring.inner[3] + ring.width // 2) // 5 * 5
        router.via(net, x, y, "met1", "met2")
        _drop(block, router, net, x, y, track_y)


def _route_tracks(block: Block, router: Router, track_y: dict[str, int]) -> None:
    for net, xs in block.track_points.items():
        x0, x1 = min(xs), max(xs)
        if x0 == x1:
            raise ValueError(f"track {net} joins one point only")
        router.path(net, "met3", [(x0, track_y[net]), (x1, track_y[net])])
        block.track_span[net] = (x0, x1)


def _spice(command: str) -> str:
    """The block's netlist from the recipe's sizes, in the port order of cells/ldx_integ.spice."""
    pf, nf, cap = MODELS["pfet_01v8_lvt"].spice, MODELS["nfet_01v8_lvt"].spice, MODELS["cap_mim_m3_1"].spice
    w, l = (netlist.um(v) for v in MIRROR_UNIT)
    gp = (("w", netlist.um(GATE_P[0])), ("l", netlist.um(GATE_P[1])))
    gn = (("w", netlist.um(GATE_N[0])), ("l", netlist.um(GATE_N[1])))
    devices = [netlist.Device(f"M1{s}", ("IIN", "IIN", "VDD", "VDD"), pf, (("w", w), ("l", l))) for s in "ab"]
    devices += [netlist.Device(f"M2{s}", ("OUT", "IIN", "VDD", "VDD"), pf, (("w", w), ("l", l))) for s in "ab"]
    devices += [netlist.Device(f"C{i}", ("OUT", "VSS"), cap, (("w", netlist.um(CAP_UNIT[0])), ("l", netlist.um(CAP_UNIT[1]))))
                for i in range(CAP_COUNT)]
    devices += [netlist.Device("M3n", ("OUT", "START", "VR", "VSS"), nf, gn),
                netlist.Device("M3p", ("OUT", "STARTB", "VR", "VDD"), pf, gp),
                netlist.Device("M4n", ("STARTB", "START", "VSS", "VSS"), nf, gn),
                netlist.Device("M4p", ("STARTB", "START", "VDD", "VDD"), pf, gp)]
    header = [f"{NAME}: the integrator block, written by gruel's netlister from", f"  {command}",
              f"Mirror units {MIRROR_PATTERN} (2 dummies drawn and not listed), {CAP_COUNT} MIM units, the reset gate."]
    return netlist.subckt(NAME, PORTS, devices, header)

