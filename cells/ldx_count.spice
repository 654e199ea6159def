* ldx_count: the 9-bit count of decisions, sky130_fd_sc_hd cells, written by hand apart from the layout
.subckt ldx_count VDD VSS CLK BS EN START Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8

* START clears every flop; a decision of 1 counts at the next rising CLK while EN is high
Xclear START VSS VSS VDD VDD RESETB sky130_fd_sc_hd__inv_1
Xcount BS EN VSS VSS VDD VDD BEN sky130_fd_sc_hd__and2_1
Xtoggle Q0 BEN VSS VSS VDD VDD D0 sky130_fd_sc_hd__xor2_1

* a ripple counter: the first stage toggles on CLK, each later one when the stage before falls
XF0 CLK D0 RESETB VSS VSS VDD VDD Q0 QN0 sky130_fd_sc_hd__dfrbp_1
XF1 QN0 QN1 RESETB VSS VSS VDD VDD Q1 QN1 sky130_fd_sc_hd__dfrbp_1
XF2 QN1 QN2 RESETB VSS VSS VDD VDD Q2 QN2 sky130_fd_sc_hd__dfrbp_1
XF3 QN2 QN3 RESETB VSS VSS VDD VDD Q3 QN3 sky130_fd_sc_hd__dfrbp_1
XF4 QN3 QN4 RESETB VSS VSS VDD VDD Q4 QN4 sky130_fd_sc_hd__dfrbp_1
XF5 QN4 QN5 RESETB VSS VSS VDD VDD Q5 QN5 sky130_fd_sc_hd__dfrbp_1
XF6 QN5 QN6 RESETB VSS VSS VDD VDD Q6 QN6 sky130_fd_sc_hd__dfrbp_1
XF7 QN6 QN7 RESETB VSS VSS VDD VDD Q7 QN7 sky130_fd_sc_hd__dfrbp_1
XF8 QN7 QN8 RESETB VSS VSS VDD VDD Q8 QN8 sky130_fd_sc_hd__dfrbp_1

.ends ldx_count
