# Writes build/study/ldx_integ_minl.spice from cells/ldx_integ.spice: the same integrator, renamed
# ldx_integ_minl, with the four mirror units (XM1a, XM1b, XM2a, XM2b) at l=0.35 in place of l=20.
#
#     python3 tests/cases/study/make_minl.py
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
SOURCE = ROOT / "cells/ldx_integ.spice"
TARGET = ROOT / "build/study/ldx_integ_minl.spice"
MIRROR = re.compile(r"(XM[12]\w*\s.*\sl=)20(?=\s|$)")


def fail(message):
    print(f"make_minl.py: {message}", file=sys.stderr)
    sys.exit(2)


try:
    lines = SOURCE.read_text().split("\n")
except OSError as error:
    fail(f"can't read {SOURCE}: {error.strerror}")

changed = 0
for index, line in enumerate(lines):
    if MIRROR.match(line):
        lines[index] = MIRROR.sub(r"\g<1>0.35", line)
        changed += 1
if changed != 4:
    fail(f"found {changed} mirror lines with l=20 in {SOURCE}, expected exactly 4")

text = "\n".join(lines)
text, opened = re.subn(r"(?m)^(\.subckt\s+)ldx_integ(?=\s)", r"\1ldx_integ_minl", text)
text, closed = re.subn(r"(?m)^(\.ends\s+)ldx_integ\b", r"\1ldx_integ_minl", text)
if (opened, closed) != (1, 1):
    fail(f"found {opened} .subckt and {closed} .ends of ldx_integ in {SOURCE}, expected one of each")

TARGET.parent.mkdir(parents=True, exist_ok=True)
TARGET.write_text(text)
