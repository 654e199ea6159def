* ldx_bias: the nA reference, V_TH and V_R and the DAC's dump node and cascode rail, written by hand
.subckt ldx_bias VDD VSS VTH VR VD VC IB1 IB2 IB3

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

.ends ldx_bias
