kick: ldx_comp's kickback into INP, with INP on the integrator's 1 pF and 1 TOhm to a level 10 mV
* above V_TH (Xabove) or below it (Xbelow); INN sits on V_TH. Written by benches/make_kick_bench.py.
* The net charge a cycle is 1 pF times the drift of INP from cycle 2 to cycle 10, read before each
* rising edge; 1 fC a cycle moves the 0 nA code by one count (I_DAC x 10 us = 256 fC, 256 cycles).
.param vth=0.5 cint=1p
.options method=gear reltol=1e-4
Vsup vdd 0 {vdd}
Vclk clk 0 pwl(
+ 0 0 1e-09 {vdd} 5e-06 {vdd} 5.001e-06 0 1e-05 0 1.0001e-05 {vdd} 1.5e-05 {vdd} 1.5001e-05 0
+ 2e-05 0 2.0001e-05 {vdd} 2.5e-05 {vdd} 2.5001e-05 0 3e-05 0 3.0001e-05 {vdd} 3.5e-05 {vdd}
+ 3.5001e-05 0 4e-05 0 4.0001e-05 {vdd} 4.5e-05 {vdd} 4.5001e-05 0 5e-05 0 5.0001e-05 {vdd}
+ 5.5e-05 {vdd} 5.5001e-05 0 6e-05 0 6.0001e-05 {vdd} 6.5e-05 {vdd} 6.5001e-05 0 7e-05 0
+ 7.0001e-05 {vdd} 7.5e-05 {vdd} 7.5001e-05 0 8e-05 0 8.0001e-05 {vdd} 8.5e-05 {vdd} 8.5001e-05 0
+ 9e-05 0 9.0001e-05 {vdd} 9.5e-05 {vdd} 9.5001e-05 0 0.0001 0 0.000100001 {vdd} 0.000105 {vdd}
+ 0.000105001 0)
Vinn inn 0 {vth}
Vabove above 0 {vth + 10m}
Vbelow below 0 {vth - 10m}
Rabove above inpa 1e12
Rbelow below inpb 1e12
Cabove inpa 0 {cint}
Cbelow inpb 0 {cint}
Xabove vdd 0 clk inpa inn outpa outna ldx_comp
Xbelow vdd 0 clk inpb inn outpb outnb ldx_comp

.control
tran 10n 0.00011
meas tran above_early find v(inpa) at=1.95e-05
meas tran above_late find v(inpa) at=9.95e-05
meas tran above_top max v(inpa) from=2e-05 to=2.5e-05
meas tran above_bottom min v(inpa) from=2e-05 to=2.5e-05
let kick_above_fc = (above_late - above_early) / 8 * 1e-12 / 1e-15
let peak_above_mv = max(abs(above_top - above_early), abs(above_bottom - above_early)) * 1000
meas tran below_early find v(inpb) at=1.95e-05
meas tran below_late find v(inpb) at=9.95e-05
meas tran below_top max v(inpb) from=2e-05 to=2.5e-05
meas tran below_bottom min v(inpb) from=2e-05 to=2.5e-05
let kick_below_fc = (below_late - below_early) / 8 * 1e-12 / 1e-15
let peak_below_mv = max(abs(below_top - below_early), abs(below_bottom - below_early)) * 1000
print kick_above_fc kick_below_fc peak_above_mv peak_below_mv
.endc
.end
