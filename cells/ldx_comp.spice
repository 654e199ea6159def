* ldx_comp: clocked differential latch comparator with a set-reset latch, written by hand apart from the layout
.subckt ldx_comp VDD VSS CLK INP INN OUTP OUTN

* OUTP is high while INP was above INN at the last rising CLK edge
Xclkb CLK VSS VSS VDD VDD CLKB sky130_fd_sc_hd__inv_1

* tail, on while CLK is high: a small switch, then a long device held on to set the current; the switch
* keeps the clock's edge off TAIL
XMs SW CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMt TAIL VSS SW VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8

* input pair, two units a side
XM1a X1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4
XM1b X1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4
XM2a X2 INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4
XM2b X2 INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4

* regenerative latch; the side whose input is lower charges first, so LP wins when INP is above INN
XM3 LN LP X1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XM4 LP LN X2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XM5 LN LP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XM6 LP LN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1

* reset to VSS while CLK is low
XR1 X1 CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XR2 X2 CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XR3 LN CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XR4 LP CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15

* equal loads on both latch nodes whatever the last decision, then a set-reset latch that holds it
Xbufp LP VSS VSS VDD VDD SB sky130_fd_sc_hd__inv_1
Xbufn LN VSS VSS VDD VDD RB sky130_fd_sc_hd__inv_1
Xset SB OUTN VSS VSS VDD VDD OUTP sky130_fd_sc_hd__nand2_1
Xclr RB OUTP VSS VSS VDD VDD OUTN sky130_fd_sc_hd__nand2_1

.ends ldx_comp
