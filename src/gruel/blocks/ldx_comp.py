"""ldx_comp: the clocked latch comparator's arrays in two rows around a channel, with its kit cells at the end of the top row."""

from __future__ import annotations

from .. import arrays, netlist
from ..pattern import parse
from ..sky130 import MODELS
from ..tiler import ArraySpec, GroupNets
from . import Block, channel

NAME = "ldx_comp"
PORTS = ["VDD", "VSS", "CLK", "INP", "INN", "OUTP", "OUTN"]

# sizes in nm, as in cells/ldx_comp.spice
PAIR_UNIT = (8000, 4000)  # pfet_01v8_lvt, two units a side
PAIR_PATTERN = "DABBAD"
LATCH_UNIT = (2000, 1000)  # pfet_01v8_lvt above, nfet_01v8 below
RESET_UNIT = (500, 150)  # nfet_01v8
SWITCH_UNIT = (420, 150)  # pfet_01v8, the tail's switch
TAIL_UNIT = (420, 8000)  # pfet_01v8, the tail's long device

INV = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand2_1"

# Where each pin is reached, in the cell's own frame (nm): an mcon on its li1 under a 0.32 um met1 pad,
# then a via to met2. In nand2_1 the three pins sit within 1.38 um, so their met2 drops are 0.2 um wide
# and B's pad is moved left to keep m2.2 from Y's drop.
PINS = {
    INV: {"A": (405, 1195), "Y": (965, 1975)},
    NAND: {"A": (1105, 1200), "B": (200, 1190), "Y": (700, 1975)},
}

# (instance, cell, {pin: net}), left to right after the first tap; a tap closes the row. CLK's inverter is
# last, away from the latch's buffers.
CELLS = [
    ("bufp", INV, {"A": "LP", "Y": "SB"}),
    ("bufn", INV, {"A": "LN", "Y": "RB"}),
    ("set", NAND, {"A": "SB", "B": "OUTN", "Y": "OUTP"}),
    ("clr", NAND, {"A": "RB", "B": "OUTP", "Y": "OUTN"}),
    ("clkb", INV, {"A": "CLK", "Y": "CLKB"}),
]


def _specs() -> dict[str, ArraySpec]:
    """Every array but the input pair; group names follow the hand-written cell's devices."""
    return {
        # XM3 (A) and XM4 (B): the latch's pMOS, sources on X1 and X2
        "latch_p": channel.array_spec("pfet_01v8_lvt", LATCH_UNIT, "DABD",
                         {"A": GroupNets(gate="LP", drain="LN", source="X1"), "B": GroupNets(gate="LN", drain="LP", source="X2")},
                         "VDD", ["X1", "X2", "VDD"], ["LP", "LN"], ["X1", "LN"], ["X2", "LP"]),
        # XM5 (A) and XM6 (B): the latch's nMOS
        "latch_n": channel.array_spec("nfet_01v8", LATCH_UNIT, "DABD",
                         {"A": GroupNets(gate="LP", drain="LN", source="VSS"), "B": GroupNets(gate="LN", drain="LP", source="VSS")},
                         "VSS", ["VSS"], ["LP", "LN"], ["LN"], ["LP"]),
        # XR1 and XR2 (W, X): the reset switches of X1 and X2, and XR3 and XR4 (Y, Z) of LN and LP. CLKB's
        # vertical stands alone on the left, and VSS trunks lie between CLKB and each pair of trunks, so that
        # the falling CLKB pulls on both nodes of a pair alike
        "reset_x": channel.array_spec("nfet_01v8", RESET_UNIT, "WX",
                         {"W": GroupNets(gate="CLKB", drain="X1", source="VSS"), "X": GroupNets(gate="CLKB", drain="X2", source="VSS")},
                         "VSS", ["VSS"], ["CLKB", "VSS", "X1", "X2", "VSS"], ["CLKB"], ["X1", "X2"]),
        "reset_l": channel.array_spec("nfet_01v8", RESET_UNIT, "YZ",
                         {"Y": GroupNets(gate="CLKB", drain="LN", source="VSS"), "Z": GroupNets(gate="CLKB", drain="LP", source="VSS")},
                         "VSS", ["VSS"], ["CLKB", "VSS", "LN", "LP", "VSS"], ["CLKB"], ["LN", "LP"]),
        # XMs (S): the tail's switch
        "switch": channel.array_spec("pfet_01v8", SWITCH_UNIT, "S", {"S": GroupNets(gate="CLKB", drain="SW", source="VDD")},
                        "VDD", ["VDD"], ["CLKB", "SW"], ["CLKB"], ["SW"]),
        # XMt (T): the tail's long device, held on by its gate on VSS
        "tail": channel.array_spec("pfet_01v8", TAIL_UNIT, "T", {"T": GroupNets(gate="VSS", drain="TAIL", source="SW")},
                      "VDD", ["SW", "VDD"], ["VSS", "TAIL"], ["SW", "VSS"], ["TAIL"]),
    }


