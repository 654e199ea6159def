"""Writes benches/count.sp, the count bench, from the decision sequence below (PYTHONPATH=src python3 benches/make_count_bench.py)."""

from pathlib import Path

from gruel import stimulus

PERIOD = 10e-6
EDGE = 1e-9

# (cycles, EN, decision of cycle k, expected code at the end, what the phase shows)
PHASES = [
    (1, 0, lambda k: 0, None, "START clears"),
    (256, 1, lambda k: int(k % 32 < 25), 200, "200 ones in 256 cycles"),
    (1, 0, lambda k: 0, None, "START clears"),
    (256, 1, lambda k: 1, 256, "overload, 256 of 256"),
    (10, 0, lambda k: k % 2, 256, "EN low, the decisions toggle, the code holds"),
    (1, 0, lambda k: 0, 0, "START clears the code"),
]


def main() -> None:
    decision, enable, start = [(0.0, 0)], [(0.0, 0)], [(0.0, 0)]
    checks = []
    cycle = 0
    for cycles, en, bit, expected, _ in PHASES:
        clears = expected == 0 or expected is None and cycles == 1
        for k in range(cycles):
            # decisions and EN change a quarter period after the rising CLK edge that starts the cycle,
            # well away from both CLK edges
            t = (cycle + k) * PERIOD + PERIOD / 4
            for wave, value in ((decision, bit(k)), (enable, en), (start, int(clears))):
                if wave[-1][1] != value:
                    wave += [(t, wave[-1][1]), (t + EDGE, value)]
        cycle += cycles
        if expected is not None:
            checks.append((cycle * PERIOD + PERIOD / 8, expected))
    stop = (cycle + 1) * PERIOD

    def source(name: str, node: str, wave) -> str:
        return stimulus.pwl(name, f"{node} 0", [(t, "{vdd}" if v else "0") for t, v in wave])

    lines = [
        "count: ldx_count over a fixed decision sequence, with the code read after each phase",
        "* Written by benches/make_count_bench.py; phases: " + "; ".join(p[4] for p in PHASES) + ".",
        "* Every conversion bench runs with these options; this bench is what proves that they count right.",
        "* CLK is a pwl with every corner written out, since ngspice 45 loses the breakpoint after some edges of a periodic pulse.",
        ".options method=gear reltol=1e-3 bypass=1 klu",
        "Vsup vdd 0 {vdd}",
        stimulus.pwl("Vclk", "clk 0", stimulus.clock(PERIOD, EDGE, stop, "{vdd}")),
        source("Vbs", "bs", decision),
        source("Ven", "en", enable),
        source("Vstart", "start", start),
        "Xdut vdd 0 clk bs en start q0 q1 q2 q3 q4 q5 q6 q7 q8 ldx_count",
        "",
        ".control",
        f"tran 1u {stop:.9g}",
        "meas tran supply find v(vdd) at=1u",
    ]
    for n, (t, expected) in enumerate(checks):
        for bit in range(9):
            lines.append(f"meas tran q{bit}_{n} find v(q{bit}) at={t:.9g}")
        terms = " + ".join(f"(q{bit}_{n} gt supply / 2) * {2 ** bit}" for bit in range(9))
        lines.append(f"let code_{n} = {terms}")
        lines.append(f"let off_{n} = abs(code_{n} - {expected})")
    lines.append("let count_errors = " + " + ".join(f"off_{n}" for n in range(len(checks))))
    lines.append("print " + " ".join(f"code_{n}" for n in range(len(checks))) + " count_errors")
    lines += [".endc", ".end"]
    Path(__file__).with_name("count.sp").write_text("\n".join(lines) + "\n")


main()
