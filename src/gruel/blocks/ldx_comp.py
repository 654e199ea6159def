"""ldx_comp: the clocked latch comparator's arrays in two rows around a channel, with its kit cells at the end of the top row."""

from __future__ import annotations

from .. import netlist
from ..sky130 import MODELS
from ..tiler import ArraySpec, GroupNets
from . import Block, channel

NAME = "ldx_comp"
PORTS = ["VDD", "VSS", "CLK", "INP", "INN", "OUTP", "OUTN"]

# sizes in nm, as in cells/ldx_comp.spice
PAIR_UNIT = (3000, 2000)  # nfet_01v8: the pair, two units a side, and one neutralising unit a side
LATCH_UNIT = (1000, 500)  # nfet_01v8 below (with the tail switch), pfet_01v8 above (with the reset)

# K A B B A L: the pair in common centroid, the neutralising units K (INP) and L (INN) at the ends
PAIR_PATTERN = "KABBAL"
# XM3 (A), XM4 (B)
LATCH_N_PATTERN = "AB"
# XR1 (Y), XM5 (A), XM6 (B), XR2 (Z)
LATCH_P_PATTERN = "YABZ"

INV = "sky130_fd_sc_hd__inv_1"
NOR = "sky130_fd_sc_hd__nor2_1"

# Where each pin is reached, in the cell's own frame (nm): an mcon on its li1 under a 0.32 um met1 pad,
# then a via to met2. nor2_1's Y is taken on its lower arm, so that its drop does not pass B's pad.
PINS = {
    INV: {"A": (405, 1195), "Y": (965, 1975)},
    NOR: {"A": (1120, 1200), "B": (200, 1200), "Y": (680, 575)},
}

# (instance, cell, {pin: net}), left to right after the first tap; a tap closes the row
CELLS = [
    ("bn", INV, {"A": "LN", "Y": "SN"}),
    ("bp", INV, {"A": "LP", "Y": "SP"}),
    ("set", NOR, {"A": "SN", "B": "OUTP", "Y": "OUTN"}),
    ("clr", NOR, {"A": "SP", "B": "OUTN", "Y": "OUTP"}),
]


def _specs() -> dict[str, ArraySpec]:
    """Every array; group names follow the hand-written cell's devices. Each array's trunks and verticals
    lie alike about its two sides, and CLK lies beside no node of a pair but through a supply or the other
    side's CLK, so that the clock's edges pull on both sides of the latch alike."""
    return {
        "pair": channel.array_spec("nfet_01v8", PAIR_UNIT, PAIR_PATTERN,
                      {"A": GroupNets(gate="INP", drain="X1", source="TAIL"), "B": GroupNets(gate="INN", drain="X2", source="TAIL"),
                       "K": GroupNets(gate="INP", drain="CK", source="CLK"), "L": GroupNets(gate="INN", drain="CK", source="CLK")},
                      "VSS", ["TAIL", "VSS", "CLK"], ["X1", "INP", "CK", "INN", "X2"], ["INP", "X1", "CK", "TAIL"],
                      ["INN", "X2", "CLK"]),
        "latch_n": channel.array_spec("nfet_01v8", LATCH_UNIT, LATCH_N_PATTERN,
                         {"A": GroupNets(gate="LP", drain="LN", source="X1"), "B": GroupNets(gate="LN", drain="LP", source="X2")},
                         "VSS", ["X2", "VSS", "X1"], ["LP", "LN"], ["X1", "LN"], ["X2", "LP"]),
        "tail": channel.array_spec("nfet_01v8", LATCH_UNIT, "T", {"T": GroupNets(gate="CLK", drain="TAIL", source="VSS")},
                      "VSS", ["VSS"], ["CLK", "TAIL"], ["CLK"], ["TAIL"]),
        "reset_x": channel.array_spec("pfet_01v8", LATCH_UNIT, "WX",
                         {"W": GroupNets(gate="CLK", drain="X1", source="VDD"), "X": GroupNets(gate="CLK", drain="X2", source="VDD")},
                         "VDD", ["VDD"], ["CLK", "VDD", "X1", "X2", "VDD"], ["CLK"], ["X1", "X2"]),
        "latch_p": channel.array_spec("pfet_01v8", LATCH_UNIT, LATCH_P_PATTERN,
                         {"A": GroupNets(gate="LP", drain="LN", source="VDD"), "B": GroupNets(gate="LN", drain="LP", source="VDD"),
                          "Y": GroupNets(gate="CLK", drain="LN", source="VDD"), "Z": GroupNets(gate="CLK", drain="LP", source="VDD")},
                         "VDD", ["VDD"], ["CLK", "VDD", "LP", "LN", "VDD"], ["CLK"], ["LP", "LN"]),
    }


