"""ldx_bias: the reference's MOS arrays below a channel, its two resistor strings and the start-up above it."""

from __future__ import annotations

from .. import arrays, netlist
from ..pattern import parse
from ..sky130 import MODELS
from ..tiler import ArraySpec, GroupNets
from . import Block, channel

NAME = "ldx_bias"
PORTS = ["VDD", "VSS", "VTH", "VR", "VD", "VC", "IB1", "IB2", "IB3"]

# sizes in nm, as in cells/ldx_bias.spice
PMOS_UNIT = (2000, 4000)  # pfet_01v8_lvt, every branch of the mirror
NREF_UNIT = (4000, 2000)  # nfet_01v8, the 1:8 pair and the start-up's sink
DIODE_UNIT = (1000, 4000)  # nfet_01v8, V_TH's, VD's and VC's diodes
VR_DIODE = (700, 8000)  # nfet_01v8
PULLUP_UNIT = (420, 8000)  # pfet_01v8, three in series
START_UNIT = (420, 1000)  # nfet_01v8, XS
RREF = (350, 14000, 12)  # res_xhigh_po w, l, units in series
RV = (350, 8000, 8)

# P is XP2 (the diode on VP); A XP1 (VN), T XP3 (V_TH), R XP4 (V_R), H XP8 (VD), C XP9 (VC), E F G XP5 to XP7
PMOS_PATTERN = "DARTPHCD/DREHFGRD/DCHPTRAD"
PMOS_GROUPS = {"P": "VP", "A": "VN", "T": "VTH", "R": "VR", "H": "VD", "C": "VC", "E": "IB1", "F": "IB2", "G": "IB3"}

BOTTOM = ["pmos", "diodes", "vr_diode", "start"]
TOP = ["rref", "rv", "nref", "pullup1", "pullup2", "pullup3"]
TRACKS = ["VDD", "VP", "VN", "RS", "VSS", "VTH", "VD", "VC", "VR", "VRD", "SU", "U1", "U2"]


def _specs() -> dict[str, ArraySpec]:
    drains = [PMOS_GROUPS[g] for g in "ATRHCEFG"]
    pull = {"pullup1": ("VDD", "U1"), "pullup2": ("U1", "U2"), "pullup3": ("U2", "SU")}
    specs = {
        "pmos": channel.array_spec("pfet_01v8_lvt", PMOS_UNIT, PMOS_PATTERN,
                      {g: GroupNets(gate="VP", drain=net, source="VDD") for g, net in PMOS_GROUPS.items()},
                      "VDD", ["VDD"], ["VP"] + drains, ["VP", "VN", "VTH", "VR", "VC"], ["IB1", "IB2", "IB3", "VD"]),
        # XN1 (A) in the middle of XN2a to XN2h (B), the start-up's sink XS1 and XS2 (C) at the ends
        "nref": channel.array_spec("nfet_01v8", NREF_UNIT, "DCBBBBABBBBCD",
                      {"A": GroupNets(gate="VN", drain="VN", source="VSS"), "B": GroupNets(gate="VN", drain="VP", source="RS"),
                       "C": GroupNets(gate="VN", drain="SU", source="VSS")},
                      "VSS", ["RS", "VSS"], ["VN", "VP", "SU"], ["RS", "VN"], ["VP", "SU"]),
        # XT (T), XD (U) and XC (V)
        "diodes": channel.array_spec("nfet_01v8", DIODE_UNIT, "DTUVD",
                        {"T": GroupNets(gate="VTH", drain="VTH", source="VSS"), "U": GroupNets(gate="VD", drain="VD", source="VSS"),
                         "V": GroupNets(gate="VC", drain="VC", source="VSS")},
                        "VSS", ["VSS"], ["VTH", "VD", "VC"], ["VTH"], ["VD", "VC"]),
        "vr_diode": channel.array_spec("nfet_01v8", VR_DIODE, "R", {"R": GroupNets(gate="VRD", drain="VRD", source="VSS")},
                          "VSS", ["VSS"], ["VRD"], [], ["VRD"]),
        "start": channel.array_spec("nfet_01v8", START_UNIT, "S", {"S": GroupNets(gate="SU", drain="VP", source="VSS")},
                       "VSS", ["VSS"], ["SU", "VP"], ["SU"], ["VP"]),
    }
    for name, (source, drain) in pull.items():
        bottom = [source, "VDD"] if source != "VDD" else ["VDD"]
        left = [source] if source != "VDD" else []
        specs[name] = channel.array_spec("pfet_01v8", PULLUP_UNIT, "U", {"U": GroupNets(gate="VSS", drain=drain, source=source)},
                            "VDD", bottom, ["VSS", drain], left + ["VSS"], [drain])
    return specs


