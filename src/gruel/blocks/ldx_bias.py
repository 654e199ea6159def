"""ldx_bias: the reference's pMOS arrays below a channel, its nMOS arrays and the resistor string above it."""

from __future__ import annotations

from .. import arrays, netlist
from ..pattern import parse
from ..sky130 import MODELS
from ..tiler import GroupNets
from . import Block, channel

NAME = "ldx_bias"
PORTS = ["VDD", "VSS", "VTH", "VR", "VD", "VC", "IB1", "IB2", "IB3"]

# sizes in nm, as in cells/ldx_bias.spice
PMOS_UNIT = (4000, 4000)  # pfet_01v8_lvt, every branch of the mirror
NREF_UNIT = (4000, 2000)  # nfet_01v8, the 1:4 pair
DIODE_UNIT = (850, 4000)  # nfet_01v8: V_TH's, VD's and VC's diodes, and the start-up's XK and XS
VR_DIODE = (500, 20000)  # nfet_01v8
PULLUP = (420, 1000)  # pfet_01v8, XU
RREF = (350, 28000, 2)  # res_xhigh_po w, l, units in series

# the reference's branches: P is XP2 (the diode on VP), A XP1 (VN), R XP4 (V_R)
REF_PATTERN = "AP/PA/RR/AP/PA"
REF_GROUPS = {"P": "VP", "A": "VN", "R": "VR"}
# the outputs: H XP8 (VD), E F G XP5 to XP7 (IB1 to IB3), T XP3 (V_TH), C XP9 (VC); no dummies
OUT_PATTERN = "CH/EF/GH/TC"
OUT_GROUPS = {"H": "VD", "E": "IB1", "F": "IB2", "G": "IB3", "T": "VTH", "C": "VC"}
# XN1 (A) amid XN2a to XN2d (B)
NREF_PATTERN = "B/B/A/B/B"
# XK (K), XT (T), XD (U), XC (V), XS (S)
DIODE_PATTERN = "K/T/U/V/S"

BOTTOM = ["vr_diode", "pullup"]
TOP = ["rref", "nref", "diodes", "pmos_ref", "pmos_out"]
TRACKS = ["VDD", "VP", "VN", "VR", "IB1", "IB2", "IB3", "VD", "VC", "VTH", "SU", "RS", "VSS"]


def _specs() -> dict:
    lvt = "pfet_01v8_lvt"
    return {
        "pmos_ref": channel.array_spec(lvt, PMOS_UNIT, REF_PATTERN,
                          {g: GroupNets(gate="VP", drain=net, source="VDD") for g, net in REF_GROUPS.items()},
                          "VDD", ["VDD"], ["VP", "VN", "VR"], ["VP", "VN"], ["VR"]),
        "pmos_out": channel.array_spec(lvt, PMOS_UNIT, OUT_PATTERN,
                          {g: GroupNets(gate="VP", drain=net, source="VDD") for g, net in OUT_GROUPS.items()},
                          "VDD", ["VDD"], ["VP", "VD", "IB1", "IB2", "IB3", "VTH", "VC"], ["VP", "VD", "IB1", "IB2"],
                          ["IB3", "VTH", "VC"]),
        "pullup": channel.array_spec("pfet_01v8", PULLUP, "U", {"U": GroupNets(gate="VTH", drain="SU", source="VDD")},
                        "VDD", ["VDD"], ["VTH", "SU"], ["VTH"], ["SU"]),
        "nref": channel.array_spec("nfet_01v8", NREF_UNIT, NREF_PATTERN,
                      {"A": GroupNets(gate="VN", drain="VN", source="VSS"), "B": GroupNets(gate="VN", drain="VP", source="RS")},
                      "VSS", ["RS", "VSS"], ["VN", "VP"], ["RS", "VN"], ["VP"]),
        "diodes": channel.array_spec("nfet_01v8", DIODE_UNIT, DIODE_PATTERN,
                        {"K": GroupNets(gate="VN", drain="SU", source="VSS"),
                         "T": GroupNets(gate="VTH", drain="VTH", source="VSS"),
                         "U": GroupNets(gate="VD", drain="VD", source="VSS"),
                         "V": GroupNets(gate="VC", drain="VC", source="VSS"),
                         "S": GroupNets(gate="SU", drain="VP", source="VSS")},
                        "VSS", ["VSS"], ["VN", "SU", "VTH", "VD", "VC", "VP"], ["VN", "SU", "VTH"], ["VD", "VC", "VP"]),
        "vr_diode": channel.array_spec("nfet_01v8", VR_DIODE, "R", {"R": GroupNets(gate="VR", drain="VR", source="VSS")},
                          "VSS", ["VSS"], ["VR"], [], ["VR"]),
    }


