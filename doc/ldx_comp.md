# ldx_comp: the clocked latch comparator

ldx_comp decides at each rising CLK edge whether INP (the integrator's node) is above INN (V_TH), and
holds the decision on OUTP and OUTN for the whole cycle. It is a clocked latch with a pMOS input pair,
since the inputs sit near 0.5 V on a 1.1 to 1.3 V supply. While CLK is low, four nMOS switches hold the
pair's drains (X1, X2) and the latch nodes (LP, LN) at VSS and the tail is off. At the rising edge a
small switch turns the tail on through a long pMOS held on (w=0.42, l=8), whose current charges X1 and
X2. The side whose input is lower charges first, and the cross-coupled latch (pMOS from X1 and X2,
nMOS to VSS) regenerates, so LP wins when INP is above INN. Two kit inverters give LP and LN equal loads
whatever the last decision was, and a set-reset latch of two kit nand2 holds the result through the
reset phase. Once the latch has settled no current flows, so the supply current is the charge of its
nodes. The schematic is cells/ldx_comp.spice, written by hand.

| port | direction | use |
|---|---|---|
| VDD, VSS | supply | |
| CLK | input | the channel's 100 kHz clock; decides at the rising edge |
| INP | input | the integrator's node (OUT of ldx_integ) |
| INN | input | V_TH from ldx_bias |
| OUTP, OUTN | output | the decision, full swing, held for the cycle; OUTP high when INP was above INN |

| device | size | note |
|---|---|---|
| input pair | pfet_01v8_lvt w=8 l=4, two units a side | sets the offset (below) |
| tail | pfet_01v8 w=0.42 l=0.15 switch, then w=0.42 l=8 held on | the switch keeps the clock's edge off TAIL |
| latch | pfet_01v8_lvt and nfet_01v8, w=2 l=1 | |
| reset switches | nfet_01v8 w=0.5 l=0.15 | |
| CLKB, buffers, set-reset latch | sky130_fd_sc_hd inv_1 (3) and nand2_1 (2) | kit cells |

## Layout

`gruel tile ldx_comp` runs src/gruel/blocks/ldx_comp.py. Every transistor is in a gruel array with its
own guard ring: an n-well ring for the pMOS arrays and a p-tap ring for the nMOS arrays.

| array | devices | pattern | nets (trunks) |
|---|---|---|---|
| pair | XM1a, XM1b (A), XM2a, XM2b (B) | DABBAD, a `gruel pair` array | GA INP, GB INN, DA X1, DB X2, S TAIL, NW VDD |
| latch_p | XM3 (A), XM4 (B) | DABD | sources X1 and X2, drains LN and LP, gates crossed |
| latch_n | XM5 (A), XM6 (B) | DABD | drains LN and LP, gates crossed, sources VSS |
| reset_x | XR1 (W), XR2 (X) | WX | gates CLKB; drains X1, X2 |
| reset_l | XR3 (Y), XR4 (Z) | YZ | gates CLKB; drains LN, LP |
| switch | XMs (S) | S | gate CLKB, drain SW |
| tail | XMt (T) | T | gate VSS, drain TAIL, source SW |

The pair, latch_p and latch_n stand in a bottom row. The switch, tail, reset_x, reset_l and the kit
cells (a tap, bufp, bufn, set, clr, clkb, a tap) stand in a top row. Between the rows runs a channel of
met3 tracks. Each array's met2 verticals drop into the channel and meet their net's track through a
via2, and so do the kit cells' pins (an mcon and a 0.32 um met1 pad, then a via to met2). The kit cells
are read from $PDK_ROOT at build time and placed as instances. Each ring reaches the VDD or VSS track
from the middle of the side that faces the channel. The kit rails reach the tracks through the first
tap (VGND) and the last (VPWR). The top row moves right in 0.25 um steps until no drop from it meets one
from below. nfet_01v8 and pfet_01v8 arrays get no lvtn, so that they extract as the devices of the
schematic. gruel's tiler gained these two regular-Vt devices for this cell.

The tracks were laid out for the latch's balance (design review, L19). A latch that decides on 1 mV is thrown by a few fF
more on one of its nodes, or by a clock edge that couples into one side only:

- The order of the tracks is fixed, bottom first: TAIL, VDD, VSS, X1, X2, VSS, LN, LP, VSS, SB, RB,
  OUTP, OUTN, SW, CLKB. Each pair lies between two VSS tracks. The nets that switch at the rising
  edge (TAIL, SW, CLKB) lie at the channel's ends. The three VSS tracks are joined by a met2 jumper
  left of every drop.
- Both tracks of a pair span the same x, for equal loads.
- The reset switches are two arrays. In each, CLKB's vertical stands alone on one side, and VSS trunks
  lie between the CLKB trunk and the pair's trunks.
- CLK has no track. Its port is a short met2 stub below the kit row, clear of the channel.

The probe below was run after each step, outside CI. It is the offset bench with INP held by its source
(1 Ohm in place of 1 TOhm), so it reads the latch's own offset with no kickback, at tt 1.2 V and with no
mismatch. The schematic reads -0.003 mV.

| layout | latch's own offset | what changed | run |
|---|---|---|---|
| first placement (tracks shared, left edge first) | -3.14 mV | CLKB coupled 4.32 fF into X1 and 0.08 fF into X2 | /tmp/c12/o0 |
| tracks in a fixed order, reset in two arrays | -0.17 mV | X1 and X2 off CLKB (0.18 fF each) | /tmp/c12/o1 |
| a second VSS track, on the other side of LN and LP | +2.66 mV | X2 now ran beside VSS, X1 beside VDD; X2 carried 2.35 fF more | /tmp/c12/o2 |
| three VSS tracks | -0.40 mV | X1 29.11 fF and X2 29.65 fF of wire | /tmp/c12/o3 |
| the pair beside the latch (kept) | -0.23 mV (ss 1.1 V -0.17, ff 1.3 V -0.34) | X1 21.93 fF and X2 22.40 fF of wire | /tmp/c12/var/ro.xo |

Each run is `signoff sim signoff/ldx_channel.toml offset --samples 0 -j 8 --out RUN` on that layout. Its
decks were then run again by plain ngspice with Rlevel at 1 Ohm. The schematic's figure comes from
/tmp/c12/osch.

The fF are the sums of the extracted netlist's capacitors on each net (its wiring only; the devices'
own capacitance is in their models).

