"""gruel check DIR: gruel's own layout checks of a built folder (described in the README)."""

from __future__ import annotations

import json
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from .pattern import DUMMY
from .report import FORMAT
from .sky130 import LABELS, LAYERS, MODELS

TOL_NM = Fraction(1)  # pattern: unit centres and centroids agree to 1 nm in x and y
DBU_UM = 0.001
RING_KINDS = {"ptap": ("psdm", False), "nwell": ("nsdm", True)}  # kind -> (implant, inside the n-well)
# longest stretch of a ring without a tied licon or mcon; the README gives the reason
CONTACT_GAP_NM = 1000
SHIELD_KINDS = ("plane",)
SECTIONS = ("format", "cell", "command", "unit", "pitch_um", "rows", "cols", "centre_um", "common_centroid", "groups",
            "dummies", "units", "guards", "shields", "ports", "bbox_um")
SEARCH_NM = 100_000  # the largest shield margin the PASS line measures (100 um)


class InputFault(Exception):
    """A missing or unreadable file, or files that disagree: exit 2."""


# ---------------------------------------------------------------------------------------------
# formatting (um, from exact nm)

def _u(v) -> str:
    s = f"{float(Fraction(v)) / 1000:.4f}".rstrip("0").rstrip(".")
    return "0" if s == "-0" else s


def _pt(x, y) -> str:
    return f"({_u(x)}, {_u(y)}) um"


def _box(b) -> str:
    return f"({_u(b.left)}, {_u(b.bottom)}; {_u(b.right)}, {_u(b.top)}) um"


def _boxes(region, most: int = 3) -> str:
    bs = [p.bbox() for p in region.merged().each()]
    bs.sort(key=lambda b: (b.left, b.bottom))
    text = ", ".join(_box(b) for b in bs[:most])
    return text + (f" and {len(bs) - most} more" if len(bs) > most else "")


def _join(items: list[str], most: int = 4) -> str:
    return "; ".join(items[:most]) + (f"; and {len(items) - most} more" if len(items) > most else "")


# ---------------------------------------------------------------------------------------------
# the report: every section the checks read, with its type

def _nm(v, where: str) -> Fraction:
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise InputFault(f"report: {where} is {v!r}; expected a number in um")
    return Fraction(str(v)) * 1000


def _key(d, key: str, where: str):
    if not isinstance(d, dict):
        raise InputFault(f"report: {where} is not a table")
    if key not in d:
        raise InputFault(f"report: {where} has no {key!r}")
    return d[key]


def _str(d, key: str, where: str) -> str:
    v = _key(d, key, where)
    if not isinstance(v, str) or not v:
        raise InputFault(f"report: {where}.{key} is {v!r}; expected a name")
    return v


def _list(d, key: str, where: str) -> list:
    v = _key(d, key, where)
    if not isinstance(v, list):
        raise InputFault(f"report: {where}.{key} is {v!r}; expected a list")
    return v


def _names(d, key: str, where: str) -> list[str]:
    v = _list(d, key, where)
    if not all(isinstance(s, str) and s for s in v):
        raise InputFault(f"report: {where}.{key} is {v!r}; expected a list of names")
    return v


def _coords(d, key: str, where: str, n: int) -> list[Fraction]:
    v = _list(d, key, where)
    if len(v) != n:
        raise InputFault(f"report: {where}.{key} is {v!r}; expected {n} numbers in um")
    return [_nm(x, f"{where}.{key}") for x in v]


def _int(d, key: str, where: str) -> int:
    v = _key(d, key, where)
    if isinstance(v, bool) or not isinstance(v, int) or v < 0:
        raise InputFault(f"report: {where}.{key} is {v!r}; expected a whole number")
    return v


@dataclass
class Unit:
    row: int
    col: int
    group: str
    x: Fraction  # nm
    y: Fraction

    @property
    def name(self) -> str:
        return f"unit row {self.row} col {self.col} ({self.group})"


@dataclass
class Ring:
    kind: str
    layer: str
    net: str
    encloses: list[str]
    inner: list[Fraction]
    width: Fraction


@dataclass
class Shield:
    kind: str
    layer: str
    net: str
    covers: list[str]
    margin: Fraction
    box: list[Fraction]


@dataclass
class Report:
    cell: str
    device: str
    units: list[Unit]
    groups: dict[str, tuple[Fraction, Fraction]]  # recorded centroids, nm
    centre: tuple[Fraction, Fraction]
    common: bool
    guards: list[Ring]
    shields: list[Shield]
    ports: list[str]


def _load_json(path: Path) -> dict:
    try:
        return json.loads(path.read_text())
    except OSError as e:
        raise InputFault(f"{path}: can't be read ({e.strerror})") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as e:
        raise InputFault(f"{path}: not JSON ({e})") from None


