"""The tiler: units on a grid from the pattern, with per-row met1 trunks, met2 verticals and a guard ring.

Rows are translated copies (equal pitch in y); columns are at equal pitch in x. Each row has its
met1 trunks: below the diffusion the source trunks (nearest first) and the rail of the dummies; above
it the gate trunks (the first one lies over the poly contacts) and then the drain trunks. Every unit
reaches its trunks by li strips: the source strip down, the gate riser and the drain strip up, one
mcon at each trunk it joins. So every unit of a group is wired alike: the same strips, bends and vias.
The trunks of one net are joined across rows by one met2 vertical in a channel beside the array,
with one via on each row's trunk. The rail trunk runs on into the guard ring.
"""

from __future__ import annotations

from dataclasses import dataclass, field
from fractions import Fraction

from .devices import Ring, Shapes, draw_mos, draw_ring, mos_unit, ring_width
from .pattern import DUMMY, Grid
from .sky130 import GRID, Model, rule


def _up(v: int) -> int:
    return v + (-v) % GRID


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
TRUNK_PITCH = _up(TRUNK_W + TRUNK_GAP)
VERT_W = rule("via_size") + 2 * rule("m2_enc_via")
VERT_PITCH = _up(VERT_W + max(rule("m2_space"), TRUNK_GAP))
# a trunk runs on past the centre of its vertical's via by half a via and via.5a
TRUNK_OVER = rule("via_size") // 2 + rule("m1_enc_via1")
RING_CLEAR = 300  # space from the array's metal to the ring's inner edge, above m1.2 and li.3


