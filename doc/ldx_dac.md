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
the switches' gates at VDD, S followed OUT and I_DAC fell 4.7 % from OUT at 0.85 V to 0.2 V (the first
draft's dac bench, /tmp/b13/d1). Even an l=16 mirror alone lost 2.8 % from 0.5 to 0.2 V (plain ngspice,
/tmp/b13/mir.sp at tt). With the cascode it changes 0.35 % (/tmp/b13/d2).

| port | direction | use |
|---|---|---|
| IB | input | the bias current, from IB1 of ldx_bias |
| D, DB | input | the decision (OUTP, OUTN of ldx_comp) |
| OUT | output | the integrator's node |
| VD | input | the dump node, V_TH, from ldx_bias |
| VC | input | the switches' gate rail, from ldx_bias |
| VSS | supply | the DAC draws nothing from VDD; its drivers run from VC |

The schematic is cells/ldx_dac.spice, written by hand. It draws nothing from VDD, so VDD is not a port.

## Layout

`gruel tile ldx_dac` runs src/gruel/blocks/ldx_dac.py. It places four arrays, each in its own ring, in
two rows around a channel of met3 tracks. The row and channel builder, src/gruel/blocks/channel.py, is
shared with ldx_comp.

| array | devices | pattern | ring |
|---|---|---|---|
| mirror | XM1a, XM1b (input D), XM2a, XM2b (output A) | DADDAD, a `gruel mirror` array | ptap, VSS |
| switches | XS1 (S), XC1 (C), XS2 (T), nfet_01v8 w=4 l=1 | DSCTD | ptap, VSS |
| driver_n | XI1n (P), XI2n (Q) | PQ | ptap, VSS |
| driver_p | XI1p (P), XI2p (Q) | PQ | n-well, VC |

The mirror's input drain goes to a port of its own (N1), because XC1 cascodes it outside the array.
`gruel mirror` gained that option for this cell. OUT keeps to the top trunk of the switches, beside VD
and the ring. The tracks run, bottom first, IB, N1, S, VSS, VC, G1, G2, DB, D, so the drivers' swinging
nets stay at the far side of the channel from the mirror.

At w=4 um the tiler put the poly contact's li 0.155 um above the source strip, under li.3's 0.17 um.
DRC found it on this cell's switches. The unit now raises the pad to keep li.3, which moves no earlier
array (their GDS is unchanged), and tests/test_tile_dac.py checks the spacing at six widths.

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

`signoff sim signoff/ldx_channel.toml dac -j 8 --out /tmp/b13/d2` (2026-12-23, nproc 8), 50 s wall, with
the first bias. The redrawn bias's figures are after extraction, below.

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

## Figures after extraction

`signoff run signoff/ldx_channel.toml` (2026-12-23, nproc 8, after ldx_bias was redrawn; "rc" extraction
of ldx_dac, the bias a schematic copy of the redrawn cell; all seven rows met). The whole run took 321.6 s
wall and 2286 s user CPU.

| corner | vdd | full scale | compliance | 1 after 1 | 1 after 0 | 0 after 1 | memory | event | leak |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.1 V | 29.50 nA | 0.31 % | 295.0 fC | 294.0 fC | 1.17 fC | -0.44 | 0.51 | 0.005 |
| tt | 1.2 V | 30.27 nA | 0.31 % | 302.7 fC | 301.7 fC | 1.19 fC | -0.43 | 0.50 | 0.005 |
| tt | 1.3 V | 31.03 nA | 0.31 % | 310.3 fC | 309.3 fC | 1.22 fC | -0.42 | 0.50 | 0.004 |
| ss | 1.1 V | 24.94 nA | 0.29 % | 249.4 fC | 248.3 fC | 1.15 fC | -0.55 | 0.59 | 0.006 |
| ss | 1.2 V | 25.63 nA | 0.29 % | 256.3 fC | 255.2 fC | 1.16 fC | -0.53 | 0.58 | 0.006 |
| ss | 1.3 V | 26.31 nA | 0.29 % | 263.1 fC | 262.0 fC | 1.17 fC | -0.51 | 0.57 | 0.005 |
| ff | 1.1 V | 35.70 nA | 0.33 % | 357.0 fC | 356.0 fC | 1.23 fC | -0.37 | 0.44 | 0.004 |
| ff | 1.2 V | 36.57 nA | 0.33 % | 365.7 fC | 364.7 fC | 1.27 fC | -0.36 | 0.44 | 0.004 |
| ff | 1.3 V | 37.43 nA | 0.33 % | 374.3 fC | 373.3 fC | 1.27 fC | -0.35 | 0.43 | 0.004 |

The worst of each row: full scale 24.94 nA at ss 1.1 V (13 % over 22 nA), compliance 0.334 % at ff 1.1
V, event 0.589 count at ss 1.1 V, memory -0.549 count at ss 1.1 V, leak 0.0057 count at ss 1.1 V. With
the first bias the same run gave 23.81 nA, 0.377 %, 0.600, -0.577 and 0.0062, so every margin grows a
little: the redrawn bias gives more current at ss and holds VC 32 mV above V_TH. A draft of the redraw
with VC on one unit, 22 mV lower, read 0.674 % and -0.722 (`signoff sim signoff/ldx_channel.toml bias
startup dac -j 8 --out /tmp/nb/e1`). The memory and event rows each count one kind of edge alone. A run
of ones has one of each, and the two charges cancel to within 0.25 fC (ff 1.3 V). The area is 1109.8
um2 (ldx_dac.area_um2).

## Crossings

`signoff sim signoff/crossings/ldx_dac.toml dac -j 4 --out /tmp/nb/xd`, once, outside CI, on the
extracted DAC with the redrawn bias's schematic copy:

| point | full scale | compliance | memory | event | leak |
|---|---|---|---|---|---|
| ss 1.3 V, res and cap low | 35.60 nA | 0.29 % | -0.41 | 0.44 | 0.004 |
| ff 1.1 V, res and cap high | 26.41 nA | 0.34 % | -0.47 | 0.56 | 0.005 |
| ss -40 C 1.1 V | 18.66 nA | 0.37 % | -1.005 | 0.75 | 0.008 |
| ff 85 C 1.1 V | 43.84 nA | 0.31 % | -0.31 | 0.38 | 0.014 |

At -40 C the full scale is under 22 nA, because the bias gives less (doc/ldx_bias.md), and dac_memory
reads -1.005 count, just past its -1 (the first bias gave -1.09). The charge of a turn-on edge is nearly
the same as elsewhere, but I_DAC x 10 us is smaller. The temperature lies beyond the specification's 27
C (design review, L21).

## Not done yet

- The rows' bias is a schematic copy until a bench can hold two cells' netlists.

The loop's predicted codes with these charges are in doc/ldx_integ.md (Predicted codes with the
measured parts).