def _read_units(rep: dict) -> list[Unit]:
    units = []
    for i, u in enumerate(_list(rep, "units", "the report")):
        w = f"units[{i}]"
        units.append(Unit(_int(u, "row", w), _int(u, "col", w), _str(u, "group", w),
                          _nm(_key(u, "x_um", w), f"{w}.x_um"), _nm(_key(u, "y_um", w), f"{w}.y_um")))
    if not units:
        raise InputFault("report: units is empty; expected the placed units")
    return units


def _read_groups(rep: dict, units: list[Unit]) -> dict[str, tuple[Fraction, Fraction]]:
    groups = {}
    section = _key(rep, "groups", "the report")
    if not isinstance(section, dict):
        raise InputFault("report: groups is not a table")
    for g, d in section.items():
        c = _coords(d, "centroid_um", f"groups.{g}", 2)
        groups[g] = (c[0], c[1])
        n = _int(d, "count", f"groups.{g}")
        drawn = sum(1 for u in units if u.group == g)
        if n != drawn:
            raise InputFault(f"report: groups.{g}.count is {n}, but {drawn} units of {g} are listed")
    listed = {u.group for u in units if u.group != DUMMY}
    if listed != set(groups):
        raise InputFault(f"report: units name groups {', '.join(sorted(listed))}; groups lists {', '.join(sorted(groups))}")
    return groups


def _read_ring(r, w: str, known: set[str]) -> Ring:
    kind, layer = _str(r, "kind", w), _str(r, "layer", w)
    if kind not in RING_KINDS:
        raise InputFault(f"report: {w}.kind {kind!r}; expected {' or '.join(RING_KINDS)}")
    if layer != "tap":
        raise InputFault(f"report: {w}.layer {layer!r}; expected tap")
    ring = Ring(kind, layer, _str(r, "net", w), _names(r, "encloses", w), _coords(r, "inner_um", w, 4),
                _nm(_key(r, "width_um", w), f"{w}.width_um"))
    if ring.width <= 0 or ring.inner[2] <= ring.inner[0] or ring.inner[3] <= ring.inner[1]:
        raise InputFault(f"report: {w} has an empty inner box or width")
    for g in ring.encloses:
        if g not in known:
            raise InputFault(f"report: {w} encloses group {g}, which no unit has")
    return ring


def _read_shield(s, w: str, groups: dict) -> Shield:
    kind, layer = _str(s, "kind", w), _str(s, "layer", w)
    if kind not in SHIELD_KINDS:
        raise InputFault(f"report: {w}.kind {kind!r}; expected {' or '.join(SHIELD_KINDS)}")
    if layer not in LABELS or layer not in LAYERS:
        raise InputFault(f"report: {w}.layer {layer!r}; expected one of {', '.join(LABELS)}")
    shield = Shield(kind, layer, _str(s, "net", w), _names(s, "covers", w),
                    _nm(_key(s, "margin_um", w), f"{w}.margin_um"), _coords(s, "box_um", w, 4))
    if shield.margin < 0:
        raise InputFault(f"report: {w}.margin_um is under 0")
    for g in shield.covers:
        if g not in groups:
            raise InputFault(f"report: {w} covers group {g}, which no unit has")
    return shield


def read_report(path: Path) -> Report:
    return parse_report(_load_json(path))


def parse_report(rep: dict, nets: dict[str, str] | None = None) -> Report:
    """The report's sections; `nets` renames the nets of its rings and shields (an array inside a block)."""
    if not isinstance(rep, dict):
        raise InputFault("report: not a table")
    for k in SECTIONS:  # every section the format writes, read here or not
        _key(rep, k, "the report")
    fmt = _key(rep, "format", "the report")
    if fmt != FORMAT:
        raise InputFault(f"report: format {fmt!r}; expected {FORMAT!r}")
    cell = _str(rep, "cell", "the report")
    device = _str(_key(rep, "unit", "the report"), "device", "unit")
    if device not in MODELS:
        raise InputFault(f"report: unit.device {device!r}; expected one of {', '.join(MODELS)}")
    units = _read_units(rep)
    groups = _read_groups(rep, units)
    ndum = _int(rep, "dummies", "the report")
    drawn = sum(1 for u in units if u.group == DUMMY)
    if ndum != drawn:
        raise InputFault(f"report: dummies is {ndum}, but {drawn} dummy units are listed")
    c = _coords(rep, "centre_um", "the report", 2)
    common = _key(rep, "common_centroid", "the report")
    if not isinstance(common, bool):
        raise InputFault(f"report: common_centroid is {common!r}; expected true or false")
    known = set(groups) | {DUMMY}
    guards = [_read_ring(r, f"guards[{i}]", known) for i, r in enumerate(_list(rep, "guards", "the report"))]
    shields = [_read_shield(s, f"shields[{i}]", groups) for i, s in enumerate(_list(rep, "shields", "the report"))]
    ports = _names(rep, "ports", "the report")
    if nets:
        guards = [Ring(r.kind, r.layer, nets.get(r.net, r.net), r.encloses, r.inner, r.width) for r in guards]
        shields = [Shield(t.kind, t.layer, nets.get(t.net, t.net), t.covers, t.margin, t.box) for t in shields]
    return Report(cell, device, units, groups, (c[0], c[1]), common, guards, shields, ports)


