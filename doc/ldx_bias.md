# ldx_bias: the nA reference, V_TH and V_R

ldx_bias gives the channel its DAC current and its levels, from kit devices only. The reference is a
beta multiplier: two nMOS in weak inversion at 1:8 (nfet_01v8, w=4 l=2 a unit) carry equal currents from
a pMOS mirror, and R_ref under the wide side takes the difference of their Vgs, so I = n Ut ln(8) /
R_ref. R_ref is twelve sky130_fd_pr__res_xhigh_po units of w=0.35 l=14 in series (168 um). At the
drawn 2000 ohm/sq that would be 0.96 MOhm. The kit's model narrows the body (doc/resbank.md, 7.37 kohm
per um at w=0.35), which gives 1.24 MOhm. As a hand check, 1.35 x 25.85 mV x ln 8 / 1.24 MOhm is 58.5 nA,
and the simulation gives 57 nA a branch at tt (IB1, one unit of the two, reads 28.47 nA). The mirror is made of
pfet_01v8_lvt units of w=2 l=4. The regular-Vt pfet_01v8 left VP at 0.27 V at tt, with too little
headroom for the nMOS beneath it (an operating point of the first draft, plain ngspice, /tmp/b13/op_tt.sp). Every output is a number of those units:

| port | units | use |
|---|---|---|
| VTH | 2, into an nMOS diode w=1 l=4 | V_TH for the comparator's INN |
| VR | 4, into 64 um of xhigh_po and an nMOS diode w=0.7 l=8 | V_R for the integrator's reset |
| VD | 3, into a diode like V_TH's | the DAC's dump node: V_TH while the DAC takes its one unit out of it |
| VC | 2, into a diode like V_TH's | the DAC's cascode rail (doc/ldx_dac.md) |
| IB1, IB2, IB3 | 1 each | the DAC currents of three channels, since the tile shares one bias (step 9) |
| VDD, VSS | | supply |

V_R - V_TH is part diode and part I R. The diode part grows from ff to ss, and the I R part shrinks,
so V_R - V_TH moves less than either part. In DAC steps it still moves with R x C. I_DAC goes as
1 / R_ref, so a step of I_DAC x 10 us / C goes as 1 / (R C), and the res and cap corners move together
at the 9 points. The window of 0.3 to 0.7 of a step holds a spread of 2.3. The design spreads 1.8,
centred by the size of V_R's diode.

The start-up is three long pMOS (w=0.42 l=8, in series, gates on VSS) that hold SU high while no
current flows, and XS then pulls VP down. Once the reference runs, two copies of the narrow nMOS sink
about four times the pull-up's current, so SU falls to VSS and XS is off. Without XS, the start-up bench
found the reference stuck at zero current after 1 of its 3 ramps at tt and all 3 at ss (plain ngspice on
the schematic with XS deleted, /tmp/b13/su0_tt.sp and su0_ss.sp). The case was
probed on a copy of the cell and is not a planted fault yet.

The schematic is cells/ldx_bias.spice, written by hand.

## Layout

`gruel tile ldx_bias` runs src/gruel/blocks/ldx_bias.py, on the row and channel builder that ldx_comp and
ldx_dac use (src/gruel/blocks/channel.py). Every device is in a gruel array with its own ring.

| array | devices | pattern | ring |
|---|---|---|---|
| pmos | the 18 pMOS units: P (XP2, on VP), A (VN), T (V_TH), R (V_R), H (VD), C (VC), E F G (IB1 to IB3) | DARTPHCD/DREHFGRD/DCHPTRAD | n-well, VDD |
| nref | XN1 (A) amid XN2a to XN2h (B), the start-up's sink (C) at the ends | DCBBBBABBBBCD | ptap, VSS |
| diodes | XT, XD, XC | DTUVD | ptap, VSS |
| vr_diode, start | XRR; XS | R; S | ptap, VSS |
| pullup1 to pullup3 | XU1 to XU3, one array each, because each has its source where the next has its drain | U | n-well, VDD |
| rref | R_ref: 12 units of xhigh_po w=0.35 l=14 in series, a `gruel resbank` string | DAAAAAAAAAAAAD | ptap, VSS |
| rv | V_R's resistor: 8 units of w=0.35 l=8 | DAAAAAAAAD | ptap, VSS |

The resistor strings have their ports below their row, so they stand in the top row and drop into the
channel. drc, lvs and pex pass in `signoff run signoff/ldx_channel.toml`, and `gruel check
build/ldx_bias` passes. The area is 5630.9 um2 (ldx_bias.area_um2). The first placement, with the pMOS
in two rows beside nref, took 7172.6 um2. The pMOS array is most of it. Each of its rows carries nine
trunks for six units, and the area row is in danger (design review, L22).

## Rows

