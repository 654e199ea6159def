"""Writes benches/dac.sp, the DAC's bench (PYTHONPATH=src python3 benches/make_dac_bench.py)."""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 10e-6
EDGE = 1e-9
SKEW = 1e-9  # the set-reset latch moves one output a gate delay after the other
LEAD = 0.5e-6
SWEEP = (0.2, 0.85)  # OUT's range for the compliance, V: 0.2 V up to the node's top at 1.1 V

# decisions, one a cycle; cycle 2 is a 1 after a 0, cycle 3 a 1 after a 1, cycle 4 a 0 after a 1
DECISIONS = [0, 0, 1, 1, 0, 1, 0]


def waves() -> tuple[list, list]:
    """D and DB as pwl points; the rising output moves first and the falling one a gate delay later."""
    d, db = [(0.0, DECISIONS[0])], [(0.0, 1 - DECISIONS[0])]
    for k in range(1, len(DECISIONS)):
        if DECISIONS[k] == DECISIONS[k - 1]:
            continue
        t = k * PERIOD
        rising, falling = (d, db) if DECISIONS[k] else (db, d)
        rising += [(t, 0), (t + EDGE, 1)]
        falling += [(t + SKEW, 1), (t + SKEW + EDGE, 0)]
    return d, db


def pwl(name: str, nodes: str, points: list) -> str:
    words = [f"{t:.9g} {{vdd * {level}}}" for t, level in points]
    lines, line = [], f"{name} {nodes} pwl("
    for w in words:
        if len(line) + len(w) > 96:
            lines.append(line)
            line = "+"
        line += " " + w
    lines.append(line + ")")
    return "\n".join(lines)


def main() -> None:
    bias = (ROOT / "cells" / "ldx_bias.spice").read_text().replace("ldx_bias", "ldx_bias_copy")
    d, db = waves()
    stop = len(DECISIONS) * PERIOD
    lines = [
        "dac: ldx_dac at its port, fed by a copy of ldx_bias",
        "* Written by benches/make_dac_bench.py; decisions one a cycle: " + " ".join(map(str, DECISIONS)) + ".",
        "* OUT is held at V_TH by a source whose current is the DAC's. The bias is a copy of",
        "* cells/ldx_bias.spice under another name, because a run holds the netlist of one cell only.",
        ".options method=gear reltol=1e-4",
        "Vsup vdd 0 {vdd}",
        "Xbias vdd 0 vth vr vd vc ib ib2 ib3 ldx_bias_copy",
        "Vib ibx ib 0",
        "Eout outx 0 vth 0 1",
        "Vmeas outx out dc 0",
        "Vhigh dh 0 {vdd}",
        "Vlow dl 0 0",
        pwl("Vd", "d 0", d),
        pwl("Vdb", "db 0", db),
        "Xdut 0 ibx d db out vd vc ldx_dac",
        "* full scale: a copy held at 1 with OUT at V_TH; compliance: a copy held at 1 with OUT swept",
        "Vib2 ib2 ibx2 0",
        "Xhold 0 ibx2 dh dl outh vd vc ldx_dac",
        "Ehold outh 0 vth 0 1",
        "Vib3 ib3 ibx3 0",
        "Xsweep 0 ibx3 dh dl outs vd vc ldx_dac",
        "Vsw outs 0 dc 0.5",
        "",
        bias.rstrip(),
        "",
        ".control",
        "* the DUT starts at 0, so its current at the operating point is its leakage",
        "op",
        "let full_scale_na = -i(ehold) * 1e9",
        "let leak_counts = i(vmeas) * 256 / -i(ehold)",
        f"dc vsw {SWEEP[0]} {SWEEP[1]} 0.05",
        "let isw = -i(vsw)",
        "let compliance_pct = (vecmax(isw) - vecmin(isw)) / (op1.full_scale_na * 1e-9) * 100",
        f"tran 2n {stop:.9g}",
    ]
    # charge into OUT over each cycle, read as the source's current
    # each window opens 0.5 us before the cycle's edge, so that it holds the edge's own charge
    for k in range(1, len(DECISIONS)):
        lines.append(f"meas tran q_{k} integ i(vmeas) from={k * PERIOD - LEAD:.9g} to={(k + 1) * PERIOD - LEAD:.9g}")
    lines += [
        "let unit = op1.full_scale_na * 1e-9 * 10e-6",
        "* the window's first 0.5 us belong to the cycle before: I_DAC there if it was a 1",
        f"let lead = op1.full_scale_na * 1e-9 * {LEAD:g}",
        "let q_one_after_zero_fc = (q_2 + lead) * 1e15",
        "let q_one_after_one_fc = q_3 * 1e15",
        "let q_zero_after_one_fc = (q_4 - lead) * 1e15",
        "let q_one_after_zero = (q_2 + lead) / unit",
        "let q_one_after_one = q_3 / unit",
        "* over a conversion of 128 changes of decision",
        "let memory_counts = (q_2 + lead - q_3) / unit * 128",
        "let event_counts = (q_4 - lead) / unit * 128",
        "let full_scale_na = op1.full_scale_na",
        "let leak_counts = op1.leak_counts",
        "let compliance_pct = dc1.compliance_pct",
        "print full_scale_na compliance_pct leak_counts q_one_after_zero_fc q_one_after_one_fc "
        "q_zero_after_one_fc q_one_after_zero q_one_after_one memory_counts event_counts",
        ".endc",
        ".end",
    ]
    (ROOT / "benches" / "dac.sp").write_text("\n".join(lines) + "\n")


main()
