# ldx_comp: the clocked latch comparator

ldx_comp decides at each rising CLK edge whether INP (the integrator's node) is above INN (V_TH), and
holds the decision on OUTP and OUTN for the whole cycle. It is a StrongARM latch with an nMOS input
pair. While CLK is low the tail switch is off and four pMOS switches hold the latch nodes LN and LP and
the pair's drains X1 and X2 at VDD.
At the rising edge the tail switch pulls the pair's common source to VSS. The side whose input is higher
discharges its X node first, and the cross-coupled latch regenerates, so LN falls when INP is above INN.
Two kit inverters give LN and LP equal loads, and a set-reset latch of two kit nor2 holds the result
through the reset phase. Once the latch has settled no current flows, so the supply current is the
charge of its nodes. The schematic is cells/ldx_comp.spice, written by hand.

| port | direction | use |
|---|---|---|
| VDD, VSS | supply | |
| CLK | input | the channel's 100 kHz clock; decides at the rising edge |
| INP | input | the integrator's node (OUT of ldx_integ) |
| INN | input | V_TH from ldx_bias |
| OUTP, OUTN | output | the decision, full swing, held for the cycle; OUTP high when INP was above INN |

| device | size | note |
|---|---|---|
| input pair (XM1a, XM1b, XM2a, XM2b) | nfet_01v8 w=3 l=2, two units a side | sets the offset (below) |
| neutralising units (XK1 on INP, XK2 on INN) | nfet_01v8 w=3 l=2, source and drain on CLK | cancel the pair's gate charge (below) |
| tail switch (XMt) | nfet_01v8 w=1 l=0.5, gate on CLK | |
| latch (XM3 to XM6) | nfet_01v8 and pfet_01v8, w=1 l=0.5 | |
| reset (XR1 to XR4) | pfet_01v8 w=1 l=0.5, gate on CLK | LN, LP, X1 and X2 to VDD |
| buffers, set-reset latch | sky130_fd_sc_hd inv_1 (2) and nor2_1 (2) | kit cells |

The cell holds 15 transistors of its own and 12 in the kit cells, every one regular-Vt. It needs no
inverted clock: the tail switch is an nMOS and the reset devices are pMOS, both on CLK.

## Why it was redrawn

The first comparator had a pMOS pair of w=8 l=4 units, a tail current set by a long device, a reset of
the latch nodes to VSS, and a set-reset latch of two nand2 behind three inverters. It met its six rows,
but it was the costliest part of a conversion and it upset the bias:

- Its latch regenerated over hundreds of ns on a few tens of nA of tail current, and each clock edge
  took about 150 Newton iterations more than the same loop with an ideal comparator. A 10 nA conversion
  of the loop's schematics (benches/study/loop_cost.sp with the stand-in replaced by ldx_comp, a copy
  kept outside the project) took 102,140 iterations against 51,633 with the stand-in.
- At the falling edge its pair's drains fell from VDD to VSS while the common source was still at VDD.
  The inversion charge of 64 um2 of gate a side left through INN and dropped V_TH by 330 mV for about
  50 ns. That turned on the bias's start-up device (its gate is on V_TH), which pulled VP down and ran
  every output of the bias high for about a microsecond, so the DAC took more charge in each cycle. The
  loop read 71 at 10 nA instead of the 87 it read with the stand-in or with V_TH driven by an ideal
  source at the comparator (design review, L23).

The nMOS pair sits in weak inversion at V_TH, so its channel charge, and with it the kick, is small,
and the kit's mismatch coefficient for nfet_01v8 (sw_mm_vth0, 3.36 mV um) is a third of pfet_01v8_lvt's
(10.89 mV um), so the pair reaches a lower offset on a fifth of the gate area. The latch decides in tens
of ns and draws no current once decided.

Trials on the way, each a schematic conversion of the loop at tt 1.2 V and the comparator's benches on
its schematic (runs in /tmp/w20: the loop runs l_orig, p1, l_sa1 to l_s9 and l_final from copies of
benches/study/loop_cost.sp with the comparator in place of the stand-in; the comparator's benches in
sch1, sch2o, sch3, p4 to p8e and ps9; none kept in the project):

