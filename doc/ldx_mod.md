# ldx_mod: the one-bit sigma-delta loop

ldx_mod is the channel without its counter. The photodiode's current into IIN charges the integrating
node OUT in ldx_integ, ldx_comp compares OUT with V_TH at each rising CLK, and while the decision BS is 1
ldx_dac takes I_DAC out of OUT for the cycle. ldx_bias sets V_TH, V_R, the DAC's bias current IB and its
two rails VD and VC. While START is high the integrator holds OUT at V_R. The code of a conversion is
the number of ones on BS, which ldx_channel's counter will count.

The schematic is cells/ldx_mod.spice, written by hand. It only places the four cells, whose
subcircuits come from their own schematics. The layout is built by `gruel tile ldx_mod`.

| port | direction | use |
|---|---|---|
| VDD | supply | 1.2 V, pin at the top left |
| VSS | supply | ground, pin at the top left |
| CLK | input | the comparator's clock |
| START | input | high for the reset before a conversion |
| IIN | input | the photodiode's current |
| BS | output | the held decision, 1 while OUT was above V_TH at the last rising CLK |

Nets inside the block, named alike in the schematic and in the layout's labels where they have one:

| net | joins |
|---|---|
| OUT | ldx_integ OUT, ldx_dac OUT, ldx_comp INP (labelled) |
| VTH | ldx_bias VTH, ldx_comp INN (labelled) |
| VR | ldx_bias VR, ldx_integ VR (labelled) |
| VD, VC | ldx_bias VD and VC, ldx_dac VD and VC |
| IB | ldx_bias IB1, ldx_dac IB |
| DB | ldx_comp OUTN, ldx_dac DB |

IB2 and IB3 of the bias feed the other channels of the three-channel tile. In a single channel they
are tied to VDD, so their output devices carry no current. A testbench can probe the labelled nets as
`v(xmod.vth)`, `v(xmod.vr)` and `v(xmod.out)`.

## Layout

The recipe (src/gruel/blocks/ldx_mod.py) builds the four cells in the same process and places them by
their bounding boxes, as doc/floorplan.md plans. No coordinate of today's cells is written in it, so it
will place the redrawn integrator and comparator without change.

| part | place of its lower left corner |
|---|---|
| ldx_bias | (0, 0) |
| ldx_integ | x = max(55 um, bias width) + 1.5 um, y = 0 |
| ldx_dac | the same x, 1.5 um above the integrator |
| ldx_comp | the same x, 1.5 um above the DAC |
| counter's place | the left column above the bias, kept empty (12 um planned, 1.5 um from the bias) |

Every shape of the cells is copied into the top cell, and the comparator's kit cells stay instances,
moved with it. The placement report lists each cell's arrays as `bias.pmos_out`, `comp.pair` and so on,
on ldx_mod's nets, so `gruel check build/ldx_mod` checks every array's pattern, ring and shield. Of the
cells' own labels only those on a ring's met1 and on the bank's shield are kept, because gruel check
reads a ring's net there. All others are dropped, since many of them would name the wrong net here
(ldx_comp's OUTP is BS, the bias's IB2 is VDD).

### Supplies

VSS runs 2 um wide on met4 down the left edge and along the top of the left column, and VDD runs
just inside it. The two straps end in the top left corner, where the pins are labelled, and where the
counter's own straps will meet them. Each cell's VDD and VSS tracks are joined to the straps by the
grid router below, so each cell has one feed on each supply and its own routing does the rest.

### Signals

