"""The arrays of gruel mirror, pair, capbank and resbank, built in memory: shapes, placement, SPICE and report."""

from __future__ import annotations

from dataclasses import dataclass

from . import netlist, report
from .devices import GeometryError, Shapes
from .pattern import DUMMY, INPUT, Grid, check_centroid
from .sky130 import GRID, Model
from .tiler import ArraySpec, GroupNets, Placement, ResSpec, string_columns, tile, tile_caps, tile_res


class PortError(ValueError):
    """A port with no metal to carry its label."""


@dataclass
class Built:
    name: str
    shapes: Shapes
    placement: Placement
    spice: str
    report: dict


def mirror(model: Model, w: int, l: int, grid: Grid, ratio: str, guard: str, name: str, command: str,
           input_drain: str | None = None) -> Built:
    """A current mirror: the input (D inside a row) diode-connected, each output group on its own drain.

    input_drain gives the input's drain a port of its own, for a mirror whose input is cascoded outside
    the array (its gate stays on IN)."""
    rail = "VSS" if model.kind == "nmos" else "VDD"
    groups = grid.groups()
    outputs = [g for g in groups if g != INPUT]
    out_net = {g: ("OUT" if len(outputs) == 1 else f"OUT{g}") for g in outputs}
    in_drain = input_drain or "IN"
    nets = {INPUT: GroupNets(gate="IN", drain=in_drain, source=rail)}
    for g in outputs:
        nets[g] = GroupNets(gate="IN", drain=out_net[g], source=rail)
    # In a pMOS mirror (the integrator's) a rail trunk runs between IN and the outputs, because the
    # two trunks side by side coupled 13.8 fF from OUT into IIN and bent the integrator's ramp.
    shield = [rail] if model.kind == "pmos" else []
    own = [input_drain] if input_drain else []
    spec = ArraySpec(model=model, w=w, l=l, grid=grid, nets=nets, rail=rail, bottom=[rail],
                     top=["IN"] + own + shield + [out_net[g] for g in outputs], left=["IN"] + own,
                     right=[out_net[g] for g in outputs], guard=guard)
    ports = ["IN"] + own + [out_net[g] for g in outputs] + [rail]
    size = (("w", netlist.um(w)), ("l", netlist.um(l)))
    devices = [netlist.Device("IN", (in_drain, "IN", rail, rail), model.spice, size, m=grid.count(INPUT))]
    for g in outputs:
        devices.append(netlist.Device(out_net[g], (out_net[g], "IN", rail, rail), model.spice, size, m=grid.count(g)))
    ndum = sum(row.count(DUMMY) for row in grid.rows)
    counts = ", ".join(f"{grid.count(g)} {'input' if g == INPUT else 'output ' + g}" for g in groups)
    header = [f"{name}: {model.name} current mirror, ratio {ratio}, written by gruel's netlister from",
              f"  {command}",
              f"Units: {counts}; {ndum} dummies (gate, source and drain on {rail}) are drawn and not listed."]
    roles = {g: ("input" if g == INPUT else "output") for g in groups}
    return _finish(command, name, spec, ports, devices, header, roles)


def pair(model: Model, w: int, l: int, grid: Grid, guard: str, name: str, command: str) -> Built:
    """A matched pair A and B on a common source S; the bulk is VSS or the n-well port NW."""
    a, b = grid.groups()
    rail = "NW" if model.kind == "pmos" else "VSS"
    nets = {a: GroupNets(gate=f"G{a}", drain=f"D{a}", source="S"), b: GroupNets(gate=f"G{b}", drain=f"D{b}", source="S")}
    spec = ArraySpec(model=model, w=w, l=l, grid=grid, nets=nets, rail=rail, bottom=["S", rail],
                     top=[f"G{a}", f"G{b}", f"D{a}", f"D{b}"], left=["S", f"G{a}", f"G{b}"], right=[f"D{a}", f"D{b}"],
                     guard=guard)
    ports = [f"D{a}", f"D{b}", f"G{a}", f"G{b}", "S", rail]
    size = (("w", netlist.um(w)), ("l", netlist.um(l)))
    devices = [netlist.Device(g, (f"D{g}", f"G{g}", "S", rail), model.spice, size, m=grid.count(g)) for g in (a, b)]
    ndum = sum(row.count(DUMMY) for row in grid.rows)
    header = [f"{name}: {model.name} differential pair, written by gruel's netlister from",
              f"  {command}",
              f"Units: {grid.count(a)} of {a}, {grid.count(b)} of {b}; {ndum} dummies (gate, source and drain on {rail}) "
              f"are drawn and not listed."]
    return _finish(command, name, spec, ports, devices, header, {a: "pair", b: "pair"})


SHIELD_MARGIN_NM = 1000  # the shield's margin beyond every capm


