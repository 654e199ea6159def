"""Writes benches/comp.sp, the comparator's decision bench (PYTHONPATH=src python3 benches/make_comp_bench.py)."""

from pathlib import Path

from gruel import stimulus

PERIOD = 10e-6
EDGE = 1e-9

# INP less V_TH, in mV, decided at the rising CLK edge of each cycle; the +-100 mV cycles set up the
# memory cases, a 1 mV cycle against the decision before it. The first cycle, 1 mV straight after the
# operating point, is the case of design review L16 (it read wrong on the schematic at 1.3 V).
SEQUENCE = [1, 1, -1, 1, -1, -100, 1, 100, -1, -100, 1, 100, -1, 1, 1, -1, -1, 100, 1, -100, -1]


def level(mv: float) -> str:
    return f"{{vth + {mv:g}m}}" if mv >= 0 else f"{{vth - {-mv:g}m}}"


def main() -> None:
    # INP moves 1 us into the reset phase before the edge that decides it
    points = [(0.0, level(SEQUENCE[0]))]
    for k in range(1, len(SEQUENCE)):
        t = k * PERIOD - PERIOD / 2 + 1e-6
        points += [(t, level(SEQUENCE[k - 1])), (t + EDGE, level(SEQUENCE[k]))]
    stop = (len(SEQUENCE) + 1) * PERIOD

    lines = [
        "comp: ldx_comp deciding a fixed sequence of inputs near V_TH, with the memory cases",
        "* Written by benches/make_comp_bench.py; INP less V_TH in mV, one cycle each: "
        + " ".join(f"{mv:g}" for mv in SEQUENCE) + ".",
        "* The latch races in a few ns, so the bench keeps reltol at 1e-4; at 1e-3 a 1 mV input decides at random.",
        ".param vth=0.5",
        ".options method=gear reltol=1e-4",
        "Vsup vdd 0 {vdd}",
        stimulus.pwl("Vclk", "clk 0", stimulus.clock(PERIOD, EDGE, stop, "{vdd}")),
        stimulus.pwl("Vinp", "inp 0", points),
        "Vinn inn 0 {vth}",
        "Xdut vdd 0 clk inp inn outp outn ldx_comp",
        "",
        ".control",
        f"tran 10n {stop:.9g}",
        "meas tran supply find v(vdd) at=1u",
        "let half = supply / 2",
    ]

    # decision of cycle k, read just before the next rising edge
    wrong, timed = [], []
    for k, mv in enumerate(SEQUENCE):
        read = k * PERIOD + PERIOD - 0.5e-6
        lines.append(f"meas tran outp_{k} find v(outp) at={read:.9g}")
        lines.append(f"meas tran outn_{k} find v(outn) at={read:.9g}")
        expected = 1 if mv > 0 else 0
        lines.append(f"let wrong_{k} = ((outp_{k} gt half) ne {expected}) or ((outn_{k} gt half) eq {expected})")
        wrong.append(f"wrong_{k}")
        if k and abs(mv) == 1 and (mv > 0) != (SEQUENCE[k - 1] > 0):
            # the outputs change only where the decision does
            lines.append(f"meas tran delay_{k} trig v(clk) val=$&half rise=1 td={k * PERIOD - 0.5e-6:.9g} "
                         f"targ v(outp) val=$&half cross=1 td={k * PERIOD:.9g}")
            timed.append(f"delay_{k}")

    lines.append("let decision_errors = " + " + ".join(wrong))
    lines.append("let decision_time = " + timed[0])
    for name in timed[1:]:
        lines.append(f"if {name} gt decision_time\n  let decision_time = {name}\nend")
    lines.append(f"meas tran isup avg i(vsup) from={PERIOD:.9g} to={stop - PERIOD:.9g}")
    lines.append("let supply_ua = -isup * 1e6")
    lines.append("let decision_time_ns = decision_time * 1e9")
    lines.append("print decision_errors decision_time_ns supply_ua")
    lines += [".endc", ".end"]
    Path(__file__).with_name("comp.sp").write_text("\n".join(lines) + "\n")


main()
