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

The layout (src/gruel/blocks/ldx_comp.py, `gruel tile ldx_comp`) is not drawn yet, so every row below
holds the schematic and stands in signoff/pending.

## Rows

The rows are in signoff/ldx_channel.toml. Each limit keeps a margin of at least 2 against what the
channel tolerates.

| row | bench | limit | why |
|---|---|---|---|
| decision_errors | benches/comp.sp | 0 | 21 cycles at +-1 mV and +-100 mV from V_TH, with a 1 mV cycle after 100 mV of either sign (memory) |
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

## Figures (schematic)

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

## Not done yet

- The layout, drc, lvs and pex, gruel check, the area and the extracted rows.
- The crossings (ss 1.3 V with res and cap low, ff 1.1 V with res and cap high, ss at -40 C and ff at 85 C at 1.1 V).
- The first decision after the operating point at 1.3 V (design review, L16) and the peak kick on the
  integrator's node (L17).
