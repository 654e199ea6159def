# ldx_comp: the clocked latch comparator

ldx_comp decides at each rising CLK edge whether INP (the integrator's node) is above INN (V_TH), and
holds the decision on OUTP and OUTN for the whole cycle. It is a StrongARM latch with an nMOS input
pair. While CLK is low the tail switch is off and two pMOS switches hold the latch nodes LN and LP at
VDD, and the pair's drains X1 and X2 follow them through the latch's nMOS to about VDD less a threshold.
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
| reset (XR1, XR2) | pfet_01v8 w=1 l=0.5, gate on CLK | |
| buffers, set-reset latch | sky130_fd_sc_hd inv_1 (2) and nor2_1 (2) | kit cells |

The cell holds 13 transistors of its own and 12 in the kit cells, every one regular-Vt. It needs no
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
(10.89 mV um), so the pair needs a fifth of the gate area for the same offset. The latch decides in tens
of ns and draws no current once decided.

Trials on the way, each a schematic conversion of the loop at tt 1.2 V and the comparator's benches on
its schematic (runs in /tmp/w20, not kept):

| trial | iterations, 10 nA | code | what it showed |
|---|---|---|---|
| first comparator | 102,140 | 71 | V_TH kicked, the bias's start-up fired |
| first comparator, V_TH ideal at its INN | 173,421 | 87 | the code comes back; the cost does not fall |
| nMOS StrongARM, nfet_01v8_lvt pair w=4 l=2, nand2 straight on the latch | 101,971 | 88 | 9 wrong decisions at 1 mV: a nand2 input's load depends on the held state |
| the same with two inverters and nor2 | 76,204 | 88 | mean offset +12.5 mV (pair's gate charge), row missed at 19.7 mV |
| switches at the pair's drains, no tail | 57,838 | 88 | the drains' charge flattened X1 and X2 in 1 ns, 8 wrong decisions |
| nfet_01v8 pair w=3 l=1, no reset of X1 and X2 | 66,296 | 87 | offset 3.9 mV mean, 9.68 mV worst: 0.32 mV of margin |
| nfet_01v8 pair w=3 l=2 with one neutralising unit a side | 79,350 | 87 | offset 0.8 mV mean, 4.85 mV worst |
| the cell as drawn (reset devices w=1) | 80,461 | 87 | |

The iterations of a run vary by about 10 % with small changes that do nothing to the circuit (the
trials of the reset's and the tail's lengths read 85,716 to 134,740), so only the large steps in this
table are findings. The cost of the block as drawn is in doc/speed.md (The loop as one block).

## Offset and its neutralisation

The offset bench holds INP on 1 pF through 1 TOhm and INN on a source, as the integrator and the bias
do, so any charge that the pair's gate draws from INP before the decision is part of the offset. At the
rising edge the common source falls by about 0.35 V, a channel forms under the pair's gates, and INP
drops by a few mV while the latch decides. On the schematic without mismatch the offset was +2.8 mV with
a pair of w=3 l=1 units and +5.9 mV with w=3 l=2, about 0.9 mV a um2 of gate a side, so a larger pair
would have bought less sigma than it cost in mean.

A unit of the pair's size with its source and drain on CLK gives that charge back. While CLK is low its
gate at V_TH sees its channel at VSS, and as CLK rises the channel vanishes just as the pair's forms.
One unit a side (half the pair's area) brought the offset without mismatch to -0.38 mV at tt, -0.34 mV
at ss and -0.40 mV at ff with the w=3 l=1 pair, and to 0.08, 0.11 and 0.08 mV with the w=3 l=2 pair. The
units sit at the ends of the pair's array (pattern `KABBAL`), where dummies would stand.

Hand check of the mismatch: one w=3 l=2 unit has sigma(Vt) = 3.356 / sqrt(6) = 1.37 mV, two units a
side 0.97 mV, and the difference of the two sides 1.37 mV. The 30 samples read 1.53 mV on the schematic
and 1.59 to 1.60 mV extracted; the latch's devices add the rest.

## Layout

`gruel tile ldx_comp` runs src/gruel/blocks/ldx_comp.py with the two-row builder of the channel's cells
(src/gruel/blocks/channel.py). Every transistor is in a gruel array with its own guard ring.

| array | devices | pattern | trunks, verticals |
|---|---|---|---|
| pair | XM1a, XM1b (A), XM2a, XM2b (B), XK1 (K), XK2 (L) | KABBAL | top X1, INP, CK, INN, X2; bottom TAIL, VSS, CLK; verticals X1, INP, TAIL, CK left and X2, INN, CLK right |
| latch_n | XM3 (A), XM4 (B) | AB | top LP, LN; bottom X1, VSS, X2 |
| tail | XMt (T) | T | |
| latch_p | XR1 (Y), XM5 (A), XM6 (B), XR2 (Z) | YABZ | CLK, VDD, LP, LN, VDD, so a supply lies between CLK and the latch nodes |

The pair, latch_n and tail stand in the bottom row. latch_p and the kit cells (a tap, bn, bp, set, clr,
a tap) stand in the top row. The channel's tracks are, bottom first, TAIL, VSS, X1, X2, VSS, LN, LP, VSS,
VDD, SN, SP, OUTP, OUTN, CLK: both pairs of the latch's nodes lie between VSS tracks, and the nets that
switch at the rising edge lie at the ends. The neutralising units' drains have a trunk of their own (CK)
above the pair, joined to CLK in the channel.

The latch decides on a few mV, so the layout was balanced by reading the extracted netlist's coupling
capacitors on each pair of nodes (fF, sums of the wiring capacitors between the two nets):

| layout | X1 to CLK | X2 to CLK | LN to CLK | LP to CLK | offset, 30 samples, tt |
|---|---|---|---|---|---|
| first placement: CK trunk beside X2, tail in the latch's array | 0.51 | 2.46 | 1.95 | 2.20 | mean -5.7 mV, -10.80 mV worst, 7 wrong decisions at every point |
| symmetric trunks, tail on its own, CK vertical beside X1 | 0.97 | 0.69 | 0.49 | 0.57 | mean -2.4 mV, -7.31 mV worst, met |
| X1 and X2 verticals nearest the array, CK and CLK outermost (kept) | 0.43 | 0.40 | 0.49 | 0.57 | see below |

The second layout met every row at the 9 points but read 2 wrong decisions at ff, 85 C, 1.1 V (a 1 mV
cycle after 100 mV). At that point the rising edge lifted X1 by 30 mV more than X2, which the pair's
weaker gain at 85 C did not overcome. The third layout keeps the CLK drops away from X1 and X2.

| figure | value |
|---|---|
| size | 35.975 x 26.07 um, 937.87 um2 (signoff figure ldx_comp.area_um2), against 45 x 27 um in the floorplan and 1739 um2 before |
| drc, lvs, pex | pass (`signoff run signoff/ldx_channel.toml --only drc,lvs,pex`, 2026-12-24) |
| parasitics | "rc" |
| gruel check build/ldx_comp | passes: the pattern and guard ring of each of the 4 arrays, and the 7 ports |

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

EXTRACTED_TABLE

## Figures (schematic)

`signoff sim signoff/ldx_channel.toml comp kick --schematic -j 2 --out /tmp/w20/sfin` and `... offset
--schematic -j 2 --out /tmp/w20/sfo` (2026-12-24, nproc 8):

| corner | vdd | decision_errors | decision_time | supply | kickback above / below | peak on INP |
|---|---|---|---|---|---|---|
| tt | 1.1 V | 0 | 59.1 ns | 4.16 nA | 0.0027 / 0.0024 fC | 5.5 mV |
| tt | 1.2 V | 0 | 56.1 ns | 4.43 nA | 0.0026 / 0.0024 fC | 5.5 mV |
| tt | 1.3 V | 0 | 58.5 ns | 4.77 nA | 0.0028 / 0.0024 fC | 5.5 mV |
| ss | 1.1 V | 0 | 98.5 ns | 3.96 nA | 0.0028 / 0.0026 fC | 5.1 mV |
| ss | 1.2 V | 0 | 90.5 ns | 4.20 nA | 0.0026 / 0.0023 fC | 5.2 mV |
| ss | 1.3 V | 0 | 92.4 ns | 4.47 nA | 0.0027 / 0.0024 fC | 5.2 mV |
| ff | 1.1 V | 0 | 42.1 ns | 4.43 nA | 0.0027 / 0.0025 fC | 5.8 mV |
| ff | 1.2 V | 0 | 35.4 ns | 4.80 nA | 0.0029 / 0.0026 fC | 5.8 mV |
| ff | 1.3 V | 0 | 40.9 ns | 5.58 nA | 0.0028 / 0.0024 fC | 5.9 mV |

Offset over 30 samples at tt: -3.10 to 3.85 mV at 1.1 V, -3.04 to 3.86 mV at 1.2 V, -2.98 to 3.84 mV at
1.3 V (sigma 1.53 mV); the worst, 4.66 mV, leaves 5.34 mV to the limit.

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
/tmp/w20/cx2, 2026-12-24), read a peak on INP of 14.4 mV above and 4.9 mV below at tt 1.2 V, 13.9 and
4.6 mV at ss 1.1 V and 14.9 and 5.2 mV at ff 1.3 V, with a net charge of at most 0.005 fC a cycle. The
first comparator lifted OUT by 72 to 90 mV in the same place in a deck of the joined cells. In ldx_mod
the V_TH node moves by LOOP_VTH at the edges of a 10 nA conversion (doc/ldx_mod.md).

## Crossings

CROSSINGS

## Not done yet

- The slow decision at ss, -40 C and 1.1 V (Crossings; design review, L18).
