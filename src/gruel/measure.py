"""Figures from the benches' ngspice output and their comparison with the integrator model."""

from __future__ import annotations

import math
import re
from collections.abc import Iterable, Sequence
from pathlib import Path

FIGURE_LINE = re.compile(r"^\s*([A-Za-z0-9_()]+)\s*=\s*(.*?)\s*$")


class MeasureError(ValueError):
    """A log, samples file or figure that can't be used; the message names it."""


def _read_text(path) -> str:
    try:
        return Path(path).read_text(errors="replace")
    except OSError as e:
        raise MeasureError(f"{path}: cannot read ({e.strerror or e})") from None


def _finite(text: str) -> float | None:
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def read_figures(path, names: Iterable[str]) -> dict[str, float]:
    wanted = list(names)
    found: dict[str, float] = {}
    for number, line in enumerate(_read_text(path).splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match or match[1] not in wanted:
            continue
        name, text = match[1], match[2]
        value = _finite(text)
        if value is None:
            raise MeasureError(f"{path}:{number}: {name} is not a finite number: {text!r}")
        if name in found and found[name] != value:
            raise MeasureError(f"{path}:{number}: {name} printed twice, {found[name]!r} and {value!r}")
        found[name] = value

    missing = [name for name in wanted if name not in found]
    if missing:
        raise MeasureError(f"{path}: no figure {', '.join(missing)}")
    return {name: found[name] for name in wanted}


def read_samples(path) -> list[tuple[float, float]]:
    samples: list[tuple[float, float]] = []
    for number, line in enumerate(_read_text(path).splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected 2 fields (time, value), got {len(fields)}")
        time, value = (_finite(field) for field in fields)
        if time is None or value is None:
            raise MeasureError(f"{path}:{number}: not a pair of finite numbers: {line.strip()!r}")
        if samples and time <= samples[-1][0]:
            raise MeasureError(f"{path}:{number}: time {time!r} does not rise after {samples[-1][0]!r}")
        samples.append((time, value))

    if not samples:
        raise MeasureError(f"{path}: no samples")
    return samples


def _trace(name: str, values: Sequence[float], least: int) -> list[float]:
    try:
        values = [float(v) for v in values]
    except (TypeError, ValueError):
        raise MeasureError(f"{name} holds a value that is not a number") from None
    if len(values) < least:
        raise MeasureError(f"{name} has {len(values)} samples, needs at least {least}")
    if not all(math.isfinite(v) for v in values):
        raise MeasureError(f"{name} holds a value that is not finite")
    return values


def model_err_pct(transient: Sequence[float], model: Sequence[float]) -> float:
    if len(transient) != len(model):
        raise MeasureError(f"model_err_pct: transient has {len(transient)} samples, model {len(model)}")
    transient = _trace("transient", transient, 3)
    model = _trace("model", model, 3)

    swing = max(transient) - min(transient)
    if swing == 0:
        raise MeasureError("model_err_pct: transient has zero swing")
    return 100.0 * max(abs(m - t) for m, t in zip(model, transient)) / swing


def chord_bend(samples: Sequence[float]) -> float:
    samples = _trace("chord_bend samples", samples, 3)
    first, last, span = samples[0], samples[-1], len(samples) - 1
    distances = [v - (first + (last - first) * k / span) for k, v in enumerate(samples)]
    return max(distances, key=abs)


def bend_ratio(transient: Sequence[float], model: Sequence[float]) -> float:
    bend = chord_bend(transient)
    if bend == 0:
        raise MeasureError("bend_ratio: transient lies on its chord (zero bend)")
    return chord_bend(model) / bend


INTEG_FIGURES = ("v_th", "v_r", "i_in", "i_out", "n_mirror", "r_o", "c_out", "v_lo", "v_hi")


def integ_figures(log_path, samples_path, i_dac: float, h: float = 10e-6) -> dict[str, float]:
    """The integ bench's model comparison and reset residue, from its log and its ramp samples."""
    from .model import ModelError, Integrator, ramp

    bench = read_figures(log_path, INTEG_FIGURES)
    times, volts = zip(*read_samples(samples_path))
    for k in range(1, len(times)):
        if abs(times[k] - times[k - 1] - h) > 1e-3 * h:
            raise MeasureError(f"{samples_path}: samples {k - 1} and {k} are not {h:g} s apart")
    try:
        model = Integrator(r_o=bench["r_o"], c=bench["c_out"], h=h)
        predicted = [bench["v_th"] + v for v in
                     ramp(model, bench["n_mirror"], bench["i_in"], volts[0] - bench["v_th"], len(volts))]
    except ModelError as e:
        raise MeasureError(f"{log_path}: {e}") from None

    step = i_dac * model.h / bench["c_out"]
    residue = max(abs(bench["v_lo"] - bench["v_r"]), abs(bench["v_hi"] - bench["v_r"]))
    return {
        "phi": model.phi,
        "gamma": model.gamma,
        "dac_step_v": step,
        "model_err_pct": model_err_pct(volts, predicted),
        "bend_ratio": bend_ratio(volts, predicted),
        "reset_steps": residue / step,
    }


def fit_slope(inputs: Sequence[float], codes: Sequence[float], what: str = "fit_slope") -> float:
    """The slope of the codes' least-squares line against the inputs."""
    xs = _trace("inputs", inputs, 3)
    ys = _trace("codes", codes, 3)
    if len(xs) != len(ys):
        raise MeasureError(f"{what}: {len(xs)} inputs but {len(ys)} codes")
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise MeasureError(f"{what}: the inputs are all equal")
    return sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread


def inl_pct_fs(inputs: Sequence[float], codes: Sequence[float], full_scale: float = 256) -> float:
    """Largest distance of the codes from their least-squares line, in % of full scale."""
    slope = fit_slope(inputs, codes, "inl_pct_fs")
    xs, ys = list(inputs), list(codes)
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    return 100.0 * max(abs(y - mean_y - slope * (x - mean_x)) for x, y in zip(xs, ys)) / full_scale


def compliance_edge(points: Sequence[tuple[float, float]], v_ref: float, conductance: float, side: str,
                    tolerance: float = 0.01) -> float:
    """Where a swept current first falls short of its line through v_ref by `tolerance` of its value there.

    The line is I(v_ref) + conductance (V - v_ref); the walk goes from v_ref to higher V ("above") or lower V
    ("below"), and the edge is interpolated between the last sample inside and the first outside.
    """
    if side not in ("above", "below"):
        raise MeasureError(f"compliance_edge: side must be above or below, got {side!r}")
    volts = [v for v, _ in points]
    if len(points) < 3 or any(b <= a for a, b in zip(volts, volts[1:])):
        raise MeasureError("compliance_edge: needs at least 3 points at rising V")
    if not volts[0] <= v_ref <= volts[-1]:
        raise MeasureError(f"compliance_edge: v_ref {v_ref:g} V is outside the sweep")

    def current(v: float) -> float:
        k = max(i for i, x in enumerate(volts) if x <= v) if v < volts[-1] else len(volts) - 2
        (v0, i0), (v1, i1) = points[k], points[k + 1]
        return i0 + (i1 - i0) * (v - v0) / (v1 - v0)

    i_ref = current(v_ref)
    walk = [p for p in points if p[0] > v_ref] if side == "above" else [p for p in reversed(points) if p[0] < v_ref]
    last = (v_ref, 0.0)
    for v, i in walk:
        shortfall = (i_ref + conductance * (v - v_ref)) - i
        if shortfall > tolerance * abs(i_ref):
            inside_v, inside_short = last
            limit = tolerance * abs(i_ref)
            return inside_v + (v - inside_v) * (limit - inside_short) / (shortfall - inside_short)
        last = (v, shortfall)
    raise MeasureError(f"compliance_edge: the current stays within {tolerance:.0%} of its line over the sweep")
