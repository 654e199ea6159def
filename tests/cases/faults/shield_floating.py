# Deliberate test bug: a planted layout fault, not part of gruel.
# It unties the met2 shield of a built capacitor bank GDS from its port, in place: the label SH is moved
# off the shield onto a new 1 x 1 um met2 pad placed 2 um beyond the shield's upper right corner. The
# shield itself is left whole, so it now floats, while the port SH still has a label on metal.
# LVS cannot see this (no device joins SH) and the extracted caps barely move.
# gruel check must then fail its shield line (the recorded shield carries no label of its net).
#
#     python3 tests/cases/faults/shield_floating.py build/capbank/capbank.gds
import sys

import klayout.db as kdb

PAD = 1000  # nm
AWAY = 2000  # nm beyond the shield's corner

path = sys.argv[1]
ly = kdb.Layout()
ly.read(path)
top = ly.top_cell()
met2 = top.shapes(ly.find_layer(69, 20))
texts = top.shapes(ly.find_layer(69, 5))
shield = kdb.Region(met2).merged()
if shield.is_empty():
    sys.exit(f"{path}: no met2 shield")
labels = [s for s in texts.each() if s.is_text() and s.text.string == "SH"]
if not labels:
    sys.exit(f"{path}: no label SH on met2")
corner = shield.bbox().p2
x, y = corner.x + AWAY, corner.y + AWAY
met2.insert(kdb.Box(x, y, x + PAD, y + PAD))
for s in labels:
    texts.erase(s)
texts.insert(kdb.Text("SH", kdb.Trans(x + PAD // 2, y + PAD // 2)))
ly.write(path)
print(f"shield_floating: label SH moved to a met2 pad at ({x / 1000}, {y / 1000}) um in {path}")
