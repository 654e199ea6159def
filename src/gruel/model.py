"""Sampled model of the current integrator of the sigma-delta modulator (Minas and Rocha), in volts about V_TH."""

from __future__ import annotations

import math
import numbers
from collections.abc import Mapping
from dataclasses import dataclass

DEFAULT_H = 10e-6  # s, one clock period


class ModelError(ValueError):
    """A parameter the model can't use; the message names it and says what was wrong."""


def _real(name: str, value, *, allow_inf: bool = False) -> float:
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ModelError(f"{name} must be a real number, got {value!r}")
    value = float(value)
    if math.isnan(value):
        raise ModelError(f"{name} must be a number, got nan")
    if math.isinf(value) and not (allow_inf and value > 0):
        raise ModelError(f"{name} must be finite, got {value}")
    return value


def _positive(name: str, value, *, allow_inf: bool = False) -> float:
    value = _real(name, value, allow_inf=allow_inf)
    if value <= 0:
        raise ModelError(f"{name} must be > 0, got {value:g}")
    return value


def _count(name: str, value) -> int:
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ModelError(f"{name} must be a whole number, got {value!r}")
    if value < 1:
        raise ModelError(f"{name} must be >= 1, got {value}")
    return int(value)


@dataclass(frozen=True)
class Integrator:
    """i_i = C dv/dt + v / r_o, sampled every h; r_o = math.inf means no leak."""

    r_o: float
    c: float
    h: float = DEFAULT_H

    def __post_init__(self):
        _positive("r_o", self.r_o, allow_inf=True)
        _positive("c", self.c)
        _positive("h", self.h)

    @property
    def a(self) -> float:
        return -1.0 / (self.r_o * self.c)

    @property
    def b(self) -> float:
        return 1.0 / self.c

    @property
    def phi(self) -> float:
        if math.isinf(self.r_o):
            return 1.0
        return math.exp(self.a * self.h)

    @property
    def gamma(self) -> float:
        if math.isinf(self.r_o):
            return self.h / self.c
        return -self.r_o * math.expm1(self.a * self.h)

    @property
    def dc_gain(self) -> float:
        return self.r_o


def integrator(params: Mapping[str, float]) -> Integrator:
    for key in ("r_o", "c"):
        if key not in params:
            raise ModelError(f"missing parameter {key}")
    return Integrator(r_o=params["r_o"], c=params["c"], h=params.get("h", DEFAULT_H))


def ramp(model: Integrator, n: float, i_in: float, v0: float, samples: int) -> list[float]:
    n = _positive("n", n)
    i_in = _real("i_in", i_in)
    v = _real("v0", v0)
    samples = _count("samples", samples)

    step = model.gamma * n * i_in
    trace = [v]
    for _ in range(samples - 1):
        v = model.phi * v + step
        trace.append(v)
    return trace


def loop(model: Integrator, n: float, i_in: float, i_dac: float, v0: float,
         cycles: int = 256, threshold: float = 0.0, charges: Mapping[str, float] | None = None) -> tuple[int, list[float]]:
    """Codes of the first-order loop; threshold is the comparator's offset, in volts above V_TH.

    charges, from the DAC's bench, replaces I_DAC x h by the charge each cycle takes from the node:
    one_after_one, one_after_zero and zero_after_one, in coulombs (the cycle before the first is a 0).
    """
    n = _positive("n", n)
    i_in = _real("i_in", i_in)
    if i_in < 0:
        raise ModelError(f"i_in must be >= 0, got {i_in:g}")
    i_dac = _positive("i_dac", i_dac)
    v = _real("v0", v0)
    cycles = _count("cycles", cycles)
    threshold = _real("threshold", threshold)
    taken = {(1, 1): i_dac * model.h, (0, 1): i_dac * model.h, (1, 0): 0.0, (0, 0): 0.0}
    if charges is not None:
        names = {"one_after_one": (1, 1), "one_after_zero": (0, 1), "zero_after_one": (1, 0)}
        unknown = sorted(set(charges) - set(names))
        missing = sorted(set(names) - set(charges))
        if unknown or missing:
            raise ModelError(f"charges: expected one_after_one, one_after_zero and zero_after_one, "
                             f"got {', '.join(sorted(charges)) or 'none'}")
        for name, key in names.items():
            taken[key] = _real(f"charges[{name}]", charges[name])

    code = 0
    trace = [v]
    last = 0
    for _ in range(cycles):
        bit = 1 if v > threshold else 0
        code += bit
        # a charge taken over the cycle acts as its mean current through the same leaky integrator
        v = model.phi * v + model.gamma * (n * i_in - taken[(last, bit)] / model.h)
        last = bit
        trace.append(v)
    return code, trace


def loop_code(model: Integrator, n: float, i_in: float, i_dac: float, v0: float, cycles: int = 256,
              threshold: float = 0.0, charges: Mapping[str, float] | None = None) -> int:
    return loop(model, n, i_in, i_dac, v0, cycles, threshold, charges)[0]