def read_ports(path: Path, name: str) -> list[str]:
    """The ports of `.subckt NAME` (with its '+' continuation lines)."""
    try:
        lines = path.read_text().splitlines()
    except OSError as e:
        raise InputFault(f"{path}: can't be read ({e.strerror})") from None
    except UnicodeDecodeError as e:
        raise InputFault(f"{path}: not text ({e})") from None
    found = None
    for i, line in enumerate(lines):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == name:
            if found is not None:
                raise InputFault(f"{path}: two .subckt {name} lines")
            words = tok[2:]
            for more in lines[i + 1:]:
                if not more.startswith("+"):
                    break
                words += more[1:].split()
            found = [w for w in words if "=" not in w and w.lower() != "params:"]
    if found is None:
        raise InputFault(f"{path}: no .subckt {name} line")
    return found


# ---------------------------------------------------------------------------------------------
# the layout

class Gds:
    def __init__(self, path: Path, name: str):
        import klayout.db as kdb

        self.kdb = kdb
        ly = kdb.Layout()
        try:
            ly.read(str(path))
        except Exception as e:  # klayout raises RuntimeError on a file it can't read
            raise InputFault(f"{path}: not a readable GDS ({str(e).splitlines()[0] if str(e) else type(e).__name__})") from None
        if abs(ly.dbu - DBU_UM) > 1e-12:
            raise InputFault(f"{path}: database unit {ly.dbu} um; expected {DBU_UM} um")
        tops = [c.name for c in ly.top_cells()]
        if tops != [name]:
            raise InputFault(f"{path}: top cells {', '.join(tops) or 'none'}; expected one top cell {name}")
        self.ly = ly
        self.top = ly.top_cell()
        self._cache: dict = {}

    def region(self, layer: str):
        if layer not in self._cache:
            spec = LAYERS[layer]
            li = self.ly.find_layer(spec.layer, spec.datatype)
            r = self.kdb.Region() if li is None else self.kdb.Region(self.top.begin_shapes_rec(li))
            self._cache[layer] = r.merged()
        return self._cache[layer]

    def texts(self, layer: str) -> list[tuple[str, int, int]]:
        """Labels on the label layer of a metal: (text, x, y) in nm."""
        spec = LABELS[layer]
        li = self.ly.find_layer(spec.layer, spec.datatype)
        if li is None:
            return []
        out = []
        it = self.top.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                out.append((t.string, t.x, t.y))
            it.next()
        return out

    def box_region(self, b):
        return self.kdb.Region(self.kdb.Box(*[int(round(v)) for v in b]))


class GdsView:
    """One array's part of a block's GDS, moved back into the array's own frame and cut to its box."""

    def __init__(self, gds: Gds, origin: tuple[int, int], box: tuple[int, int, int, int]):
        self.kdb = gds.kdb
        self.gds = gds
        self.origin = origin
        self.box = box
        self._cache: dict = {}

    def region(self, layer: str):
        if layer not in self._cache:
            moved = self.gds.region(layer).moved(-self.origin[0], -self.origin[1])
            self._cache[layer] = (moved & self.box_region(self.box)).merged()
        return self._cache[layer]

    def texts(self, layer: str) -> list[tuple[str, int, int]]:
        x0, y0, x1, y1 = self.box
        out = []
        for t, x, y in self.gds.texts(layer):
            x, y = x - self.origin[0], y - self.origin[1]
            if x0 <= x <= x1 and y0 <= y <= y1:
                out.append((t, x, y))
        return out

    def box_region(self, b):
        return self.kdb.Region(self.kdb.Box(*[int(round(v)) for v in b]))


def _centroid(poly) -> tuple[Fraction, Fraction]:
    """The area centroid of a polygon with holes, exact (nm)."""
    a2 = sx = sy = Fraction(0)

    def contour(pts, sign):
        nonlocal a2, sx, sy
        ca = cx = cy = 0
        for i in range(len(pts)):
            x0, y0 = pts[i]
            x1, y1 = pts[(i + 1) % len(pts)]
            cr = x0 * y1 - x1 * y0
            ca += cr
            cx += (x0 + x1) * cr
            cy += (y0 + y1) * cr
        if ca < 0:
            ca, cx, cy = -ca, -cx, -cy
        a2 += sign * ca
        sx += sign * cx
        sy += sign * cy

    contour([(p.x, p.y) for p in poly.each_point_hull()], 1)
    for h in range(poly.holes()):
        contour([(p.x, p.y) for p in poly.each_point_hole(h)], -1)
    return (sx / (3 * a2), sy / (3 * a2))


