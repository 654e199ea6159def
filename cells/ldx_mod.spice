* ldx_mod: the one-bit sigma-delta loop of four cells, written by hand apart from the layout
.subckt ldx_mod VDD VSS CLK START IIN BS

* the photodiode's current into the integrating node OUT, reset to VR while START is high
Xinteg VDD VSS IIN OUT START VR ldx_integ

* the decision BS, held from one rising CLK to the next, is 1 while OUT was above VTH
Xcomp VDD VSS CLK OUT VTH BS DB ldx_comp

* while BS is 1, I_DAC is taken out of OUT for the cycle; while it is 0, out of VD
Xdac VSS IB BS DB OUT VD VC ldx_dac

* IB2 and IB3 feed the other channels of a tile; alone, they are tied to VDD
Xbias VDD VSS VTH VR VD VC IB VDD VDD ldx_bias

.ends ldx_mod
