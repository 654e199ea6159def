dac: ldx_dac at its port, fed by a copy of ldx_bias
* Written by benches/make_dac_bench.py; decisions one a cycle: 0 0 1 1 0 1 0.
* OUT is held at V_TH by a source whose current is the DAC's. The bias is a copy of
* cells/ldx_bias.spice under another name, because a run holds the netlist of one cell only.
.options method=gear reltol=1e-4
Vsup vdd 0 {vdd}
Xbias vdd 0 vth vr vd vc ib ib2 ib3 ldx_bias_copy
Vib ibx ib 0
Eout outx 0 vth 0 1
Vmeas outx out dc 0
Vhigh dh 0 {vdd}
Vlow dl 0 0
Vd d 0 pwl( 0 {vdd * 0} 2e-05 {vdd * 0} 2.0001e-05 {vdd * 1} 4.0001e-05 {vdd * 1}
+ 4.0002e-05 {vdd * 0} 5e-05 {vdd * 0} 5.0001e-05 {vdd * 1} 6.0001e-05 {vdd * 1}
+ 6.0002e-05 {vdd * 0})
Vdb db 0 pwl( 0 {vdd * 1} 2.0001e-05 {vdd * 1} 2.0002e-05 {vdd * 0} 4e-05 {vdd * 0}
+ 4.0001e-05 {vdd * 1} 5.0001e-05 {vdd * 1} 5.0002e-05 {vdd * 0} 6e-05 {vdd * 0}
+ 6.0001e-05 {vdd * 1})
Xdut 0 ibx d db out vd vc ldx_dac
* full scale: a copy held at 1 with OUT at V_TH; compliance: a copy held at 1 with OUT swept
Vib2 ib2 ibx2 0
Xhold 0 ibx2 dh dl outh vd vc ldx_dac
Ehold outh 0 vth 0 1
Vib3 ib3 ibx3 0
Xsweep 0 ibx3 dh dl outs vd vc ldx_dac
Vsw outs 0 dc 0.5

* ldx_bias_copy: the nA reference, V_TH and V_R and the DAC's dump node and cascode rail, written by hand
.subckt ldx_bias_copy VDD VSS VTH VR VD VC IB1 IB2 IB3

* reference: a 1:4 nMOS pair in weak inversion with R_ref under the wide side, so that
* I = n Ut ln(4) / R_ref, about 114 nA a branch at tt. Every pMOS is a unit of w=2 l=4, each
* branch of the reference four of them, so that IB1 to IB3 are a quarter of a branch
XP1a VN VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
XP1b VN VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
XP1c VN VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
XP1d VN VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
XP2a VP VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
XP2b VP VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
XP2c VP VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
XP2d VP VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
XN1 VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
XN2a VP VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
XN2b VP VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
XN2c VP VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
XN2d VP VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2

* R_ref: two units of xhigh_po in series, 56 um in all; each unit is a device that the simulator
* evaluates at every iteration, so the string is two long units and not many short ones
XR1 RS R1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=28
XR2 R1 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=28

* V_TH: one unit into an nMOS diode of w=0.85 l=4. V_R: two units into a long, narrow diode of w=0.5
* l=20, ten times V_TH's current density, so that V_R - V_TH is the two diodes' difference alone
XP3 VTH VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
XT VTH VTH VSS VSS sky130_fd_pr__nfet_01v8 w=0.85 l=4
XP4a VR VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
XP4b VR VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
XRR VR VR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20

* the DACs' currents, one unit each (three channels share the bias in the tile)
XP5 IB1 VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
XP6 IB2 VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
XP7 IB3 VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4

* the DAC's dump node: two units into a diode like V_TH's, so that it sits at V_TH while the DAC
* takes its unit out of it
XP8a VD VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
XP8b VD VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
XD VD VD VSS VSS sky130_fd_pr__nfet_01v8 w=0.85 l=4

* the DAC's cascode rail, V_TH's diode at twice its current: its switches' gates are driven to VC,
* not VDD, so that the sink's drain stays at about 0.1 V whatever the integrator's node does
XP9a VC VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
XP9b VC VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
XC VC VC VSS VSS sky130_fd_pr__nfet_01v8 w=0.85 l=4

* start-up: while no current flows V_TH is at VSS, so XU holds SU high and XS pulls VP down; once
* the reference runs, V_TH turns XU off and XK, on VN, holds SU at VSS, so XS is off
XU SU VTH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
XK SU VN VSS VSS sky130_fd_pr__nfet_01v8 w=0.85 l=4
XS VP SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.85 l=4

.ends ldx_bias_copy

.control
* the DUT starts at 0, so its current at the operating point is its leakage
op
let full_scale_na = -i(ehold) * 1e9
let leak_counts = i(vmeas) * 256 / -i(ehold)
dc vsw 0.2 0.85 0.05
let isw = -i(vsw)
let compliance_pct = (vecmax(isw) - vecmin(isw)) / (op1.full_scale_na * 1e-9) * 100
tran 2n 7e-05
meas tran q_1 integ i(vmeas) from=9.5e-06 to=1.95e-05
meas tran q_2 integ i(vmeas) from=1.95e-05 to=2.95e-05
meas tran q_3 integ i(vmeas) from=2.95e-05 to=3.95e-05
meas tran q_4 integ i(vmeas) from=3.95e-05 to=4.95e-05
meas tran q_5 integ i(vmeas) from=4.95e-05 to=5.95e-05
meas tran q_6 integ i(vmeas) from=5.95e-05 to=6.95e-05
let unit = op1.full_scale_na * 1e-9 * 10e-6
* the window's first 0.5 us belong to the cycle before: I_DAC there if it was a 1
let lead = op1.full_scale_na * 1e-9 * 5e-07
let q_one_after_zero_fc = (q_2 + lead) * 1e15
let q_one_after_one_fc = q_3 * 1e15
let q_zero_after_one_fc = (q_4 - lead) * 1e15
let q_one_after_zero = (q_2 + lead) / unit
let q_one_after_one = q_3 / unit
* over a conversion of 128 changes of decision
let memory_counts = (q_2 + lead - q_3) / unit * 128
let event_counts = (q_4 - lead) / unit * 128
let full_scale_na = op1.full_scale_na
let leak_counts = op1.leak_counts
let compliance_pct = dc1.compliance_pct
print full_scale_na compliance_pct leak_counts q_one_after_zero_fc q_one_after_one_fc q_zero_after_one_fc q_one_after_zero q_one_after_one memory_counts event_counts
.endc
.end