def _on(poly_region, x, y) -> bool:
    import klayout.db as kdb

    p = kdb.Point(int(x), int(y))
    return any(poly.inside(p) for poly in poly_region.each() if poly.bbox().contains(p))


@dataclass
class Device:
    poly: object  # klayout.db.Polygon
    x: Fraction
    y: Fraction


def _paths(folder: Path) -> tuple[str, dict[str, Path]]:
    if not folder.is_dir():
        raise InputFault(f"{folder}: no such folder; expected a folder built by gruel")
    name = folder.resolve().name
    paths = {k: folder / f"{name}{k}" for k in (".gds", ".placement.json", ".spice")}
    for p in paths.values():
        if not p.is_file():
            raise InputFault(f"{p}: missing")
    return name, paths


class Check:
    """The folder's three files, read and matched: each recorded unit against its drawn device."""

    def __init__(self, name: str, rep: Report, spice_ports: list[str], gds):
        self.name = name
        self.rep = rep
        self.spice_ports = spice_ports
        self.gds = gds
        self.kind = MODELS[self.rep.device].kind
        self.mim = self.kind == "mim"
        self.what = {"mim": "capm", "res": "resistor"}.get(self.kind, "gate")
        self.devices = self._drawn_devices()
        self.match = [self._device_of(u) for u in self.rep.units]  # unit index -> device index

    @classmethod
    def of_folder(cls, folder: Path) -> "Check":
        name, paths = _paths(folder)
        rep = read_report(paths[".placement.json"])
        if rep.cell != name:
            raise InputFault(f"report: cell {rep.cell!r}; the folder and its files name {name!r}")
        spice_ports = read_ports(paths[".spice"], name)
        if spice_ports != rep.ports:
            raise InputFault(f"{paths['.spice']}: ports {' '.join(spice_ports)}; the report lists {' '.join(rep.ports)}")
        return cls(name, rep, spice_ports, Gds(paths[".gds"], rep.cell))

    def _drawn_devices(self) -> list[Device]:
        if self.mim:
            drawn = self.gds.region("capm")
        elif self.kind == "res":
            drawn = (self.gds.region("poly") & self.gds.region("poly_rs")).merged()
        else:
            drawn = (self.gds.region("poly") & self.gds.region("diff")).merged()
        return [Device(p, *_centroid(p)) for p in drawn.each()]

    def _device_of(self, u: Unit) -> int:
        hits = []
        for i, d in enumerate(self.devices):
            b = d.poly.bbox()
            if b.left <= u.x <= b.right and b.bottom <= u.y <= b.top:
                hits.append(i)
        if not hits:
            raise InputFault(f"report and GDS disagree: {u.name} is recorded at {_pt(u.x, u.y)}, "
                             f"where no {self.what} is drawn")
        return min(hits, key=lambda i: abs(self.devices[i].x - u.x) + abs(self.devices[i].y - u.y))

    def device_region(self, groups) -> object:
        r = self.gds.kdb.Region()
        for u, i in zip(self.rep.units, self.match):
            if u.group in groups:
                r.insert(self.devices[i].poly)
        return r

    def labels_on(self, layer: str, shape) -> list[tuple[str, int, int]]:
        return [t for t in self.gds.texts(layer) if _on(shape, t[1], t[2])]

    def net_of(self, what: str, net: str, layer: str, shape) -> tuple[str | None, str]:
        """(problem or None, the label's place) for a shape that should carry `net`."""
        labels = self.labels_on(layer, shape)
        nets = sorted({t[0] for t in labels})
        mine = [t for t in labels if t[0] == net]
        if not labels:
            return f"has no label on its {layer}", ""
        if not mine:
            t = labels[0]
            raise InputFault(f"report and GDS disagree: {what} is recorded on net {net}; its {layer} carries "
                             f"{', '.join(nets)} (label {t[0]} at {_pt(t[1], t[2])})")
        if len(nets) > 1:
            others = ", ".join(n for n in nets if n != net)
            return f"its {layer} carries {net} and also {others}", ""
        return None, f"label {net} at {_pt(mine[0][1], mine[0][2])}"


# ---------------------------------------------------------------------------------------------
# 1. pattern

def _unit_places(chk: Check, bad: list[str]) -> Fraction:
    """Each unit on its own drawn device, centred to 1 nm; every device recorded. Returns the worst offset."""
    used: dict[int, Unit] = {}
    worst = Fraction(0)
    for u, i in zip(chk.rep.units, chk.match):
        d = chk.devices[i]
        if i in used:
            bad.append(f"{used[i].name} and {u.name} are recorded on one {chk.what} at {_pt(d.x, d.y)}")
        used[i] = u
        off = max(abs(d.x - u.x), abs(d.y - u.y))
        worst = max(worst, off)
        if off > TOL_NM:
            bad.append(f"{u.name} is recorded at {_pt(u.x, u.y)}; its {chk.what} is centred at "
                       f"{_pt(d.x, d.y)}, {float(off):.1f} nm off, over 1 nm")
    for i, d in enumerate(chk.devices):
        if i not in used:
            bad.append(f"the {chk.what} centred at {_pt(d.x, d.y)} is not in the report")
    return worst