ROLES = {"latch_p": {"A": "latch", "B": "latch"}, "latch_n": {"A": "latch", "B": "latch"},
         "reset_x": {"W": "switch", "X": "switch"}, "reset_l": {"Y": "switch", "Z": "switch"}, "switch": {"S": "switch"}, "tail": {"T": "tail"}}


BOTTOM = ["pair", "latch_p", "latch_n"]  # left to right, verticals up into the channel
TOP = ["switch", "tail", "reset_x", "reset_l"]  # left to right, verticals down into the channel; the kit cells follow


# The channel's tracks, bottom first. Each pair of the latch's nodes lies on adjacent tracks between quiet
# nets (the supplies and nets that move only after the decision), and the nets that switch at the rising
# edge (TAIL, SW, CLKB) lie at the channel's ends, so that no switching net runs beside one node of a pair.
# VSS has three tracks, so that both pairs lie between VSS tracks.
TRACKS = ["TAIL", "VDD", "VSS", "X1", "X2", "VSS", "LN", "LP", "VSS", "SB", "RB", "OUTP", "OUTN", "SW", "CLKB"]
PAIRS = [("X1", "X2"), ("LN", "LP")]  # each pair's tracks span the same x, for equal loads


def build(command: str) -> Block:
    pair = arrays.pair(MODELS["pfet_01v8_lvt"], *PAIR_UNIT, parse(PAIR_PATTERN, inner_d=False), "nwell", "pair", command)
    built = {"pair": (pair.shapes, pair.placement, pair.report,
                      {"GA": "INP", "GB": "INN", "DA": "X1", "DB": "X2", "S": "TAIL", "NW": "VDD"})}
    built.update(channel.tile_arrays(_specs(), ROLES, command))
    return channel.build(channel.Rows(NAME, command, PORTS, built, BOTTOM, TOP, TRACKS, PAIRS, CELLS, PINS,
                                      labelled={"pair"}, spice=_spice(command)))


def _spice(command: str) -> str:
    """The block's netlist from the recipe's sizes, with the devices and ports of cells/ldx_comp.spice."""
    lvt_p, reg_p, reg_n = (MODELS[m].spice for m in ("pfet_01v8_lvt", "pfet_01v8", "nfet_01v8"))

    devices = [
        netlist.Device("Ms", ("SW", "CLKB", "VDD", "VDD"), reg_p, channel.sizes(SWITCH_UNIT)),
        netlist.Device("Mt", ("TAIL", "VSS", "SW", "VDD"), reg_p, channel.sizes(TAIL_UNIT)),
    ]
    devices += [netlist.Device(f"M1{s}", ("X1", "INP", "TAIL", "VDD"), lvt_p, channel.sizes(PAIR_UNIT)) for s in "ab"]
    devices += [netlist.Device(f"M2{s}", ("X2", "INN", "TAIL", "VDD"), lvt_p, channel.sizes(PAIR_UNIT)) for s in "ab"]
    devices += [netlist.Device("M3", ("LN", "LP", "X1", "VDD"), lvt_p, channel.sizes(LATCH_UNIT)),
                netlist.Device("M4", ("LP", "LN", "X2", "VDD"), lvt_p, channel.sizes(LATCH_UNIT)),
                netlist.Device("M5", ("LN", "LP", "VSS", "VSS"), reg_n, channel.sizes(LATCH_UNIT)),
                netlist.Device("M6", ("LP", "LN", "VSS", "VSS"), reg_n, channel.sizes(LATCH_UNIT))]
    devices += [netlist.Device(f"R{k + 1}", (d, "CLKB", "VSS", "VSS"), reg_n, channel.sizes(RESET_UNIT))
                for k, d in enumerate(("X1", "X2", "LN", "LP"))]
    header = [f"{NAME}: the clocked latch comparator, written by gruel's netlister from", f"  {command}",
              f"Input pair {PAIR_PATTERN} (2 dummies drawn and not listed); the latch's arrays have a dummy at each end."]
    text = netlist.subckt(NAME, PORTS, devices, header)
    cells = [("Xclkb", "CLK", "CLKB", INV), ("Xbufp", "LP", "SB", INV), ("Xbufn", "LN", "RB", INV)]
    lines = [f"{name} {a} VSS VSS VDD VDD {y} {cell}" for name, a, y, cell in cells]
    lines += [f"Xset SB OUTN VSS VSS VDD VDD OUTP {NAND}", f"Xclr RB OUTP VSS VSS VDD VDD OUTN {NAND}"]
    return text.replace(f".ends {NAME}", "\n".join(lines) + f"\n.ends {NAME}")
