"""The tiler: units on a grid from the pattern, with per-row met1 trunks, met2 verticals and a guard ring."""

from __future__ import annotations

from dataclasses import dataclass, field
from fractions import Fraction

from .devices import MosUnit, Ring, Shapes, draw_mos, draw_res, draw_ring, mos_unit, res_unit, ring_width
from .pattern import DUMMY, Grid
from .sky130 import GRID, Model, rule, snap_up


@dataclass(frozen=True)
class GroupNets:
    gate: str
    drain: str
    source: str


@dataclass
class ArraySpec:
    model: Model
    w: int  # nm
    l: int  # nm
    grid: Grid
    nets: dict[str, GroupNets]  # group -> nets
    rail: str  # net of the dummies (the bulk's rail)
    bottom: list[str]  # trunks below the diffusion, nearest first (the rail may be among them)
    top: list[str]  # trunks above, level 0 (over the poly contacts) first
    left: list[str]  # nets whose met2 vertical is in the left channel, nearest the array first
    right: list[str]
    guard: str | None  # "ptap", "nwell" or None


@dataclass
class Placement:
    """What the tiler placed, in nm (exact centres as Fractions)."""

    pitch: tuple[int, int]
    units: list[dict] = field(default_factory=list)  # {row, col, group, x, y}
    centre: tuple[Fraction, Fraction] = (Fraction(0), Fraction(0))
    rings: list[Ring] = field(default_factory=list)
    bbox: tuple[int, int, int, int] = (0, 0, 0, 0)
    verticals: dict[str, tuple[int, int, int, int]] = field(default_factory=dict)
    plates: dict[str, tuple[int, int, int, int]] = field(default_factory=dict)  # bottom plate, shield


TRUNK_W = max(rule("via_size") + 2 * rule("m1_enc_via"), rule("mcon_size") + 2 * rule("m1_enc_mcon"))
TRUNK_GAP = max(rule("m1_space"), rule("mcon_space"), rule("li_space"))
TRUNK_PITCH = snap_up(TRUNK_W + TRUNK_GAP)
VERT_W = rule("via_size") + 2 * rule("m2_enc_via")
VERT_PITCH = snap_up(VERT_W + max(rule("m2_space"), TRUNK_GAP))
# a trunk runs on past the centre of its vertical's via by half a via and via.5a
TRUNK_OVER = rule("via_size") // 2 + rule("m1_enc_via1")
RING_CLEAR = 300  # space from the array's metal to the ring's inner edge, above m1.2 and li.3


@dataclass(frozen=True)
class _Frame:
    """The unit, the pitches and each trunk's y centre above its row's origin, in nm."""

    unit: MosUnit
    pitch_x: int
    pitch_y: int
    trunk_y: dict[str, int]
    row_lo: int  # lowest and highest trunk edge of one row
    row_hi: int
    nrows: int
    ncols: int
    rail_above: tuple[int, ...] = ()

    @property
    def x0(self) -> int:
        return self.unit.left

    @property
    def x1(self) -> int:
        return (self.ncols - 1) * self.pitch_x + self.unit.right

    @property
    def y0(self) -> int:
        return self.row_lo

    @property
    def y1(self) -> int:
        return (self.nrows - 1) * self.pitch_y + self.row_hi


@dataclass(frozen=True)
class _Channels:
    """The x centres of the met2 verticals by net, and how far the verticals and trunks reach in x."""

    left: dict[str, int]
    right: dict[str, int]
    edges: tuple[int, int]  # outer edges of the outermost verticals
    trunk_ends: tuple[int, int]


def tile(spec: ArraySpec) -> tuple[Shapes, Placement]:
    frame = _frame(spec)
    sh = Shapes()
    pl = Placement(pitch=(frame.pitch_x, frame.pitch_y))
    _place_units(sh, pl, spec, frame)
    _implants(sh, spec, frame)

    channels = _channels(spec, frame)
    ring = _ring(spec, frame, channels)
    if ring is not None:
        pl.rings.append(ring)
    _draw_trunks(sh, spec, frame, channels, ring)
    _draw_verticals(sh, pl, frame, channels)

    if ring is not None:
        draw_ring(sh, ring)
    pl.bbox = _bbox(frame, channels, ring)
    if spec.model.kind == "pmos":
        _nwell(sh, pl, ring)

    # the array's centre: the mean of all unit centres (dummies included)
    xs = [p["x"] for p in pl.units]
    ys = [p["y"] for p in pl.units]
    pl.centre = (sum(xs) / len(xs), sum(ys) / len(ys))
    return sh, pl