| trial | iterations, 10 nA | code | what it showed |
|---|---|---|---|
| first comparator | 102,140 | 71 | V_TH kicked, the bias's start-up fired |
| first comparator, V_TH ideal at its INN | 173,421 | 87 | the code comes back; the cost does not fall |
| nMOS StrongARM, nfet_01v8_lvt pair w=4 l=2, nand2 straight on the latch | 101,971 | 88 | 9 wrong decisions at 1 mV: a nand2 input's load depends on the held state |
| the same with two inverters and nor2 | 76,204 | 88 | mean offset +12.5 mV (pair's gate charge), row missed at 19.7 mV |
| switches at the pair's drains, no tail | 57,838 | 88 | the drains' charge flattened X1 and X2 in 1 ns, 8 wrong decisions |
| nfet_01v8 pair w=3 l=1, no reset of X1 and X2 | 66,296 | 87 | offset 3.9 mV mean, 9.68 mV worst: 0.32 mV of margin |
| nfet_01v8 pair w=3 l=2 with one neutralising unit a side | 79,350 | 87 | offset 0.8 mV mean, 4.85 mV worst |
| the same with reset devices of w=1 | 80,461 | 87 | |

The iterations of a run vary by about 10 % with small changes that do nothing to the circuit (the
trials of the reset's and the tail's lengths read 85,716 to 134,740), so only the large steps in this
table are findings. The cost of the block as drawn is in doc/speed.md (The loop as one block).

## Offset and its neutralisation

The offset bench holds INP on 1 pF through 1 TOhm and INN on a source, as the integrator and the bias
do, so any charge that the pair's gate draws from INP before the decision is part of the offset. At the
rising edge the common source falls by about 0.35 V, a channel forms under the pair's gates, and INP
drops by a few mV while the latch decides. On the schematic without mismatch the offset was +2.8 mV with
a pair of w=3 l=1 units and +5.9 mV with w=3 l=2 (`offset --schematic --samples 0`, runs /tmp/w20/pg3_1
to pg12_0.5), about 0.9 mV a um2 of gate a side, so a larger pair
would have bought less sigma than it cost in mean.

A unit of the pair's size with its source and drain on CLK gives that charge back. While CLK is low its
gate at V_TH sees its channel at VSS, and as CLK rises the channel vanishes just as the pair's forms.
One unit a side (half the pair's area) brought the offset without mismatch to -0.38 mV at tt, -0.34 mV
at ss and -0.40 mV at ff with the w=3 l=1 pair (/tmp/w20/pn3_1), and to 0.08, 0.11 and 0.08 mV with the
w=3 l=2 pair (/tmp/w20/ps9), both before the reset of X1 and X2 was added. The
units sit at the ends of the pair's array (pattern `KABBAL`), where dummies would stand.

Hand check of the mismatch: one w=3 l=2 unit has sigma(Vt) = 3.356 / sqrt(6) = 1.37 mV, two units a
side 0.97 mV, and the difference of the two sides 1.37 mV. The 30 samples read 1.53 mV on the schematic
and 1.59 to 1.60 mV extracted; the latch's devices add the rest.

## Layout

`gruel tile ldx_comp` runs src/gruel/blocks/ldx_comp.py with the two-row builder of the channel's cells
(src/gruel/blocks/channel.py). Every transistor is in a gruel array with its own guard ring.

| array | devices | pattern | trunks, verticals |
|---|---|---|---|
| pair | XM1a, XM1b (A), XM2a, XM2b (B), XK1 (K), XK2 (L) | KABBAL | trunks X1, INP, CK, INN, X2 above and TAIL, VSS, CLK below; verticals INP, X1, CK, TAIL left and INN, X2, CLK right |
| latch_n | XM3 (A), XM4 (B) | AB | trunks LP, LN above and X2, VSS, X1 below |
| tail | XMt (T) | T | |
| latch_p | XR1 (Y), XM5 (A), XM6 (B), XR2 (Z) | YABZ | trunks CLK, VDD, LP, LN, VDD, so a supply lies between CLK and the latch nodes |
| reset_x | XR3 (W), XR4 (X) | WX | trunks CLK, VDD, X1, X2, VDD |

The pair, latch_n and tail stand in the bottom row. latch_p, reset_x and the kit cells (a tap, bn, bp, set, clr,
a tap) stand in the top row. The channel's tracks are, bottom first, TAIL, VSS, X1, X2, VSS, LN, LP, VSS,
VDD, SN, SP, OUTP, OUTN, CLK: both pairs of the latch's nodes lie between VSS tracks, and the nets that
switch at the rising edge lie at the ends. The neutralising units' drains have a trunk of their own (CK)
above the pair, joined to CLK in the channel.

The latch decides on 1 mV, so the layout was balanced by reading the extracted netlist's coupling
capacitors between pairs of nets (sums of the wiring capacitors, fF) and by the extracted offset bench.
Each row below is the project with that layout, `signoff sim signoff/ldx_channel.toml comp offset
kick -j 7 --out RUN` (2026-12-24); the 85 C figure is `signoff sim signoff/crossings/ldx_comp.toml comp
kick --out /tmp/w20/xc`. The capacitances are sums over `signoff extract`'s netlist of each layout:

| layout | X1, X2 to CLK | X1, X2 to TAIL | X1, X2 in all | offset, 30 samples, tt | decision_errors | run |
|---|---|---|---|---|---|---|
| first placement: CK trunk beside X2, tail in the latch's array, no reset of X1 and X2 | 0.51, 2.46 | 0.81, 0.56 | | mean -5.7 mV, -10.80 mV worst | 7 at every point | /tmp/w20/cx |
| symmetric trunks, tail on its own | 0.97, 0.69 | 0.68, 0.55 | 13.53, 14.97 | mean -2.4 mV, -7.31 mV worst | 0, but 2 at ff 85 C 1.1 V | /tmp/w20/cx2, xc |
| X1 and X2 verticals nearest the array | 0.43, 0.40 | 0.87, 0.56 | | mean -4.5 mV, -8.14 mV worst | 6 or 7 at every point | /tmp/w20/cx3 |
| the latch's sources in mirrored order (X2, VSS, X1) | 0.98, 0.68 | 0.68, 0.55 | 13.88, 14.60 | mean -2.4 mV, -6.00 mV worst | 2 at ss 1.1 V | /tmp/w20/cx5 |
| the same with X1 and X2 reset to VDD (kept) | 1.20, 0.96 | 0.68, 0.55 | 17.49, 18.28 | mean -0.2 mV, -5.00 mV worst | 0 | /tmp/w20/cx6 |

Without a reset of its own, each X node started an evaluation a threshold below VDD, and the latch's
nMOS conducted at once, so the pair had little time to build up the difference before the latch took
over. A few tenths of a fF of difference between X1 and X2 then decided a 1 mV input. Reset to VDD, X1
and X2 must fall by a threshold first, and the pair's gain in that time carries the decision. The 85 C
case of the second layout was a 1 mV cycle after 100 mV read wrong, where the rising edge lifted X1 by
30 mV more than X2.

| figure | value |
|---|---|
| size | 35.975 x 26.07 um, 937.87 um2 (signoff figure ldx_comp.area_um2), against 45 x 27 um in the floorplan and 1739 um2 before |
| drc, lvs, pex | pass (`signoff run signoff/ldx_channel.toml --only drc,lvs,pex`, 2026-12-24) |
| parasitics | "rc" |
| gruel check build/ldx_comp | passes: the pattern and guard ring of each of the 5 arrays, and the 7 ports |

## Rows

The rows are in signoff/ldx_channel.toml. Each limit keeps a margin of at least 2 against what the
channel tolerates.

| row | bench | limit | why |
|---|---|---|---|
| decision_errors | benches/comp.sp | 0 | 21 cycles at +-1 mV and +-100 mV from V_TH: the first straight after the operating point, and a 1 mV cycle after 100 mV of either sign (memory) |
| decision_time | benches/comp.sp | 2500 ns | rising CLK to OUTP at 1 mV, worst cycle; the latch resets 5 us after the edge |
| comp_supply | benches/comp.sp | 0.1 uA | a fifth of the channel's 0.5 uA goal |
| comp_offset | benches/offset.sp | -10 to 10 mV, mean +- 3 sigma of 30 mismatch samples | within +-32 mV no code of the loop moves by more than one count (below) |
| kickback_above, kickback_below | benches/kick.sp | -0.25 to 0.25 fC a cycle | 1 fC a cycle is one count at 0 nA; zero_code has a margin of one count |

benches/comp.sp and benches/kick.sp are written by benches/make_comp_bench.py and
benches/make_kick_bench.py. The decision bench runs with reltol=1e-4. The offset bench decides once a
step from the operating point and bisects INP less V_TH 14 times over +-50 mV. tests/test_comp_bench.py
runs the decision bench on a behavioural comparator with a known offset and delay.

## Figures after extraction

`signoff sim signoff/ldx_channel.toml comp offset kick -j 7 --out /tmp/w20/cx6` (2026-12-24, nproc 8,
"rc" extraction of the layout as drawn; all six rows met). The peak on INP is the kick bench's own
figure, printed but not a row:

| corner | vdd | decision_errors | decision_time | supply | kickback above / below | peak on INP |
|---|---|---|---|---|---|---|
| tt | 1.1 V | 0 | 257.0 ns | 11.0 nA | 0.0014 / 0.0014 fC | 7.8 mV |
| tt | 1.2 V | 0 | 243.8 ns | 11.8 nA | 0.0015 / 0.0013 fC | 8.0 mV |
| tt | 1.3 V | 0 | 241.5 ns | 12.8 nA | 0.0015 / 0.0011 fC | 8.0 mV |
| ss | 1.1 V | 0 | 402.0 ns | 10.9 nA | 0.0011 / 0.0011 fC | 7.6 mV |
| ss | 1.2 V | 0 | 380.4 ns | 11.7 nA | 0.0018 / 0.0014 fC | 7.7 mV |
| ss | 1.3 V | 0 | 372.6 ns | 12.6 nA | 0.0019 / 0.0012 fC | 7.8 mV |
| ff | 1.1 V | 0 | 160.2 ns | 11.2 nA | 0.0015 / 0.0014 fC | 8.2 mV |
| ff | 1.2 V | 0 | 155.4 ns | 12.3 nA | 0.0014 / 0.0013 fC | 8.2 mV |
| ff | 1.3 V | 0 | 154.8 ns | 13.9 nA | 0.0012 / 0.0010 fC | 8.3 mV |

| row | worst before (first comparator, RUN) | worst now | margin now |
|---|---|---|---|
| decision_errors | 0 | 0 | |
| decision_time | 1332.5 ns, ss 1.1 V | 402.0 ns, ss 1.1 V | 2098 ns |
| comp_supply | 49.8 nA, ff 1.3 V | 13.9 nA, ff 1.3 V | 86.1 nA |
| comp_offset | -9.48 mV, tt 1.3 V | -5.00 mV, tt 1.3 V | 5.00 mV |
| kickback_above | -0.0215 fC, ff 1.3 V | 0.0019 fC, ss 1.3 V | 0.248 fC |
| kickback_below | -0.0224 fC, ff 1.3 V | 0.0014 fC, ff 1.1 V | 0.249 fC |

comp_offset over the 30 samples at tt: -2.89 to 2.96 mV at 1.1 V, -2.97 to 2.63 mV at 1.2 V, -3.05 to
2.36 mV at 1.3 V (sigma 1.45 to 1.53 mV). Without mismatch it reads -0.58 mV at tt, -0.49 mV at ss and
-0.69 mV at ff 1.3 V (`--samples 0 --out /tmp/w20/o_X5`). decision_time is 2.5 to 4 times the schematic's because X1 and X2
carry about 17 fF of wiring each, which the pair discharges before the latch starts.

## Figures (schematic)

`signoff sim signoff/ldx_channel.toml comp kick --schematic -j 4 --out /tmp/w20/sfin2` and `... offset
--schematic -j 4 --out /tmp/w20/sfo2` (2026-12-24, nproc 8):

| corner | vdd | decision_errors | decision_time | supply | kickback above / below | peak on INP |
|---|---|---|---|---|---|---|
| tt | 1.1 V | 0 | 58.9 ns | 4.24 nA | 0.0022 / 0.0020 fC | 5.7 mV |
| tt | 1.2 V | 0 | 57.1 ns | 4.51 nA | 0.0021 / 0.0020 fC | 5.7 mV |
| tt | 1.3 V | 0 | 58.7 ns | 4.85 nA | 0.0020 / 0.0019 fC | 5.7 mV |
| ss | 1.1 V | 0 | 102.4 ns | 4.10 nA | 0.0021 / 0.0020 fC | 5.3 mV |
| ss | 1.2 V | 0 | 96.8 ns | 4.34 nA | 0.0020 / 0.0018 fC | 5.3 mV |
| ss | 1.3 V | 0 | 90.8 ns | 4.62 nA | 0.0019 / 0.0019 fC | 5.3 mV |
| ff | 1.1 V | 0 | 43.2 ns | 4.44 nA | 0.0023 / 0.0020 fC | 6.1 mV |
| ff | 1.2 V | 0 | 36.6 ns | 4.82 nA | 0.0024 / 0.0022 fC | 6.1 mV |
| ff | 1.3 V | 0 | 39.5 ns | 5.55 nA | 0.0023 / 0.0021 fC | 6.1 mV |

Offset over 30 samples at tt: -2.70 to 4.43 mV at 1.1 V, -2.62 to 4.44 mV at 1.2 V, -2.58 to 4.43 mV at
1.3 V (sigma 1.54 mV); the worst is 5.26 mV. Without mismatch it reads +0.65 mV at tt.

What offset costs was taken from the behavioural loop (`PYTHONPATH=src python3
benches/study/offset_cost.py`, model.py's loop with the comparator's threshold moved, tt 1.2 V):

| offset | 0 nA | 2.5 nA | 10 nA | 20 nA |
|---|---|---|---|---|
| -32 mV | 1 | 27 | 103 | 203 |
| 0 | 1 | 27 | 103 | 203 |
| +16 mV | 1 | 27 | 103 | 202 |
| +32 mV | 1 | 27 | 103 | 202 |
| +64 mV | 1 | 26 | 102 | 202 |

## Kick at large overdrive

In the loop OUT sits up to a DAC step (about 0.25 V) away from V_TH at a decision. The kick bench's
deck, run on copies with INP 250 mV above and below V_TH (plain ngspice on the extracted runs of
/tmp/w20/cx6, the copies in /tmp/w20/kl6, 2026-12-24), read a peak on INP of 14.6 mV above and 5.1 mV below at tt 1.2 V, 14.1 and
4.7 mV at ss 1.1 V and 15.1 and 5.4 mV at ff 1.3 V, with a net charge of at most 0.003 fC a cycle. In a
10 nA conversion of ldx_mod (extracted "c", tt 1.2 V, the run of doc/speed.md written out by plain
ngspice in /tmp/w20/vp2), OUT rose by at most 6.6 mV in the microsecond after a rising edge when it sat 0.15 to 0.35 V
under V_TH, where the first comparator lifted it by 72 to 90 mV in a deck of the joined cells.

V_TH takes the kick of INN, on a node of about 100 fF that the bias holds through a diode. It jumps by
up to 85 mV for a few ns at each CLK edge (the neutralising unit's and the reset devices' share of the
clock) and is back within 5 mV after 50 ns. While the pair's drains fall it sits 10 to 28 mV low, so
the loop decides about 15 mV under V_TH, well inside the 32 mV that moves no code by more than one
count. The bias's start-up device stays off: the conversion read 86 where the comparator's stand-in
reads 87 (doc/speed.md).

## Crossings

Run once outside CI on the extracted netlist, from signoff/crossings/ldx_comp.toml:
`signoff sim signoff/crossings/ldx_comp.toml comp kick -j 7 --out /tmp/w20/xc6` and `... offset
--samples 0 -j 7 --out /tmp/w20/xo6` (2026-12-24). Temperatures other than 27 C are beyond the
specification, for information.

| point | decision_errors | decision_time | supply | offset, no mismatch | kickback above / below | peak on INP |
|---|---|---|---|---|---|---|
| ss 1.3 V, res and cap low | 0 | 372.6 ns | 12.6 nA | -0.87 mV | 0.0019 / 0.0012 fC | 7.8 mV |
| ff 1.1 V, res and cap high | 0 | 160.2 ns | 11.2 nA | -0.33 mV | 0.0015 / 0.0014 fC | 8.2 mV |
| ss -40 C 1.1 V | 0 | 2923 ns | 9.4 nA | none: no decision 3 us after the edge | 0.0011 / 0.0011 fC | 6.0 mV |
| ff 85 C 1.1 V | 0 | 64.5 ns | 13.0 nA | -0.05 mV | 0.0015 / 0.0014 fC | 9.7 mV |

The comparator holds no kit resistor or capacitor, so res and cap move nothing but the extraction.
At ss, -40 C and 1.1 V the regular-Vt pair sits deep in weak inversion at V_TH: the decision takes
2923 ns, over the row's 2500 ns (the first comparator took 3307 ns there), and at -0.4 mV the offset
bench found no decision 3 us after the edge and stopped. All 21 decisions are right, and they come
2 us before the reset. The case stays listed (design review, L18). On the schematic the same point
decides in 737 ns (`... comp --schematic --corner ss_cold`); the extracted X nodes' wiring sets the
pace.

## Not done yet

- The slow decision at ss, -40 C and 1.1 V (Crossings; design review, L18).
