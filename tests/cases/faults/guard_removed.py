# Deliberate test bug: a planted layout fault, not part of gruel.
# It removes the guard ring from a built GDS, in place: every tap, licon, li, mcon and met1 shape that
# lies inside the ring (the merged tap polygon with a hole), and the psdm or nsdm shapes within
# 0.125 um of it. Text labels and all other shapes are left as they are.
# gruel check must then fail its guard line (the ring recorded in the placement report is absent).
#
#     python3 tests/cases/faults/guard_removed.py build/mir8/mir8.gds
import sys

import klayout.db as kdb

path = sys.argv[1]
ly = kdb.Layout()
ly.read(path)
top = ly.top_cell()


def layer(l, d):
    return ly.find_layer(l, d)


tap = kdb.Region(top.shapes(layer(65, 44))).merged()
rings = kdb.Region([p for p in tap.each() if p.holes() > 0])
if rings.is_empty():
    sys.exit(f"{path}: no tap ring to remove")
removed = 0
for (l, d), area in (((65, 44), rings), ((66, 44), rings), ((67, 20), rings), ((67, 44), rings), ((68, 20), rings),
                     ((94, 20), rings.sized(125)), ((93, 44), rings.sized(125))):
    li = layer(l, d)
    if li is None:
        continue
    shapes = top.shapes(li)
    gone = [s for s in shapes.each() if not s.is_text() and (kdb.Region(s.polygon) - area).is_empty()]
    for s in gone:
        shapes.erase(s)
    removed += len(gone)
ly.write(path)
print(f"guard_removed: {removed} shapes of the ring removed from {path}")