def _group_centroids(chk: Check, centre: tuple[Fraction, Fraction], bad: list[str]) -> None:
    rep = chk.rep
    cx, cy = centre
    for g, (rx, ry) in rep.groups.items():
        idx = [i for u, i in zip(rep.units, chk.match) if u.group == g]
        gx = sum(chk.devices[i].x for i in idx) / len(idx)
        gy = sum(chk.devices[i].y for i in idx) / len(idx)
        off = max(abs(gx - rx), abs(gy - ry))
        if off > TOL_NM:
            bad.append(f"group {g} centroid is drawn at {_pt(gx, gy)}, recorded at {_pt(rx, ry)}: "
                       f"{float(off):.1f} nm apart, over 1 nm")
        if rep.common:
            off = max(abs(gx - cx), abs(gy - cy))
            if off > TOL_NM:
                bad.append(f"group {g} centroid is drawn at {_pt(gx, gy)}, {float(off):.1f} nm from the "
                           f"array centre {_pt(cx, cy)}, over 1 nm")


def check_pattern(chk: Check) -> list[tuple[bool, str]]:
    rep = chk.rep
    bad: list[str] = []
    worst = _unit_places(chk, bad)
    n = len(rep.units)
    cx = sum(chk.devices[i].x for i in chk.match) / n
    cy = sum(chk.devices[i].y for i in chk.match) / n
    if max(abs(cx - rep.centre[0]), abs(cy - rep.centre[1])) > TOL_NM:
        bad.append(f"the array centre is drawn at {_pt(cx, cy)}, recorded at {_pt(*rep.centre)}, over 1 nm apart")
    _group_centroids(chk, (cx, cy), bad)
    if bad:
        return [(False, f"FAIL pattern: {_join(bad)}")]
    gs = ", ".join(rep.groups)
    ndum = sum(1 for u in rep.units if u.group == DUMMY)
    nd = len(chk.devices)
    what = {"mim": "capm", "res": f"resistor bod{'y' if nd == 1 else 'ies'} (poly under poly_rs)"}.get(
        chk.kind, f"gate{'' if nd == 1 else 's'} (poly and diff)")
    head = (f"PASS pattern: {n} unit{'' if n == 1 else 's'} ({ndum} dumm{'y' if ndum == 1 else 'ies'}) on {nd} drawn {what}, "
            f"each within {float(worst):.1f} nm of its record")
    if rep.common:
        tail = f"centroids of {gs} at {_pt(cx, cy)}, the array centre, to 1 nm"
    else:
        tail = f"centroids of {gs} as recorded to 1 nm; no common centroid recorded"
    return [(True, f"{head}; {tail}")]


# ---------------------------------------------------------------------------------------------
# 2. guard

def _ring_loop(chk: Check, r: Ring, place, tap, bad: list[str]):
    """(the tap loop or None, the region the other checks look at)."""
    kdb, gds = chk.gds.kdb, chk.gds
    gaps = place - gds.region("tap")
    pieces = list(tap.each())
    loop = pieces[0] if len(pieces) == 1 and pieces[0].holes() == 1 else None
    if loop is not None:
        if not gaps.is_empty():
            bad.append(f"is narrower than its {_u(r.width)} um: no tap at {_boxes(gaps)}")
        return loop, kdb.Region(loop)
    if gaps.is_empty():
        bad.append(f"is not one closed tap loop ({len(pieces)} piece{'' if len(pieces) == 1 else 's'}, "
                   f"{sum(p.holes() for p in pieces)} holes)")
    else:
        bad.append(f"is cut: no tap at {_boxes(gaps)}")
    return None, place


def _ring_layers(chk: Check, r: Ring, ring, bad: list[str]) -> None:
    gds = chk.gds
    implant, in_well = RING_KINDS[r.kind]
    bare = ring - gds.region(implant)
    if not bare.is_empty():
        bad.append(f"has no {implant} at {_boxes(bare)}")
    well = ring & gds.region("nwell") if not in_well else ring - gds.region("nwell")
    if not well.is_empty():
        bad.append(f"{'lies in' if not in_well else 'is outside'} the n-well at {_boxes(well)}")


