"""Post script of the integ bench: the sampled model against the ramp, and the reset residue in DAC steps."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from gruel.measure import MeasureError, integ_figures  # noqa: E402

# the DAC's design current until ldx_dac exists (N = 1, full scale 25.6 nA)
I_DAC = 25.6e-9

run = Path(os.environ.get("SIGNOFF_DIR", "."))
try:
    figures = integ_figures(run / "run.log", run / "integ_ramp.txt", I_DAC)
except MeasureError as e:
    print(f"integ.py: {e}", file=sys.stderr)
    sys.exit(1)
for name, value in figures.items():
    print(f"{name} = {value:.6g}")
