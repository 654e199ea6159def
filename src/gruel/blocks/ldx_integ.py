"""ldx_integ: the pMOS mirror under the MIM bank, with the reset gate and its inverter in a column beside them."""

from __future__ import annotations

from .. import arrays, netlist, report
from ..pattern import INPUT, Grid
from ..route import VIA, Router
from ..sky130 import MODELS, rule, snap_down, snap_up
from ..tiler import VERT_W, ArraySpec, GroupNets, tile
from . import Block, Part

NAME = "ldx_integ"
PORTS = ["VDD", "VSS", "IIN", "OUT", "START", "VR"]

MIRROR_UNIT = (10000, 20000)  # pfet_01v8_lvt w, l
# The input D and the output A cross-coupled in two rows of two, no dummies. parse() reads a D at the end of
# a row as a dummy, so the grid is given here directly.
MIRROR_GRID = Grid(rows=((INPUT, "A"), ("A", INPUT)))
MIRROR_PATTERN = "DA/AD"
CAP_UNIT = (11000, 11000)
CAP_COUNT = 4
GATE_N = (1680, 150)  # nfet_01v8_lvt of the reset gate and of START's inverter
GATE_P = (2520, 500)  # pfet_01v8_lvt

JOG_STEP = 700  # between the two jogs of the gate column's right-hand verticals
OUT_STRAP = 1000  # met4 from the top plate out to OUT's via stack
WIDE_M2_SPACE = 280  # m2.3b: met2 wider than 3 um to other met2
SHIELD_TIE = 500  # VSS's met2 runs this far into the shield


def _gate_array(kind: str) -> tuple[ArraySpec, object, object]:
    """The reset gate's device T over START's inverter I, one column in one ring."""
    grid = Grid(rows=(("I",), ("T",)))
    left, right = ["VR", "START"], ["STARTB", "OUT"]
    if kind == "nmos":
        w, l = GATE_N
        nets = {"T": GroupNets(gate="START", drain="OUT", source="VR"), "I": GroupNets(gate="START", drain="STARTB", source="VSS")}
        spec = ArraySpec(model=MODELS["nfet_01v8_lvt"], w=w, l=l, grid=grid, nets=nets, rail="VSS", bottom=["VR", "VSS"],
                         top=["START", "STARTB", "OUT"], left=left, right=right, guard="ptap")
    else:
        w, l = GATE_P
        nets = {"T": GroupNets(gate="STARTB", drain="OUT", source="VR"), "I": GroupNets(gate="START", drain="STARTB", source="VDD")}
        spec = ArraySpec(model=MODELS["pfet_01v8_lvt"], w=w, l=l, grid=grid, nets=nets, rail="VDD", bottom=["VR", "VDD"],
                         top=["STARTB", "START", "OUT"], left=left, right=right, guard="nwell")
    sh, pl = tile(spec)
    return spec, sh, pl


def _gate_report(name: str, command: str, spec: ArraySpec, pl) -> dict:
    unit = {"device": spec.model.name, "w_um": float(netlist.um(spec.w)), "l_um": float(netlist.um(spec.l))}
    ring = pl.rings[0]
    guard = {"kind": ring.kind, "layer": "tap", "net": ring.net, "encloses": ["T", "I"],
             "inner_um": [round(v / 1000, 4) for v in ring.inner], "width_um": round(ring.width / 1000, 4)}
    return report.build(name, command, unit, pl, {"T": "switch", "I": "inverter"}, [guard], [], [],
                        common_centroid=False)