def capbank(model: Model, w: int, l: int, count: int, shield: str | None, name: str, command: str) -> Built:
    """`count` MIM units, each its own top plate T0, T1, ..., on one bottom plate B, with a shield SH under all."""
    sh, pl = tile_caps(w, l, count, shield)
    tops = [f"T{i}" for i in range(count)]
    ports = tops + ["B"] + (["SH"] if shield else [])
    for net in tops:
        p = next(u for u in pl.units if u["group"] == net)
        x, y = int(p["x"]), int(p["y"])
        sh.label("met4", net, x - x % GRID, y - y % GRID)
    x0, y0, x1, y1 = pl.plates["B"]
    sh.label("met3", "B", x0 + 500, y0 + 500)  # in the plate's margin, off every capm
    shields = []
    if shield:
        s = pl.plates["SH"]
        sh.label(shield, "SH", s[0] + 250, s[1] + 250)  # in the shield's margin, off the bottom plate
        cov = min(min(u["x"] - w / 2 - s[0], s[2] - u["x"] - w / 2, u["y"] - l / 2 - s[1], s[3] - u["y"] - l / 2)
                  for u in pl.units)
        if cov < SHIELD_MARGIN_NM:
            raise GeometryError(f"the shield covers the capm by {cov} nm, under {SHIELD_MARGIN_NM} nm")
        shields.append({"kind": "plane", "layer": shield, "net": "SH", "covers": tops,
                        "margin_um": SHIELD_MARGIN_NM / 1000, "box_um": [round(v / 1000, 4) for v in s]})
    size = (("w", netlist.um(w)), ("l", netlist.um(l)))
    devices = [netlist.Device(f"C{i}", (f"T{i}", "B"), model.spice, size) for i in range(count)]
    header = [f"{name}: {count} {model.name} units, written by gruel's netlister from", f"  {command}",
              "Each unit: top plate (capm, via3, met4) first, then the common met3 bottom plate B."
              + (" SH is the met2 shield under the bank; no device joins it." if shield else "")]
    spice = netlist.subckt(name, ports, devices, header)
    unit = {"device": model.name, "w_um": float(netlist.um(w)), "l_um": float(netlist.um(l))}
    rep = report.build(name, command, unit, pl, {t: "unit" for t in tops}, [], shields, ports, common_centroid=False)
    return Built(name, sh, pl, spice, rep)


def resbank(model: Model, w: int, l: int, grid: Grid, guard: str, name: str, command: str) -> Built:
    """Each group a series string of units from its ports A0 to A1 (for group A); sub and the dummies on the ptap ring VSS."""
    rail = "VSS"
    groups = grid.groups()
    columns = string_columns(grid)
    ends = {g: (f"{g}0", f"{g}1") for g in groups}
    spec = ResSpec(model=model, w=w, l=l, grid=grid, ends=ends, rail=rail, guard=guard)
    sh, pl = tile_res(spec)
    units = {}
    for p in pl.units:
        if p["group"] != DUMMY:
            units.setdefault(p["group"], []).append((p["x"] / 1000, p["y"] / 1000))
    check_centroid(units, (pl.centre[0] / 1000, pl.centre[1] / 1000))
    ports = [net for g in groups for net in ends[g]] + [rail]
    _labels(sh, pl, ports, rail=rail)

    size = (("w", netlist.um(w)), ("l", netlist.um(l)))
    devices = []
    for g in groups:
        n = len(columns[g])
        nodes = [ends[g][0]] + [f"{g}_n{k}" for k in range(1, n)] + [ends[g][1]]
        devices += [netlist.Device(f"{g}{k + 1}", (nodes[k], nodes[k + 1], rail), model.spice, size) for k in range(n)]
    ndum = grid.count(DUMMY)
    strings = ", ".join(f"{len(columns[g])} of {g} from {ends[g][0]} to {ends[g][1]}" for g in groups)
    header = [f"{name}: {model.name} resistor strings, written by gruel's netlister from", f"  {command}",
              f"Units in series: {strings}; {ndum} dummies (both ends on {rail}) are drawn and not listed.",
              f"Each unit: r0, r1, then sub, which is the ptap ring {rail}."]
    spice = netlist.subckt(name, ports, devices, header)
    guards = [_ring_record(r, groups) for r in pl.rings]
    unit = {"device": model.name, "w_um": float(netlist.um(w)), "l_um": float(netlist.um(l))}
    rep = report.build(name, command, unit, pl, {g: "string" for g in groups}, guards, [], ports)
    return Built(name, sh, pl, spice, rep)


def _finish(command: str, name: str, spec: ArraySpec, ports: list[str], devices: list[netlist.Device],
            header: list[str], roles: dict[str, str]) -> Built:
    """Tile, test the centroids, label the ports, and make the SPICE and the report."""
    sh, pl = tile(spec)
    units = {}
    for p in pl.units:
        if p["group"] != DUMMY:
            units.setdefault(p["group"], []).append((p["x"] / 1000, p["y"] / 1000))
    check_centroid(units, (pl.centre[0] / 1000, pl.centre[1] / 1000))
    _labels(sh, pl, ports, rail=spec.rail)
    spice = netlist.subckt(name, ports, devices, header)
    groups = spec.grid.groups()
    guards = [_ring_record(r, groups) for r in pl.rings]
    unit = {"device": spec.model.name, "w_um": float(netlist.um(spec.w)), "l_um": float(netlist.um(spec.l))}
    rep = report.build(name, command, unit, pl, roles, guards, [], ports)
    return Built(name, sh, pl, spice, rep)


def _ring_record(ring, groups) -> dict:
    return {"kind": ring.kind, "layer": "tap", "net": ring.net, "encloses": list(groups) + [DUMMY],
            "inner_um": [round(v / 1000, 4) for v in ring.inner], "width_um": round(ring.width / 1000, 4)}


def _labels(sh: Shapes, pl, ports: list[str], rail: str) -> None:
    """Each port labelled on metal: the rail on its ring's met1, the others on their met2 verticals."""
    for net in ports:
        if net == rail and pl.rings:
            x0, y0, x1, y1 = pl.rings[0].inner
            wdt = pl.rings[0].width
            x = (x0 + x1) // 2
            x -= x % GRID
            y = y0 - wdt // 2
            y -= y % GRID
            sh.label("met1", net, x, y)
        elif net in pl.verticals:
            x0, y0, x1, y1 = pl.verticals[net]
            x = (x0 + x1) // 2
            x -= x % GRID
            y = (y0 + y1) // 2
            y -= y % GRID
            sh.label("met2", net, x, y)
        else:
            raise PortError(f"port {net} has no metal to label")