| figure | value |
|---|---|
| area | 1739 um2 (signoff figure ldx_comp.area_um2), 17.4 % of the channel's 10,000 um2 |
| drc, lvs, pex | pass in `signoff run signoff/ldx_channel.toml` (2026-12-23) |
| parasitics | "rc" |
| gruel check build/ldx_comp | passes: the pattern and guard ring of each of the 7 arrays, and the 7 ports |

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
benches/make_kick_bench.py. The decision bench runs with reltol=1e-4. With the conversion benches'
1e-3, a ramp of INP on the first sizes decided at random within about +-0.9 mV, since the latch races in
tens of ns. The offset bench decides once a step from the operating point and bisects INP less V_TH 14
times over +-50 mV. INP sits on 1 pF fed through 1 TOhm, as on the integrator, so the pair's own
kickback is part of the offset. tests/test_comp_bench.py runs the decision bench on a behavioural
comparator with a known offset and delay.

## Figures after extraction

`signoff run signoff/ldx_channel.toml` (2026-12-23, nproc 8; "rc" extraction; all six rows met). The
peak on INP is the kick bench's own figure, printed but not a row:

| corner | vdd | decision_errors | decision_time | supply | kickback above / below | peak on INP |
|---|---|---|---|---|---|---|
| tt | 1.1 V | 0 | 1026.0 ns | 22.0 nA | -0.0027 / -0.0026 fC | 21.1 mV |
| tt | 1.2 V | 0 | 543.0 ns | 30.0 nA | -0.0046 / -0.0046 fC | 37.8 mV |
| tt | 1.3 V | 0 | 340.1 ns | 39.7 nA | -0.0138 / -0.0133 fC | 58.4 mV |
| ss | 1.1 V | 0 | 1332.5 ns | 18.3 nA | -0.0006 / -0.0006 fC | 11.4 mV |
| ss | 1.2 V | 0 | 708.1 ns | 24.1 nA | -0.0027 / -0.0026 fC | 23.0 mV |
| ss | 1.3 V | 0 | 438.5 ns | 32.2 nA | -0.0045 / -0.0050 fC | 39.8 mV |
| ff | 1.1 V | 0 | 831.8 ns | 27.9 nA | -0.0047 / -0.0049 fC | 34.7 mV |
| ff | 1.2 V | 0 | 445.5 ns | 38.3 nA | -0.0125 / -0.0114 fC | 55.9 mV |
| ff | 1.3 V | 0 | 280.1 ns | 49.8 nA | -0.0215 / -0.0224 fC | 78.9 mV |

- decision_time, worst 1332.5 ns at ss 1.1 V against 2500 ns. It is 2.7 times the schematic's, because
  X1 and X2 carry about 22 fF of wire each. Their wire charges from the long tail device's few tens of
  nA before the latch starts.
- comp_supply, worst 49.8 nA at ff 1.3 V against 100 nA.
- kickback, worst -0.0224 fC a cycle at ff 1.3 V against +-0.25 fC. In counts at the 0 nA code that is
  Q / (I_DAC x 10 us) x 256 = 0.0224 fC / (25.6 nA x 10 us) x 256 = 0.022 count a cycle.
