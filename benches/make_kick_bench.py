"""Writes benches/kick.sp, the comparator's kickback bench (PYTHONPATH=src python3 benches/make_kick_bench.py)."""

from pathlib import Path

from gruel import stimulus

PERIOD = 10e-6
CYCLES = 10
FIRST = 2


def main() -> None:
    stop = (CYCLES + 1) * PERIOD
    lines = [
        "kick: ldx_comp's kickback into INP, with INP on the integrator's 1 pF and 1 TOhm to a level 10 mV",
        "* above V_TH (Xabove) or below it (Xbelow); INN sits on V_TH. Written by benches/make_kick_bench.py.",
        "* The net charge a cycle is 1 pF times the drift of INP from cycle 2 to cycle 10, read before each",
        "* rising edge; 1 fC a cycle moves the 0 nA code by one count (I_DAC x 10 us = 256 fC, 256 cycles).",
        ".param vth=0.5 cint=1p",
        ".options method=gear reltol=1e-4",
        "Vsup vdd 0 {vdd}",
        stimulus.pwl("Vclk", "clk 0", stimulus.clock(PERIOD, 1e-9, stop, "{vdd}")),
        "Vinn inn 0 {vth}",
        "Vabove above 0 {vth + 10m}",
        "Vbelow below 0 {vth - 10m}",
        "Rabove above inpa 1e12",
        "Rbelow below inpb 1e12",
        "Cabove inpa 0 {cint}",
        "Cbelow inpb 0 {cint}",
        "Xabove vdd 0 clk inpa inn outpa outna ldx_comp",
        "Xbelow vdd 0 clk inpb inn outpb outnb ldx_comp",
        "",
        ".control",
        f"tran 10n {stop:.9g}",
    ]
    for side, node in (("above", "inpa"), ("below", "inpb")):
        early, late = FIRST * PERIOD - 0.5e-6, CYCLES * PERIOD - 0.5e-6
        lines += [
            f"meas tran {side}_early find v({node}) at={early:.9g}",
            f"meas tran {side}_late find v({node}) at={late:.9g}",
            # the pair's gate charge keeps moving INP until the latch has settled, so the whole high phase
            f"meas tran {side}_top max v({node}) from={FIRST * PERIOD:.9g} to={FIRST * PERIOD + PERIOD / 2:.9g}",
            f"meas tran {side}_bottom min v({node}) from={FIRST * PERIOD:.9g} to={FIRST * PERIOD + PERIOD / 2:.9g}",
            # 1 pF x volts in fC
            f"let kick_{side}_fc = ({side}_late - {side}_early) / {CYCLES - FIRST} * 1e-12 / 1e-15",
            f"let peak_{side}_mv = max(abs({side}_top - {side}_early), abs({side}_bottom - {side}_early)) * 1000",
        ]
    lines.append("print kick_above_fc kick_below_fc peak_above_mv peak_below_mv")
    lines += [".endc", ".end"]
    Path(__file__).with_name("kick.sp").write_text("\n".join(lines) + "\n")


main()