The router (src/gruel/maze.py) works on a 0.7 um grid over the whole block with 0.4 um wires, met3
along x and met4 along y, and bare via3 cuts where they meet. It knows every net's metal in the cells,
so a wire only touches its own net, and it keeps out of two places: the counter's place and the MIM
bank (nothing but the bank's own plates lies on met3 or met4 over it). A pin that exists only on met2
(the comparator's INP and INN, the DAC's OUT and VD, the bias's IB1 to IB3) gets a via2, on the pin or
on a short met2 stub beside it, and the wire lands on its met3. The nets are routed in this order,
so that OUT takes the shortest way:

| net | from, to | about (met3 + met4) |
|---|---|---|
| OUT | DAC's OUT, the integrator's OUT, the comparator's INP | 45 + 35 um |
| BS | comparator's OUTP track, the DAC's D track | 2 + 25 um |
| DB | comparator's OUTN track, the DAC's DB track | 6 + 27 um |
| VTH | bias's VTH track, the comparator's INN | 28 + 48 um |
| VD | bias's VD track, the DAC's VD | 63 + 28 um |
| VC | bias's VC track, the DAC's VC track | 15 + 31 um |
| IB | bias's IB1, the DAC's IB track | 18 + 5 um |
| VR | bias's VR track, the integrator's VR | 68 + 35 um |
| VDD | the straps, then the bias, integrator and comparator, and IB2 and IB3 | 103 + 81 um |
| VSS | the straps, then the bias, integrator, DAC and comparator | 75 + 52 um |

The lengths are the sums of the wires' lengths as the router drew them for the block as it stands
(2026-12-24). OUT joins the DAC's switch, the integrator's OUT and the comparator's INP in the right
column and crosses no other cell. V_TH, VD and VC leave the bias's tracks and go up on met4 in the gap
between the columns, and V_R runs low on met3 to the integrator's reset gate.

CLK, START and IIN are not routed inside ldx_mod. They are labelled on the cells' own metal: CLK on
the comparator's CLK track, START on the integrator's START track and IIN on its mirror's
input. BS is labelled on the comparator's OUTP track, V_TH and V_R on the bias's tracks, OUT on the
bank's top plate.

### Size

ldx_mod is 106.27 x 77.91 um, 8,279.5 um2 (signoff figure ldx_mod.area_um2), against the floorplan's
106.5 x 81 um (8,627 um2). The bias is 51.87 x 49.87 um at the origin. The right column starts at
x = 56.5 um and holds the integrator (49.77 x 25.84 um), the DAC (48.25 x 23.0 um) and the comparator
(35.975 x 26.07 um) with 1.5 um between them, 77.91 um in all against the plan's 81 um. The DAC keeps
its drawn size, since 48.25 um fits the column's 50 um; the plan's 35 um is not needed for the box.
The left column above the bias, about 28 um tall less the two straps, is kept for the counter, which
needs 12 um once folded.

## Verification

| command | result |
|---|---|
| `make` | builds build/ldx_mod with the other cells |
| `gruel check build/ldx_mod` | PASS: pattern, guard and shield of all 19 arrays, and the 6 ports |
| `signoff run signoff/ldx_channel.toml --only drc,lvs,pex` | drc, lvs and pex pass on all six cells |
| `signoff extract signoff/ldx_channel.toml ldx_mod` | flat netlist with the nets vth, vr, out, vd, vc, ib and db |
| `python -m pytest -q tests/test_tile_mod.py` | labels, floorplan order, gruel check, same bytes twice |

These were run again on 2026-12-24 with the compact integrator and the lean comparator. The extracted
netlist has parasitics "c" only, because the loop's conversion benches run on it; the conversion's cost
on "c" and on "rc" is in doc/speed.md (The loop as one block).

## A first look at the loop

Outside CI, on ldx_mod extracted "c" as drawn, with benches/study/mod_cost.sp (2026-12-24):

    signoff sim signoff/study/mod_cost.toml mod_cost --corner tt --at vdd=1.2 --at iin=0,2.5n,5n,10n,15n,20n -j 6 --out /tmp/w20/look2_tt
    signoff sim signoff/study/mod_cost.toml mod_cost --corner ss --at vdd=1.1 --at iin=0,10n,20n -j 3 --out /tmp/w20/look2_ss
    signoff sim signoff/study/mod_cost.toml mod_cost --corner ff --at vdd=1.3 --at iin=0,10n,20n -j 3 --out /tmp/w20/look2_ff

| point | 0 nA | 2.5 nA | 5 nA | 10 nA | 15 nA | 20 nA |
|---|---|---|---|---|---|---|
| tt 1.2 V | 1 | 23 | 44 | 86 | 129 | 172 |
| ss 1.1 V | 1 | | | 104 | | 205 |
| ff 1.3 V | 1 | | | 71 | | 141 |

At tt the codes lie within 0.6 count of the line through 0 and 20 nA (0.23 % of 256), at 8.55 counts a
nA against the ideal 10, because I_DAC is about 29.9 nA there rather than 25.6 nA. The 10 nA code lies
1 count above that line at ss 1.1 V (0.39 % of 256) and on it at ff 1.3 V. The first deck of the joined
cells read the ss 10 nA code 3 counts above its line. Every 0 nA code is 1, as V_R half a step above
V_TH sets it. These codes are not the sign-off's: conv and zero (step 7, part c) measure them with the
benches' own options.
