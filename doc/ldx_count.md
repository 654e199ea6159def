# ldx_count: the 9-bit counter of decisions

ldx_count is the channel's decimator. It counts the clock periods in which the comparator decided 1
while EN is high, so Q8..Q0 is the code after 256 cycles. START clears it, and EN low freezes it. The
cell is a ripple counter of nine sky130_fd_sc_hd__dfrbp_1. The first stage toggles on the rising CLK
edge when BS and EN are both high (an and2 and an xor2 in front of it). Every later stage is clocked by
the Q_N of the stage before, so it toggles when that stage falls. An inverter turns START into the
flops' RESET_B. 256 decisions read 256 (Q8 alone), and the ninth bit keeps the code from wrapping. The
schematic is cells/ldx_count.spice, written by hand. It has 306 transistors.

| port | direction | use |
|---|---|---|
| VDD, VSS | supply | the cells' VPWR and VPB, VGND and VNB |
| CLK | input | the channel's 100 kHz clock |
| BS | input | the comparator's decision, held for the period |
| EN | input | high for the 256 counted periods |
| START | input | high clears every flop |
| Q0 to Q8 | output | the code, Q0 the lowest bit |

A decision is counted at the rising CLK edge that ends its period. BS and EN must therefore be stable
at that edge. In the benches they change a quarter period after the rising edge.

## Why a ripple counter

We chose the form for the simulation time as much as for area, because the counter takes most of a
conversion's CPU time. A ripple counter switches only the flops that toggle, about two per count. A
synchronous one clocks all nine flops on every edge. Both were run in the count bench below on the
schematic at tt 1.2 V, with plain `ngspice -b` on the deck that
`signoff sim signoff/ldx_channel.toml count --schematic --corner tt --at vdd=1.2` wrote:

| form | transistors | options | user CPU | count_errors |
|---|---|---|---|---|
| ripple, 9 dfrbp_1 | 306 | method=gear | 114.5 s | 0 |
| ripple, 9 dfrbp_1 | 306 | method=gear reltol=1e-3 bypass=1 | 95.6 s | 0 |
| synchronous, 9 dfrtp_1 with xor2 and and2 a bit | 398 | method=gear | 206 s | 0 |
| synchronous | 398 | method=gear reltol=1e-3 bypass=1 | 155 s | 0 |
| synchronous | 398 | method=trap | 214 s | 120 |

The bench first used 20 ns CLK edges and changed the decisions exactly at the falling CLK edge. With that
stimulus both forms miscounted under every option set we tried (gear, trap, trtol=1, reltol=1e-4, a
100 ns or a 20 ns maximum step), by 4 to 620 counts. The bench now drives CLK with 1 ns edges, as the
sequencer's flops will, and moves BS and EN a quarter period away from the rising edge. Every count
bench and conversion bench must keep this stimulus.

## Layout