def _frame(spec: ArraySpec) -> _Frame:
    u = mos_unit(spec.w, spec.l, spec.model.kind)
    pitch_x = snap_up(u.diff_len + rule("difftap_space"))
    # keep the poly head and li pad of a unit clear of its left neighbour's drain strip
    pitch_x = max(pitch_x, snap_up(u.d_col[1] - u.pad_x[0] + rule("li_space")))
    pitch_x = max(pitch_x, snap_up(u.diff_len - u.head[0] + rule("poly_space")))

    # Below the diffusion go the source trunks and the dummies' rail, nearest first. Above it go the
    # gate trunks, the first over the poly contacts, and then the drain trunks.
    half = TRUNK_W // 2
    pad_c = (u.pc[0] + u.pc[1]) // 2
    top_c = [pad_c + k * TRUNK_PITCH for k in range(len(spec.top))]
    first_bot = u.poly_bottom - TRUNK_GAP - half
    first_bot = min(first_bot, u.sd_li[0] - TRUNK_GAP - half)
    bot_c = [first_bot - k * TRUNK_PITCH for k in range(len(spec.bottom))]
    row_lo = min(bot_c) - half
    row_hi = max(top_c) + half
    pitch_y = snap_up(row_hi - row_lo + TRUNK_GAP)

    # the rail may also run above the diffusion as a shield between two trunks; no unit joins it there
    trunk_y = {net: c for net, c in zip(spec.top, top_c) if net != spec.rail}
    rail_above = tuple(c for net, c in zip(spec.top, top_c) if net == spec.rail)
    for net, c in zip(spec.bottom, bot_c):
        if net in trunk_y:
            raise ValueError(f"net {net} has two trunks")
        trunk_y[net] = c
    if rail_above and (spec.rail not in trunk_y or not spec.guard):
        raise ValueError("a rail trunk above the diffusion needs the rail below it and a guard ring to join")
    return _Frame(unit=u, pitch_x=pitch_x, pitch_y=pitch_y, trunk_y=trunk_y, row_lo=row_lo, row_hi=row_hi,
                  nrows=spec.grid.nrows, ncols=spec.grid.ncols, rail_above=rail_above)


def _place_units(sh: Shapes, pl: Placement, spec: ArraySpec, frame: _Frame) -> None:
    u = frame.unit
    for r, row in enumerate(spec.grid.rows):
        oy = r * frame.pitch_y
        for c, group in enumerate(row):
            ox = c * frame.pitch_x
            draw_mos(sh, u, ox, oy)
            pl.units.append({"row": r, "col": c, "group": group,
                             "x": Fraction(2 * ox + u.diff_len, 2), "y": Fraction(2 * oy + u.w, 2)})
            _wire_unit(sh, spec, frame, group, ox, oy)


def _strip(sh: Shapes, x0: int, x1: int, y_from: int, y_to: int) -> None:
    sh.box("li", x0, min(y_from, y_to), x1, max(y_from, y_to))


