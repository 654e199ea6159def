conv_speed_ripple: one 10 nA conversion of ldx_integ and ldx_count with a 50 mV p-p 1.03 MHz square ripple on VDD, with stand-ins for ldx_comp, ldx_dac and ldx_bias
* The comparator and the DAC are XSPICE stand-ins and V_TH and V_R are ideal sources. The DAC follows the
* decision at the rising CLK edge, and the counter sees it at logic level a quarter period later.
.param vth=0.5 vr=0.628 idac=25.6n tclk=10u
.param swing=50m fripple=1.03meg tedge=20n

.options method=gear reltol=1e-3 bypass=1

* rippled supply of both cells, centred on vdd
* The square starts mid-edge at t = 0, so the operating point is that of the clean run.
Vsup vmid 0 {vdd}
Vripple vdd vmid pwl(0 0 {tedge/2} {swing/2} {0.5/fripple - tedge/2} {swing/2} {0.5/fripple + tedge/2} {-swing/2}
+ {1/fripple - tedge/2} {-swing/2} {1/fripple} 0) r=0

* bias and sequence, on clean levels
Vvth vth 0 {vth}
Vvr vr 0 {vr}
Vclk clk 0 pulse(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk})
Vstart start 0 pwl(0 {vdd} {tclk - 1n} {vdd} {tclk} 0)
Ven en 0 pwl(0 0 {1.25*tclk} 0 {1.25*tclk + 1n} {vdd} {257.25*tclk} {vdd} {257.25*tclk + 1n} 0)

* photodiode and integrator
Iph pd 0 10n
Xpd 0 pd sky130_fd_pr__photodiode area=40000 perim=800
Xinteg vdd 0 pd out start vr ldx_integ

* comparator stand-in
aclk [clk] [clock] clock_level
acmp [out] [above] comparator
adecide above clock null null b null flop
alate above clock null null b_late null late_flop
abit [b] [bit] level
alevel [b_late] [bs_level] level

* DAC stand-in, steered to V_TH while b = 0
Gsink out 0 bit 0 {idac}
Bspill vth 0 i = {idac} * (1 - v(bit))

* counter, BS at its own supply
Bbs bs 0 v = v(bs_level) * v(vdd)
Xcount vdd 0 clk bs en start q0 q1 q2 q3 q4 q5 q6 q7 q8 ldx_count

.model clock_level adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model comparator adc_bridge(in_low={vth} in_high={vth})
.model flop d_dff
.model late_flop d_dff(clk_delay={tclk/4})
.model level dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)

.control
save v(vmid) v(vdd) v(out) v(bit) v(bs) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8)
* Keep the 1 us maximum step. With 5 us the counter missed 16 of 103 counts.
tran 1u 2572u

* decisions of the 256 periods after START, and the counter's code after the last counting edge
meas tran ones integ v(bit) from=10u to=2570u
let code_b = floor(ones / 10u + 0.5)
meas tran supply find v(vmid) at=1u
meas tran q0 find v(q0) at=2571.25u
meas tran q1 find v(q1) at=2571.25u
meas tran q2 find v(q2) at=2571.25u
meas tran q3 find v(q3) at=2571.25u
meas tran q4 find v(q4) at=2571.25u
meas tran q5 find v(q5) at=2571.25u
meas tran q6 find v(q6) at=2571.25u
meas tran q7 find v(q7) at=2571.25u
meas tran q8 find v(q8) at=2571.25u
let code = (q0 gt supply / 2) * 1 + (q1 gt supply / 2) * 2 + (q2 gt supply / 2) * 4 + (q3 gt supply / 2) * 8 + (q4 gt supply / 2) * 16 + (q5 gt supply / 2) * 32 + (q6 gt supply / 2) * 64 + (q7 gt supply / 2) * 128 + (q8 gt supply / 2) * 256
let count_errors = abs(code - code_b)
print code code_b count_errors

* CPU time and steps of the analysis
rusage all > rusage.txt
shell sed -n -e "s/^Total.analysis.time.*=/cpu_s\\x20=/p" -e "s/^Accepted.timepoints.*=/timepoints\\x20=/p" -e "s/^Rejected.timepoints.*=/rejected\\x20=/p" rusage.txt
.endc
.end
