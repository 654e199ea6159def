# Deliberate test bug: a planted layout fault, not part of gruel.
# It removes the met2 shield from a built capacitor bank GDS, in place: every met2 shape that lies
# under a capm shape. Text labels and all other shapes are left as they are.
# gruel check must then fail its shield line (the shield recorded in the placement report is absent).
#
#     python3 tests/cases/faults/shield_removed.py build/capbank/capbank.gds
import sys

import klayout.db as kdb

path = sys.argv[1]
ly = kdb.Layout()
ly.read(path)
top = ly.top_cell()
capm = kdb.Region(top.shapes(ly.find_layer(89, 44)))
shapes = top.shapes(ly.find_layer(69, 20))
gone = [s for s in shapes.each() if not s.is_text() and kdb.Region(s.polygon).interacting(capm).count()]
if not gone:
    sys.exit(f"{path}: no met2 under the capm to remove")
for s in gone:
    shapes.erase(s)
ly.write(path)
print(f"shield_removed: {len(gone)} met2 shapes removed from {path}")