ROLES = {"pmos": {g: ("input" if g == "P" else "output") for g in PMOS_GROUPS},
         "nref": {"A": "pair", "B": "pair", "C": "sink"}, "diodes": {"T": "diode", "U": "diode", "V": "diode"},
         "vr_diode": {"R": "diode"}, "start": {"S": "switch"},
         "pullup1": {"U": "pull-up"}, "pullup2": {"U": "pull-up"}, "pullup3": {"U": "pull-up"}}


def build(command: str) -> Block:
    built = channel.tile_arrays(_specs(), ROLES, command)
    res = MODELS["res_xhigh_po"]
    for name, (w, l, n), ends in (("rref", RREF, ("RS", "VSS")), ("rv", RV, ("VR", "VRD"))):
        bank = arrays.resbank(res, w, l, parse("D" + "A" * n + "D", inner_d=False), "ptap", name, command)
        built[name] = (bank.shapes, bank.placement, bank.report, {"A0": ends[0], "A1": ends[1]})
    return channel.build(channel.Rows(NAME, command, PORTS, built, BOTTOM, TOP, TRACKS, labelled={"rref", "rv"},
                                      spice=_spice(command)))


def _spice(command: str) -> str:
    """The block's netlist from the recipe's sizes, with the devices and ports of cells/ldx_bias.spice."""
    lvt_p, reg_p, reg_n, res = (MODELS[m].spice for m in ("pfet_01v8_lvt", "pfet_01v8", "nfet_01v8", "res_xhigh_po"))

    def pmos(name, drain):
        return netlist.Device(name, (drain, "VP", "VDD", "VDD"), lvt_p, channel.sizes(PMOS_UNIT))

    devices = [pmos("P1a", "VN"), pmos("P1b", "VN"), pmos("P2a", "VP"), pmos("P2b", "VP"),
               netlist.Device("N1", ("VN", "VN", "VSS", "VSS"), reg_n, channel.sizes(NREF_UNIT))]
    devices += [netlist.Device(f"N2{s}", ("VP", "VN", "RS", "VSS"), reg_n, channel.sizes(NREF_UNIT)) for s in "abcdefgh"]
    nodes = ["RS"] + [f"R{k}" for k in range(1, RREF[2])] + ["VSS"]
    devices += [netlist.Device(f"R{k + 1}", (nodes[k], nodes[k + 1], "VSS"), res, channel.sizes(RREF)) for k in range(RREF[2])]
    devices += [pmos("P3a", "VTH"), pmos("P3b", "VTH"),
                netlist.Device("T", ("VTH", "VTH", "VSS", "VSS"), reg_n, channel.sizes(DIODE_UNIT))]
    devices += [pmos(f"P4{s}", "VR") for s in "abcd"]
    nodes = ["VR"] + [f"V{k}" for k in range(1, RV[2])] + ["VRD"]
    devices += [netlist.Device(f"RV{k + 1}", (nodes[k], nodes[k + 1], "VSS"), res, channel.sizes(RV)) for k in range(RV[2])]
    devices += [netlist.Device("RR", ("VRD", "VRD", "VSS", "VSS"), reg_n, channel.sizes(VR_DIODE)),
                pmos("P5", "IB1"), pmos("P6", "IB2"), pmos("P7", "IB3")]
    devices += [pmos(f"P8{s}", "VD") for s in "abc"]
    devices += [netlist.Device("D", ("VD", "VD", "VSS", "VSS"), reg_n, channel.sizes(DIODE_UNIT))]
    devices += [pmos(f"P9{s}", "VC") for s in "ab"]
    devices += [netlist.Device("C", ("VC", "VC", "VSS", "VSS"), reg_n, channel.sizes(DIODE_UNIT)),
                netlist.Device("U1", ("U1", "VSS", "VDD", "VDD"), reg_p, channel.sizes(PULLUP_UNIT)),
                netlist.Device("U2", ("U2", "VSS", "U1", "VDD"), reg_p, channel.sizes(PULLUP_UNIT)),
                netlist.Device("U3", ("SU", "VSS", "U2", "VDD"), reg_p, channel.sizes(PULLUP_UNIT)),
                netlist.Device("S1", ("SU", "VN", "VSS", "VSS"), reg_n, channel.sizes(NREF_UNIT)),
                netlist.Device("S2", ("SU", "VN", "VSS", "VSS"), reg_n, channel.sizes(NREF_UNIT)),
                netlist.Device("S", ("VP", "SU", "VSS", "VSS"), reg_n, channel.sizes(START_UNIT))]
    header = [f"{NAME}: the nA reference, V_TH and V_R, written by gruel's netlister from", f"  {command}",
              f"pMOS {PMOS_PATTERN}, nMOS pair DCBBBBABBBBCD, each resistor string with a dummy at each end."]
    return netlist.subckt(NAME, PORTS, devices, header)