ROLES = {"pmos_ref": {"P": "input", "A": "output", "R": "output"}, "pmos_out": {g: "output" for g in OUT_GROUPS},
         "pullup": {"U": "pull-up"}, "nref": {"A": "pair", "B": "pair"},
         "diodes": {"K": "sink", "T": "diode", "U": "diode", "V": "diode", "S": "switch"}, "vr_diode": {"R": "diode"}}


def build(command: str) -> Block:
    built = channel.tile_arrays(_specs(), ROLES, command)
    w, l, n = RREF
    bank = arrays.resbank(MODELS["res_xhigh_po"], w, l, parse("A" * n, inner_d=False), "ptap", "rref", command)
    built["rref"] = (bank.shapes, bank.placement, bank.report, {"A0": "RS", "A1": "VSS"})
    # the string's VSS end and the ring share one drop: two units leave no room for the ring's via between them
    x0, _, x1, _ = bank.placement.verticals["A1"]
    return channel.build(channel.Rows(NAME, command, PORTS, built, BOTTOM, TOP, TRACKS, labelled={"rref"},
                                      ring_via_x={"rref": (x0 + x1) // 2 // 5 * 5}, spice=_spice(command)))


def _spice(command: str) -> str:
    """The block's netlist from the recipe's sizes, with the devices and ports of cells/ldx_bias.spice."""
    lvt_p, reg_p, reg_n, res = (MODELS[m].spice for m in ("pfet_01v8_lvt", "pfet_01v8", "nfet_01v8", "res_xhigh_po"))

    def pmos(name, drain):
        return netlist.Device(name, (drain, "VP", "VDD", "VDD"), lvt_p, channel.sizes(PMOS_UNIT))

    def nmos(name, nets, unit):
        return netlist.Device(name, nets, reg_n, channel.sizes(unit))

    devices = [pmos(f"P1{s}", "VN") for s in "abcd"] + [pmos(f"P2{s}", "VP") for s in "abcd"]
    devices += [nmos("N1", ("VN", "VN", "VSS", "VSS"), NREF_UNIT)]
    devices += [nmos(f"N2{s}", ("VP", "VN", "RS", "VSS"), NREF_UNIT) for s in "abcd"]
    devices += [netlist.Device("R1", ("RS", "R1", "VSS"), res, channel.sizes(RREF)),
                netlist.Device("R2", ("R1", "VSS", "VSS"), res, channel.sizes(RREF))]
    devices += [pmos("P3", "VTH"), nmos("T", ("VTH", "VTH", "VSS", "VSS"), DIODE_UNIT)]
    devices += [pmos("P4a", "VR"), pmos("P4b", "VR"), nmos("RR", ("VR", "VR", "VSS", "VSS"), VR_DIODE)]
    devices += [pmos("P5", "IB1"), pmos("P6", "IB2"), pmos("P7", "IB3")]
    devices += [pmos("P8a", "VD"), pmos("P8b", "VD"), nmos("D", ("VD", "VD", "VSS", "VSS"), DIODE_UNIT)]
    devices += [pmos("P9a", "VC"), pmos("P9b", "VC"), nmos("C", ("VC", "VC", "VSS", "VSS"), DIODE_UNIT)]
    devices += [netlist.Device("U", ("SU", "VTH", "VDD", "VDD"), reg_p, channel.sizes(PULLUP)),
                nmos("K", ("SU", "VN", "VSS", "VSS"), DIODE_UNIT), nmos("S", ("VP", "SU", "VSS", "VSS"), DIODE_UNIT)]
    header = [f"{NAME}: the nA reference, V_TH and V_R, written by gruel's netlister from", f"  {command}",
              f"pMOS {REF_PATTERN} and {OUT_PATTERN}, nMOS pair {NREF_PATTERN}, R_ref two units with no dummies."]
    return netlist.subckt(NAME, PORTS, devices, header)
