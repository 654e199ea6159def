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

* ldx_bias_copy: the nA reference, V_TH, V_R and the DAC's dump node and cascode rail, written by hand
.subckt ldx_bias_copy VDD VSS VTH VR VD VC IB1 IB2 IB3

* reference: a 1:8 nMOS pair in weak inversion with R_ref under the wide side, so that
* I = n Ut ln(8) / R_ref, about 57 nA a branch at tt; the pMOS mirror is made of units of w=2 l=4
XP1a VN VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4
XP1b VN VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4
XP2a VP VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4
XP2b VP VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4
XN1 VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
XN2a VP VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
XN2b VP VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
XN2c VP VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
XN2d VP VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
XN2e VP VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
XN2f VP VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
XN2g VP VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
XN2h VP VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=2

* R_ref: 12 units of xhigh_po in series, 168 um in all
XR1 RS R1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=14
XR2 R1 R2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=14
XR3 R2 R3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=14
XR4 R3 R4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=14
XR5 R4 R5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=14
XR6 R5 R6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=14
XR7 R6 R7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=14
XR8 R7 R8 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=14
XR9 R8 R9 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=14
XR10 R9 R10 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=14
XR11 R10 R11 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=14
XR12 R11 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=14

* V_TH: an nMOS diode on two units. V_R: four units into 64 um of xhigh_po and a diode of a third the
* W/L, so that V_R - V_TH is part diode and part I R; the diode part grows from ff to ss and the I R
* part shrinks
XP3a VTH VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4
XP3b VTH VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4
XT VTH VTH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XP4a VR VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4
XP4b VR VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4
XP4c VR VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4
XP4d VR VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4
XRV1 VR V1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=8
XRV2 V1 V2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=8
XRV3 V2 V3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=8
XRV4 V3 V4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=8
XRV5 V4 V5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=8
XRV6 V5 V6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=8
XRV7 V6 V7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=8
XRV8 V7 VRD VSS sky130_fd_pr__res_xhigh_po w=0.35 l=8
XRR VRD VRD VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=8

* the DACs' currents, one unit each (three channels share the bias in the tile)
XP5 IB1 VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4
XP6 IB2 VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4
XP7 IB3 VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4

* the DAC's dump node: V_TH's diode on three units, so that it sits at V_TH while the DAC takes its
* unit out of it
XP8a VD VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4
XP8b VD VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4
XP8c VD VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4
XD VD VD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4

* the DAC's cascode rail, a copy of V_TH: its switches' gates are driven to VC, not VDD, so that the
* sink's drain stays at about 0.1 V whatever the integrator's node does
XP9a VC VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4
XP9b VC VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4
XC VC VC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4

* start-up: while no current flows, the long pMOS hold SU high and XS pulls VP down; once the
* reference runs, XS1 and XS2 sink four times what the pull-up gives and SU falls to VSS
XU1 U1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8
XU2 U2 VSS U1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8
XU3 SU VSS U2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8
XS1 SU VN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
XS2 SU VN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
XS VP SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1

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