def tile(spec: ArraySpec) -> tuple[Shapes, Placement]:
    u = mos_unit(spec.w, spec.l, spec.model.kind)
    sh = Shapes()
    g = spec.grid
    pitch_x = _up(u.diff_len + rule("difftap_space"))
    # keep the poly head and li pad of a unit clear of its left neighbour's drain strip
    pitch_x = max(pitch_x, _up(u.d_col[1] - u.pad_x[0] + rule("li_space")))
    pitch_x = max(pitch_x, _up(u.diff_len - u.head[0] + rule("poly_space")))

    half = TRUNK_W // 2
    pad_c = (u.pc[0] + u.pc[1]) // 2
    top_c = [pad_c + k * TRUNK_PITCH for k in range(len(spec.top))]
    first_bot = u.poly_bottom - TRUNK_GAP - half
    first_bot = min(first_bot, u.sd_li[0] - TRUNK_GAP - half)
    bot_c = [first_bot - k * TRUNK_PITCH for k in range(len(spec.bottom))]
    row_lo = min(bot_c) - half
    row_hi = max(top_c) + half
    pitch_y = _up(row_hi - row_lo + TRUNK_GAP)
    trunk_y = {}
    for net, c in zip(spec.top, top_c):
        trunk_y[net] = c
    for net, c in zip(spec.bottom, bot_c):
        if net in trunk_y:
            raise ValueError(f"net {net} has two trunks")
        trunk_y[net] = c

    pl = Placement(pitch=(pitch_x, pitch_y))
    mcon = rule("mcon_size")

    def strip(x0: int, x1: int, y_from: int, y_to: int) -> None:
        sh.box("li", x0, min(y_from, y_to), x1, max(y_from, y_to))

    def mcon_at(x0: int, yc: int) -> None:
        sh.box("mcon", x0, yc - mcon // 2, x0 + mcon, yc - mcon // 2 + mcon)

    for r, row in enumerate(g.rows):
        oy = r * pitch_y
        for c, grp in enumerate(row):
            ox = c * pitch_x
            draw_mos(sh, u, ox, oy)
            s0, s1 = u.s_col
            d0, d1 = u.d_col
            pl.units.append({"row": r, "col": c, "group": grp,
                             "x": Fraction(2 * ox + u.diff_len, 2), "y": Fraction(2 * oy + u.w, 2)})
            if grp == DUMMY:
                ry = oy + trunk_y[spec.rail]
                # source strip from the rail up through the poly contact pad: gate and source on the rail
                strip(ox + s0, ox + s1, ry - mcon // 2, oy + u.pc[1])
                strip(ox + d0, ox + d1, ry - mcon // 2, oy + u.sd_li[1])
                mcon_at(ox + s0, ry)
                mcon_at(ox + d0, ry)
                continue
            nets = spec.nets[grp]
            # source strip down to its trunk
            sy = oy + trunk_y[nets.source]
            strip(ox + s0, ox + s1, sy - mcon // 2, oy + u.sd_li[1])
            mcon_at(ox + s0, sy)
            # gate riser from the pad up to its trunk
            gy = oy + trunk_y[nets.gate]
            strip(ox + s0, ox + s1, oy + u.pc[0], gy + mcon // 2)
            mcon_at(ox + s0, gy)
            # drain strip up to its trunk
            dy = oy + trunk_y[nets.drain]
            strip(ox + d0, ox + d1, oy + u.sd_li[0], dy + mcon // 2)
            mcon_at(ox + d0, dy)

    ncols, nrows = g.ncols, g.nrows
    arr_x0 = u.left
    arr_x1 = (ncols - 1) * pitch_x + u.right
    # implants and lvtn: one box over each row's units
    enc = rule("sdm_enc_diff")
    implant = "nsdm" if spec.model.kind == "nmos" else "psdm"
    for r in range(nrows):
        oy = r * pitch_y
        sh.box(implant, -enc, oy - enc, arr_x1 + enc, oy + u.w + enc)
        lv = rule("lvtn_enc_gate")
        sh.box("lvtn", u.gate[0] - lv, oy + u.poly_bottom - lv + rule("poly_endcap"),
               (ncols - 1) * pitch_x + u.gate[1] + lv, oy + u.w + lv)

    # channels: verticals left and right of the array
    left_x = {}
    x = arr_x0 - TRUNK_GAP - TRUNK_OVER - VERT_W // 2
    x -= x % GRID
    for net in spec.left:
        left_x[net] = x
        x -= VERT_PITCH
    right_x = {}
    x = _up(arr_x1 + TRUNK_GAP + TRUNK_OVER + VERT_W // 2)
    for net in spec.right:
        right_x[net] = x
        x += VERT_PITCH
    chan_x0 = min([v for v in left_x.values()], default=arr_x0 + VERT_W // 2) - VERT_W // 2
    chan_x1 = max([v for v in right_x.values()], default=arr_x1 - VERT_W // 2) + VERT_W // 2
    trunk_x0 = min(arr_x0, min([v - TRUNK_OVER for v in left_x.values()], default=arr_x0))
    trunk_x1 = max(arr_x1, max([v + TRUNK_OVER for v in right_x.values()], default=arr_x1))

    y_lo = min(bot_c) - half
    y_hi = (nrows - 1) * pitch_y + max(top_c) + half
    ring = None
    if spec.guard:
        ix0 = _up(max(chan_x0, trunk_x0) - RING_CLEAR - GRID) - GRID
        ix0 -= ix0 % GRID
        ix1 = _up(max(chan_x1, trunk_x1) + RING_CLEAR)
        iy0 = y_lo - RING_CLEAR
        iy0 -= iy0 % GRID
        iy1 = _up(y_hi + RING_CLEAR)
        ring = Ring(kind=spec.guard, inner=(ix0, iy0, ix1, iy1), width=ring_width(),
                    net=spec.rail)
        pl.rings.append(ring)

    # trunks
    via = rule("via_size")
    for r in range(nrows):
        oy = r * pitch_y
        for net, yc in trunk_y.items():
            x0, x1 = arr_x0, arr_x1
            if net in left_x:
                x0 = left_x[net] - TRUNK_OVER
            if net in right_x:
                x1 = right_x[net] + TRUNK_OVER
            if net == spec.rail and ring is not None:
                x0, x1 = ring.inner[0], ring.inner[2]
            x0 -= x0 % GRID
            x1 = _up(x1)
            sh.box("met1", x0, oy + yc - half, x1, oy + yc + half)
            for xv in ([left_x[net]] if net in left_x else []) + ([right_x[net]] if net in right_x else []):
                sh.box("via", xv - via // 2, oy + yc - via // 2, xv - via // 2 + via, oy + yc - via // 2 + via)
    # verticals: from the lowest to the highest trunk of the net, past the vias by m2.5
    for net, xv in list(left_x.items()) + list(right_x.items()):
        yc = trunk_y[net]
        y0 = yc - via // 2 - rule("m2_enc_via1")
        y1 = (nrows - 1) * pitch_y + yc + via // 2 + rule("m2_enc_via1")
        box = (xv - VERT_W // 2, y0 - y0 % GRID, xv - VERT_W // 2 + VERT_W, _up(y1))
        sh.box("met2", *box)
        pl.verticals[net] = box

    if ring is not None:
        draw_ring(sh, ring)
        bx = ring.outer
        e = rule("sdm_enc_diff")
        pl.bbox = (bx[0] - e, bx[1] - e, bx[2] + e, bx[3] + e)
    else:
        pl.bbox = (min(chan_x0, trunk_x0), y_lo, max(chan_x1, trunk_x1), y_hi)
    if spec.model.kind == "pmos":
        # one n-well over the array and its ring: diff/tap.8 around p-diffusion, diff/tap.10 around the n-tap
        if ring is None:
            raise ValueError("a pMOS array needs its n-well guard ring (the well's tie)")
        e = max(rule("nwell_enc_pdiff"), rule("nwell_enc_ntap"))
        bx = ring.outer
        nw = (bx[0] - e, bx[1] - e, bx[2] + e, bx[3] + e)
        sh.box("nwell", *nw)
        pl.bbox = (min(pl.bbox[0], nw[0]), min(pl.bbox[1], nw[1]), max(pl.bbox[2], nw[2]), max(pl.bbox[3], nw[3]))

    # the array's centre: the mean of all unit centres (dummies included)
    xs = [p["x"] for p in pl.units]
    ys = [p["y"] for p in pl.units]
    pl.centre = (sum(xs) / len(xs), sum(ys) / len(ys))
    return sh, pl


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
    gap = _up(max(rule("capm_space"), rule("m4_space")))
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
