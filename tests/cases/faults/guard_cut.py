# Deliberate test bug: a planted layout fault, not part of gruel.
# It cuts the guard ring of a built GDS open, in place: a gap 0.5 um long across the ring's right side
# at its mid-height, through the tap, li and met1, with the licon and mcon that touch the gap removed.
# The implant, text labels and all other shapes are left as they are.
# gruel check must then fail its guard line (the ring recorded in the placement report is cut).
#
#     python3 tests/cases/faults/guard_cut.py build/mir8/mir8.gds
import sys

import klayout.db as kdb

GAP = 500  # nm, along the ring

path = sys.argv[1]
ly = kdb.Layout()
ly.read(path)
top = ly.top_cell()
tap_li = ly.find_layer(65, 44)
tap = kdb.Region(top.shapes(tap_li)).merged()
rings = [p for p in tap.each() if p.holes() == 1]
if not rings:
    sys.exit(f"{path}: no tap ring to cut")
ring = rings[0]
outer = ring.bbox()
inner = kdb.Polygon(list(ring.each_point_hole(0))).bbox()
mid = (outer.bottom + outer.top) // 2
mid -= mid % 5
cut = kdb.Region(kdb.Box(inner.right, mid - GAP // 2, outer.right, mid + GAP // 2))
for l, d in ((65, 44), (67, 20), (68, 20)):  # tap, li, met1: cut through
    shapes = top.shapes(ly.find_layer(l, d))
    hit = [s for s in shapes.each() if not s.is_text() and not (kdb.Region(s.polygon) & cut).is_empty()]
    for s in hit:
        rest = kdb.Region(s.polygon) - cut
        shapes.erase(s)
        shapes.insert(rest)
for l, d in ((66, 44), (67, 44)):  # licon, mcon: removed where they touch the gap
    shapes = top.shapes(ly.find_layer(l, d))
    for s in [s for s in shapes.each() if kdb.Region(s.polygon).interacting(cut).count()]:
        shapes.erase(s)
ly.write(path)
print(f"guard_cut: ring cut open at ({cut.bbox().left / 1000}, {cut.bbox().bottom / 1000}; "
      f"{cut.bbox().right / 1000}, {cut.bbox().top / 1000}) um in {path}")
