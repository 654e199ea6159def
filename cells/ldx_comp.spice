* ldx_comp: clocked latch comparator with an nMOS input pair and a set-reset latch, written by hand apart from the layout
.subckt ldx_comp VDD VSS CLK INP INN OUTP OUTN

* OUTP is high while INP was above INN at the last rising CLK edge

* tail switch, on while CLK is high
XMt TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5

* input pair, two units a side
XM1a X1 INP TAIL VSS sky130_fd_pr__nfet_01v8 w=3 l=2
XM1b X1 INP TAIL VSS sky130_fd_pr__nfet_01v8 w=3 l=2
XM2a X2 INN TAIL VSS sky130_fd_pr__nfet_01v8 w=3 l=2
XM2b X2 INN TAIL VSS sky130_fd_pr__nfet_01v8 w=3 l=2

* One unit a side with its source and drain on CLK. Its channel vanishes as the pair's forms at the rising
* edge, so the gate charge that the pair takes from INP and INN is given back (about 6 mV on 1 pF without it).
XK1 CLK INP CLK VSS sky130_fd_pr__nfet_01v8 w=3 l=2
XK2 CLK INN CLK VSS sky130_fd_pr__nfet_01v8 w=3 l=2

* latch; LN falls first when INP is above INN
XM3 LN LP X1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM4 LP LN X2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM5 LN LP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
XM6 LP LN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5

* reset to VDD while CLK is low
XR1 LN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
XR2 LP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
XR3 X1 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
XR4 X2 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5

* equal loads on both latch nodes, then a set-reset latch that holds the decision
Xbn LN VSS VSS VDD VDD SN sky130_fd_sc_hd__inv_1
Xbp LP VSS VSS VDD VDD SP sky130_fd_sc_hd__inv_1
Xset SN OUTP VSS VSS VDD VDD OUTN sky130_fd_sc_hd__nor2_1
Xclr SP OUTN VSS VSS VDD VDD OUTP sky130_fd_sc_hd__nor2_1

.ends ldx_comp
