# ldx_bias: the nA reference, V_TH and V_R

ldx_bias gives the channel its DAC current and its levels, from kit devices only. The reference is a beta
multiplier. Two nMOS in weak inversion at 1:4 (nfet_01v8, w=4 l=2 a unit) carry equal currents from a
pMOS mirror, and R_ref under the wide side takes the difference of their Vgs, so I = n Ut ln(4) / R_ref.
R_ref is two sky130_fd_pr__res_xhigh_po units of w=0.35 l=28 in series (56 um). The kit's model narrows
the body to 7.37 kohm per um at w=0.35 (doc/resbank.md), which gives 413 kohm. As a hand check, with the
slope factor n = 1.31 that the first bias's figures give, 1.31 x 25.85 mV x ln 4 / 413 kohm is 114 nA a
branch. The simulation gives 117.6 nA through R_ref at tt 1.2 V, with 48.5 mV across it (plain ngspice on
the schematic with an ammeter in series, /tmp/nb/opf.sp), so n is 1.35 at this density. Each branch of
the reference is four pMOS units (pfet_01v8_lvt, w=4 l=4), and IB1 is 30.19 nA, a quarter of the branch
to 3 %. Every output is a number of the same units:

| port | units | use |
|---|---|---|
| VTH | 1, into an nMOS diode w=0.85 l=4 | V_TH for the comparator's INN |
| VR | 2, into an nMOS diode w=0.5 l=20 | V_R for the integrator's reset |
| VD | 2, into a diode like V_TH's | the DAC's dump node: V_TH while the DAC takes its one unit out of it |
| VC | 2, into a diode like V_TH's | the DAC's cascode rail (doc/ldx_dac.md), 32 mV above V_TH at tt 1.2 V |
| IB1, IB2, IB3 | 1 each | the DAC currents of three channels, since the tile shares one bias (step 9) |
| VDD, VSS | | supply |

All pMOS are one unit size, because the kit's models come in bins of width and length and a unit of
another width does not scale with its W. A first draft with w=8 units in the reference and w=2 units at
the outputs gave IB1 = 42.8 nA for 114 nA in the branch, a ratio of 2.67 instead of 4 (an ammeter
run of that draft, /tmp/nb/op.sp).

V_R - V_TH is the difference of two diodes' Vgs. V_R's diode carries twice V_TH's current in an eighth of
its W/L, 17 times the current density, so it is near moderate inversion. From ff 1.3 V to ss 1.1 V V_R -
V_TH shrinks by 4 % (0.150 to 0.144 V) while the DAC step grows 1.94 times, so in DAC steps V_R - V_TH
spreads 1.87 over the 9 points, inside the window's 2.33, and the diode widths centre it. The long diode
tracks better than a short one. In schematic sweeps of a draft with w=2 pMOS units (/tmp/nb/sw), four
units into a diode at l=8 spread 1.92, and three units at l=12 spread 1.89. At l=20 a width of 0.42 um
fails the kit model's own parameter check at ss ("Pclm is not positive", plain ngspice at ss), so the
diode is 0.5 um wide.

The start-up is three devices. While no current flows V_TH is at VSS, so the pMOS XU (pfet_01v8, w=0.42
l=1, gate on V_TH) holds SU high and XS pulls VP down. Once the reference runs, V_TH turns XU off and XK
(a diode unit with its gate on VN) holds SU at VSS, so XS is off. A one-device start-up, XU feeding VN
directly, was tried and dropped. With XU at l=4, its leakage at 1.3 V raised IB1 at ff by 0.35 nA and
brought vr_step at ff 1.3 V down to 0.3467 (schematic sweep of the w=2 draft, /tmp/nb/sw/inj4). Without
XS the start-up bench finds the reference stuck at zero current after 1 of its 3 ramps at tt and after
all 3 at ss, at each of the three supplies (`signoff sim` of the startup bench on a copy of the schematic
without XS, /tmp/nb/probe). The case was probed on a copy and is not a planted fault.

The schematic is cells/ldx_bias.spice, written by hand. It holds 32 devices: 18 pMOS units, 5 nMOS of the
pair, 4 diodes, XU, XK, XS and the two resistor units. The first bias had 57 and drew 71 with its
dummies.

## Layout

`gruel tile ldx_bias` runs src/gruel/blocks/ldx_bias.py, on the row and channel builder that ldx_comp and
ldx_dac use (src/gruel/blocks/channel.py). Every device is in a gruel array with its own ring.