def _loop_spans(cuts, r: Ring) -> tuple[list[tuple[Fraction, Fraction]], tuple]:
    """Where the cuts lie along the ring's centre line, counter-clockwise from its lower left corner.

    A cut counts on each side whose strip holds its centre, so a corner cut counts on two sides.
    """
    x0, y0, x1, y1 = r.inner
    half = r.width / 2
    xl, xr, yb, yt = x0 - half, x1 + half, y0 - half, y1 + half
    lx, ly = xr - xl, yt - yb
    spans = []
    for p in cuts.each():
        b, c = p.bbox(), p.bbox().center()
        if c.y < y0:
            spans.append((b.left - xl, b.right - xl, 0, lx))
        if c.x > x1:
            spans.append((lx + b.bottom - yb, lx + b.top - yb, lx, lx + ly))
        if c.y > y1:
            spans.append((lx + ly + xr - b.right, lx + ly + xr - b.left, lx + ly, 2 * lx + ly))
        if c.x < x0:
            spans.append((2 * lx + ly + yt - b.top, 2 * lx + ly + yt - b.bottom, 2 * lx + ly, 2 * (lx + ly)))
    clipped = [(max(a, lo), min(b, hi)) for a, b, lo, hi in spans if min(b, hi) > max(a, lo)]
    return sorted(clipped), (xl, xr, yb, yt)


def _loop_point(s: Fraction, frame: tuple) -> tuple[Fraction, Fraction]:
    xl, xr, yb, yt = frame
    lx, ly = xr - xl, yt - yb
    s %= 2 * (lx + ly)
    for length, start, step in ((lx, (xl, yb), (1, 0)), (ly, (xr, yb), (0, 1)), (lx, (xr, yt), (-1, 0))):
        if s <= length:
            return start[0] + step[0] * s, start[1] + step[1] * s
        s -= length
    return xl, yt - s


def contact_gap(cuts, r: Ring) -> tuple[Fraction, tuple, tuple]:
    """The longest stretch of the ring's centre line without a cut: (length, its start, its end), nm."""
    spans, frame = _loop_spans(cuts, r)
    perimeter = 2 * (frame[1] - frame[0] + frame[3] - frame[2])
    if not spans:
        start = _loop_point(Fraction(0), frame)
        return perimeter, start, start
    best = (Fraction(-1), Fraction(0), Fraction(0))
    reach = spans[0][1]
    for a, b in spans[1:]:
        if a - reach > best[0]:
            best = (a - reach, reach, a)
        reach = max(reach, b)
    wrap = perimeter - reach + spans[0][0]
    if wrap > best[0]:
        best = (wrap, reach, spans[0][0])
    length, a, b = best
    return max(length, Fraction(0)), _loop_point(a, frame), _loop_point(b, frame)


def _ring_contacts(chk: Check, r: Ring, ring, bad: list[str]) -> str:
    """Contacts along every side: each stretch of the centre line without a tied licon or mcon is at most the limit."""
    gds = chk.gds
    licons = gds.region("licon").inside(ring)
    mcons = gds.region("mcon").inside(ring)
    if licons.is_empty():
        bad.append("has no licon on its tap")
    if mcons.is_empty():
        bad.append("has no mcon on it")
    li, m1 = gds.region("li"), gds.region("met1")
    mcon_tied = mcons.inside(li).inside(m1)
    li_tied = (li & ring).merged().interacting(mcon_tied)
    licon_tied = licons.inside(li_tied)
    largest = []
    for name, cuts in (("licon", licon_tied), ("mcon", mcon_tied)):
        if cuts.is_empty():
            continue
        gap, a, b = contact_gap(cuts, r)
        largest.append(_u(gap))
        if gap > CONTACT_GAP_NM:
            bad.append(f"has no {name} along {_u(gap)} um of its centre line, from {_pt(*a)} to {_pt(*b)}, "
                       f"over the {_u(CONTACT_GAP_NM)} um limit")
    return (f"{licons.count()} licon and {mcons.count()} mcon along every side (largest gaps "
            f"{' and '.join(largest)} um, limit {_u(CONTACT_GAP_NM)} um)")


def _ring_metal(chk: Check, ring, bad: list[str]):
    kdb = chk.gds.kdb
    m1 = chk.gds.region("met1")
    m1loop = (m1 & ring).merged()
    m1pieces = list(m1loop.each())
    if not (len(m1pieces) == 1 and m1pieces[0].holes() == 1):
        missing = ring - m1
        where = f": no met1 at {_boxes(missing)}" if not missing.is_empty() else ""
        n = len(m1pieces)
        bad.append(f"has no closed met1 loop over it ({n} piece{'' if n == 1 else 's'}{where})")
    return m1.interacting(m1loop) if not m1loop.is_empty() else kdb.Region()


def _ring_encloses(chk: Check, r: Ring, loop, bad: list[str]) -> int:
    kdb = chk.gds.kdb
    hole = kdb.Region(kdb.Polygon([p for p in loop.each_point_hole(0)]))
    gates = chk.device_region(r.encloses)
    out = gates - hole
    if not out.is_empty():
        bad.append(f"does not enclose the {chk.what}s at {_boxes(out)}")
    return gates.count()


