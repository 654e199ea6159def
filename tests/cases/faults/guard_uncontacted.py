# Deliberate test bug: a planted layout fault, not part of gruel.
# It removes every licon from the left side of the guard ring of a built GDS, in place: each licon whose
# centre lies on the ring's tap left of the ring's hole, the two corner contacts included. The tap, li,
# mcon, met1, implant and text labels are left as they are, so the ring is still one closed loop, but
# its left side ties nothing to the ring's net. RC extraction cannot show this.
# gruel check must then fail its guard line (the recorded ring has a side without contacts).
#
#     python3 tests/cases/faults/guard_uncontacted.py build/mir8/mir8.gds
import sys

import klayout.db as kdb

path = sys.argv[1]
ly = kdb.Layout()
ly.read(path)
top = ly.top_cell()
tap = kdb.Region(top.shapes(ly.find_layer(65, 44))).merged()
rings = [p for p in tap.each() if p.holes() == 1]
if not rings:
    sys.exit(f"{path}: no tap ring to strip")
ring = rings[0]
hole = kdb.Polygon(list(ring.each_point_hole(0))).bbox()
shapes = top.shapes(ly.find_layer(66, 44))
gone = [s for s in shapes.each() if not s.is_text()
        and s.bbox().center().x < hole.left and ring.inside(s.bbox().center())]
if not gone:
    sys.exit(f"{path}: no licon on the ring's left side")
for s in gone:
    shapes.erase(s)
ly.write(path)
print(f"guard_uncontacted: {len(gone)} licons removed from the left side of the ring in {path}")