| array | devices | pattern | ring |
|---|---|---|---|
| rref | R_ref, two xhigh_po units in series, a `gruel resbank` string | AA | ptap, VSS |
| nref | XN1 (A) amid XN2a to XN2d (B), one column | B/B/A/B/B | ptap, VSS |
| diodes | XK (K), XT (T), XD (U), XC (V), XS (S), one column | K/T/U/V/S | ptap, VSS |
| pmos_ref | XP2 (P, the diode on VP), XP1 (A, VN), XP4 (R, V_R) | AP/PA/RR/AP/PA | n-well, VDD |
| pmos_out | XP8 (H, VD), XP5 to XP7 (E F G, IB1 to IB3), XP3 (T, V_TH), XP9 (C, VC) | CH/EF/GH/TC | n-well, VDD |
| vr_diode | XRR | R | ptap, VSS |
| pullup | XU | U | n-well, VDD |

The resistor string sets the top row's height (35 um). The nMOS arrays are single columns and the pMOS
arrays two columns, so that they stand as tall as the string and the row stays narrow. Only vr_diode (21
um wide, because of its 20 um gate) and XU are left for the bottom row. The pMOS units are w=4 and not
w=2 because the taller units fill the same row height and lower the outputs' mismatch by about 1.4 times
(Mismatch, below). The box is 51.87 x 49.87 um, 2586.8 um2 (ldx_bias.area_um2), against 5630.9 um2 for
the first bias (102.12 x 55.14 um).

No array has dummies. Each dummy is a device that the simulator evaluates in every conversion (0.06 CPU-s
a MOS unit and 0.5 CPU-s a resistor unit, doc/speed.md), and the first bias's layout drew 14. The
string's two units have no poly beside them, which dummies would give for matching. Here only R_ref's
whole value counts, and the res corners move it by more. The string's ring has its via on the x of the
string's VSS end, because between the two units it meets the RS end (`ring_via_x` in the recipe;
tests/test_tile_bias.py shows the block does not route without it).

drc, lvs and pex pass in `signoff run signoff/ldx_channel.toml`, and `gruel check build/ldx_bias` passes.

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

`signoff run signoff/ldx_channel.toml` of 2026-12-23 after the redraw (nproc 8, "rc" extraction of
ldx_bias; 321.6 s wall and 2286 s user CPU for the whole run; all five rows met). This run is called RUN2
in the design review.

| corner | vdd | IB1 | V_TH | V_R - V_TH | supply | not started |
|---|---|---|---|---|---|---|
| tt | 1.1 V | 29.42 nA | 0.535 V | 0.492 step | 0.467 uA | 0 |
| tt | 1.2 V | 30.20 nA | 0.536 V | 0.483 step | 0.479 uA | 0 |
| tt | 1.3 V | 30.96 nA | 0.537 V | 0.474 step | 0.495 uA | 0 |
| ss | 1.1 V | 24.89 nA | 0.548 V | 0.654 step | 0.395 uA | 0 |
| ss | 1.2 V | 25.58 nA | 0.550 V | 0.641 step | 0.406 uA | 0 |
| ss | 1.3 V | 26.26 nA | 0.551 V | 0.628 step | 0.418 uA | 0 |
| ff | 1.1 V | 35.59 nA | 0.523 V | 0.362 step | 0.565 uA | 0 |
| ff | 1.2 V | 36.46 nA | 0.524 V | 0.356 step | 0.579 uA | 0 |
| ff | 1.3 V | 37.32 nA | 0.525 V | 0.350 step | 0.599 uA | 0 |

