"""gruel's netlister: a subcircuit from the command's parameters, never from the drawing."""

from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Device:
    name: str  # instance name without the X
    pins: tuple[str, ...]  # d g s b for a MOS
    model: str  # the kit's subcircuit name
    params: tuple[tuple[str, str], ...]  # (key, value), values as written
    m: int = 1


def um(v_nm: int) -> str:
    """nm -> um as SPICE writes it, shortest form (2000 -> '2', 350 -> '0.35')."""
    s = f"{v_nm / 1000:.3f}".rstrip("0").rstrip(".")
    return s or "0"


def subckt(name: str, ports: list[str], devices: list[Device], header: list[str]) -> str:
    lines = [f"* {h}" if h else "*" for h in header]
    lines.append(f".subckt {name} {' '.join(ports)}")
    for d in devices:
        params = " ".join(f"{k}={v}" for k, v in d.params)
        mult = f" m={d.m}" if d.m != 1 else ""
        lines.append(f"X{d.name} {' '.join(d.pins)} {d.model} {params}{mult}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
