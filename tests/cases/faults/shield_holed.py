# Deliberate test bug: a planted layout fault, not part of gruel.
# It cuts a 1 x 1 um hole in the met2 shield of a built capacitor bank GDS, in place, centred on the
# centre of the bank's capm shapes (under the corners of the four units). Text labels and all other
# shapes are left as they are.
# gruel check must then fail its shield line (the shield recorded in the placement report is holed).
#
#     python3 tests/cases/faults/shield_holed.py build/capbank/capbank.gds
import sys

import klayout.db as kdb

HOLE = 1000  # nm, side of the square hole

path = sys.argv[1]
ly = kdb.Layout()
ly.read(path)
top = ly.top_cell()
bank = kdb.Region(top.shapes(ly.find_layer(89, 44))).bbox()
cx, cy = bank.center().x, bank.center().y
cx -= cx % 5
cy -= cy % 5
hole = kdb.Region(kdb.Box(cx - HOLE // 2, cy - HOLE // 2, cx + HOLE // 2, cy + HOLE // 2))
shapes = top.shapes(ly.find_layer(69, 20))
hit = [s for s in shapes.each() if not s.is_text() and kdb.Region(s.polygon).interacting(hole).count()]
if not hit:
    sys.exit(f"{path}: no met2 at the bank's centre to hole")
for s in hit:
    rest = kdb.Region(s.polygon) - hole
    shapes.erase(s)
    shapes.insert(rest)
ly.write(path)
print(f"shield_holed: hole ({(cx - HOLE // 2) / 1000}, {(cy - HOLE // 2) / 1000}; {(cx + HOLE // 2) / 1000}, "
      f"{(cy + HOLE // 2) / 1000}) um cut in the met2 shield of {path}")