def _check_ring(chk: Check, r: Ring) -> tuple[bool, str]:
    kdb, gds = chk.gds.kdb, chk.gds
    x0, y0, x1, y1 = r.inner
    w = r.width
    outer = (x0 - w, y0 - w, x1 + w, y1 + w)
    place = gds.box_region(outer) - gds.box_region(r.inner)
    what = f"{r.kind} ring {r.net}"
    tap = gds.region("tap").interacting(place)
    if tap.is_empty():
        return False, f"FAIL guard: {what} is absent: no tap on its recorded place {_box(kdb.Box(*[int(round(v)) for v in outer]))}"
    bad: list[str] = []
    loop, ring = _ring_loop(chk, r, place, tap, bad)
    _ring_layers(chk, r, ring, bad)
    contacts = _ring_contacts(chk, r, ring, bad)
    metal = _ring_metal(chk, ring, bad)
    ngates = _ring_encloses(chk, r, loop, bad) if loop is not None else 0
    labelled = ""
    if metal.is_empty():
        bad.append("has no met1 to carry its net")
    else:
        problem, labelled = chk.net_of(f"the {r.kind} ring", r.net, "met1", metal)
        if problem:
            bad.append(problem)
    if bad:
        return False, f"FAIL guard: {what} {_join(bad)}"
    implant, in_well = RING_KINDS[r.kind]
    return True, (f"PASS guard: {what}: one tap loop {_box(loop.bbox())}, width {_u(w)} um, {implant}, "
                  f"{'in' if in_well else 'outside'} the n-well, {contacts}, closed met1 loop; "
                  f"encloses {', '.join(r.encloses)} ({ngates} {chk.what}s); {labelled}")


def check_guard(chk: Check) -> list[tuple[bool, str]]:
    if not chk.rep.guards:
        return [(True, "PASS guard: nothing recorded, nothing checked")]
    return [_check_ring(chk, r) for r in chk.rep.guards]


# ---------------------------------------------------------------------------------------------
# 3. shield

def _shield_margin(chk: Check, s: Shield, cap, plane) -> int:
    """The largest margin in nm by which the plane covers one capm on every side (SEARCH_NM at most)."""
    def covered(d: int) -> bool:
        return (cap.sized(d) - plane).is_empty()

    need = int(s.margin)
    if covered(need):
        lo, hi = need, SEARCH_NM
        if covered(hi):
            return hi
    else:
        lo, hi = 0, need
    while hi - lo > 1:
        mid = (lo + hi) // 2
        lo, hi = (mid, hi) if covered(mid) else (lo, mid)
    return lo


def _shield_cover(chk: Check, s: Shield, plane, bad: list[str]) -> list[int]:
    kdb = chk.gds.kdb
    margins = []
    for u, i in zip(chk.rep.units, chk.match):
        if u.group not in s.covers:
            continue
        cap = kdb.Region(chk.devices[i].poly)
        if not (cap - plane).is_empty():
            bad.append(f"{u.group} is not covered at {_boxes(cap - plane)}")
            continue
        margin = _shield_margin(chk, s, cap, plane)
        margins.append(margin)
        if margin < s.margin:
            bad.append(f"{u.group} is covered by {_u(margin)} um, under {_u(s.margin)} um, "
                       f"at {_boxes(cap.sized(int(s.margin)) - plane)}")
    return margins


def _check_shield(chk: Check, s: Shield) -> tuple[bool, str]:
    kdb, gds = chk.gds.kdb, chk.gds
    what = f"{s.layer} {s.kind} {s.net}"
    plane = gds.region(s.layer).interacting(chk.device_region(s.covers))
    if plane.is_empty():
        b = kdb.Box(*[int(round(v)) for v in s.box])
        return False, f"FAIL shield: {what} is absent: no {s.layer} under {', '.join(s.covers)} (recorded {_box(b)})"
    bad: list[str] = []
    pieces = list(plane.each())
    if len(pieces) > 1:
        bad.append(f"is in {len(pieces)} pieces: {_boxes(plane)}")
    holes = plane.holes()
    if not holes.is_empty():
        bad.append(f"is holed: hole at {_boxes(holes)}")
    margins = _shield_cover(chk, s, plane, bad)
    problem, labelled = chk.net_of(f"the {s.layer} shield", s.net, s.layer, plane)
    if problem:
        bad.append(problem)
    if bad:
        return False, f"FAIL shield: {what} {_join(bad)}"
    return True, (f"PASS shield: {what}: one piece {_box(pieces[0].bbox())}, no hole; covers "
                  f"{', '.join(s.covers)} by {_u(min(margins))} um at least ({_u(s.margin)} um asked); {labelled}")


def check_shield(chk: Check) -> list[tuple[bool, str]]:
    if not chk.rep.shields:
        return [(True, "PASS shield: nothing recorded, nothing checked")]
    return [_check_shield(chk, s) for s in chk.rep.shields]


