"""The loop's predicted codes at the 9 points from the measured parts.

    PYTHONPATH=src python3 benches/study/predicted_codes.py [--ideal-comparator] CHANNEL_RUN STUDY_RUN OFFSET_RUN

CHANNEL_RUN is a `signoff run` or `signoff sim` folder of signoff/ldx_channel.toml holding the bias, dac and
kick benches; STUDY_RUN one of signoff/study/ldx_integ.toml's study bench (r_o, I(OUT) and C at the 9
inputs); OFFSET_RUN one of the offset bench with no mismatch. Prints a table of codes, linearity, the code
at 0 nA and the gain error at each point. --ideal-comparator sets the comparator's offset and kick to zero.
"""

from __future__ import annotations

import sys
from pathlib import Path

from gruel.measure import MeasureError, fit_slope, inl_pct_fs, read_figures
from gruel.model import Integrator, ModelError, loop

H = 10e-6
INPUTS = [k * 2.5e-9 for k in range(9)]
FULL_SCALE = 25.6e-9  # the specification's: code = 256 N I_IIN / I_DAC
POINTS = [(c, v) for c in ("tt", "ss", "ff") for v in ("1.1", "1.2", "1.3")]


def figures(folder: Path, bench: str, corner: str, vdd: str, names: list[str]) -> dict[str, float]:
    return read_figures(folder / "spec" / bench / f"{corner}_vdd_{vdd}" / "run.log", names)


def predict(channel: Path, study: Path, offset: Path, corner: str, vdd: str, ideal: bool = False) -> dict[str, float]:
    bias = figures(channel, "bias", corner, vdd, ["vth", "vr"])
    dac = figures(channel, "dac", corner, vdd, ["full_scale_na", "q_one_after_one_fc", "q_one_after_zero_fc",
                                                 "q_zero_after_one_fc"])
    kick = figures(channel, "kick", corner, vdd, ["kick_above_fc"])
    threshold = figures(offset, "offset", corner, vdd, ["offset_mv"])["offset_mv"] * 1e-3
    names = ["c_out"] + [f"{f}_{k}" for k in range(9) for f in ("i_out", "r_o")]
    integ = figures(study, "study", corner, vdd, names)

    i_dac = dac["full_scale_na"] * 1e-9
    charges = {"one_after_one": dac["q_one_after_one_fc"] * 1e-15, "one_after_zero": dac["q_one_after_zero_fc"] * 1e-15,
               "zero_after_one": dac["q_zero_after_one_fc"] * 1e-15}
    # the comparator's net kick a cycle acts as a current into the node
    i_kick = kick["kick_above_fc"] * 1e-15 / H
    if ideal:
        threshold = i_kick = 0.0
    codes = []
    for k in range(9):
        model = Integrator(r_o=integ[f"r_o_{k}"], c=integ["c_out"])
        i_in = integ[f"i_out_{k}"] + i_kick
        if i_in < 0:
            raise ModelError(f"{corner} {vdd} V, input {k}: the kick ({i_kick:g} A) outweighs I(OUT); "
                             f"the loop takes no net current out of the node")
        codes.append(loop(model, 1, i_in, i_dac, bias["vr"] - bias["vth"], threshold=threshold, charges=charges)[0])
    slope = fit_slope(INPUTS, codes)
    out = {f"code_{k}": float(c) for k, c in enumerate(codes)}
    out["inl_pct_fs"] = inl_pct_fs(INPUTS, codes)
    out["gain_err_pct"] = (slope / (256 / FULL_SCALE) - 1) * 100
    return out


def main(argv: list[str]) -> int:
    ideal = argv[:1] == ["--ideal-comparator"]
    if ideal:
        argv = argv[1:]
    if len(argv) != 3:
        sys.stderr.write("predicted_codes.py: expected [--ideal-comparator] CHANNEL_RUN STUDY_RUN OFFSET_RUN\n")
        return 2
    channel, study, offset = (Path(a) for a in argv)
    try:
        rows = {p: predict(channel, study, offset, *p, ideal) for p in POINTS}
    except (MeasureError, ModelError, OSError) as e:
        sys.stderr.write(f"predicted_codes.py: {e}\n")
        return 2
    print("| input | " + " | ".join(f"{c} {v} V" for c, v in POINTS) + " |")
    print("|---|" + "---|" * len(POINTS))
    for k, i_in in enumerate(INPUTS):
        print(f"| {i_in * 1e9:g} nA | " + " | ".join(f"{rows[p][f'code_{k}']:.0f}" for p in POINTS) + " |")
    print("| linearity | " + " | ".join(f"{rows[p]['inl_pct_fs']:.3f} %" for p in POINTS) + " |")
    print("| gain error | " + " | ".join(f"{rows[p]['gain_err_pct']:+.1f} %" for p in POINTS) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
