* resbank: schematic of the example resistor row, written by hand for LVS
*   gruel resbank --unit res_xhigh_po:w=0.35,l=20 --pattern DAABBAAD --guard ptap -o build/resbank
* String A is four units in series from A0 to A1, string B two units from B0 to B1. The third pin of
* every unit is the substrate, which the ptap ring ties to VSS. The two dummies are left out.
.subckt resbank A0 A1 B0 B1 VSS
XRA1 A0 mida1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=20
XRA2 mida1 mida2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=20
XRA3 mida2 mida3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=20
XRA4 mida3 A1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=20
XRB1 B0 midb1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=20
XRB2 midb1 B1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=20
.ends resbank