| row | bench | limit | why |
|---|---|---|---|
| bias_current | benches/bias.sp | 22 to 40 nA | IB1 into 0.5 V, which the DAC mirrors 1:1: at least 20 nA x 1.1 so that 20 nA in never clips, at most 40 nA so that 20 nA still reads half of full scale |
| bias_startup | benches/startup.sp | 0 ramps | 10 us and 1 ms ramps to the point's supply, and 1 ms to 1.1 V; stuck means IB1 under 15 nA or V_TH outside 0.4 to 0.7 V 0.5 ms after the ramp |
| vth_window | benches/bias.sp | 0.45 to 0.65 V | the window of the integrator study (doc/ldx_integ.md) |
| vr_step | benches/bias.sp | 0.3 to 0.7 DAC steps | V_R - V_TH in steps of IB1 x 10 us / C, with C the integrator's four MIM units read by an AC run |
| bias_supply | benches/bias.sp | 1 uA | a quarter of the channel's 4 uA |

The bias bench takes IB1's current out of VD, as the DAC does while its decision is 0, and prints VD -
V_TH (vd_mv). tests/test_bias_bench.py runs both benches on stand-ins with known currents and levels.

## Figures after extraction

`signoff sim signoff/ldx_channel.toml bias -j 8 --out /tmp/b13/e1` and `... startup -j 8 --out
/tmp/b13/e2` ("rc"; 384.2 s user CPU for both; all five rows met):

| corner | vdd | IB1 | V_TH | V_R - V_TH | supply | not started |
|---|---|---|---|---|---|---|
| tt | 1.1 V | 27.91 nA | 0.558 V | 0.476 step | 0.468 uA | 0 |
| tt | 1.2 V | 28.47 nA | 0.559 V | 0.472 step | 0.504 uA | 0 |
| tt | 1.3 V | 29.02 nA | 0.560 V | 0.468 step | 0.550 uA | 0 |
| ss | 1.1 V | 23.75 nA | 0.572 V | 0.627 step | 0.399 uA | 0 |
| ss | 1.2 V | 24.25 nA | 0.573 V | 0.622 step | 0.430 uA | 0 |
| ss | 1.3 V | 24.75 nA | 0.574 V | 0.616 step | 0.471 uA | 0 |
| ff | 1.1 V | 33.57 nA | 0.546 V | 0.352 step | 0.561 uA | 0 |
| ff | 1.2 V | 34.21 nA | 0.547 V | 0.350 step | 0.601 uA | 0 |
| ff | 1.3 V | 34.82 nA | 0.548 V | 0.347 step | 0.654 uA | 0 |

The worst of each row: bias_current 23.75 nA at ss 1.1 V (8 % over 22 nA), vth_window 0.574 V at ss
1.3 V, vr_step 0.347 step at ff 1.3 V (0.047 inside 0.3), bias_supply 0.654 uA at ff 1.3 V. The
extracted figures differ from the schematic's by under 0.05 %.

## Figures (schematic)

`signoff sim signoff/ldx_channel.toml bias -j 8 --out /tmp/b13/s2` and `... startup -j 8 --out
/tmp/b13/u1` (2026-12-23, nproc 8; the startup run was made before VC was added, the
crossings below after):

| corner | vdd | IB1 | V_TH | V_R | V_R - V_TH | supply | not started |
|---|---|---|---|---|---|---|---|
| tt | 1.2 V | 28.48 nA | 0.559 V | 0.694 V | 0.472 step | 0.504 uA | 0 |
| ss | 1.1 V | 23.75 nA | 0.572 V | 0.704 V | 0.627 step | 0.399 uA | 0 |
| ff | 1.3 V | 34.83 nA | 0.548 V | 0.686 V | 0.347 step | 0.654 uA | 0 |

Over the 9 points IB1 reads 23.75 to 34.83 nA, V_TH 0.546 to 0.574 V, V_R - V_TH 0.347 to 0.627 of a
step and the supply 0.399 to 0.654 uA. IB1 rises 4 % from 1.1 to 1.3 V at tt. VD sits within 0.16 mV of
V_TH with the DAC's unit taken out of it. The supply exceeds the channel's goal of 0.5 uA at ff.
The tile shares the bias among three channels.

## Crossings

`signoff sim signoff/crossings/ldx_bias.toml bias -j 7 --out /tmp/b13/xb2` and `... startup -j 7 --out
/tmp/b13/xu2`, once, outside CI, extracted:

| point | IB1 | V_TH | V_R - V_TH | not started |
|---|---|---|---|---|
| ss 1.3 V, res and cap low | 33.55 nA | 0.588 V | 0.368 step | 0 |
| ff 1.1 V, res and cap high | 24.78 nA | 0.532 V | 0.592 step | 0 |
| ss -40 C 1.1 V | 18.00 nA | 0.612 V | 0.641 step | 0 |
| ff 85 C 1.1 V | 40.96 nA | 0.516 V | 0.352 step | 0 |

At -40 C IB1 falls under the 22 nA that 20 nA in needs, and at 85 C it passes 40 nA. Both
temperatures lie beyond the specification's 27 C (design review, L21).

## Not done yet

- A tighter layout (design review, L22).
- A current that holds I_DAC nearer 25.6 nA across process. The loop's predicted gain error is -25.5
  to +7.1 % (doc/ldx_integ.md, Predicted codes with the measured parts).
