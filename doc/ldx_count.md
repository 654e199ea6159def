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
`.options method=gear reltol=1e-3 bypass=1 klu`, the options of every conversion bench.

CLK is a pwl source with both corners of every edge written out (src/gruel/stimulus.py), and never
ngspice's periodic pulse. ngspice 45 loses the breakpoint at the end of some rising edges of a pulse
source, through rounding of the time within its period. After such an edge the next step is about 15
ns, so the simulator jumps the whole 1 ns ramp and solves the nine flops as if CLK had switched between
two time points. A pulse of 10 us alone, driving 10 kOhm and 10 fF, had no time point inside the ramp at
91 of its 526 rising edges (the 27th, 31st, 109th, 125th and so on), and a pwl with r=0 at 98. The
explicit pwl had none. Each lost edge is a coin toss for the counter. At tt 1.1 V extracted, the 217th
edge took the code from 173 to 209. The lost edges were the same at every point, since they depend only on
the source's times, and the misses then depended on the options and the netlist. That is what the
earlier count bench showed (252, 32 and 384 errors at three points, and other numbers with every option
set). With the pwl clock the same decks count right at those three points.

Run: `signoff sim signoff/ldx_channel.toml count -j 5 --out /tmp/count11` (2026-12-23, extracted,
"c", nproc 8, no other load), 134.8 s wall and 592.1 s user CPU for the 9 points.

| corner | vdd | codes after the four phases | count_errors |
|---|---|---|---|
| tt | 1.1 V | 200, 256, 256, 0 | 0 |
| tt | 1.2 V | 200, 256, 256, 0 | 0 |
| tt | 1.3 V | 200, 256, 256, 0 | 0 |
| ss | 1.1 V | 200, 256, 256, 0 | 0 |
| ss | 1.2 V | 200, 256, 256, 0 | 0 |
| ss | 1.3 V | 200, 256, 256, 0 | 0 |
| ff | 1.1 V | 200, 256, 256, 0 | 0 |
| ff | 1.2 V | 200, 256, 256, 0 | 0 |
| ff | 1.3 V | 200, 256, 256, 0 | 0 |

With "rc" parasitics one point of the count bench had used over 7.5 CPU-min when we stopped it, so the
counter's own row runs on "c". The channel's rows will see the rail resistance on ldx_channel itself.

### Options

The options were chosen on the pwl bench at all 9 points, with plain `ngspice -b` on copies of the run
folders of `signoff sim signoff/ldx_channel.toml count -j 8 --out /tmp/count10` (that run used the
options without klu and also read 0 at every point, 708.7 s user CPU). Each run had one thread and
signoff's .spiceinit, eight at a time on 8 cores.

| options | count_errors at the 9 points | user CPU a point |
|---|---|---|
| method=gear reltol=1e-3 bypass=1 | 0 at every point | 78.7 s on average (708.7 s for /tmp/count10, extraction included) |
| method=gear reltol=1e-3 bypass=1 klu | 0 at every point | 61.5 to 67.4 s |
| method=gear reltol=2e-3 bypass=1 klu | 516 at ff 1.1 V, 524 at tt 1.1 V, 592 at tt 1.2 V, 0 elsewhere | 52.6 to 60.0 s |
| method=gear reltol=5e-3 bypass=1 klu | 160 to 742 at 8 points, 0 at tt 1.3 V | 44.7 to 58.2 s |

So klu stays and reltol stays at 1e-3. A looser reltol miscounts even with every edge resolved, and the
conversion benches must not loosen it.

## Crossings

The count bench was run once outside CI at the crossings of signoff/crossings/ldx_count.toml, on the "c"
extraction that the row uses (the counter holds no kit resistor or capacitor, so the res and cap
corners leave it unchanged). `signoff sim signoff/crossings/ldx_count.toml count -j 4 --out
/tmp/xcount` (2026-12-23, nproc 8, alongside four single-thread speed runs) took 146.1 s wall and
449.6 s user CPU for 7 points. It also ran the configuration's tt, ss and ff at their default supplies.

| point | codes after the four phases | count_errors |
|---|---|---|
| ss, 1.3 V, 27 C, res and cap high | 200, 256, 256, 0 | 0 |
| ff, 1.1 V, 27 C, res and cap high | 200, 256, 256, 0 | 0 |
| ss, 1.1 V, -40 C, res and cap high | 200, 256, 256, 0 | 0 |
| ff, 1.1 V, 85 C, res and cap low | 200, 256, 256, 0 | 0 |
| tt 1.2 V, ss 1.1 V, ff 1.3 V | 200, 256, 256, 0 | 0 |

Nothing broke at the crossings, so no row was added.