- comp_offset, mean +- 3 sigma over the 30 samples at tt: -8.29 to 4.28 mV at 1.1 V, -8.85 to 3.68 mV
  at 1.2 V, -9.48 to 3.12 mV at 1.3 V (mean -3.18 mV, sigma 2.10 mV). The worst, -9.48 mV, leaves
  0.52 mV to the limit. The margin is thin, and 30 samples fix sigma only to about 13 %. The
  extracted netlist lists its devices in another order than the schematic, so its mismatch draws
  differ from the schematic's too. An earlier placement of the same circuit read -8.30 mV with sigma
  1.78 mV (`signoff sim signoff/ldx_channel.toml offset -j 8 --out /tmp/c12/om3`).

Offset, hand calculation: the kit's sw_mm_vth0 for pfet_01v8_lvt is 10.89 mV um, so one unit of
8 x 4 um has sigma(Vt) = 10.89 / sqrt(32) = 1.93 mV. Two units a side give 1.36 mV and the difference
of the two sides 1.93 mV. The 30 samples read 2.09 to 2.10 mV, and the latch's own devices add the rest.

## Figures (schematic)

These were read before the layout, with the decision bench's first cycle at 100 mV.
`signoff sim signoff/ldx_channel.toml comp -j 8 --out /tmp/comp/s7`, `... kick -j 8 --out
/tmp/comp/k10` and `... offset -j 8 --out /tmp/comp/o7` (2026-12-23, nproc 8):

| corner | vdd | decision_errors | decision_time | supply | kickback above / below | peak on INP |
|---|---|---|---|---|---|---|
| tt | 1.1 V | 0 | 376.6 ns | 12.7 nA | -0.0043 / -0.0038 fC | 20.5 mV |
| tt | 1.2 V | 0 | 207.4 ns | 19.6 nA | -0.0058 / -0.0062 fC | 37.0 mV |
| tt | 1.3 V | 0 | 136.5 ns | 28.3 nA | -0.0141 / -0.0143 fC | 57.5 mV |
| ss | 1.1 V | 0 | 488.5 ns | 9.0 nA | -0.0012 / 0.0001 fC | 10.5 mV |
| ss | 1.2 V | 0 | 267.7 ns | 13.8 nA | -0.0035 / -0.0035 fC | 22.0 mV |
| ss | 1.3 V | 0 | 169.9 ns | 20.9 nA | -0.0056 / -0.0057 fC | 38.9 mV |
| ff | 1.1 V | 0 | 315.2 ns | 18.6 nA | -0.0072 / -0.0077 fC | 34.7 mV |
| ff | 1.2 V | 0 | 175.0 ns | 27.5 nA | -0.0153 / -0.0152 fC | 55.3 mV |
| ff | 1.3 V | 0 | 121.9 ns | 37.8 nA | -0.0304 / -0.0311 fC | 78.2 mV |

The worst kickback, -0.031 fC a cycle, is 0.03 count at 0 nA. Offset over 30 samples at tt: -5.73 to
0.64 mV at 1.1 V, -6.28 to 0.21 mV at 1.2 V and -6.85 to -0.28 mV at 1.3 V, sigma 1.78 mV. The row's
worst is -8.45 mV (mean - 3 sigma at 1.3 V). Without mismatch the offset is -2.0 mV at tt 1.2 V, -1.4 mV at
ss 1.1 V and -2.8 mV at ff 1.3 V (`--samples 0`), the kickback that reaches INP before the latch decides.
The first sizes (pair w=4 l=0.5) gave sigma 7.4 mV, and l=2 and l=4 gave 3.6 and 2.5 mV, so the pair sets
the offset. Larger latch devices changed nothing.

What offset costs was taken from the behavioural loop (`PYTHONPATH=src python3
benches/study/offset_cost.py`, model.py's loop with the comparator's threshold moved, tt 1.2 V):

| offset | 0 nA | 2.5 nA | 10 nA | 20 nA |
|---|---|---|---|---|
| -32 mV | 1 | 27 | 103 | 203 |
| 0 | 1 | 27 | 103 | 203 |
| +16 mV | 1 | 27 | 103 | 202 |
| +32 mV | 1 | 27 | 103 | 202 |
| +64 mV | 1 | 26 | 102 | 202 |

