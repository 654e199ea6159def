# resbank: a row of xhigh_po resistor strings

    gruel resbank --unit res_xhigh_po:w=0.35,l=20 --pattern DAABBAAD --guard ptap -o build/resbank

resbank is the example of gruel's resistor row, drawn for the kind of matched pair that ldx_bias needs
(a beta-multiplier resistor and the V_TH and V_R taps). Every unit is a straight
sky130_fd_pr__res_xhigh_po body of the same w and l, standing vertically with a contact head above and
below. The units of one group are joined in series in column order, so the string runs up the first
unit, down the second, and so on, with the joins on met1 tracks above and below the heads. Each string's
two ends are its ports, and a dummy (a D at an end of the row) has both heads on VSS. A ptap ring on VSS
surrounds the row and is also the substrate terminal of every unit. In the example string A has four
units and string B two, so R_A is twice R_B with both centred on the row.

| port | what |
|---|---|
| A0, A1 | the ends of string A (4 units): A0 at the lower head of the leftmost A unit |
| B0, B1 | the ends of string B (2 units) |
| VSS | the ptap ring, the substrate terminal of every unit and both ends of each dummy |

A string of n units has its first end below its leftmost unit, and its last end below its rightmost
unit when n is even and above it when n is odd. The netlist lists one X line a unit in the string's
order (XA1 to XA4, nodes A_n1 to A_n3 between them) and leaves the dummies out. The schematic that LVS
uses, tests/cases/resbank.spice, is written by hand.

## The unit

Magic reads poly under urpm and poly_rs as the body and the rest of the poly under urpm as the heads.
gruel draws the unit from the rules in src/gruel/sky130.py, which we read from the kit's Magic
tech file (sky130A.tech) and checked against the generator in sky130A.tcl.

| layer (GDS) | drawn |
|---|---|
| poly (66/20) | w wide, l long plus a 2.08 um head at each end |
| poly_rs (66/13) | the body, w x l. Magic extracts l as this length |
| licon (66/44) | 0.19 x 2 um slots (licon.1b, licon.1c) from the body's edge, 0.52 um apart across the head, 0.08 um inside the poly |
| li, met1 | the head from 0.08 um inside poly_rs to the poly's end, with an mcon array and one via at the outer end |
| urpm (79/20) | the poly grown by 0.2 um, at least 1.27 um wide (urpm.1a) |
| npc (95/20) | the poly grown by 0.095 um |
| psdm (94/20) | the whole hole of the ring, merged with the ring's own implant |

The head is 2.16 um of contact region beyond Magic's body (licon.1c + li.5), because Magic's body
stops 0.08 um short of each poly_rs edge. The same rule sets the shortest l to 0.51 um. At the
generator's lmin of 0.5 um Magic's body is 0.34 um long, which its P+ poly.1a (0.35 um) refuses.
Units stand at 0.21 um apart (poly.2) and at least 0.48 um from the ring's tap (poly.9).

## Sign-off

`signoff run signoff/resbank.toml` passes drc (KLayout and Magic's full rules), lvs, pex, the faults and
the one specification row. The extracted netlist names each unit sky130_fd_pr__res_xhigh_po_0p35 with
l = 20, the drawn poly_rs length.

| figure | tt | ss (res high) | ff (res low) |
|---|---|---|---|
| one unit, extracted, 1.2 V | 147.26 kohm | 169.34 kohm | 125.17 kohm |
| ratio row: abs(R_A / (2 R_B) - 1), limit 0.1 % | 1.8e-5 % | 1.8e-5 % | 1.8e-5 % |
| area (resbank.area_um2) | 174.45 um2 | | |
| wiring (resbank.wiring_fF) | 9.21 fF | | |

The unit is 29 % above the 2000 ohm/sq x l / w = 114.3 kohm of the drawing. The model narrows the body
to w - 0.056 um and then by 0.0672 x (0.69 - w) for current crowding, which leaves 0.271 um, and
shortens it to l - 0.059 um. So the body gives 7.37 kohm per um of length (5.71 on paper), and the two
heads add 112 ohm each.

The bench (benches/resbank_ohms.sp) puts 0.1 V across each string from vdd / 2. With parasitics "c"
the joins carry no resistance in the figure. By the kit's extraction values each join is about 22 ohm
(six mcons and two vias at each end, under 8 squares of met1), and every join is drawn alike, so string
A's three joins against B's one move the ratio by about 0.004 %.

gruel check finds the eight bodies (poly under poly_rs) on their recorded places and checks the ring as
for an nMOS array. The faults guard_removed, guard_cut and guard_uncontacted are planted in the sign-off.
