"""The placement report: NAME.placement.json and NAME.placement.txt.

It records every unit's centre (um) and group, each group's computed centroid, the array's centre,
and each guard ring and shield that was asked for (kind, layer, net, and what it encloses or covers),
so that a check can tell a removed ring from one never asked for.
"""

from __future__ import annotations

import json
from fractions import Fraction

from .pattern import DUMMY, INPUT, centroids

FORMAT = "gruel-placement-1"


def _um(v: Fraction | int) -> float:
    """nm (exact) -> um, rounded to 0.1 nm."""
    return round(float(Fraction(v) / 1000), 4)


def build(cell: str, command: str, unit: dict, placement, roles: dict[str, str], guards: list[dict],
          shields: list[dict], ports: list[str], common_centroid: bool = True) -> dict:
    """common_centroid: the groups are meant to share the array's centre (False for a bank of single units)."""
    units = [{"row": p["row"], "col": p["col"], "group": p["group"], "x_um": _um(p["x"]), "y_um": _um(p["y"])}
             for p in placement.units]
    by_group: dict[str, list] = {}
    for p in placement.units:
        if p["group"] != DUMMY:
            by_group.setdefault(p["group"], []).append((Fraction(p["x"]) / 1000, Fraction(p["y"]) / 1000))
    cents = centroids(by_group)
    groups = {}
    for g in sorted(by_group, key=lambda g: (g != INPUT, g)):
        cx, cy = cents[g]
        groups[g] = {"role": roles[g], "count": len(by_group[g]), "centroid_um": [round(float(cx), 4), round(float(cy), 4)]}
    ndum = sum(1 for p in placement.units if p["group"] == DUMMY)
    return {
        "format": FORMAT,
        "cell": cell,
        "command": command,
        "unit": unit,
        "pitch_um": [_um(placement.pitch[0]), _um(placement.pitch[1])],
        "rows": max(p["row"] for p in placement.units) + 1,
        "cols": max(p["col"] for p in placement.units) + 1,
        "centre_um": [_um(placement.centre[0]), _um(placement.centre[1])],
        "common_centroid": common_centroid,
        "groups": groups,
        "dummies": ndum,
        "units": units,
        "guards": guards,
        "shields": shields,
        "ports": ports,
        "bbox_um": [_um(v) for v in placement.bbox],
    }


def to_text(rep: dict) -> str:
    out = [f"placement of {rep['cell']} (gruel {rep['format']})", f"command: {rep['command']}",
           f"unit: {rep['unit']['device']} w = {rep['unit']['w_um']} um, l = {rep['unit']['l_um']} um",
           f"grid: {rep['rows']} rows x {rep['cols']} columns, pitch x = {rep['pitch_um'][0]} um, y = {rep['pitch_um'][1]} um",
           f"array centre: ({rep['centre_um'][0]:.4f}, {rep['centre_um'][1]:.4f}) um"
           + ("" if rep["common_centroid"] else " (the units are separate groups; no common centroid is asked for)"), "",
           "group  role     count  centroid x (um)  centroid y (um)"]
    for g, d in rep["groups"].items():
        out.append(f"{g:<6} {d['role']:<8} {d['count']:>5}  {d['centroid_um'][0]:>15.4f}  {d['centroid_um'][1]:>15.4f}")
    out.append(f"dummy  -        {rep['dummies']:>5}")
    out.append("")
    if rep["guards"]:
        for r in rep["guards"]:
            out.append(f"guard: {r['kind']} ring on {r['layer']}, net {r['net']}, encloses {', '.join(r['encloses'])}, "
                       f"inner box {r['inner_um']} um, width {r['width_um']} um")
    else:
        out.append("guard: none asked for")
    if rep["shields"]:
        for s in rep["shields"]:
            out.append(f"shield: {s['kind']} on {s['layer']}, net {s['net']}, covers {', '.join(s['covers'])} "
                       f"with at least {s['margin_um']} um margin, box {s['box_um']} um")
    else:
        out.append("shield: none asked for")
    out.append(f"ports: {' '.join(rep['ports'])}")
    out.append("")
    out.append("row  col  group  x (um)     y (um)")
    for p in rep["units"]:
        out.append(f"{p['row']:>3}  {p['col']:>3}  {p['group']:<5}  {p['x_um']:>9.4f}  {p['y_um']:>9.4f}")
    return "\n".join(out) + "\n"


def dump(rep: dict) -> str:
    return json.dumps(rep, indent=1) + "\n"
