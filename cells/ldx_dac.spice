* ldx_dac: the one-bit current DAC, written by hand
.subckt ldx_dac VSS IB D DB OUT VD VC

* nMOS mirror 1:1 from the bias current IB, two units a side. XC1 copies the switches' drop into the
* input side, so that both sides' drains sit at VC less a switch's Vgs, about 0.1 V
XC1 IB VC N1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1
XM1a N1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
XM1b N1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
XM2a S IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
XM2b S IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4

* steering: S goes to OUT while D is high and to VD, held at V_TH, while DB is high. The switches are
* the sink's cascode, their gates driven between VSS and VC, so I_DAC holds with OUT down to 0.2 V
XS1 OUT G1 S VSS sky130_fd_pr__nfet_01v8 w=4 l=1
XS2 VD G2 S VSS sky130_fd_pr__nfet_01v8 w=4 l=1

* gate drivers on the VC rail: G1 follows D and G2 follows DB
XI1p G1 DB VC VC sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XI1n G1 DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI2p G2 D VC VC sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XI2n G2 D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.ends ldx_dac
