"""Post script of the integrator study: the loop's codes at the 9 inputs and the node's swing against its headroom."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))

from gruel.measure import MeasureError, compliance_edge, inl_pct_fs, read_figures, read_samples  # noqa: E402
from gruel.model import Integrator, ModelError, loop  # noqa: E402

I_DAC = 25.6e-9
INPUTS = [k * 2.5e-9 for k in range(9)]


def study(run: Path) -> dict[str, float]:
    log = run / "run.log"
    names = ["v_th", "v_r", "c_out"] + [f"{f}_{k}" for k in range(9) for f in ("i_out", "r_o")]
    bench = read_figures(log, names)
    v_th, c = bench["v_th"], bench["c_out"]
    out: dict[str, float] = {}

    # the loop with an ideal comparator and DAC; I(OUT) at V_TH is the mirror's N i_in, leakage included
    codes, lows, highs = [], [], []
    for k in range(9):
        try:
            model = Integrator(r_o=bench[f"r_o_{k}"], c=c)
            code, trace = loop(model, 1, bench[f"i_out_{k}"], I_DAC, bench["v_r"] - v_th)
        except ModelError as e:
            raise MeasureError(f"{log}: {e}") from None
        codes.append(code)
        lows.append(min(trace))
        highs.append(max(trace))
        out[f"code_{k}"] = code
        if k in (1, 4, 8):
            out[f"phi_{k}"] = model.phi
            out[f"gamma_{k}"] = model.gamma
    out["inl_pct_fs"] = inl_pct_fs(INPUTS, codes)
    out["node_min_v"] = v_th + min(lows)
    out["node_max_v"] = v_th + max(highs)

    # headroom: M2 at 20 nA above V_TH, the DAC's sink stand-in below it
    m2_path, sink_path = run / "integ_study_m2.txt", run / "integ_study_sink.txt"
    m2 = read_samples(m2_path)
    sink = [(v, -i) for v, i in read_samples(sink_path)]
    try:
        out["m2_edge_v"] = compliance_edge(m2, v_th, -1 / bench["r_o_8"], "above")
    except MeasureError as e:
        raise MeasureError(f"{m2_path}: {e}") from None
    try:
        sink_g = (_at(sink, v_th + 0.01) - _at(sink, v_th - 0.01)) / 0.02
        out["sink_edge_v"] = compliance_edge(sink, v_th, sink_g, "below")
    except MeasureError as e:
        raise MeasureError(f"{sink_path}: {e}") from None
    out["margin_top_v"] = out["m2_edge_v"] - out["node_max_v"]
    out["margin_bottom_v"] = out["node_min_v"] - out["sink_edge_v"]
    return out


def _at(points, v):
    for (v0, i0), (v1, i1) in zip(points, points[1:]):
        if v0 <= v <= v1:
            return i0 + (i1 - i0) * (v - v0) / (v1 - v0)
    raise MeasureError(f"{v:g} V is outside the sweep")


run = Path(os.environ.get("SIGNOFF_DIR", "."))
try:
    figures = study(run)
except (MeasureError, ModelError) as e:
    print(f"integ_study.py: {e}", file=sys.stderr)
    sys.exit(1)
for name, value in figures.items():
    print(f"{name} = {value:.6g}")
