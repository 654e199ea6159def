# Conversion speed

One conversion at transistor level is the unit of cost of the channel's sign-off, and `signoff run
signoff/ldx_channel.toml` will simulate 216 of them. The speed study converts 10 nA once at tt 1.2 V,
with ldx_integ and ldx_count at transistor level and stand-ins for the cells that are not built yet, and
measures the CPU time. The benches are benches/study/conv_speed.sp (clean VDD) and
benches/study/conv_speed_ripple.sp (the specification's ripple on VDD), run outside CI.

## The bench

| part | in the bench | stand-in |
|---|---|---|
| ldx_integ | extracted from build/ldx_integ/ldx_integ.gds, "rc" or "c" | no |
| ldx_count | cells/ldx_count.spice, or extracted from build/ldx_count/ldx_count.gds, "rc" or "c" | no |
| photodiode | sky130_fd_pr__photodiode of 200 x 200 um beside a 10 nA source at IIN, as in every bench | no |
| ldx_comp | an XSPICE adc_bridge at V_TH on OUT into a d_dff clocked by the rising CLK, so b = (V(OUT) > V_TH), held for the period | yes |
| ldx_dac | 25.6 nA x b sunk from OUT, and 25.6 nA x (1 - b) sunk from the V_TH node | yes |
| ldx_bias | ideal sources, V_TH = 0.5 V and V_R = 0.628 V | yes |
| BS | a second d_dff with a 2.5 us clock-to-output delay, then b x V(VDD) with 1 ns edges | yes (the comparator's output) |

The DAC follows b from the rising CLK edge, as the behavioural loop in src/gruel/model.py does. The
counter sees the same decision a quarter period later, at the time the count bench uses, so BS and EN
never change near a CLK edge.

| signal | waveform |
|---|---|
| CLK | 0 to VDD at 100 kHz with 1 ns edges, rising at k x 10 us, a pwl with every corner written out |
| START | high at the operating point, falls in the 1 ns before 10 us |
| b | decided at every rising CLK edge from 10 us on |
| BS | b from 2.5 us after the edge that decided it |
| EN | high from 12.5 us to 2572.5 us (256 periods) |
| code | Q0 to Q8 read at 2571.25 us, after the last counting edge at 2570 us |

The deck prints the counter's code and code_b, the number of decisions of 1 in the 256 periods from 10 us
to 2570 us (the integral of b over one period). count_errors is |code - code_b|, so it is 0 when the
counter counted what the loop decided. At tt 1.2 V the clean conversion reads 103, the code that the
behavioural loop predicts in doc/ldx_integ.md (Predicted codes). From ngspice's `rusage all` it prints
cpu_s (the line "Total analysis time"), timepoints and rejected. Note that in this ngspice 45, built with
OpenMP, that line is the wall time of the analysis. In a run that used two threads it read 95.6 s against
98.4 s of wall time and 135 s of user CPU. With one thread and a free core it equals the CPU time, and
every table below also gives the user CPU from /usr/bin/time.

The rippled deck adds a 50 mV peak-to-peak, 1.03 MHz square with 20 ns edges, centred on vdd, to the one
VDD of both ldx_integ and ldx_count (BS, being b x V(VDD), follows it). The square starts mid-edge at t =
0, as in benches/study/minl_chosen.sp, so both decks start from the same operating point. CLK, START and
EN keep clean levels.

CLK and the square are written out corner by corner by `PYTHONPATH=src python -m gruel.stimulus
benches/study/conv_speed.sp benches/study/conv_speed_ripple.sp`, between the decks' marker lines. The
first round of this study drove CLK with a periodic pulse source and the square with a pwl repeated by
r=0. ngspice 45 loses the breakpoint at the end of some of their edges (doc/ldx_count.md, The count
bench), so those runs stepped over some edges. Their figures are kept below as the first round, and
the second round repeats the runs that the projection rests on.

The configurations differ only in their netlists:

| configuration | ldx_integ | ldx_count |
|---|---|---|
| signoff/study/speed.toml | extracted, "rc" | schematic |
| signoff/study/speed_c.toml | extracted, "c" | schematic |
| signoff/study/speed_ext.toml | extracted, "rc" | extracted, "rc" |
| signoff/study/speed_ext_c.toml | extracted, "c" | extracted, "c" (this one also holds the count bench) |

signoff accepts a cell without a layout in an extracted run and simulates its schematic (it prints
"Schematic of ldx_count"), so speed.toml and speed_c.toml run without --schematic. The counter's layout
appeared during the study (build/ldx_count/ldx_count.gds of 07:48:32, md5
f4ee08bca93c32117a161cb031aa3cce), and every run of the speed_ext configurations extracted that file.

## Commands

Every signoff run is one point and one thread, timed with /usr/bin/time:

    signoff sim signoff/study/speed.toml conv_speed --corner tt --at vdd=1.2 -j 1 --out /tmp/speed/rc_clean
    signoff sim signoff/study/speed.toml conv_speed_ripple --corner tt --at vdd=1.2 -j 1 --out /tmp/speed/rc_ripple
    signoff sim signoff/study/speed_c.toml conv_speed --corner tt --at vdd=1.2 -j 1 --out /tmp/speed/c_clean
    signoff sim signoff/study/speed_c.toml conv_speed_ripple --corner tt --at vdd=1.2 -j 1 --out /tmp/speed/c_ripple
    signoff sim signoff/study/speed_ext.toml conv_speed --corner tt --at vdd=1.2 -j 1 --out /tmp/speed/ext_rc_clean
    signoff sim signoff/study/speed_ext.toml conv_speed_ripple --corner tt --at vdd=1.2 -j 1 --out /tmp/speed/ext_rc_ripple
    signoff sim signoff/study/speed_ext_c.toml conv_speed --corner tt --at vdd=1.2 -j 1 --out /tmp/speed/ext_c_clean
    signoff sim signoff/study/speed_ext_c.toml conv_speed_ripple --corner tt --at vdd=1.2 -j 1 --out /tmp/speed/ext_c_ripple
    signoff sim signoff/study/speed_ext_c.toml count --corner tt --at vdd=1.2 -j 1 --out /tmp/speed/count_extc
    signoff sim signoff/ldx_channel.toml count --corner tt --at vdd=1.2 -j 1 --out /tmp/speed/count_ext
    signoff sim signoff/ldx_channel.toml count --schematic --corner tt --at vdd=1.2 -j 1 --out /tmp/speed/count_sch

At the time of the two count runs of signoff/ldx_channel.toml, that configuration gave ldx_count "rc", so
the first ran on the "rc" extraction. The counter's work has since set it to "c". The option tries are
plain `ngspice -b run.sp` on a copy of one of these run folders, with the `.options` or `tran` line
changed, in signoff's own environment (SPICE_USERINIT_DIR pointing at the .spiceinit that signoff wrote,
which sets num_threads=1 and ngbehavior=hsa, and OMP_NUM_THREADS=1):

    cd /tmp/speed/try/NAME && SPICE_USERINIT_DIR=/tmp/speed/rc_clean/spice OMP_NUM_THREADS=1 PDK=sky130A /usr/bin/time ngspice -b run.sp

Our first three tries ran ngspice without that .spiceinit. They used two threads (135 s of user CPU in 98
s) and lacked ngbehavior=hsa, so we discarded them.

## Second round, written-out sources

These runs use the decks as committed, with `.options method=gear reltol=1e-3 bypass=1 klu`, the
options that the count bench proves at the 9 points (doc/ldx_count.md, Options). They ran on
2026-12-23 with the same commands, their outputs in /tmp/speed2 in place of /tmp/speed. The machine
(nproc 8) had no other user, and four or fewer of our runs shared it. The load column is the
1-minute load average before and after.

| configuration | bench | code | code_b | cpu_s | user CPU | timepoints | load |
|---|---|---|---|---|---|---|---|
| speed | conv_speed | 103 | 103 | 34.3 s | 36.7 s | 20,533 | 0.0 / 2.2 |
| speed | conv_speed_ripple | 103 | 103 | 112.3 s | 114.7 s | 91,263 | 0.0 / 3.2 |
| speed_c | conv_speed | 103 | 103 | 32.8 s | 34.2 s | 20,536 | 0.0 / 3.5 |
| speed_c | conv_speed_ripple | 105 | 105 | 99.8 s | 101.1 s | 85,889 | 0.0 / 4.8 |
| speed_ext | conv_speed | none | none | 81.2 s | 85.2 s | 825 | 0.0 / 3.3 |
| speed_ext_c | conv_speed | 103 | 103 | 42.2 s | 44.1 s | 21,690 | 0.0 / 4.1 |
| speed_ext_c | conv_speed_ripple | 105 | 105 | 122.5 s | 124.4 s | 86,945 | 0.0 / 4.4 |

The run of speed_ext (the counter extracted "rc") stopped at 0.23 us with "Timestep too small" on a
node of the first flop's "rc" network, as KLU did in the first round (e01). Four tries on copies of run
folders complete the table, plain `ngspice -b` as in the first round with the .spiceinit of
/tmp/speed2/ext_rc_clean. e13 is the deck of /tmp/speed2/ext_rc_clean and e14 the deck of
/tmp/speed2/rc_ripple with the netlist of ext_rc_clean, both with rshunt=1e12 added to the options. d11
and d13 are the decks of c_clean and c_ripple without the counter's instance and its measures.

| try | netlists | change | code | code_b | cpu_s | user CPU | timepoints | load |
|---|---|---|---|---|---|---|---|---|
| e13 | ldx_integ and ldx_count "rc", clean | rshunt=1e12 | 103 | 103 | 138.0 s | 138.7 s | 20,545 | 0.0 / 1.8 |
| e14 | ldx_integ and ldx_count "rc", rippled | rshunt=1e12 | 103 | 103 | 406.1 s | 406.5 s | 91,575 | 0.0 / 1.1 |
| d11 | "c" integrator, no counter, clean | counter removed | | 103 | 0.42 s | 0.60 s | 12,808 | 0.0 / 0.3 |
| d13 | "c" integrator, no counter, rippled | counter removed | | 105 | 3.50 s | 3.59 s | 78,197 | 0.0 / 0.3 |

The count bench costs 61.5 to 67.4 CPU-s a point on "c" with these options, 64.3 s on average
(doc/ldx_count.md, Options).

Every conversion counted what the loop decided. Against the first round's tries with klu (c10, r01, e05,
e06 and e03 below) the clean conversions took 6 to 35 % less CPU and the rippled ones 23 to 25 % less.
Resolving every CLK edge adds timepoints (20,536 against 20,258 clean for speed_c), but the ripple
written out needs fewer than the repeated pwl (85,889 against 98,912), and the runs shared the machine
less. The counter is still the cost. A
conversion without it takes 0.42 s clean and 3.5 s rippled, so the counter is 99 % of the clean and 97 %
of the rippled conversion on "c".

## First round, periodic sources

The tables of this section were made before the sources were written out. Their codes rest on runs
that stepped over some CLK edges, and their times on fewer breakpoints than the decks now have.

### Timing

The machine has 8 cores (AMD EPYC) and was shared with another worker's ngspice runs, up to four at a
time, and with up to three of ours. The load is the 1-minute load average from `uptime` before and after
each run. Repeats of one deck at different loads differed by up to 20 % (49.7, 50.8 and 60.6 s for the
clean conversion, 193 and 216 s for the rippled one), so only differences well above that are findings.

Runs through signoff (user CPU of the whole command, so extraction included):

| configuration | bench | code | code_b | cpu_s | user CPU | timepoints | load |
|---|---|---|---|---|---|---|---|
| speed | conv_speed | 103 | 103 | 60.6 s | 65.2 s | 20,255 | 3.3 / 5.6 |
| speed | conv_speed_ripple | 104 | 104 | 193.4 s | 197.0 s | 104,440 | 3.3 / 5.1 |
| speed_c | conv_speed | 103 | 103 | 52.7 s | 54.8 s | 20,258 | 3.3 / 5.5 |
| speed_c | conv_speed_ripple | 105 | 105 | 149.6 s | 151.6 s | 98,912 | 1.3 / 2.9 |
| speed_ext | conv_speed | 103 | 103 | 792.1 s | 797.2 s | 20,569 | 4.3 / 2.2 |
| speed_ext | conv_speed_ripple | none | none | none | 1805 s | none | 3.5 / 3.0 |
| speed_ext_c | conv_speed | 103 | 103 | 58.3 s | 60.3 s | 21,389 | 4.3 / 5.5 |
| speed_ext_c | conv_speed_ripple | 105 | 105 | 176.6 s | 179.4 s | 99,897 | 1.3 / 2.7 |

The same clean conversion of speed.toml at the other two corners, run the same way (`--corner ss --at
vdd=1.1` and `--corner ff --at vdd=1.3`, side by side at a load of 1.3 / 2.3), read 102 at ss 1.1 V in
46.2 s (49.7 s user) and 104 at ff 1.3 V in 59.9 s (62.9 s user). We therefore take the tt 1.2 V figures
for all 9 points in the projection.

The rippled conversion with the counter extracted "rc" hit signoff's time-out of 30 minutes (the study
configurations keep patience = 1). Its full time comes from plain ngspice in the option table (try e07).

Count bench (5.26 ms, 526 CLK cycles), user CPU of the command:

| run | ldx_count | user CPU | count_errors | load |
|---|---|---|---|---|
| `signoff sim signoff/ldx_channel.toml count --schematic ...` | schematic | 52.5 s | 0 | 3.5 / 3.6 |
| `signoff sim signoff/ldx_channel.toml count ...` | extracted, "rc" | 1151.6 s | 0 | 4.3 / 9.7 |
| `signoff sim signoff/study/speed_ext_c.toml count ...` | extracted, "c" | 85.8 s | 32 | 1.9 / 2.0 |

These runs used benches/count.sp as it stood then, with `.options method=gear reltol=1e-3 bypass=1`
(the deck has since added klu). The "c" extraction miscounts in the count bench with those options: code_1 reads 272 after the
256 of 256 phase (and keeps it after EN falls). The same deck with KLU counts right (try k05). Before
these runs, this study had measured the count bench on the schematic with plain `ngspice -b` on a deck
that `signoff sim signoff/ldx_channel.toml count --schematic --corner tt --at vdd=1.2` wrote. The ripple
counter took 114.5 s with method=gear and 95.6 s with gear, reltol=1e-3 and bypass=1, both counting
right. A synchronous counter of nine dfrtp_1 took 206 s and 155 s with the same options, and 214 s with
120 errors under trap. Our own schematic runs of the deck took 52.5 s (signoff) and 63.5 s (try k00). Our
own first tries, run without signoff's .spiceinit, used two threads and inflated the user CPU in the same
way, which may explain the difference, but we did not check it.

### Option tries

Every try is one changed line against the deck named in its group, whose options are `method=gear
reltol=1e-3 bypass=1` and whose command is `tran 1u ...`. The code is correct when it equals code_b, and
code_b is unchanged when it matches the baseline's.

Clean conversion, ldx_integ "rc" and ldx_count's schematic (run folder /tmp/speed/rc_clean):

| try | change | code | code_b | cpu_s | user CPU | timepoints | rejected | load |
|---|---|---|---|---|---|---|---|---|
| c01 | none | 103 | 103 | 49.7 s | 50.1 s | 20,255 | 3,162 | 7.4 / 6.7 |
| d02 | none, again | 103 | 103 | 50.8 s | 51.2 s | 20,255 | 3,162 | 1.5 / 1.6 |
| c02 | no `save` line (every vector kept) | 103 | 103 | 52.1 s | 52.1 s | 20,255 | 3,162 | 7.4 / 6.7 |
| c03 | bypass=0 | 103 | 103 | 65.4 s | 65.8 s | 20,386 | 3,225 | 7.4 / 5.7 |
| c04 | trtol=20 | 103 | 103 | 47.1 s | 47.5 s | 20,255 | 3,162 | 5.7 / 4.4 |
| c08 | itl4=30 | 103 | 103 | 47.9 s | 48.3 s | 20,255 | 3,162 | 3.2 / 2.9 |
| c09 | sparse | 103 | 103 | 48.7 s | 49.2 s | 20,255 | 3,162 | 3.2 / 2.9 |
| c10 | klu | 103 | 103 | 38.9 s | 39.3 s | 20,255 | 3,162 | 1.5 / 1.7 |
| c16 | klu vntol=1e-4 | 103 | 103 | 37.7 s | 38.1 s | 20,162 | 3,157 | 4.3 / 3.7 |
| c05 | reltol=2e-3 | 103 | 103 | 35.6 s | 36.0 s | 16,990 | 1,901 | 5.7 / 4.9 |
| c07 | reltol=5e-3 | 103 | 103 | 32.5 s | 33.0 s | 15,065 | 1,076 | 3.2 / 3.1 |
| c11 | klu reltol=2e-3 | 103 | 103 | 28.3 s | 28.8 s | 16,990 | 1,901 | 3.9 / 6.0 |
| c12 | klu reltol=5e-3 | 103 | 103 | 24.3 s | 24.7 s | 15,057 | 1,074 | 6.0 / 7.0 |
| c13 | klu reltol=1e-2 | 103 | 103 | 22.4 s | 23.0 s | 13,899 | 389 | 7.0 / 7.6 |
| c14 | method=trap, klu | 103 | 103 | 33.8 s | 34.3 s | 17,950 | 1,789 | 7.6 / 6.4 |
| c15 | `tran 2u` (2 us maximum step) | 103 | 103 | 51.9 s | 52.4 s | 19,593 | 3,116 | 6.4 / 4.3 |
| c06 | `tran 5u` (5 us maximum step) | 87 | 103 | 46.1 s | 46.5 s | 19,443 | 3,097 | 5.7 / 4.6 |
| v01 | synchronous counter (9 dfrtp_1, xor2 and and2 a bit) | 103 | 103 | 76.9 s | 77.5 s | 20,337 | 3,422 | 5.3 / 3.5 |
| v02 | ripple counter whose first stage is clocked by CLK low and BS and EN (and3_1) | 103 | 103 | 52.8 s | 53.2 s | 20,757 | 4,121 | 5.3 / 4.0 |
| d01 | no counter (code_b only) | | 103 | 1.57 s | 1.74 s | 12,673 | 5 | 1.5 / 1.5 |

Rippled conversion, same netlists (/tmp/speed/rc_ripple):

| try | change | code | code_b | cpu_s | user CPU | timepoints | rejected | load |
|---|---|---|---|---|---|---|---|---|
| r03 | none | 104 | 104 | 216.0 s | 216.1 s | 104,441 | 3,554 | 3.2 / 3.1 |
| r01 | klu | 104 | 104 | 150.1 s | 150.2 s | 104,439 | 3,553 | 2.3 / 6.3 |
| r04 | klu reltol=2e-3 | 109 | 105 | 134.0 s | 134.4 s | 97,972 | 1,920 | 2.9 / 2.6 |
| r02 | klu reltol=5e-3 | 110 | 110 | 123.2 s | 123.5 s | 93,308 | 920 | 6.3 / 4.0 |
| d03 | no counter (code_b only) | | 105 | 11.6 s | 11.7 s | 96,383 | 43 | 1.8 / 1.8 |

Count bench (/tmp/speed/count_sch for the schematic, /tmp/speed/count_ext for "rc", /tmp/speed/count_extc
for "c"):

| try | ldx_count | change | count_errors | user CPU | load |
|---|---|---|---|---|---|
| k00 | schematic | none | 0 | 63.5 s | 4.0 / 3.3 |
| k02 | schematic | klu | 0 | 50.1 s | 3.0 / 3.0 |
| k03 | schematic | klu reltol=2e-3 | 428 | 41.9 s | 3.0 / 2.9 |
| k01 | schematic | klu reltol=5e-3 | 24 | 41.2 s | 3.3 / 3.2 |
| k04 | "rc" | klu rshunt=1e12 | 0 | 312.8 s | 2.1 / 2.6 |
| k05 | "c" | klu | 0 | 58.7 s | 2.0 / 2.0 |

Conversions with the counter extracted (/tmp/speed/ext_rc_clean, ext_rc_ripple, ext_c_clean,
ext_c_ripple):

| try | netlists | change | code | code_b | cpu_s | user CPU | timepoints | load |
|---|---|---|---|---|---|---|---|---|
| e01 | "rc", clean | klu | none | none | 129.8 s | 130.5 s | 825 | 1.3 / 3.0 |
| e02 | "rc", clean | klu reltol=5e-3 | none | none | none | 2029 s | none | 1.3 / 3.0 |
| e03 | "rc", clean | klu rshunt=1e12 | 103 | 103 | 212.5 s | 213.3 s | 20,407 | 3.0 / 3.0 |
| e08 | "rc", clean | rshunt=1e12 | 103 | 103 | 1070.3 s | 1070.9 s | 20,407 | 2.1 / 5.2 |
| e07 | "rc", rippled | none | 444 | 104 | 3268.2 s | 3267.7 s | 104,539 | 2.1 / 1.0 |
| e04 | "rc", rippled | klu rshunt=1e12 | 104 | 104 | 730.2 s | 730.5 s | 104,578 | 2.5 / 2.0 |
| e05 | "c", clean | klu | 103 | 103 | 45.0 s | 45.5 s | 21,391 | 2.6 / 2.3 |
| e06 | "c", rippled | klu | 105 | 105 | 158.8 s | 159.1 s | 99,897 | 2.3 / 2.8 |

e01 stopped with "Timestep too small" at 0.23 us, on a node inside the first flop's "rc" network. We
stopped e02 ourselves after 2029 s without a result. rshunt=1e12 puts 1 TOhm from every node to ground,
which lets KLU solve the "rc" netlist. The shunt alone (e08) makes the run slower, so the gain is KLU's.
It adds about 0.5 pA at OUT and 0.7 pA at IIN, 0.005 count over a conversion, but it is a change to the
circuit and a sign-off deck would have to say so.

### What the tries show

The counter is the cost. Without it the clean conversion takes 1.57 s and the rippled one 11.6 s, so the
counter is 97 % and 95 % of them. The time goes in timepoints and in the matrix:

- Timepoints. The clean conversion takes 79 a clock period, 29 in the 10 ns after each rising CLK edge
  and 18 after each falling one, because every breakpoint restarts the step small. trtol and itl4 leave
  them unchanged. The ripple's 5,300 edges raise them to 104,000.
- Matrix. With the schematic counter the circuit has 1,748 equations. The "rc" extraction of the counter
  holds 2,655 resistors (1,673 of them on VDD and VSS) and gives 3,143 equations, and the matrix factor
  time grows from 12.3 s to 512 s of the 792 s.

Only KLU keeps both the codes and the counting, and it saves 23 % clean and 30 % rippled on the schematic
counter, 23 % clean and 10 % rippled with "c", and 73 % clean, 78 % rippled and 73 % in the count bench
with "rc" (with rshunt). On "rc" it also counts right where the bench's options do not: the rippled
conversion read 444 for 104 decisions with them (e07) and 104 with KLU (e04). A looser reltol speeds up
every run but breaks what the runs prove. At 2e-3 and 5e-3 the count bench miscounts (428 and 24 errors),
and the rippled conversion counts wrong at 2e-3 (109 for 105 decisions) and decides differently at 5e-3
(110 against 104, a ripple shift of 7 counts instead of 1). The clean conversion's code did not move,
which shows that one code at one input is a weak check of an option. The rippled code also moves by one
count with the time steps alone. Without the counter (d03) it reads 105, against 104 with the counter's
schematic (r03), although that schematic hangs on an ideal VDD and cannot change what the integrator
sees. A 5 us maximum step miscounts too (87 for 103).

The counter's form changes little. The synchronous counter takes 55 % longer. A ripple counter whose
first stage is clocked only in periods with a decision of 1 switches far fewer transistors but takes the
same time, because ngspice evaluates every device at every timepoint of the whole circuit, and the CLK
edges set the timepoints whether the counter switches or not.

## Projection of `signoff run signoff/ldx_channel.toml`

The run holds conv (81 conversions, 9 inputs at 9 points), zero (9), ripple (9 clean and 9 rippled), the
three planted faults (81, 9, and 9 + 9), the count bench (9 points), the integ bench (15.6 CPU-s for its
9 points) and drc, lvs and extraction of seven cells. For the cells we take ldx_integ's figures in
doc/ldx_integ.md (6.65 CPU-s a cell, 47 s in all). Our own rerun of the counter's extraction and lvs from
the scripts that signoff left (Magic and Netgen, "c" and "rc") took 1.3 s, so that assumption is on the
safe side. Every point is taken at the tt 1.2 V figure of the second round, and the count bench at 64.3
CPU-s a point.

The conversions run on ldx_channel, which is extracted "rc" as a whole, so they will carry the counter's
"rc" network although the counter's own row runs on "c". With klu, which the count bench now proves,
that network stops the run unless a shunt is added (the speed_ext run above). Case A is therefore the sign-off as it is
set up today, with rshunt=1e12 added. We assume that the conv bench runs its 9 conversions in series in
one deck at each point, as its table row (9 conversions, one per input) implies, so a conv run is 9
conversions long.

The main checks share all cores, longest run first. Faults run after them, side by side, each with max(1,
cores / 3) cores, in the order of their entries (linearity, zero_code, ripple). On 2 cores that is 1 core
each, so the linearity fault and the zero_code fault start, the ripple fault follows the zero_code fault
on the second core, and that core then idles until the 81 conversions of the linearity fault end. On 8
cores each fault has 2 cores, 2 cores idle from the start, and the linearity fault's 9 runs take 5
rounds.

| case | conversion in conv and zero | clean / rippled in ripple | CPU | wall, 2 cores | idle on 2 cores | wall, 8 cores |
|---|---|---|---|---|---|---|
| targets | 15 s | 15 / 50 s | 75 min | 21 + 20 = 42 min | 8 min | 5 + 11 = 17 min |
| A: conversions on the "rc" counter with klu and rshunt=1e12, count bench on "c" | 138.0 s | 138.0 / 406.1 s | 588 min | 150 + 186 = 336 min | 84 min | 41 + 104 = 145 min |
| C: everything on the "c" counter, klu | 42.2 s | 42.2 / 122.5 s | 187 min | 49 + 57 = 106 min | 26 min | 13 + 32 = 44 min |
| D: the counter's schematic, klu (not a sign-off) | 34.3 s | 34.3 / 112.3 s | 158 min | 42 + 46 = 88 min | 19 min | 11 + 26 = 36 min |
| E: A, with conv and zero read from the decisions | 0.42 s | 138.0 / 406.1 s | 175 min | 46 + 82 = 128 min | 81 min | 18 + 45 = 63 min |
| F: C, with conv and zero read from the decisions | 0.42 s | 42.2 / 122.5 s | 61 min | 18 + 25 = 43 min | 24 min | 5 + 14 = 19 min |

The wall columns give the main checks plus the faults. Idle is 2 cores times the fault phase less the
faults' CPU. Cases E and F take the conversion without the counter (d11) for conv and zero.

Case A also breaks signoff's time-out. ldx_channel.toml sets patience = 2, so a run may take 60 minutes,
and one conv run of 9 conversions at 138 s is 21 minutes, which fits. A ripple run (138.0 s clean and 406.1 s rippled) is 9 minutes.

## Verdict

Neither target is met. The fastest clean conversion that counts right, with options that the count
bench proves at the 9 points, is 42.2 CPU-s with the counter extracted "c" (34.3 CPU-s on the counter's
schematic), against 15 CPU-s. The fastest rippled one is 122.5 CPU-s (112.3 CPU-s), against 50 CPU-s.
With the counter extracted "rc", as ldx_channel's own "rc" extraction will have it, a clean conversion
takes 138.0 CPU-s and needs a shunt on every node to run at all.

As set up today (case A), the channel's sign-off would take 588 CPU-minutes, 5.6 hours on 2 cores and
2.4 hours on 8, against 60 minutes for all of CI, which also holds the other configurations, the tests
and the builds. With the counter on "c" (case C) it takes 187 CPU-minutes, 106 minutes on 2 cores. Even
case D, with no extraction of the counter, takes 88 minutes on 2 cores, and half of that is the
linearity fault on one core. Only case F fits, at 43 minutes on 2 cores.

## What would close the gap

No simulator option we found closes it. klu is in every bench now. A looser reltol miscounts in the count
bench even with every edge resolved (doc/ldx_count.md, Options), so it is no way out. The counter is 99 %
of a clean conversion and 97 % of a rippled one, and its cost is its device count times the timepoints.
The timepoints come from the breakpoints of the CLK edges (about 80 a period) and of the ripple, which
the specification fixes.

The changes that help are these:

1. Read the code of conv and zero from the decisions (code_b), and prove the counter once in the count
   bench at the 9 points. This takes the counter out of 180 of the 216 conversions. The linearity fault
   drops from 81 conversions of 42.2 s (57 minutes in case C) to under a minute, and case F fits 60
   minutes on 2 cores at 43 minutes for this configuration alone, with 61 CPU-min against the 70 of the
   budget. The ripple row keeps the counter at transistor level, since it must count during the ripple.
   supply_current is then short of the counter's current in conv, and would need it from the count bench
   or from the ripple bench's clean conversion. The specification has since taken this change: conv
   and zero read ldx_mod's decisions, and supply_current has a bench of its own on ldx_channel.
2. Extract the counter "c", or keep "rc" for the shared rails of ldx_mod only. The "rc" counter costs
   3.3 times "c" in a clean conversion (138.0 s against 42.2 s) and needs the shunt. signoff offers "c"
   or "rc" for a whole cell, so keeping only the rails' resistance would need a cell boundary (or a
   coarser extraction) that gruel and the channel's layout do not have yet.
3. Split the channel's configuration, for example the ripple row and its fault apart from conv, zero and
   theirs, so that `make test` runs the parts side by side. This shortens the wall time where cores are
   free but not the CPU. On 2 cores the run already keeps both cores busy except for the idle core of the
   fault phase, so a split gains at most that.

A counter of fewer or slower-switching transistors helps only in proportion to its devices. The first
round's v01 and v02 showed that a synchronous counter costs 55 % more and that switching less gives
nothing, because ngspice evaluates every device at every timepoint of the whole circuit.

A conversion cannot be shortened without changing the specification (256 cycles). The first round's
tries with 20 ns CLK edges, or with decisions changing at the falling CLK edge, counted wrong, but they
ran on the pulse source and were not repeated with the written-out one.

## Findings for other files

- ldx_channel's "rc" extraction will not run with klu without a shunt (e13). The channel's benches
  must either add rshunt=1e12, whose 1 TOhm from every node adds about 0.5 pA at OUT and 0.7 pA at IIN
  (0.005 count over a conversion) and has to be stated in them, or run the counter on "c".
- Every periodic source of a bench must be written out by gruel.stimulus. tests/test_stimulus.py
  refuses a pulse source or a repeated pwl in any deck under benches/.
- The rippled conversion on the integrator's "c" extraction reads 105 against 103 clean, with the
  counter (speed_c, speed_ext_c) and without it (d13). That is a shift of 2 counts, at the ripple row's
  limit. On the integrator's "rc" extraction it reads 103 rippled and clean (speed, e14). The ripple row
  now runs on ldx_channel's "c" extraction with bypass=0, and step 8 has to find where the two
  extractions differ.

## CI on 2 cores

.ci/run was run once as CI runs it, on a clean clone with an empty HOME, on 2026-12-23 after the
locked copies were renewed (issue 18). The command was

    env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=/tmp/home2 PDK_ROOT=/opt/pdk taskset -c 0,1 .ci/run

and the same with `taskset -c 2-5` in a second clone at the same time, on other cores. Both ended
green, with ldx_channel at `SIGNOFF OPEN` and every array at `SIGNOFF PASS`.

| run | 2 cores | 4 cores |
|---|---|---|
| .ci/run (make test) | 1278.2 s wall (21.3 min), 2448.5 s user + 33.3 s sys CPU | 681.8 s wall (11.4 min), 2492.1 s user + 34.5 s sys CPU |
| pytest (745 tests at that commit) | 23.2 s | 23.0 s |
| `signoff run signoff/ldx_channel.toml` | 1224.2 s wall, 2380.8 s user + 21.6 s sys CPU | 641.0 s wall, 2424.7 s user + 22.7 s sys CPU |
| `signoff run signoff/mir8.toml` | 14.2 s wall, 12.1 s user | 11.4 s wall, 12.5 s user |
| `signoff run signoff/pair.toml` | 14.0 s wall, 11.7 s user | 10.7 s wall, 11.8 s user |
| `signoff run signoff/capbank.toml` | 8.2 s wall, 7.0 s user | 11.4 s wall, 6.8 s user |
| `signoff run signoff/pmir.toml` | 8.9 s wall, 7.5 s user | 11.3 s wall, 7.4 s user |
| `signoff run signoff/resbank.toml` | 9.7 s wall, 6.9 s user | 6.3 s wall, 6.8 s user |

The channel's cell benches are nearly all of it. Each of their ngspice runs uses one thread, so the
time from a run's deck to the end of its log, summed over the bench's runs, is close to its CPU time
(39.7 min summed on 2 cores against 39.7 CPU-min of user time):

| bench | runs | 2 cores, min | 4 cores, min |
|---|---|---|---|
| offset | 90 (30 samples at 3 supplies, tt) | 11.3 | 12.0 |
| count | 9 | 10.5 | 9.7 |
| dac | 9 | 7.7 | 7.8 |
| startup | 9 | 4.9 | 5.3 |
| kick | 9 | 2.6 | 3.0 |
| comp | 9 | 2.5 | 2.4 |
| integ, bias | 9 each | 0.1 each | 0.1 each |

The same 2-core command was run once more on the last commit of the issue, after the recipes and block
tests were tidied (the blocks build to the same bytes). It took 1268.7 s wall (21.1 min) and 2443.9 s
user + 33.4 s sys CPU, of which `signoff run signoff/ldx_channel.toml` took 1211.5 s wall and 2372.2 s
user CPU and pytest (741 tests) 24.8 s. The verdicts were the same.

Against the last measurement (23.7 min and 2,722 CPU-s on 2 cores, the cells' benches 44 CPU-min),
the run is 2.4 min shorter. The benches, options and cells are the same as then, and the difference
was not looked into. The conversions of steps 7 and 8 are not in this figure yet, and they are what the budget
of 60 minutes has to hold (Projection, above).

## The bias's share

benches/study/loop_cost.sp converts 10 nA once at tt 1.2 V with ldx_integ, ldx_dac and ldx_bias joined as
their datasheets describe. The comparator is an XSPICE stand-in, an adc_bridge on V(OUT) - V(VTH) into a
d_dff clocked by the rising CLK edge whose output drives the DAC's D and DB at VDD levels, and there is
no counter. benches/study/loop_cost_ideal.sp is the same deck with ideal sources at the redrawn bias's
tt 1.2 V levels and IB1 in place of ldx_bias, so the difference of the two is what the bias adds. Both
print cpu_s (ngspice's "Total analysis time", which with one thread and a free core is the CPU time),
timepoints, rejected, iterations (ngspice's "Transient iterations") and the code. The commands were

    signoff sim signoff/study/loop_cost.toml loop_cost loop_cost_ideal --corner tt --at vdd=1.2 -j 1 [--schematic]
    git worktree add /tmp/old850 850d8d3 && (cd /tmp/old850 && PYTHONPATH=src python3 -m gruel tile ldx_bias)
    signoff sim signoff/study/loop_cost.toml loop_cost -D bias=/tmp/old850 --corner tt --at vdd=1.2 -j 1 [--schematic]

where 850d8d3 is the last commit with the first bias. As a check of cpu_s, /usr/bin/time gave 5.26 s
user CPU for a whole schematic run of the redrawn bias's deck whose cpu_s read 3.81 s, and 16.03 s
against 14.57 s for the first bias's. The difference, about 1.4 s in both, is the netlist's parsing and
the models' loading before the analysis. Each was run three times in turn on an otherwise
idle machine (nproc 8), and the table gives the median, with the three runs in brackets. The same runs
vary by up to 15 % from one to the next, so the medians are the figures.

| netlists | bias | CPU-s | iterations | timepoints | code | the bias adds |
|---|---|---|---|---|---|---|
| schematic | ideal sources | 1.22 (1.20, 1.41, 1.22) | 49,335 | 15,926 | 88 | |
| schematic | first, 57 devices | 14.68 (14.68, 16.01, 14.27) | 52,737 | 17,239 | 92 | 13.46 CPU-s |
| schematic | redrawn, 32 devices | 4.07 (3.89, 4.07, 4.35) | 51,633 | 16,923 | 87 | 2.84 CPU-s |
| extracted "c" | ideal sources | 1.77 (1.76, 1.96, 1.77) | 51,028 | 16,537 | 88 | |
| extracted "c" | first, 71 devices with its dummies | 20.24 (20.24, 20.64, 18.61) | 53,444 | 17,788 | 92 | 18.47 CPU-s |
| extracted "c" | redrawn, 32 devices | 5.15 (5.06, 5.15, 6.00) | 52,540 | 17,351 | 87 | 3.39 CPU-s |

The target is that the redrawn bias adds at most 3 CPU-s. It does on the schematic (2.84 CPU-s), and
misses by 0.39 CPU-s (13 %) extracted with "c" (3.39 CPU-s), five times less than the first bias's 18.47
CPU-s. The iterations differ by under 7 % between the decks, so the bias costs through its own
evaluation at each iteration, not through more iterations. Its two resistor units cost about 1.0 CPU-s
of it: with the first bias's 20 units replaced by ideal resistors of the same value, the schematic
conversion took 3.34 CPU-s instead of 13.74 (a probe on a copy, /tmp/lc/s3), so an xhigh_po unit costs
0.52 CPU-s a conversion, whatever its length, and a MOS about 0.06 CPU-s. With "c" each device costs a
little more (0.08 CPU-s a MOS), and the miss is about five MOS devices.

What would close it: the bias keeps 18 pMOS units, 5 nMOS of the pair, 4 diodes, 3 start-up devices and
2 resistor units. A one-device start-up saves two of them but leaked at 1.3 V (doc/ldx_bias.md). IB2 and
IB3 are only used in the tile, and a bias for one channel without them would save two more. A single
56 um resistor unit would save 0.5 CPU-s and make the cell 28 um taller. None of these was taken in this
step. For scale, one extracted conversion of the whole loop with the first bias and the real comparator took
74 CPU-s (the architecture's Budgets), and the comparator's share is the work of step 7 (b).

### After the bias was redrawn

.ci/run was run again with `taskset -c 0,1` on a clean clone of the commit with the redrawn bias
(issue 19), with the same command. It ended green, ldx_channel at `SIGNOFF OPEN` with the same six
spec rows open and every array at `SIGNOFF PASS`.

| run | 2 cores |
|---|---|
| .ci/run | 1175.9 s wall (19.6 min), 2241.7 s user + 34.8 s sys CPU (make test) |
| pytest (753 tests) | 25.3 s |
| `signoff run signoff/ldx_channel.toml` | 1115.1 s wall, 2163.5 s user + 21.8 s sys CPU |

| bench | runs | 2 cores, min | before the redraw, min |
|---|---|---|---|
| offset | 90 | 12.0 | 11.3 |
| count | 9 | 10.6 | 10.5 |
| dac | 9 | 6.1 | 7.7 |
| startup | 9 | 1.8 | 4.9 |
| kick | 9 | 2.7 | 2.6 |
| comp | 9 | 2.7 | 2.5 |
| integ, bias | 9 each | 0.2 and 0.1 | 0.1 each |

The bias's own benches, and the DAC's, whose deck holds a copy of the bias, took 4.7 min less. The run
is 1.7 min shorter than the one before.

The same command was run once more on the issue's last commit (b26a76e, a test kept once instead of
twice). It ended green with the same verdicts: .ci/run 1138.5 s wall (19.0 min) and 2164.1 s user + 35.7 s
sys CPU for make test, 1138.5 s against the 1175.9 s above; pytest (752 tests) 27.6 s; `signoff run
signoff/ldx_channel.toml` 1066.7 s wall and 2071.5 s user CPU.

## The loop as one block

benches/study/mod_cost.sp converts once on ldx_mod, the loop drawn as one block (doc/ldx_mod.md), with
the photodiode at IIN and the same clock, START and options as the loop-cost decks (`method=gear
reltol=1e-3 bypass=1 klu`, the options of the architecture's Budgets table). It prints the code, the
number of decisions of 1 in the 256 periods (the integral of BS over them, in periods), and ngspice's
cpu_s, timepoints, rejected and iterations. signoff/study/mod_cost.toml extracts ldx_mod with "c"
unless `-D parasitics=rc` is given; the four cells are listed without layouts so that LVS finds their
subcircuits. `.param iin` sets the input (10 nA unless `--at iin=...`).

    signoff sim signoff/study/mod_cost.toml mod_cost --corner tt --at vdd=1.2 -j 1 --out DIR
    signoff sim signoff/study/mod_cost.toml mod_cost -D parasitics=rc --corner tt --at vdd=1.2 -j 1 --out DIR

The figure before the redraw joins the cells of 849dc45 (the redrawn bias, the first comparator, the
first integrator), each extracted "c", in a copy of the same deck with the four cells placed side by
side (a deck and configuration kept outside the project, /tmp/w20/before.sp and before.toml), run from
a worktree of that commit. Each row is one thread on an otherwise idle machine (nproc 8), 2026-12-24;
"c" rows were run three times in turn and give the median with the three runs in brackets. The runs are
in /tmp/w20/cost: old_r1 to old_r3, c_r1 to c_r3, rc_r1 and byp0.

| netlists | CPU-s | iterations | timepoints | rejected | code |
|---|---|---|---|---|---|
| the architecture's Budgets: first bias, first comparator, "c" | 74 | | 35,700 | | 91 or 92 |
| cells of 849dc45 joined, "c" | 16.19 (14.48, 16.19, 16.46) | 93,360 | 20,152 | 2,569 | 87 |
| comparator's stand-in, redrawn bias, "c" (The bias's share) | 5.15 | 52,540 | 17,351 | | 87 |
| **ldx_mod, "c"** | **9.59** (9.59, 9.58, 10.16) | 76,220 | 17,866 | 2,201 | 86 |
| ldx_mod, "rc" | 63.09 | 74,120 | 17,292 | 2,033 | 86 |
| ldx_mod, "c", bypass=0 | 18.81 | 76,662 | 17,876 | 2,211 | 86 |

The conversion of ldx_mod on "c" takes 9.59 CPU-s, which meets the target of 10 CPU-s with 0.41 CPU-s
to spare, against 74 CPU-s in the Budgets and 16.19 CPU-s for the cells before this step. The
comparator (with the compact integrator) now adds 4.4 CPU-s and 23,700 iterations to the stand-in's
5.15 CPU-s and 52,540 iterations, where the first comparator added 11.0 CPU-s and 40,800 iterations. user CPU from /usr/bin/time was 12.0 to 12.9 s for
the whole command, the rest being the extraction and the netlist's parsing.

The "rc" conversion is the second simulation of the "c" choice: it reads the same code, 86, in 63.09
CPU-s, 6.6 times the cost. The loop's nets carry nA, where wire resistance moves nothing, so the
conversion benches keep "c" for ldx_mod.

bypass=0, which the conversion benches must use (design review U2), doubles the cost: 18.81 CPU-s
against 9.59, where the Budgets assumed about 30 % more. The iterations stay the same (76,662 against
76,220), so the extra time is not in more Newton steps; we take it to be the device evaluations that
bypass=1 leaves out, but did not measure that. The run is a copy of the "c" run folder with the option
changed, run by plain ngspice with signoff's .spiceinit. At 18.8 CPU-s a conversion, conv, zero
and ripple's ldx_mod conversion at the 9 points (99 conversions) come to about 31 CPU-min, so step 7
(c) must measure the whole configuration against the Budgets' 100 CPU-min before it settles the
options.

The cost of the comparator's redraw was read on the loop's schematics while designing it
(doc/ldx_comp.md, Why it was redrawn).

### After the comparator and the integrator were redrawn

.ci/run was run with `taskset -c 0,1` on a clean clone of 3b8b636 (issue 20), with the same command as
above. It ended green, ldx_channel at `SIGNOFF OPEN` with the same six spec rows open and every array at
`SIGNOFF PASS`.

| run | 2 cores |
|---|---|
| .ci/run | 1131.7 s wall (18.9 min), 2139.0 s user + 39.4 s sys CPU (make test) |
| pytest (770 tests) | 43.0 s |
| `signoff run signoff/ldx_channel.toml` | 1042.6 s wall, 2030.6 s user + 23.3 s sys CPU |

The bench minutes are the sums of each run's time, from the writing of its deck to the last write of
its log, in the run's folder:

| bench | runs | run-min | after the bias's redraw |
|---|---|---|---|
| offset | 90 | 9.5 | 12.0 |
| count | 9 | 12.6 | 10.6 |
| dac | 9 | 6.1 | 6.1 |
| startup | 9 | 1.9 | 1.8 |
| kick | 9 | 1.9 | 2.7 |
| comp | 9 | 1.6 | 2.7 |
| integ, bias | 9 each | 0.2 and 0.1 | 0.2 and 0.1 |

The comparator's three benches took 4.4 run-min less. The counter's bench, whose cell did not change,
took 2 run-min more, which is the spread of runs that share two cores. ldx_mod adds its drc, lvs and
pex, and no bench yet.

The same command was run once more on 8c3690c, the issue's last change to a file that CI reads (a
datasheet line). It ended green with the same verdicts: .ci/run 942.9 s wall (15.7 min) and 1768.0 s
user + 33.3 s sys CPU for make test; pytest (770 tests) 39.1 s; `signoff run signoff/ldx_channel.toml`
864.2 s wall and 1673.6 s user CPU. The two runs differ by 17 %, with nothing else of ours on cores 0
and 1 during either.

After the review's clean-ups (one grid snap, one reading of the kit cells' metal, one path-box helper,
every GDS of the same bytes), .ci/run ran once more on cbb3fa4, the same way: green with the same
verdicts, 952.9 s wall (15.9 min) and 1786.9 s user + 34.4 s sys CPU for make test; pytest (770 tests)
37.7 s; `signoff run signoff/ldx_channel.toml` 872.8 s wall and 1686.0 s user CPU.