`gruel tile ldx_count` runs src/gruel/blocks/ldx_count.py. It reads the cells' widths from the kit's LEF
and their GDS from $PDK_ROOT at build time, and places them as instances in one row: a tap, the three
gates, then each flop followed by a tap (tapvpwrvgnd_1, ten in all, at most 17.94 um apart, so no
diffusion is more than 9 um from one). The cells abut, so their VPWR and VGND rails and n-wells join.
Each pin is reached at a point chosen from the kit's LEF and GDS: an mcon on its li1 under a 0.32 um
met1 pad (or a via on the flop's own RESET_B met1), then a via up to met2. The point keeps every pad
0.14 um from the cell's own met1. From each pin a met2 drop rises above the row. Nets with two pins or
more share three met3 tracks, assigned left edge first, and each port's drop runs on to the top, where
it is labelled. VDD and VSS are labelled on the first tap's rails. The router refuses any pad or route
that comes within the spacing of a kit cell's own met1 or met2.

| figure | value |
|---|---|
| area | 632.96 um2 (signoff figure ldx_count.area_um2), 6.3 % of the channel's 10,000 um2 |
| row | 106.72 um long, one row of 2.72 um, with the channel of met3 tracks and the port drops above it |
| drc, lvs, pex | pass in `signoff run signoff/ldx_channel.toml` (2026-12-23); LVS matches the kit cells as subcircuits |
| parasitics | "c" (see below) |

`gruel check build/ldx_count` has no gruel array to check, so it checks the 15 ports only.

## The count bench (count_errors)

benches/count.sp is written by benches/make_count_bench.py from a fixed decision sequence: START, 256
periods with the decisions 1 in 25 of every 32 (200 ones), START, 256 periods of 1 (overload, 256), 10
periods with EN low and the decisions toggling (the code holds at 256), then START (the code clears).
The code is read after each phase, and count_errors is the sum of its distances from 200, 256, 256 and
0. The row count_errors in signoff/ldx_channel.toml holds it to 0 at the 9 points. The bench runs with
`.options method=gear reltol=1e-3 bypass=1`, the options of every conversion bench.

With "rc" parasitics one point of the count bench had used over 7.5 CPU-min when we stopped it, so the
counter's own row runs on "c" (72 to 78 CPU-s a point). The channel's rows will see the rail resistance
on ldx_channel itself.

Run: `signoff sim signoff/ldx_channel.toml count -j 3 --out /tmp/count9` (2026-12-23, extracted, "c"),
241.9 s wall and 701.6 s user CPU for the 9 points.

| corner | vdd | codes after the four phases | count_errors |
|---|---|---|---|
| tt | 1.1 V | 282, 171, 171, 0 | 252 |
| tt | 1.2 V | 200, 272, 272, 0 | 32 |
| tt | 1.3 V | 200, 256, 256, 0 | 0 |
| ss | 1.1 V | 200, 256, 256, 0 | 0 |
| ss | 1.2 V | 200, 448, 448, 0 | 384 |
| ss | 1.3 V | 200, 256, 256, 0 | 0 |
| ff | 1.1 V | 200, 256, 256, 0 | 0 |
| ff | 1.2 V | 200, 256, 256, 0 | 0 |
| ff | 1.3 V | 200, 256, 256, 0 | 0 |

The row is missed at three points. The same bench on the schematic at tt 1.2 V reads 0. We take the
misses for the simulator's and not the circuit's. On the extracted tt 1.2 V deck the overload phase
read 272 with these options, 0 with method=gear alone or with bypass=0, and 312 with reltol=1e-4
(plain `ngspice -b` runs of 150 to 287 CPU-s). A wave dump of the same deck counted 1 to 20 correctly
at the start of that phase. A maximum time step does help at two of the points. These are plain
`ngspice -b` runs of the decks in /tmp/count9 with `tran 1u STOP 0 TMAX` and the bench's options:

| point | TMAX | user CPU | codes | count_errors |
|---|---|---|---|---|
| tt 1.2 V | 50 ns | 313.0 s | 200, 256, 256, 0 | 0 |
| tt 1.2 V | 200 ns | 151.6 s | 200, 256, 256, 0 | 0 |
| tt 1.2 V | 500 ns | 175.4 s | 200, 256, 256, 0 | 0 |
| ss 1.2 V | 200 ns | 200.7 s | 200, 256, 256, 0 | 0 |
| tt 1.1 V | 200 ns | 209.1 s | 293, 5, 5, 0 | 595 |
| tt 1.1 V | 50 ns | 359.0 s | 199, 448, 448, 0 | 385 |
| tt 1.1 V | 100 ns, method=gear alone | 217.4 s | 251, 370, 370, 0 | 279 |

At tt 1.1 V the extracted counter reads more than 256 edges could count, so some stage is clocked twice
on some edges, and the figure changes with every option set. The schematic at the same point reads 0
(`signoff sim signoff/ldx_channel.toml count --schematic --corner tt --at vdd=1.1`, 53.7 s user CPU).
With `klu` added to the bench's options, `signoff sim signoff/ldx_channel.toml count -j 4 --out
/tmp/count9k` (228.3 s wall, 701.7 s user CPU for the 9 points) counted right at 7 points and missed at
ss 1.2 V (384) and tt 1.1 V (324), so we kept the options as they were. We have not found whether the
simulator or the extracted circuit is at fault at 1.1 V, so count_errors stays in signoff/pending. It is listed in the design review (L13), and doc/speed.md carries on the search. The
crossings of the count bench were not run, because the row does not hold at the locked points yet.