ROLES = {"pair": {"A": "input", "B": "input", "K": "neutraliser", "L": "neutraliser"},
         "latch_n": {"A": "latch", "B": "latch"}, "tail": {"T": "tail"},
         "latch_p": {"A": "latch", "B": "latch", "Y": "reset", "Z": "reset"}, "reset_x": {"W": "reset", "X": "reset"}}


BOTTOM = ["pair", "latch_n", "tail"]  # left to right, verticals up into the channel
TOP = ["latch_p", "reset_x"]  # left to right, verticals down into the channel; the kit cells follow


# The channel's tracks, bottom first. Each pair of the latch's nodes lies on adjacent tracks between quiet
# nets, and the nets that switch at the rising edge (TAIL, CLK) lie at the channel's ends. Both pairs lie
# between VSS tracks.
TRACKS = ["TAIL", "VSS", "X1", "X2", "VSS", "LN", "LP", "VSS", "VDD", "SN", "SP", "OUTP", "OUTN", "CLK"]
PAIRS = [("X1", "X2"), ("LN", "LP")]  # each pair's tracks span the same x, for equal loads


def build(command: str) -> Block:
    built = channel.tile_arrays(_specs(), ROLES, command)
    # the neutralising units' drains have a trunk of their own above the pair and join CLK in the channel
    sh, pl, rep, _ = built["pair"]
    built["pair"] = (sh, pl, rep, {"CK": "CLK"})
    return channel.build(channel.Rows(NAME, command, PORTS, built, BOTTOM, TOP, TRACKS, PAIRS, CELLS, PINS,
                                      spice=_spice(command)))


def _spice(command: str) -> str:
    """The block's netlist from the recipe's sizes, with the devices and ports of cells/ldx_comp.spice."""
    reg_p, reg_n = (MODELS[m].spice for m in ("pfet_01v8", "nfet_01v8"))

    devices = [netlist.Device("Mt", ("TAIL", "CLK", "VSS", "VSS"), reg_n, channel.sizes(LATCH_UNIT))]
    devices += [netlist.Device(f"M1{s}", ("X1", "INP", "TAIL", "VSS"), reg_n, channel.sizes(PAIR_UNIT)) for s in "ab"]
    devices += [netlist.Device(f"M2{s}", ("X2", "INN", "TAIL", "VSS"), reg_n, channel.sizes(PAIR_UNIT)) for s in "ab"]
    devices += [netlist.Device("K1", ("CLK", "INP", "CLK", "VSS"), reg_n, channel.sizes(PAIR_UNIT)),
                netlist.Device("K2", ("CLK", "INN", "CLK", "VSS"), reg_n, channel.sizes(PAIR_UNIT))]
    devices += [netlist.Device("M3", ("LN", "LP", "X1", "VSS"), reg_n, channel.sizes(LATCH_UNIT)),
                netlist.Device("M4", ("LP", "LN", "X2", "VSS"), reg_n, channel.sizes(LATCH_UNIT)),
                netlist.Device("M5", ("LN", "LP", "VDD", "VDD"), reg_p, channel.sizes(LATCH_UNIT)),
                netlist.Device("M6", ("LP", "LN", "VDD", "VDD"), reg_p, channel.sizes(LATCH_UNIT))]
    devices += [netlist.Device(f"R{k + 1}", (d, "CLK", "VDD", "VDD"), reg_p, channel.sizes(LATCH_UNIT))
                for k, d in enumerate(("LN", "LP", "X1", "X2"))]
    header = [f"{NAME}: the clocked latch comparator, written by gruel's netlister from", f"  {command}",
              f"Input pair {PAIR_PATTERN}, latch {LATCH_N_PATTERN} and {LATCH_P_PATTERN}, tail T, reset WX, no dummies."]
    text = netlist.subckt(NAME, PORTS, devices, header)
    lines = [f"Xbn LN VSS VSS VDD VDD SN {INV}", f"Xbp LP VSS VSS VDD VDD SP {INV}",
             f"Xset SN OUTP VSS VSS VDD VDD OUTN {NOR}", f"Xclr SP OUTN VSS VSS VDD VDD OUTP {NOR}"]
    return text.replace(f".ends {NAME}", "\n".join(lines) + f"\n.ends {NAME}")