The peak on INP is the input pair's gate charge. While CLK is high it lifts INP on its 1 pF, and the
reset gives it back, so the net charge is near zero. As a check, the kit model's gate charge of one
input device (w=8, l=4, bulk at VDD) is 133.0 fC in the reset state (source 0.711 V, drain 0 V, gate
0.51 V) and 155.5 fC at the end of evaluation (source and drain at 1.2 V), read with `op` and
`@m...[qg]`. Two devices give 45.0 fC. On 1 pF plus the pair's 0.37 pF that is 33 mV. The bench read a
rise of 33.3 mV at tt 1.2 V, 10 mV above V_TH, over the high phase, which is 45.6 fC.

## Crossings

Run once outside CI on the extracted netlist, from signoff/crossings/ldx_comp.toml:
`signoff sim signoff/crossings/ldx_comp.toml comp -j 7 --out /tmp/c12/xc3` (122.5 s user CPU),
`... offset --samples 0 -j 7 --out /tmp/c12/xo3` (55.1 s) and `... kick -j 4 --out /tmp/c12/xk2`.
The decision bench is the shortest. Temperatures other than 27 C are beyond the specification, for
information.

| point | decision_errors | decision_time | supply | offset, no mismatch | kickback above / below | peak on INP |
|---|---|---|---|---|---|---|
| ss 1.3 V, res and cap low | 0 | 438.5 ns | 32.2 nA | -3.23 mV | -0.0045 / -0.0050 fC | 39.8 mV |
| ff 1.1 V, res and cap high | 0 | 831.8 ns | 27.9 nA | -2.51 mV | -0.0047 / -0.0049 fC | 34.7 mV |
| ss -40 C 1.1 V | 0 | 3307 ns | 13.7 nA | none: no decision 3 us after the edge | -0.0011 / -0.0010 fC | 2.6 mV |
| ff 85 C 1.1 V | 0 | 567.5 ns | 44.4 nA | -3.51 mV | -0.0127 / -0.0122 fC | 57.3 mV |

The comparator holds no kit resistor or capacitor, so res and cap move nothing but the extraction.
At ss -40 C and 1.1 V it broke two things:

- decision_time reads 3307 ns, over the row's 2500 ns. The decision still comes 1.7 us before the
  reset at 5 us, and all 21 decisions are right.
- The offset bench reads the decision 3 us after the edge. At -14.8 mV the latch had not settled by
  then (OUTP 0.70 V, OUTN 0.72 V), so the bench stopped with "no decision".

Probed at that point (cycle 2, 1 mV; plain ngspice on a copy of /tmp/c12/var/ro.comp's ss_cold deck): X1 and X2 reach 0.43 V 1 us after the edge and 0.66 V after 1.5
us. Only then do LN and LP leave 0 V, and the latch has split fully at 3.5 us. The long tail device
sets this pace. Trials with the same layout otherwise (copies of the project under /tmp/c12/var, runs
`comp` and `offset` as above):

| tail device | latch nMOS | decision_time, ss -40 C 1.1 V | comp_offset worst | runs |
|---|---|---|---|---|
| w=0.42 l=8 (kept) | nfet_01v8 | 3307 ns | -9.48 mV, met | /tmp/c12/xc3; `signoff run` |
| w=0.42 l=8, with three VSS tracks but before the pair moved beside the latch | nfet_01v8_lvt | 3436 ns (3588 ns with nfet_01v8) | not run | /tmp/c12/var/lvt.comp (/tmp/c12/xc1) |
| w=0.42 l=4 | nfet_01v8 | 2527 ns | -10.96 mV, missed | /tmp/c12/var/ro4.comp, ro4.om |
| w=0.42 l=2, the same earlier placement | nfet_01v8 | 1801 ns | -13.58 mV, missed (sigma 2.31 mV, mean -4.95 mV at tt 1.2 V) | /tmp/c12/var/l2.comp, l2.om, l2.xo |

A stronger tail speeds the latch but raises the offset: with l=2 both its mean (the kick that reaches
INP before the decision) and its sigma grew. Why each grows was not taken apart. At 27 C every row
holds with l=8, so l=8 stays. The cold case is kept as design review L18.

## The first decision after the operating point (L16)

On the schematic, a 1 mV first decision read wrong at tt and ff 1.3 V. On the extracted netlist a first
cycle of +1 mV and of -1 mV read right at all 9 points. That was a probe of 18 plain ngspice runs on
copies of /tmp/c12/s3's decision decks, with the first level edited. The edited bench's
own run, `signoff sim signoff/ldx_channel.toml comp` inside `signoff run` (2026-12-23), reads 0 errors
at the 9 points too. The bench's first cycle is now 1 mV straight after the operating point, so decision_errors
covers the case.

## Not done yet

- The peak kick on the integrator's node (design review, L17) waits for the channel's benches (step 7).
- The offset's margin: -9.48 mV against -10 mV (above; design review, L20).
- The slow decision at ss, -40 C and 1.1 V (Crossings; design review, L18).
