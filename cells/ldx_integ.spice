* ldx_integ: pMOS current-mirror integrator with its reset switch, written by hand apart from the layout
.subckt ldx_integ VDD VSS IIN OUT START VR

* M1, diode-connected at the photodiode
XM1a IIN IIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20
XM1b IIN IIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20

* M2, N = 1, into the integration capacitor
XM2a OUT IIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20
XM2b OUT IIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20

* C, four MIM units with the top plate on OUT
XC0 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC3 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* M3, a transmission gate to VR while START is high
XM3n OUT START VR VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15
XM3p OUT STARTB VR VDD sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.5
XM4n STARTB START VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15
XM4p STARTB START VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.5

.ends ldx_integ
