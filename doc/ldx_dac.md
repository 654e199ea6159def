# ldx_dac: the one-bit current DAC

ldx_dac takes I_DAC out of the integrator's node for one clock period while the decision is 1. While
the decision is 0, it takes I_DAC out of VD, a node that ldx_bias holds at V_TH. The sink is a 1:1 nMOS
mirror (nfet_01v8 w=2 l=4, two units a side) from the bias current IB. Its drain S is steered by two
nMOS switches (w=4 l=1), so that S does not move between a 1 after a 1 and a 1 after a 0. Design review
T2 has the mirror switched at its drain instead, which gave 270.5 fC and 382.6 fC and put the loop
1.96 % of full scale off its line.

The switches also act as the sink's cascode. Their gates are driven between VSS and VC, a copy of V_TH
from ldx_bias, by two small inverters on the VC rail, so S sits at VC less a switch's Vgs, about 0.1 V.
XC1, a copy of the switch in the mirror's input side, puts the input's drain at the same voltage. With
the switches' gates at VDD, S followed OUT and I_DAC fell 4.7 % from OUT at 0.85 V to 0.2 V. Even an
l=16 mirror alone lost 2.8 % from 0.5 to 0.2 V. With the cascode it changes 0.35 %.

| port | direction | use |
|---|---|---|
| IB | input | the bias current, from IB1 of ldx_bias |
| D, DB | input | the decision (OUTP, OUTN of ldx_comp) |
| OUT | output | the integrator's node |
| VD | input | the dump node, V_TH, from ldx_bias |
| VC | input | the switches' gate rail, from ldx_bias |
| VDD, VSS | supply | |

The schematic is cells/ldx_dac.spice, written by hand. Its layout (src/gruel/blocks/ldx_dac.py, with
the mirror as a `gruel mirror` array in its ring) is not drawn yet. Every row below holds the schematic
and stands in signoff/pending.

## Rows

benches/dac.sp is written by benches/make_dac_bench.py. OUT is held at V_TH by a source, and the
source's current is the DAC's. The decisions run 0 0 1 1 0 1 0, one a cycle. D and DB change 1 ns
apart, the rising one first, as the set-reset latch moves them. A cycle's charge is integrated from
0.5 us before its edge, so that the edge's own charge is in it. The first 0.5 us, which belong to the
cycle before, are corrected. The bias is a copy of cells/ldx_bias.spice under another name, because a
run holds the netlist of its one cell. So after extraction the DAC's rows will still see the
schematic of the bias.

| row | limit | why |
|---|---|---|
| dac_full_scale | at least 22 nA | I_DAC / N (N = 1) with OUT at V_TH, at least 20 nA x 1.1; the linearity row depends on it |
| dac_compliance | 1 % | largest less smallest I_DAC with OUT from 0.2 to 0.85 V |
| dac_event | -1 to 1 count | the charge of a 0 after a 1 (ideally none), times 128 such events a conversion, in I_DAC x 10 us |
| dac_leak | -0.25 to 0.25 count | current into OUT with the decision at 0, as counts over 256 cycles |
| dac_one_after_one, dac_one_after_zero | 0.98 to 1.02 of I_DAC x 10 us | each charge, signed |
| dac_memory | -1 to 1 count | a 1 after a 0 less a 1 after a 1, times 128 such pairs a conversion |

One count against the linearity row's 2.56 keeps a margin of 2. The event and memory rows count each
event alone. In a conversion every run of ones has one turn-on and one turn-off, whose charges nearly
cancel (below).

## Figures (schematic)

`signoff sim signoff/ldx_channel.toml dac -j 8 --out /tmp/b13/d2` (2026-12-23, nproc 8), 50 s wall:

| corner | vdd | full scale | compliance | 1 after 1 | 1 after 0 | 0 after 1 | memory | event | leak |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.2 V | 28.57 nA | 0.35 % | 285.67 fC | 284.58 fC | 1.11 fC | -0.49 | 0.50 | 0.005 |
| ss | 1.1 V | 23.81 nA | 0.32 % | 238.12 fC | 237.02 fC | 1.03 fC | -0.59 | 0.55 | 0.006 |
| ff | 1.3 V | 34.95 nA | 0.38 % | 349.51 fC | 348.39 fC | 1.13 fC | -0.41 | 0.42 | 0.004 |

Over the 9 points the rows' worst are: full scale 23.81 nA (ss 1.1 V), compliance 0.377 % (ff 1.1 V),
event 0.563 count (ss 1.2 V), memory -0.589 count (ss 1.1 V), leak 0.0063 count (ss 1.1 V).
A 1 after a 0 gives about 1.1 fC less than a 1 after a 1, and the 0 after it about 1.1 fC more. That
is the turn-on and turn-off of the switches, whose sum over a run of ones is under 0.07 fC. The
drain-switched mirror of T2 differed by 112 fC.

## Crossings (schematic)

`signoff sim signoff/crossings/ldx_dac.toml dac --schematic -j 7 --out /tmp/b13/xd`, once, outside CI:
ss 1.3 V with res and cap low gives 33.60 nA and 0.32 %, ff 1.1 V with res and cap high gives 24.91 nA
and 0.38 %, ss at -40 C gives 17.95 nA, under 22 nA, and 0.41 %, and ff at 85 C gives 41.21 nA. The
memory row reads -0.36 to -0.80 count and the leak at most 0.009 count. The bias sets the full scale
(doc/ldx_bias.md, L21).

## Not done yet

- The layout, drc, lvs and pex, gruel check, the area and the extracted rows.
- model.py's loop taking both charges, and the predicted codes (step 6 item 4).