def _mcon(sh: Shapes, x0: int, yc: int) -> None:
    size = rule("mcon_size")
    sh.box("mcon", x0, yc - size // 2, x0 + size, yc - size // 2 + size)


def _wire_unit(sh: Shapes, spec: ArraySpec, frame: _Frame, group: str, ox: int, oy: int) -> None:
    # We give every unit of a group the same strips, bends and mcons, so that the units match.
    u = frame.unit
    s0, s1 = u.s_col
    d0, d1 = u.d_col
    half_cut = rule("mcon_size") // 2
    if group == DUMMY:
        ry = oy + frame.trunk_y[spec.rail]
        # source strip from the rail up through the poly contact pad: gate and source on the rail
        _strip(sh, ox + s0, ox + s1, ry - half_cut, oy + u.pc[1])
        _strip(sh, ox + d0, ox + d1, ry - half_cut, oy + u.sd_li[1])
        _mcon(sh, ox + s0, ry)
        _mcon(sh, ox + d0, ry)
        return

    nets = spec.nets[group]
    # source strip down to its trunk
    sy = oy + frame.trunk_y[nets.source]
    _strip(sh, ox + s0, ox + s1, sy - half_cut, oy + u.sd_li[1])
    _mcon(sh, ox + s0, sy)
    # gate riser from the pad up to its trunk
    gy = oy + frame.trunk_y[nets.gate]
    _strip(sh, ox + s0, ox + s1, oy + u.pc[0], gy + half_cut)
    _mcon(sh, ox + s0, gy)
    # drain strip up to its trunk
    dy = oy + frame.trunk_y[nets.drain]
    _strip(sh, ox + d0, ox + d1, oy + u.sd_li[0], dy + half_cut)
    _mcon(sh, ox + d0, dy)


def _implants(sh: Shapes, spec: ArraySpec, frame: _Frame) -> None:
    # one implant box over each row's units, and one lvtn box for a low-Vt device
    u = frame.unit
    enc = rule("sdm_enc_diff")
    implant = "nsdm" if spec.model.kind == "nmos" else "psdm"
    for r in range(frame.nrows):
        oy = r * frame.pitch_y
        sh.box(implant, -enc, oy - enc, frame.x1 + enc, oy + u.w + enc)
        if not spec.model.lvtn:
            continue
        lv = rule("lvtn_enc_gate")
        sh.box("lvtn", u.gate[0] - lv, oy + u.poly_bottom - lv + rule("poly_endcap"),
               (frame.ncols - 1) * frame.pitch_x + u.gate[1] + lv, oy + u.w + lv)


def _channels(spec: ArraySpec, frame: _Frame) -> _Channels:
    half = VERT_W // 2
    left = {}
    x = frame.x0 - TRUNK_GAP - TRUNK_OVER - half
    x -= x % GRID
    for net in spec.left:
        left[net] = x
        x -= VERT_PITCH
    right = {}
    x = snap_up(frame.x1 + TRUNK_GAP + TRUNK_OVER + half)
    for net in spec.right:
        right[net] = x
        x += VERT_PITCH

    edges = (min(left.values(), default=frame.x0 + half) - half,
             max(right.values(), default=frame.x1 - half) + half)
    trunk_ends = (min(frame.x0, min([v - TRUNK_OVER for v in left.values()], default=frame.x0)),
                  max(frame.x1, max([v + TRUNK_OVER for v in right.values()], default=frame.x1)))
    return _Channels(left=left, right=right, edges=edges, trunk_ends=trunk_ends)


def _ring(spec: ArraySpec, frame: _Frame, channels: _Channels) -> Ring | None:
    if not spec.guard:
        return None
    ix0 = snap_up(max(channels.edges[0], channels.trunk_ends[0]) - RING_CLEAR - GRID) - GRID
    ix0 -= ix0 % GRID
    ix1 = snap_up(max(channels.edges[1], channels.trunk_ends[1]) + RING_CLEAR)
    iy0 = frame.y0 - RING_CLEAR
    iy0 -= iy0 % GRID
    iy1 = snap_up(frame.y1 + RING_CLEAR)
    return Ring(kind=spec.guard, inner=(ix0, iy0, ix1, iy1), width=ring_width(), net=spec.rail)


def _draw_trunks(sh: Shapes, spec: ArraySpec, frame: _Frame, channels: _Channels, ring: Ring | None) -> None:
    # A trunk with a vertical runs out to it and gets a via there. The rail trunk instead runs out to
    # the guard ring's inner edge, where it meets the ring's met1.
    half = TRUNK_W // 2
    via = rule("via_size")
    for r in range(frame.nrows):
        oy = r * frame.pitch_y
        for net, yc in frame.trunk_y.items():
            x0, x1 = frame.x0, frame.x1
            if net in channels.left:
                x0 = channels.left[net] - TRUNK_OVER
            if net in channels.right:
                x1 = channels.right[net] + TRUNK_OVER
            if net == spec.rail and ring is not None:
                x0, x1 = ring.inner[0], ring.inner[2]
            x0 -= x0 % GRID
            x1 = snap_up(x1)
            sh.box("met1", x0, oy + yc - half, x1, oy + yc + half)
            for side in (channels.left, channels.right):
                if net in side:
                    xv = side[net]
                    sh.box("via", xv - via // 2, oy + yc - via // 2, xv - via // 2 + via, oy + yc - via // 2 + via)
        for yc in frame.rail_above:
            sh.box("met1", ring.inner[0], oy + yc - half, ring.inner[2], oy + yc + half)


def _draw_verticals(sh: Shapes, pl: Placement, frame: _Frame, channels: _Channels) -> None:
    # each vertical joins its net's trunk in every row and runs past the end vias by m2.5
    via = rule("via_size")
    for net, xv in list(channels.left.items()) + list(channels.right.items()):
        yc = frame.trunk_y[net]
        y0 = yc - via // 2 - rule("m2_enc_via1")
        y1 = (frame.nrows - 1) * frame.pitch_y + yc + via // 2 + rule("m2_enc_via1")
        box = (xv - VERT_W // 2, y0 - y0 % GRID, xv - VERT_W // 2 + VERT_W, snap_up(y1))
        sh.box("met2", *box)
        pl.verticals[net] = box


def _bbox(frame: _Frame, channels: _Channels, ring: Ring | None) -> tuple[int, int, int, int]:
    if ring is None:
        return (min(channels.edges[0], channels.trunk_ends[0]), frame.y0,
                max(channels.edges[1], channels.trunk_ends[1]), frame.y1)
    bx = ring.outer
    e = rule("sdm_enc_diff")
    return (bx[0] - e, bx[1] - e, bx[2] + e, bx[3] + e)


def _nwell(sh: Shapes, pl: Placement, ring: Ring | None) -> None:
    # one n-well over the array and its ring: diff/tap.8 around p-diffusion, diff/tap.10 around the n-tap
    if ring is None:
        raise ValueError("a pMOS array needs its n-well guard ring (the well's tie)")
    e = max(rule("nwell_enc_pdiff"), rule("nwell_enc_ntap"))
    bx = ring.outer
    nw = (bx[0] - e, bx[1] - e, bx[2] + e, bx[3] + e)
    sh.box("nwell", *nw)
    pl.bbox = (min(pl.bbox[0], nw[0]), min(pl.bbox[1], nw[1]), max(pl.bbox[2], nw[2]), max(pl.bbox[3], nw[3]))


# ---------------------------------------------------------------------------------------------
# MIM capacitor banks

CAP_MARGIN = 1000  # met3 bottom plate beyond the capm on every side (the same for every unit)
SHIELD_OVER = 500  # met2 shield beyond the bottom plate on every side


def tile_caps(w: int, l: int, count: int, shield: str | None) -> tuple[Shapes, Placement]:
    """`count` MIM units on a grid as square as it goes, one met3 bottom plate, one met2 shield under all."""
    import math

    from .devices import cut_row

    sh = Shapes()
    cols = math.ceil(math.sqrt(count))
    rows = math.ceil(count / cols)
    gap = snap_up(max(rule("capm_space"), rule("m4_space")))
    px, py = w + gap, l + gap
    pl = Placement(pitch=(px, py))
    v3 = rule("via3_size")
    xs = cut_row(0, w, v3, rule("via3_space"), rule("capm_enc_via3"))
    ys = cut_row(0, l, v3, rule("via3_space"), rule("capm_enc_via3"))
    for i in range(count):
        r, c = divmod(i, cols)
        ox, oy = c * px, r * py
        sh.box("capm", ox, oy, ox + w, oy + l)
        sh.box("met4", ox, oy, ox + w, oy + l)  # the top plate: capm.4 and m4.3 hold at the via3 array's edge
        for x in xs:
            for y in ys:
                sh.box("via3", ox + x, oy + y, ox + x + v3, oy + y + v3)
        pl.units.append({"row": r, "col": c, "group": f"T{i}", "x": Fraction(2 * ox + w, 2), "y": Fraction(2 * oy + l, 2)})
    x1 = (cols - 1) * px + w
    y1 = (rows - 1) * py + l
    plate = (-CAP_MARGIN, -CAP_MARGIN, x1 + CAP_MARGIN, y1 + CAP_MARGIN)
    sh.box("met3", *plate)
    pl.plates["B"] = plate
    bbox = plate
    if shield:
        s = (plate[0] - SHIELD_OVER, plate[1] - SHIELD_OVER, plate[2] + SHIELD_OVER, plate[3] + SHIELD_OVER)
        sh.box(shield, *s)
        pl.plates["SH"] = s
        bbox = s
    pl.bbox = bbox
    cx = sum(p["x"] for p in pl.units) / count
    cy = sum(p["y"] for p in pl.units) / count
    pl.centre = (cx, cy)
    return sh, pl


# ---------------------------------------------------------------------------------------------
# poly resistor rows

@dataclass
class ResSpec:
    model: Model
    w: int  # nm
    l: int  # nm
    grid: Grid  # one row
    ends: dict[str, tuple[str, str]]  # group -> nets of its string's first and last end
    rail: str  # net of the ring and of both ends of every dummy
    guard: str


def string_columns(grid: Grid) -> dict[str, list[int]]:
    """Each group's columns, left to right: the order in which its string runs."""
    columns: dict[str, list[int]] = {}
    for c, group in enumerate(grid.rows[0]):
        if group != DUMMY:
            columns.setdefault(group, []).append(c)
    return columns


def _string_joins(columns: list[int]) -> list[tuple[int, int, int]]:
    """(side, left column, right column) of each join: above the bodies (+1) first, then below (-1), in turn."""
    return [(1 if k % 2 == 0 else -1, a, b) for k, (a, b) in enumerate(zip(columns, columns[1:]))]


def _string_ends(columns: list[int]) -> tuple[tuple[int, int], tuple[int, int]]:
    """(column, side) of the string's first and last end."""
    last = 1 if len(columns) % 2 else -1
    return (columns[0], -1), (columns[-1], last)


def _assign_tracks(spans: list[tuple[int, int]]) -> list[int]:
    """A track index for each met1 span (x0, x1), the nearest track first, keeping m1 spacing on a track."""
    reach: list[int] = []
    out = []
    for x0, x1 in spans:
        for k, end in enumerate(reach):
            if end + TRUNK_GAP <= x0:
                reach[k] = x1
                out.append(k)
                break
        else:
            reach.append(x1)
            out.append(len(reach) - 1)
    return out


def tile_res(spec: ResSpec) -> tuple[Shapes, Placement]:
    """One row of xhigh_po units: each group a series string joined in met1 above and below, in a ptap ring."""
    if spec.grid.nrows != 1:
        raise ValueError("a resistor array is one row")
    if spec.guard != "ptap":
        raise ValueError("a resistor array needs its ptap ring (the resistors' sub terminal)")
    u = res_unit(spec.w, spec.l)
    row = spec.grid.rows[0]
    pitch = snap_up(max(spec.w + rule("res_space"), 2 * TRUNK_OVER + TRUNK_GAP))
    sh = Shapes()

    def centre(col: int) -> int:
        return col * pitch + u.centre_x

    # units
    units = []
    for c, group in enumerate(row):
        draw_res(sh, u, c * pitch)
        units.append({"row": 0, "col": c, "group": group, "x": Fraction(2 * c * pitch + spec.w, 2),
                      "y": Fraction(spec.l, 2)})

    # joins, ends and dummies on each side
    joins = {1: [], -1: []}
    ends = {1: [], -1: []}
    for group, columns in string_columns(spec.grid).items():
        for side, a, b in _string_joins(columns):
            joins[side].append((centre(a) - TRUNK_OVER, centre(b) + TRUNK_OVER, a, b))
        for (col, side), net in zip(_string_ends(columns), spec.ends[group]):
            ends[side].append((col, net))
    dummies = [c for c, group in enumerate(row) if group == DUMMY]

    tracks = {}
    levels = {}
    for side in (1, -1):
        joins[side].sort()
        tracks[side] = _assign_tracks([(x0, x1) for x0, x1, _, _ in joins[side]])
        count = max(tracks[side], default=-1) + 1
        levels[side] = max(1, count + (1 if dummies else 0))

    def track_y(side: int, k: int) -> int:
        offset = u.head + TRUNK_GAP + TRUNK_W // 2 + k * TRUNK_PITCH
        return spec.l + offset if side > 0 else -offset

    via = rule("via_size")
    stub_over = via // 2 + rule("m2_enc_via1")

    def stub(col: int, side: int, y: int) -> tuple[int, int, int, int]:
        start = spec.l + u.via_y - stub_over if side > 0 else -u.via_y + stub_over
        y0, y1 = sorted((start, y + side * stub_over))
        box = (centre(col) - VERT_W // 2, y0, centre(col) - VERT_W // 2 + VERT_W, y1)
        sh.box("met2", *box)
        return box

    def track_via(col: int, y: int) -> None:
        x = centre(col)
        sh.box("via", x - via // 2, y - via // 2, x + via // 2, y + via // 2)

    # the ring around the row: poly.9 from the poly, RING_CLEAR from the metal
    right = (len(row) - 1) * pitch + spec.w
    poly_box = (0, -u.head, right, spec.l + u.head)
    urpm = _grown(poly_box, rule("urpm_enc_res"), rule("urpm_width"))
    space = rule("res_diff_space")
    top_metal = track_y(1, levels[1] - 1) + stub_over
    bottom_metal = track_y(-1, levels[-1] - 1) - stub_over
    inner = (min(-space, urpm[0]), min(bottom_metal - RING_CLEAR, poly_box[1] - space, urpm[1]),
             max(right + space, urpm[2]), max(top_metal + RING_CLEAR, poly_box[3] + space, urpm[3]))
    inner = (inner[0] - inner[0] % GRID, inner[1] - inner[1] % GRID, snap_up(inner[2]), snap_up(inner[3]))
    ring = Ring(kind=spec.guard, inner=inner, width=ring_width(), net=spec.rail)

    pl = Placement(pitch=(pitch, snap_up(top_metal - bottom_metal + TRUNK_GAP)), units=units, rings=[ring])
    half = TRUNK_W // 2
    for side in (1, -1):
        for (x0, x1, a, b), k in zip(joins[side], tracks[side]):
            y = track_y(side, k)
            sh.box("met1", x0, y - half, x1, y + half)
            for col in (a, b):
                stub(col, side, y)
                track_via(col, y)
        if dummies:
            y = track_y(side, levels[side] - 1)
            sh.box("met1", inner[0], y - half, inner[2], y + half)
            for col in dummies:
                stub(col, side, y)
                track_via(col, y)
        # ports reach the outermost level, so that every end stub is as long on its side
        for col, net in ends[side]:
            pl.verticals[net] = stub(col, side, track_y(side, levels[side] - 1))

    # implants and markers: psdm fills the ring's hole and merges with the ring's own
    sh.box("psdm", *inner)
    sh.box("urpm", *urpm)
    e = rule("npc_enc_res")
    sh.box("npc", poly_box[0] - e, poly_box[1] - e, poly_box[2] + e, poly_box[3] + e)
    draw_ring(sh, ring)

    e = rule("sdm_enc_diff")
    bx = ring.outer
    pl.bbox = (bx[0] - e, bx[1] - e, bx[2] + e, bx[3] + e)
    pl.centre = (sum(p["x"] for p in units) / len(units), sum(p["y"] for p in units) / len(units))
    return sh, pl


def _grown(box: tuple[int, int, int, int], by: int, least: int) -> tuple[int, int, int, int]:
    """The box grown by `by` on every side, then widened about its centre to `least` where narrower."""
    x0, y0, x1, y1 = box[0] - by, box[1] - by, box[2] + by, box[3] + by
    if x1 - x0 < least:
        extra = snap_up((least - (x1 - x0) + 1) // 2)
        x0, x1 = x0 - extra, x1 + extra
    if y1 - y0 < least:
        extra = snap_up((least - (y1 - y0) + 1) // 2)
        y0, y1 = y0 - extra, y1 + extra
    return x0, y0, x1, y1