def _centre_x(box) -> int:
    return snap_down((box[0] + box[2]) // 2)


def build(command: str) -> Block:
    mirror = arrays.mirror(MODELS["pfet_01v8_lvt"], *MIRROR_UNIT, MIRROR_GRID, "1:1", "nwell", "mirror", command)
    bank = arrays.capbank(MODELS["cap_mim_m3_1"], *CAP_UNIT, CAP_COUNT, "met2", "bank", command)
    gate_n = _gate_array("nmos")
    gate_p = _gate_array("pmos")

    # the mirror at the origin, the bank over it
    mb = mirror.placement.bbox
    mring = mirror.placement.rings[0]
    out_x = _centre_x(mirror.placement.verticals["OUT"])
    # The shield stops short of OUT's via2 pad on the mirror's vertical, by the spacing of wide met2. Its capm
    # then keeps 1.68 um from the via stack's met3, above the 1.34 um that Magic's capm.11 asks of met3 near a MIM.
    shield_right = snap_down(out_x - VIA["via2"][1] // 2 - WIDE_M2_SPACE)
    bb = bank.placement.bbox
    bank_at = (shield_right - bb[2], mb[1] - bb[1])

    # The gate column right of the mirror, both arrays on one x, so that their left verticals line up. The ptap
    # ring keeps diff/tap.11 from the mirror's n-well, and the pMOS ring's nsdm clears the mirror ring's by
    # nsdm.1.
    nb, pb = gate_n[2].bbox, gate_p[2].bbox
    n_outer, p_outer = gate_n[2].rings[0].outer, gate_p[2].rings[0].outer
    sdm = rule("sdm_enc_diff")
    col_x = snap_up(max(mb[2] + rule("nwell_ptap_space") - n_outer[0],
                    mring.outer[2] + 2 * sdm + rule("nsdm_space") - p_outer[0]))
    n_at = (col_x, mb[1] - nb[1])
    p_at = (col_x, mb[3] - pb[3])

    bank_names = {f"T{i}": "OUT" for i in range(CAP_COUNT)} | {"B": "VSS", "SH": "VSS"}
    parts = [
        Part("mirror", mirror.shapes, mirror.placement, mirror.report, (0, 0), {"IN": "IIN", "OUT": "OUT", "VDD": "VDD"}),
        Part("bank", bank.shapes, bank.placement, bank.report, bank_at, bank_names),
        Part("gate_n", gate_n[1], gate_n[2], _gate_report("gate_n", command, gate_n[0], gate_n[2]), n_at, {}),
        Part("gate_p", gate_p[1], gate_p[2], _gate_report("gate_p", command, gate_p[0], gate_p[2]), p_at, {}),
    ]
    block = Block(NAME, command, PORTS, parts)
    # The two n-wells would stand closer than nwell.2a, so they are drawn as one across the gap.
    block.shapes.box("nwell", mring.outer[2], p_at[1] + pb[1], p_at[0] + p_outer[0], p_at[1] + pb[3])
    router = Router(block.shapes)
    block.own_port_metal(router)

    _join_gates(block, router)
    _route_out(block, router, bank, bank_at, out_x)
    _route_vss(block, router, bank, bank_at, gate_n[2], n_at, shield_right)
    _route_vdd(router, mring, gate_p[2], p_at)

    # port labels the parts do not carry
    for net, ring, at in (("VSS", gate_n[2].rings[0], n_at), ("VDD", gate_p[2].rings[0], p_at)):
        x = at[0] + ring.inner[0] + ring.width
        block.shapes.label("met1", net, snap_down(x), at[1] + snap_down(ring.inner[1] - ring.width // 2))
    for net in ("START", "VR"):
        box = block.port_box("gate_n", "met2", net)
        block.shapes.label("met2", net, _centre_x(box), snap_down((box[1] + box[3]) // 2))
    block.spice = _spice(command)
    return block


def _join_gates(block: Block, router: Router) -> None:
    """Each vertical of the nMOS array up to its twin in the pMOS array, on met2 across the gap between them."""
    gap_lo = block.part("gate_n").moved(block.part("gate_n").placement.bbox)[3]
    gap_hi = block.part("gate_p").moved(block.part("gate_p").placement.bbox)[1]
    # the right-hand verticals sit further out in the pMOS array; OUT, the outer one, steps across first
    jogs = {"OUT": gap_lo + (gap_hi - gap_lo - JOG_STEP) // 2, "STARTB": gap_lo + (gap_hi - gap_lo + JOG_STEP) // 2}
    for net in ("VR", "START", "STARTB", "OUT"):
        low = block.port_box("gate_n", "met2", net)
        high = block.port_box("gate_p", "met2", net)
        x0, x1 = _centre_x(low), _centre_x(high)
        if x0 == x1:
            points = [(x0, low[3] - VERT_W), (x0, high[1] + VERT_W)]
        else:
            y = snap_down(jogs[net])
            points = [(x0, low[3] - VERT_W), (x0, y), (x1, y), (x1, high[1] + VERT_W)]
        router.path(net, "met2", points, VERT_W)


def _route_out(block: Block, router: Router, bank, at, out_x: int) -> None:
    # one met4 plate over all four top plates: straps between them left notches that Magic's met4.5a flags
    ux = sorted({int(u["x"]) for u in bank.placement.units})
    uy = sorted({int(u["y"]) for u in bank.placement.units})
    half = (ux[-1] - ux[0] + CAP_UNIT[0]) // 2
    centre = (at[0] + (ux[0] + ux[-1]) // 2, at[1] + (uy[0] + uy[-1]) // 2)
    router.path("OUT", "met4", [centre, centre], 2 * half)

    # a via stack on the mirror's OUT vertical where it runs beside the pMOS array's, and met3 across to that
    mirror_out = block.port_box("mirror", "met2", "OUT")
    gate_out = block.port_box("gate_p", "met2", "OUT")
    y = snap_down((max(mirror_out[1], gate_out[1]) + min(mirror_out[3], gate_out[3])) // 2)
    router.path("OUT", "met4", [(centre[0], y), (out_x, y)], OUT_STRAP)
    router.via("OUT", out_x, y, "met2", "met4")
    gate_x = _centre_x(gate_out)
    router.path("OUT", "met3", [(out_x, y), (gate_x, y)])
    router.via("OUT", gate_x, y, "met2", "met3")


def _route_vss(block: Block, router: Router, bank, at, gate_pl, gate_at, shield_right: int) -> None:
    # the bottom plate to its shield by via2 in the plate's margin
    b = bank.placement.plates["B"]
    cap = min(int(u["x"]) for u in bank.placement.units) - CAP_UNIT[0] // 2  # capm's left edge
    x = at[0] + snap_down((b[0] + cap) // 2)
    for y in sorted({int(u["y"]) for u in bank.placement.units}):
        router.via("VSS", x, at[1] + y, "met2", "met3")

    # the shield across to the ptap ring's lower left corner, where no trunk of the array comes near
    ring = gate_pl.rings[0]
    ring_x = snap_down(gate_at[0] + ring.inner[0] - ring.width // 2)
    y = snap_down(gate_at[1] + ring.inner[1] - ring.width // 2)
    router.via("VSS", ring_x, y, "met1", "met2")
    router.path("VSS", "met2", [(shield_right - SHIELD_TIE, y), (ring_x, y)])


def _route_vdd(router: Router, mring, gate_pl, gate_at) -> None:
    # met1 from the mirror ring's top right corner to the pMOS ring's top left one, clear of both arrays' trunks
    ring = gate_pl.rings[0]
    y = snap_down(mring.inner[3] + mring.width // 2)
    x0 = snap_down(mring.inner[2] + mring.width // 2)
    x1 = snap_down(gate_at[0] + ring.inner[0] - ring.width // 2)
    if gate_at[1] + ring.inner[3] != mring.inner[3]:
        raise ValueError("the mirror's ring and the pMOS array's ring do not share their top side")
    router.path("VDD", "met1", [(x0, y), (x1, y)])
    # a met2 pad on the bridge, where a block placing this one takes VDD
    router.via("VDD", snap_down((x0 + x1) // 2), y, "met1", "met2")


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
              f"Mirror units {MIRROR_PATTERN} (input D, output A, no dummies), {CAP_COUNT} MIM units over them, the reset gate."]
    return netlist.subckt(NAME, PORTS, devices, header)
