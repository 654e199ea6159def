"""ldx_dac: the DAC's mirror and its switches below a channel, the switches' drivers above it."""

from __future__ import annotations

from .. import arrays, netlist
from ..pattern import parse
from ..sky130 import MODELS
from ..tiler import ArraySpec, GroupNets
from . import Block, channel

NAME = "ldx_dac"
PORTS = ["VSS", "IB", "D", "DB", "OUT", "VD", "VC"]

# sizes in nm, as in cells/ldx_dac.spice
MIRROR_UNIT = (2000, 4000)  # nfet_01v8, two units a side
MIRROR_PATTERN = "DADDAD"
SWITCH_UNIT = (4000, 1000)  # nfet_01v8: the switches and the input's copy of them
DRIVER_P = (420, 350)  # pfet_01v8_lvt
DRIVER_N = (420, 150)  # nfet_01v8

BOTTOM = ["mirror", "switches"]
TOP = ["driver_n", "driver_p"]

# The channel's tracks, bottom first: the mirror's quiet nets low, the drivers' nets that swing high
TRACKS = ["IB", "N1", "S", "VSS", "VC", "G1", "G2", "DB", "D"]


def _specs() -> dict[str, ArraySpec]:
    """The arrays besides the mirror; group names follow the hand-written cell's devices."""
    return {
        # XS1 (S), XC1 (C) and XS2 (T): OUT keeps to the top trunk, beside VD and the ring
        "switches": channel.array_spec("nfet_01v8", SWITCH_UNIT, "DSCTD",
                          {"S": GroupNets(gate="G1", drain="OUT", source="S"),
                           "C": GroupNets(gate="VC", drain="IB", source="N1"),
                           "T": GroupNets(gate="G2", drain="VD", source="S")},
                          "VSS", ["N1", "S", "VSS"], ["VC", "G1", "G2", "IB", "VD", "OUT"],
                          ["N1", "VC", "G1", "IB"], ["S", "G2", "VD", "OUT"]),
        # XI1n (P) and XI2n (Q)
        "driver_n": channel.array_spec("nfet_01v8", DRIVER_N, "PQ",
                          {"P": GroupNets(gate="DB", drain="G1", source="VSS"), "Q": GroupNets(gate="D", drain="G2", source="VSS")},
                          "VSS", ["VSS"], ["DB", "D", "G1", "G2"], ["DB", "G1"], ["D", "G2"]),
        # XI1p (P) and XI2p (Q), in an n-well on VC, their source
        "driver_p": channel.array_spec("pfet_01v8_lvt", DRIVER_P, "PQ",
                          {"P": GroupNets(gate="DB", drain="G1", source="VC"), "Q": GroupNets(gate="D", drain="G2", source="VC")},
                          "VC", ["VC"], ["DB", "D", "G1", "G2"], ["DB", "G1"], ["D", "G2"]),
    }


ROLES = {"switches": {"S": "switch", "C": "cascode", "T": "switch"}, "driver_n": {"P": "driver", "Q": "driver"},
         "driver_p": {"P": "driver", "Q": "driver"}}


def build(command: str) -> Block:
    mirror = arrays.mirror(MODELS["nfet_01v8"], *MIRROR_UNIT, parse(MIRROR_PATTERN, inner_d=True), "1:1", "ptap",
                           "mirror", command, input_drain="ND")
    built = {"mirror": (mirror.shapes, mirror.placement, mirror.report, {"IN": "IB", "ND": "N1", "OUT": "S"})}
    built.update(channel.tile_arrays(_specs(), ROLES, command))
    return channel.build(channel.Rows(NAME, command, PORTS, built, BOTTOM, TOP, TRACKS, labelled={"mirror"},
                                      spice=_spice(command)))


def _spice(command: str) -> str:
    """The block's netlist from the recipe's sizes, with the devices and ports of cells/ldx_dac.spice."""
    nf, lvt_p = MODELS["nfet_01v8"].spice, MODELS["pfet_01v8_lvt"].spice

    devices = [netlist.Device("C1", ("IB", "VC", "N1", "VSS"), nf, channel.sizes(SWITCH_UNIT))]
    devices += [netlist.Device(f"M1{s}", ("N1", "IB", "VSS", "VSS"), nf, channel.sizes(MIRROR_UNIT)) for s in "ab"]
    devices += [netlist.Device(f"M2{s}", ("S", "IB", "VSS", "VSS"), nf, channel.sizes(MIRROR_UNIT)) for s in "ab"]
    devices += [netlist.Device("S1", ("OUT", "G1", "S", "VSS"), nf, channel.sizes(SWITCH_UNIT)),
                netlist.Device("S2", ("VD", "G2", "S", "VSS"), nf, channel.sizes(SWITCH_UNIT)),
                netlist.Device("I1p", ("G1", "DB", "VC", "VC"), lvt_p, channel.sizes(DRIVER_P)),
                netlist.Device("I1n", ("G1", "DB", "VSS", "VSS"), nf, channel.sizes(DRIVER_N)),
                netlist.Device("I2p", ("G2", "D", "VC", "VC"), lvt_p, channel.sizes(DRIVER_P)),
                netlist.Device("I2n", ("G2", "D", "VSS", "VSS"), nf, channel.sizes(DRIVER_N))]
    header = [f"{NAME}: the one-bit current DAC, written by gruel's netlister from", f"  {command}",
              f"Mirror {MIRROR_PATTERN} (2 dummies drawn and not listed); the switches' array has a dummy at each end."]
    return netlist.subckt(NAME, PORTS, devices, header)