VD sits within 0.19 mV of V_TH with the DAC's unit taken out of it. IB1 rises 5.2 % from 1.1 to 1.3 V at
tt. Against the first bias (the channel's sign-off RUN of 2026-12-23, the same rows after extraction):

| row | first bias, worst | margin | redrawn bias, worst | margin | change of margin |
|---|---|---|---|---|---|
| bias_current, low end | 23.75 nA, ss 1.1 V | 1.75 nA | 24.89 nA, ss 1.1 V | 2.89 nA | grows by 1.14 nA |
| bias_current, high end | 34.82 nA, ff 1.3 V | 5.18 nA | 37.32 nA, ff 1.3 V | 2.68 nA | shrinks by 2.50 nA |
| vr_step, low end | 0.347 step, ff 1.3 V | 0.047 | 0.350 step, ff 1.3 V | 0.050 | grows by 0.003 |
| vr_step, high end | 0.627 step, ss 1.1 V | 0.073 | 0.654 step, ss 1.1 V | 0.046 | shrinks by 0.027 |
| vth_window | 0.546 to 0.574 V | 0.076 V | 0.523 to 0.551 V | 0.073 V | shrinks by 0.003 V |
| bias_startup | 0 ramps | | 0 ramps | | none |
| bias_supply | 0.654 uA, ff 1.3 V | 0.346 uA | 0.599 uA, ff 1.3 V | 0.401 uA | grows by 0.055 uA |

The two margins that the redraw had to keep, vr_step at ff 1.3 V and bias_current at ss 1.1 V, both grow.
The current spreads a little more over process (1.50 against 1.47 from ss 1.1 V to ff 1.3 V), which was
not traced further, so its high end comes nearer 40 nA and V_R - V_TH's high end nearer 0.7 step. The
DAC's rows, which read IB1, VD and VC, are in doc/ldx_dac.md.

## Mismatch

`signoff sim signoff/study/bias_mc.toml bias_mc --samples 40 -j 8`, outside CI, at tt 1.2 V, the three
outputs each into 0.5 V (benches/study/bias_mc.sp):

| netlist | sigma of IB1 - IB2 | sigma of IB1 - IB3 | sigma of IB1 |
|---|---|---|---|
| extracted "rc" (/tmp/nb/mc3) | 5.54 % (mean -1.69 %) | 6.61 % (mean 0.22 %) | 1.70 nA |
| schematic (/tmp/nb/mc4) | 5.42 % (mean 1.28 %) | 5.56 % (mean -0.10 %) | 1.81 nA |

Each output is one pfet_01v8_lvt unit of w=4 l=4 (16 um2 of gate), and the three take 3 of the 8 units of
pmos_out, whose unit cell is 4.84 x 7.92 um (38 um2 a unit with its trunks, 115 um2 for the three). The
means lie within their scatter of zero, so no output is offset by the layout. With units of w=2 l=4 the
same bench gave 7.94 % and 8.33 % (extracted, /tmp/nb/mc1), and design review U3 found 6.73 % for the
first bias's units. Forty samples fix a sigma to about 11 %, and the extracted and the schematic draws
differ because extraction renumbers the devices, so the two columns agree within their scatter. The rows
of signoff/study/bias_mc.toml hold these sigmas against 5 % as stretch rows, printed and gating nothing.
The gain mismatch of the tile (about 4,800 um2 of matched gate for +-5 %, the architecture's Budgets)
stays a stretch row.

## Crossings

`signoff sim signoff/crossings/ldx_bias.toml bias startup -j 4 --out /tmp/nb/x2`, once, outside CI,
extracted:

| point | IB1 | V_TH | V_R - V_TH | supply | not started |
|---|---|---|---|---|---|
| ss 1.3 V, res and cap low | 35.58 nA | 0.565 V | 0.389 step | 0.565 uA | 0 |
| ff 1.1 V, res and cap high | 26.29 nA | 0.509 V | 0.588 step | 0.417 uA | 0 |
| ss -40 C 1.1 V | 18.74 nA | 0.592 V | 0.664 step | 0.297 uA | 0 |
| ff 85 C 1.1 V | 43.60 nA | 0.490 V | 0.356 step | 0.696 uA | 0 |

At the crossings of res and cap every row holds. At -40 C IB1 falls under the 22 nA that 20 nA in needs,
and at 85 C it passes 40 nA, as with the first bias (18.00 and 40.96 nA). Both temperatures lie beyond
the specification's 27 C (design review, L21). V_TH reads 0.490 V at 85 C, 40 mV inside its window.

## Cost

One 10 nA conversion of the loop (benches/study/loop_cost.sp, the comparator an XSPICE stand-in) costs
2.84 CPU-s more with this bias than with ideal sources on the schematic, and 3.39 CPU-s more extracted
"c" (medians of three runs), against 13.46 and 18.47 CPU-s with the first bias. The target of 3 CPU-s is
met on the schematic and missed by 0.39 CPU-s on "c". The measurement, its commands and what would close
the miss are in doc/speed.md, The bias's share.

## Not done yet

- A current that holds I_DAC nearer 25.6 nA across process. The loop's predicted gain error rests on the
  first bias's currents (doc/ldx_integ.md, Predicted codes with the measured parts).
