# ldx_channel floorplan

ldx_channel is planned as two columns, 106.5 um wide and 81 um tall (8,627 um2), against the budget of
9,000 um2 and the area row's 10,000 um2. The loop's three analog cells are stacked in the right column,
in the order of the integrating node: ldx_integ at the bottom, ldx_dac on it and ldx_comp above. The left
column holds ldx_bias with the counter above it, so the counter sits beside the comparator that drives it
and as far as the plan allows from the integrator's IIN and OUT. The supply pins are at the top left
corner, where the counter's own straps and the loop's meet (a star at the pins, design review U4).

## Parts

Sizes are bounding boxes. "Drawn" sizes come from `signoff run signoff/ldx_channel.toml --only
drc,lvs,pex` of 2026-12-24, after the bias, the integrator and the comparator were redrawn. "Target"
sizes are what a part must shrink to before ldx_channel is drawn.

| part | today | in the plan | place (lower left) | area in the plan |
|---|---|---|---|---|
| ldx_bias | 51.87 x 49.87 um, drawn | as drawn | (0, 0) | 2,587 um2 |
| ldx_count | 107.1 x 5.91 um, drawn | 55 x 12 um, target | (0, 51.4) | 660 um2 |
| ldx_integ | 49.77 x 25.84 um, drawn (127.83 x 46.25 um before) | 50 x 28 um | (56.5, 0) | 1,400 um2 |
| ldx_dac | 48.25 x 23.0 um, drawn | 35 x 23 um, target | (56.5, 29.5) | 805 um2 |
| ldx_comp | 35.975 x 26.07 um, drawn (57.27 x 30.37 um before) | 45 x 27 um | (56.5, 54) | 1,215 um2 |
| straps and pins | | VDD and VSS, 2 um wide, met4 and met5 | left column, y 63.4 to 81 | 968 um2 |
| channel routing | | the 1.5 um gaps between parts, and met4 over the cells | between the parts | 992 um2 |
| **sum** | 15,025 um2 before, 6,554 um2 as drawn now | | 106.5 x 81 um | **8,627 um2** |

The two columns are 55 um (the folded counter) and 50 um (the integrator) wide with a 1.5 um gap, so the
box is 106.5 um wide. The right column is 28 + 1.5 + 23 + 1.5 + 27 = 81 um tall, and sets the height. The
left column's bias and counter take 63.4 um of it, and the straps and pins fill the rest.

## What must change

- ldx_integ goes from 5,912 to 1,400 um2. The mirror's four units of w=10 l=20 are drawn in two rows of
  two (pattern `AI/IA`, no dummies), 43.7 x 26.2 um with its ring, instead of one row of six with dummies
  (127 um long). The MIM bank (2 x 2 units of 11 um, about 26 x 26 um with its shield) moves over the
  mirror. Under the bank the mirror keeps to li and met1, because the bank's met2 shield covers it. The
  reset gate and its inverter stand beside the mirror (about 6 um). Today about 2,700 um2 of the cell are
  empty.
- ldx_count is folded into two rows of kit cells that share the VSS rail (about 55 x 12 um), so that it
  fits the left column. A single row is 107 um long and would make the channel 89 um tall (9,532 um2).
- ldx_dac goes from 48.25 to 35 um wide. The mirror, the switches and the drivers share one p-tap ring
  instead of three, and the drivers' n-well ring stays.
- ldx_comp goes from 1,739 to 1,215 um2, with the latch and reset arrays in one row and the lean latch of
  step 7 (b).
- ldx_bias is drawn to its place (doc/ldx_bias.md). Its resistor string sets the top row's height (35
  um), and the pMOS arrays were made as tall as it.

## Wiring

- OUT, the integrating node, runs up the right column from the MIM bank's top plate to the DAC's switch
  and on to the comparator's INP, on met4 over the DAC. It crosses no other cell.
- V_TH, VD, VC and IB1 leave the bias's right side and cross the 1.5 um gap on met3 to the DAC and the
  comparator. V_R crosses to the integrator's reset gate at the bottom.
- BS goes left from the comparator to the counter's input over the gap, and CLK, START and EN come in at
  the top edge over the counter.
- VDD and VSS enter at the top left. The counter's rails reach the pins on straps of their own, and the
  loop's rails run down the left edge on met5 to the rings of each cell. The two meet only at the pins,
  which design review U4 asks gruel check to prove on ldx_channel (step 8).
- No wire but the bank's own plates lies on met3 and met4 over the MIM bank, and its met2 shield on VSS
  lies under it.

ldx_mod is drawn to this plan by `gruel tile ldx_mod`, and doc/ldx_mod.md gives its places, routes and
size: 106.27 x 77.91 um (8,279.5 um2). The DAC kept its drawn width, which fits the right column, and
the counter is the one part still to fold.
