"""Device generators: MOS and poly resistor units and the tap guard rings, drawn from the rules of sky130.py.

Coordinates are integer nanometres. A unit is drawn in its own frame: diffusion from x = 0 to
x = diff_len and from y = 0 to y = w, gate poly vertical (channel length along x), source column on
the left, drain column on the right, the gate contact above the diffusion over the source column.
"""

from __future__ import annotations

from dataclasses import dataclass, field

from .sky130 import GRID, LAYERS, rule


class GeometryError(ValueError):
    """A size or place off the manufacturing grid, or a shape under a rule's minimum."""


def on_grid(v: int, what: str) -> int:
    if v % GRID:
        raise GeometryError(f"{what} = {v} nm is off the {GRID} nm grid")
    return v


@dataclass
class Shapes:
    """Boxes by layer name, in nm; labels as (layer, text, x, y)."""

    boxes: dict[str, list[tuple[int, int, int, int]]] = field(default_factory=dict)
    labels: list[tuple[str, str, int, int]] = field(default_factory=list)

    def box(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> None:
        if layer not in LAYERS:
            raise KeyError(layer)
        if x1 <= x0 or y1 <= y0:
            raise GeometryError(f"{layer}: empty box ({x0}, {y0}, {x1}, {y1})")
        for v in (x0, y0, x1, y1):
            on_grid(v, f"{layer} edge")
        self.boxes.setdefault(layer, []).append((x0, y0, x1, y1))

    def label(self, layer: str, text: str, x: int, y: int) -> None:
        on_grid(x, f"label {text} x")
        on_grid(y, f"label {text} y")
        self.labels.append((layer, text, x, y))


def cut_row(lo: int, hi: int, size: int, space: int, enc: int) -> list[int]:
    """Lower edges of as many cuts of `size` at `space` as fit in [lo + enc, hi - enc], centred on the grid."""
    room = hi - lo - 2 * enc
    n = (room + space) // (size + space)
    if n < 1:
        return []
    span = n * size + (n - 1) * space
    start = lo + (hi - lo - span) // 2
    start -= start % GRID
    return [start + i * (size + space) for i in range(n)]


@dataclass(frozen=True)
class MosUnit:
    """The geometry of one MOS unit in its own frame (nm); see the module text."""

    w: int
    l: int
    sd: int  # diffusion beyond the gate on each side
    cut: int
    cont_y: tuple[int, ...]  # lower edges of the source/drain contacts
    s_col: tuple[int, int]  # x range of the source contacts and li strip
    d_col: tuple[int, int]  # x range of the drain contacts and li strip
    gate: tuple[int, int]  # x range of the gate
    sd_li: tuple[int, int]  # y range the source/drain li must cover (contacts + li.5 enclosure)
    pc: tuple[int, int]  # y range of the poly contact (over the source column)
    pad_x: tuple[int, int]  # x range of the li pad over the poly contact
    head: tuple[int, int, int, int]  # poly head box joining the gate to the poly contact
    poly_bottom: int

    @property
    def diff_len(self) -> int:
        return self.l + 2 * self.sd

    @property
    def centre(self) -> tuple[int, int]:
        """Twice the centre (so it stays an integer): (diff_len, w)."""
        return (self.diff_len, self.w)

    @property
    def left(self) -> int:
        """Leftmost drawn x (the poly head or li pad may reach past the diffusion)."""
        return min(0, self.head[0], self.pad_x[0])

    @property
    def right(self) -> int:
        return self.diff_len


def mos_unit(w: int, l: int, kind: str = "nmos") -> MosUnit:
    """kind: "nmos" or "pmos" (a pMOS poly contact keeps licon.9 + psdm.5a from the p-diffusion)."""
    on_grid(w, "w")
    on_grid(l, "l")
    cut = rule("licon_size")
    # source/drain: contact at licon.11 from the gate, diffusion past it by licon.5c, at least poly.7
    sd = max(rule("licon_gate_space") + cut + rule("licon_diff_enc1"), rule("diff_ext_gate"))
    sd += (-sd) % GRID
    cont_y = tuple(cut_row(0, w, cut, rule("licon_space"), rule("licon_diff_enc")))
    if not cont_y:
        raise GeometryError(f"w = {w} nm holds no contact")
    s_col = (sd - rule("licon_gate_space") - cut, sd - rule("licon_gate_space"))
    d_col = (sd + l + rule("licon_gate_space"), sd + l + rule("licon_gate_space") + cut)
    sd_li = (cont_y[0] - rule("li_enc_licon1"), cont_y[-1] + cut + rule("li_enc_licon1"))
    # poly contact over the source column, licon.14 above the diffusion
    pc0 = w + rule("pc_diff_space" if kind == "nmos" else "pc_pdiff_space")
    # the pad's li sits over the source column, so it keeps li.3 from the top of the source strip
    pc0 = max(pc0, sd_li[1] + rule("li_space"))
    pc0 += (-pc0) % GRID
    pc = (pc0, pc0 + cut)
    pad_x = (s_col[0] - rule("li_enc_licon1"), s_col[1] + rule("li_enc_licon1"))
    head = (s_col[0] - rule("licon_poly_enc1"), pc0 - rule("licon_poly_enc"), sd + l, pc[1] + rule("licon_poly_enc"))
    if head[1] - w < rule("poly_diff_space"):
        raise GeometryError("poly head too close to the diffusion")
    return MosUnit(w=w, l=l, sd=sd, cut=cut, cont_y=cont_y, s_col=s_col, d_col=d_col, gate=(sd, sd + l),
                   sd_li=sd_li, pc=pc, pad_x=pad_x, head=head, poly_bottom=-rule("poly_endcap"))


def draw_mos(sh: Shapes, u: MosUnit, ox: int, oy: int) -> None:
    """Diffusion, poly (gate and head), contacts, npc. Implants, lvtn, well and li wiring are the tiler's."""
    sh.box("diff", ox, oy, ox + u.diff_len, oy + u.w)
    g0, g1 = u.gate
    sh.box("poly", ox + g0, oy + u.poly_bottom, ox + g1, oy + u.head[3])
    h = u.head
    sh.box("poly", ox + h[0], oy + h[1], ox + h[2], oy + h[3])
    for y in u.cont_y:
        for x0, x1 in (u.s_col, u.d_col):
            sh.box("licon", ox + x0, oy + y, ox + x1, oy + y + u.cut)
    sh.box("licon", ox + u.s_col[0], oy + u.pc[0], ox + u.s_col[1], oy + u.pc[1])
    e = rule("npc_enc_pc")
    sh.box("npc", ox + u.s_col[0] - e, oy + u.pc[0] - e, ox + u.s_col[1] + e, oy + u.pc[1] + e)
    # li pad over the poly contact: li.5 in x
    sh.box("li", ox + u.pad_x[0], oy + u.pc[0], ox + u.pad_x[1], oy + u.pc[1])


# ---------------------------------------------------------------------------------------------
# poly resistors

@dataclass(frozen=True)
class ResUnit:
    """One xhigh_po unit in its own frame (nm): the body (poly_rs) over x = 0 to w, y = 0 to l, a head at each end."""

    w: int
    l: int
    head: int  # poly beyond the body at each end
    slots: tuple[int, ...]  # left edges of the licon slots across a head
    cuts_x: tuple[int, ...]  # left edges of the mcon columns over a head
    cuts_y: tuple[int, ...]  # lower edges of the mcon rows over the top head, above y = l
    via_y: int  # centre of the via over the top head above y = l; the bottom head's lies as far below y = 0

    @property
    def centre_x(self) -> int:
        return self.w // 2


def res_unit(w: int, l: int) -> ResUnit:
    on_grid(w, "w")
    on_grid(l, "l")
    if w % (2 * GRID):
        raise GeometryError(f"w = {w} nm has its centre off the {GRID} nm grid")
    over = rule("res_id_over")
    if min(w, l - 2 * over) < rule("res_width"):
        raise GeometryError(f"w = {w} nm, l = {l} nm leaves a body under {rule('res_width')} nm wide")
    head = rule("res_head") - over
    slots = tuple(cut_row(0, w, rule("res_licon_w"), rule("res_licon_space"), rule("licon_poly_enc1")))
    if not slots:
        raise GeometryError(f"w = {w} nm holds no resistor contact")
    # li and met1 cover the head from the contact's inner edge less li.5, as Magic reads the head
    pad = (-over, head)
    cuts_x = tuple(cut_row(0, w, rule("mcon_size"), rule("mcon_space"), rule("m1_enc_mcon1")))
    cuts_y = tuple(cut_row(pad[0], pad[1], rule("mcon_size"), rule("mcon_space"), rule("m1_enc_mcon1")))
    via_y = head - rule("m1_enc_via1") - rule("via_size") // 2
    return ResUnit(w=w, l=l, head=head, slots=slots, cuts_x=cuts_x, cuts_y=cuts_y, via_y=via_y)


def draw_res(sh: Shapes, u: ResUnit, ox: int) -> None:
    """Poly, poly_rs and both heads (licon slots, li, mcon, met1, via). Implants, urpm and npc are the tiler's."""
    over = rule("res_id_over")
    sh.box("poly", ox, -u.head, ox + u.w, u.l + u.head)
    sh.box("poly_rs", ox, 0, ox + u.w, u.l)
    slot_l = rule("res_licon_l")
    slot_w = rule("res_licon_w")
    via = rule("via_size")
    cut = rule("mcon_size")
    xv = ox + u.centre_x - via // 2
    for x in u.slots:
        sh.box("licon", ox + x, u.l, ox + x + slot_w, u.l + slot_l)
        sh.box("licon", ox + x, -slot_l, ox + x + slot_w, 0)
    for layer in ("li", "met1"):
        sh.box(layer, ox, u.l - over, ox + u.w, u.l + u.head)
        sh.box(layer, ox, -u.head, ox + u.w, over)
    for x in u.cuts_x:
        for y in u.cuts_y:
            sh.box("mcon", ox + x, u.l + y, ox + x + cut, u.l + y + cut)
            sh.box("mcon", ox + x, -y - cut, ox + x + cut, -y)
    sh.box("via", xv, u.l + u.via_y - via // 2, xv + via, u.l + u.via_y + via // 2)
    sh.box("via", xv, -u.via_y - via // 2, xv + via, -u.via_y + via // 2)


# ---------------------------------------------------------------------------------------------
# guard rings

@dataclass(frozen=True)
class Ring:
    """A closed ring of tap, contacts, li and met1 around the box `inner` (x0, y0, x1, y1), width `width`."""

    kind: str  # "ptap" or "nwell"
    inner: tuple[int, int, int, int]
    width: int
    net: str

    @property
    def outer(self) -> tuple[int, int, int, int]:
        x0, y0, x1, y1 = self.inner
        return (x0 - self.width, y0 - self.width, x1 + self.width, y1 + self.width)


def ring_width() -> int:
    """Tap wide enough for a licon with licon.7 on both sides."""
    return rule("licon_size") + 2 * rule("licon_tap_enc1")


def _ring_boxes(inner, width):
    x0, y0, x1, y1 = inner
    X0, Y0, X1, Y1 = x0 - width, y0 - width, x1 + width, y1 + width
    return [(X0, Y0, X1, y0), (X0, y1, X1, Y1), (X0, y0, x0, y1), (x1, y0, X1, y1)]


def draw_ring(sh: Shapes, ring: Ring) -> None:
    w = ring.width
    for b in _ring_boxes(ring.inner, w):
        sh.box("tap", *b)
        sh.box("li", *b)
        sh.box("met1", *b)
    e = rule("sdm_enc_diff")
    implant = "psdm" if ring.kind == "ptap" else "nsdm"
    for b in _ring_boxes((ring.inner[0] + e, ring.inner[1] + e, ring.inner[2] - e, ring.inner[3] - e), w + 2 * e):
        sh.box(implant, *b)
    # contacts along the middle line of each side; the corners get one each
    x0, y0, x1, y1 = ring.inner
    X0, Y0, X1, Y1 = ring.outer
    for cut, space, layer in ((rule("licon_size"), rule("licon_space"), "licon"),
                              (rule("mcon_size"), rule("mcon_space"), "mcon")):
        off = (w - cut) // 2
        off -= off % GRID
        # bottom and top sides run the full outer length; left and right sides between them
        for yb in (Y0 + off, y1 + off):
            for xc in cut_row(X0, X1, cut, space, off):
                sh.box(layer, xc, yb, xc + cut, yb + cut)
        for xb in (X0 + off, x1 + off):
            for yc in cut_row(y0, y1, cut, space, space):
                sh.box(layer, xb, yc, xb + cut, yc + cut)


def write_gds(sh: Shapes, cell_name: str, path, instances=()) -> None:
    """Write the shapes as one top cell with klayout.db (1 nm database unit), with any kit cells as instances."""
    import klayout.db as kdb

    from .sky130 import LABELS

    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(cell_name)
    if instances:
        from . import kit

        library = kit.read_cells({i.cell for i in instances})
        copied = {}
        for inst in instances:
            if inst.cell not in copied:
                cell = ly.create_cell(inst.cell)
                cell.copy_tree(library.cell(inst.cell))
                copied[inst.cell] = cell.cell_index()
            top.insert(kdb.CellInstArray(copied[inst.cell], kdb.Trans(inst.x, inst.y)))
    for name, boxes in sh.boxes.items():
        spec = LAYERS[name]
        li = ly.layer(spec.layer, spec.datatype)
        for b in boxes:
            top.shapes(li).insert(kdb.Box(*b))
    for layer, text, x, y in sh.labels:
        spec = LABELS[layer]
        li = ly.layer(spec.layer, spec.datatype)
        top.shapes(li).insert(kdb.Text(text, kdb.Trans(x, y)))
    # leave out the timestamps so that a rebuild of the same input gives the same bytes
    options = kdb.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    ly.write(str(path), options)