# ---------------------------------------------------------------------------------------------
# 4. ports

def check_ports(chk: Check) -> list[tuple[bool, str]]:
    ports = chk.spice_ports
    if not ports:
        return [(True, "PASS ports: nothing recorded, nothing checked")]
    found, bad = [], []
    for net in ports:
        places = [(layer, x, y) for layer in LABELS for t, x, y in chk.gds.texts(layer) if t == net]
        on = [(layer, x, y) for layer, x, y in places if _on(chk.gds.region(layer), x, y)]
        if on:
            layer, x, y = on[0]
            found.append(f"{net} on {layer} at {_pt(x, y)}")
        elif places:
            layer, x, y = places[0]
            bad.append(f"the label {net} at {_pt(x, y)} lies on no {layer}")
        else:
            bad.append(f"port {net} has no label")
    if bad:
        return [(False, f"FAIL ports: {_join(bad)}")]
    return [(True, f"PASS ports: {len(ports)} ports of .subckt {chk.name} labelled on metal: {', '.join(found)}")]


@dataclass
class _Ports:
    """What the ports check reads: the cell's name, its netlist's ports and its GDS."""

    name: str
    spice_ports: list[str]
    gds: object


def _block_checks(folder: Path, rep: dict) -> list[tuple[object, str, list]]:
    """A block: each array's pattern, rings and shields in its own frame, then the block's ports."""
    name, paths = _paths(folder)
    for key in ("format", "cell", "command", "ports", "arrays"):
        _key(rep, key, "the report")
    if _str(rep, "cell", "the report") != name:
        raise InputFault(f"report: cell {rep['cell']!r}; the folder and its files name {name!r}")
    ports = _names(rep, "ports", "the report")
    spice_ports = read_ports(paths[".spice"], name)
    if spice_ports != ports:
        raise InputFault(f"{paths['.spice']}: ports {' '.join(spice_ports)}; the report lists {' '.join(ports)}")
    gds = Gds(paths[".gds"], name)
    checks = []
    for i, a in enumerate(_list(rep, "arrays", "the report")):
        w = f"arrays[{i}]"
        part = _str(a, "name", w)
        origin = _coords(a, "origin_um", w, 2)
        nets = _key(a, "nets", w)
        if not isinstance(nets, dict) or not all(isinstance(v, str) for v in nets.values()):
            raise InputFault(f"report: {w}.nets is not a table of net names")
        array_rep = _key(a, "report", w)
        box = _coords(array_rep, "bbox_um", f"{w}.report", 4)
        view = GdsView(gds, (int(origin[0]), int(origin[1])), tuple(int(v) for v in box))
        sub = Check(part, parse_report(array_rep, nets), [], view)
        checks.append((sub, f"{part}: ", [check_pattern, check_guard, check_shield]))
    if not checks:
        checks.append((None, "", [_no_arrays]))
    checks.append((_Ports(name, spice_ports, gds), "", [check_ports]))
    return checks


def _no_arrays(_chk) -> list[tuple[bool, str]]:
    return [(True, f"PASS {kind}: nothing recorded, nothing checked") for kind in ("pattern", "guard", "shield")]


def _block_report(folder: Path) -> dict | None:
    """The folder's report if it is a block's (gruel tile), else None."""
    from .blocks import BLOCK_FORMAT

    path = folder / f"{folder.resolve().name}.placement.json"
    if not path.is_file():
        return None
    rep = _load_json(path)
    return rep if isinstance(rep, dict) and rep.get("format") == BLOCK_FORMAT else None


def run(folder: str) -> int:
    """Print the checks' lines; return the exit status (0 PASS, 1 FAIL, 2 bad or disagreeing input)."""
    status = 0
    try:
        path = Path(folder)
        block = _block_report(path) if path.is_dir() else None
        if block is not None:
            checks = _block_checks(path, block)
        else:
            checks = [(Check.of_folder(path), "", [check_pattern, check_guard, check_shield, check_ports])]
        for chk, prefix, parts in checks:
            for part in parts:
                for ok, line in part(chk):
                    print(_prefixed(line, prefix), flush=True)
                    if not ok:
                        status = 1
    except InputFault as e:
        sys.stderr.write(f"gruel check: error: {e}\n")
        return 2
    except Exception as e:  # a check that crashes has not passed
        sys.stderr.write(f"gruel check: error: the check stopped on {type(e).__name__}: {e}\n")
        return 2
    return status


def _prefixed(line: str, prefix: str) -> str:
    """'PASS guard: ...' in an array of a block reads 'PASS guard: mirror: ...'."""
    if not prefix:
        return line
    verdict, _, rest = line.partition(" ")
    check, _, text = rest.partition(": ")
    return f"{verdict} {check}: {prefix}{text}"
