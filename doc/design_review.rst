Design review findings
======================

This table holds the findings of the design reviews of the plan (R1 to R12 and S1), of the first
review of what landed (R13), of the review of steps 4 to 6 (T1 to T5) and of the review of steps 7 to
9 (U1 to U4), and the faults found while building (L1 onwards). Each finding is given with the case
that fails, its severity, the fix or the reason for none, and the test or run that covers it.

The figures in the failing case of an R, S, T or U row come from the reviewers' own short ngspice runs
on the kit's combined models, as recorded in the design review of the plan. Those runs were not kept.
Every other figure names the run that made it. RUN stands for ``signoff run signoff/ldx_channel.toml``
of 2026-12-23, after extraction at the 9 points (tt, ss and ff, each at 1.1, 1.2 and 1.3 V, 27 C).
RUN2 is the same command on the same day after ldx_bias was redrawn (issue 19). Its other cells and
their figures are unchanged from RUN. RUN3 is the same command on 2026-12-24 after the comparator and
the integrator were redrawn and ldx_mod was drawn (issue 20).

That sign-off runs DRC in both decks (KLayout and Magic), LVS (Magic and Netgen), extraction and the
rows of the specification. It does not run the antenna rules, and it runs the density rules only on
cells that set density = true, which no cell of the channel does. Both stay unchecked until a
configuration asks for them.

A row that nothing covers yet is marked open, with the step of the order of work that will cover it
(the architecture document, section Order of work) and its row in signoff/pending. Each row has one
severity: blocks the release (CI or the sign-off cannot pass as the specification asks), breaks a
binding row or breaks a stretch row (the row fails a good design or passes a faulty one), costs time
(CI or work time, with no result changed) or misleads a user (a figure passes while the design is off).

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - A full ldx_channel sign-off simulates 216 conversions (conv 81, zero 9, ripple 18, and the
       three faults again). At 47 to 51 CPU-s a conversion that is 196 to 209 CPU-min, about 117 min
       on 2 cores.
     - blocks the release
     - Targets of 30 CPU-s for a clean and 100 CPU-s for a rippled extracted conversion, since
       tightened by R13 and replaced by U1. .ci/run prints nproc, CPU and wall time.
     - .ci/run prints nproc and the time of ``make test``, which prints the wall and CPU time of
       each ``signoff run``. The speed study (doc/speed.md, Second round, from ``signoff sim`` of
       the configurations signoff/study/speed.toml to speed_ext_c.toml at tt 1.2 V) measures 42.2 CPU-s clean and 122.5 CPU-s rippled with
       the counter extracted "c" (34.3 and 112.3 CPU-s on its schematic), and 138.0 CPU-s clean with
       the counter extracted "rc", all against the old targets. Open: the loop's cost is measured on
       ldx_mod in step 7 (``ldx_channel:spec:linearity``).
   * - R2
     - Each fault re-runs its row in a copy with cores / faults cores and a 60-minute time-out. The
       linearity row is 81 conversions, 63 to 69 min on one core, so its fault times out.
     - blocks the release
     - patience = 2 in signoff/ldx_channel.toml, and only the three spec faults go into that
       configuration.
     - patience = 2 is set. Open: none of the three faults is planted yet, dac_mirror_shrunk and
       reset_shorted in step 7 and integrator_min_l in step 8 (``ldx_channel:faults``).
   * - R3
     - With v absolute and V_TH = 0.6 V, the term v / r_o drains an extra V_TH g_ds, 12 to 25% of
       N i_in at L = 2 to 1 um. The code at 20 nA then reads 150 to 176 instead of 200.
     - breaks a binding row
     - The model works in deviations around V_op = V_TH, with threshold 0 and start V_R - V_TH.
     - src/gruel/model.py and tests/test_model.py (the numbers of "Sigma-delta analog to digital
       converter for use in lab-on-a-chip devices for biochemical clinical analyses", section Design
       and simulations, a Phi by hand, the loop with Phi = 1 at the 9 inputs). The integrator study
       runs the loop this way at tt, ss and ff (doc/ldx_integ.md, Predicted codes, from
       ``signoff sim signoff/study/ldx_integ.toml study --schematic``).
   * - R4
     - The extracted netlist renumbers devices, so @m[gds] and [id] give an error and void the run.
       An operating point with START high or the node at a rail gives an r_o 117 to 229 times too
       small.
     - breaks a binding row
     - r_o, N, I_DAC and C are measured at the ports of the extracted ldx_integ and ldx_dac, with
       START low and the node held at V_TH. V_TH and V_R are labelled nets.
     - For ldx_integ: benches/integ.sp measures r_o, N and C at ports with OUT held at V_TH and START
       low, and its rows hold after extraction at all 9 points (RUN). benches/dac.sp measures I_DAC
       at ldx_dac's port with OUT held at V_TH, and benches/bias.sp reads V_TH and V_R at ldx_bias's
       ports, labelled in its top cell. Both hold after extraction at all 9 points (RUN). Open: the
       loop's parameters read at the ports of ldx_mod, step 7 (``ldx_channel:spec:model_match``).
   * - R5
     - The placement report held no guard or shield and LVS sees a tap ring as a wire, so gruel
       check could not tell a removed ring or shield from one never asked for. On the tile the
       shield check wanted a port SH that ldx_channel lacks, so the clean tile failed.
     - blocks the release
     - The placement report records each ring and shield asked for, with its layer, net and groups.
       gruel check judges each recorded one on its own net and fails one that is absent.
     - tests/test_mirror_build.py, tests/test_pair.py and tests/test_capbank.py (the records),
       tests/test_check.py, and the faults guard_removed, guard_cut, guard_uncontacted,
       shield_removed, shield_holed and shield_floating in the mir8, pair and capbank sign-offs. The tile is open: step 9
       (``ldx_channel_x3:*``).
   * - R6
     - Both mirror devices see the same ripple on their source-drain voltage. At L = 0.35 um DIBL
       raises the gain 1.6 to 5.5 times, so the 10 nA code clips at 256 at tt 1.3 V and ff and
       elsewhere shifts at most 1.7 counts, and integrator_min_l is not caught.
     - breaks a binding row
     - A code of 0 or 256 in either ripple run is no measurement and fails (printed as 256). The
       patch is proved on the schematic at all 9 points first, and a point it does not catch stays
       a listed miss with its figures.
     - The minimum-L study on the schematic at all 9 points (doc/ldx_integ.md, Minimum L and the
       ripple row, from ``signoff sim signoff/study/minl.toml`` outside CI on 2026-12-23). With w=10 l=20 units the 10 nA code does not move under ripple (shift 0). At
       L = 0.35 um N is 2.05 to 18.2 and both codes read 256 at 8 points, so the row fails there.
       At ss 1.1 V the codes are 224 and 226, a shift of 2 at the limit, which passes: a listed miss
       of integrator_min_l. The planted patch and the ripple row are open: step 8
       (``ldx_channel:spec:ripple``, ``ldx_channel:faults``).
   * - R7
     - At ff, 1.3 V and 0 nA an output unit of W/L 2/1 um leaks 235 pA and zero_code reads 3. At
       2/2 um it reads 2, with no margin.
     - breaks a binding row
     - Each integrator mirror unit leaks at most 50 pA at ff, 1.3 V (L >= 4 um at W = 2 um), with a
       test. T1 replaces this limit per unit with one on the whole mirror.
     - Replaced by the row of T1 (mirror_leakage), which holds the whole mirror. The units bench of
       the integrator study compares five unit sizes (doc/ldx_integ.md, Sizes, from ``signoff sim
       signoff/study/ldx_integ.toml units --schematic``).
   * - R8
     - Nine flops count decisions but nothing counts the 256 cycles. One cycle late reads 201 for
       200, a shorted reset reads 257, and the code wraps at 512.
     - breaks a binding row
     - Port EN freezes the count. A sequencer times the 256 cycles and gives EOC (the bench for one
       channel, one shared ldx_seq in the tile). See also S1.
     - ldx_count has EN (cells/ldx_count.spice), and its count bench checks that EN low freezes the
       code and that 256 of 256 reads 256, count_errors 0 at the 9 points and at the crossings
       (RUN, and doc/ldx_count.md, Crossings, outside CI). Open: the channel's benches time the 256
       cycles with EN in step 8 (``ldx_channel:spec:ripple``, ``ldx_channel:spec:supply_current``),
       and ldx_seq comes in step 9 (``ldx_channel_x3:ldx_seq``).
   * - R9
     - In kit mismatch runs a 1:1 pfet_01v8_lvt mirror of w=40 l=10 at 10 nA has a sigma of 1.69%,
       more than the whole 1.18% budget of a channel. A bias per channel adds a term that does not
       cancel.
     - breaks a stretch row
     - One shared ldx_bias in the tile, mc runs on ldx_channel_x3, and mirror sizes from a table of
       kit mismatch runs. The 5,000 um2 area goal is dropped. U3 later showed that the shared bias
       does not keep the mismatch out, so the sizes now follow the area.
     - Open: step 9 (``ldx_channel_x3:*``). The first entries of the table are the mc rows of the mir8
       and pair datasheets.
   * - R10
     - model_match allows 2 counts per input. Opposite errors at 0 and 20 nA give 4 counts in 200,
       2% on the slope, against the cross-check's 1% bound.
     - breaks a stretch row
     - Each transistor-level code of the mc cross-check lies within 2 counts of the loop's, and its
       CPU time is in the budget.
     - Open: step 9, a test run in CI (``ldx_channel_x3:*``).
   * - R11
     - The specification keeps every test input the project writes in tests/cases/, and the plan
       put the planted patches in tests/faults/.
     - blocks the release
     - The patches live in tests/cases/faults/.
     - tests/cases/faults/ holds guard_removed, guard_cut, guard_uncontacted, shield_removed,
       shield_holed and shield_floating, and tests/test_check.py runs them from there.
   * - R12
     - The sign-off judges "3sigma" as two values, mean - 3 sigma and mean + 3 sigma, so a lone max
       fails a figure that meets it only by being negative. This was found when the locked rows were
       tried on the sign-off with a scratch inverter, and that run was not kept.
     - breaks a stretch row
     - Every mismatch figure is printed signed, and its row sets min and max (+-5%, +-5%, +-10 mV).
     - benches/mir8_mc.sp (ratio_err_pct_1u) and benches/pair_mc.sp (offset_mv) print signed
       figures, the locked rows set min and max, and ``make test`` runs ``signoff run`` on mir8 and
       pair. gain_mismatch is open: step 9 (``ldx_channel_x3:*``).
   * - R13
     - The budget read CI's 120-minute limit instead of the specification's 60 minutes. On a
       2-core machine the linearity fault's 81 conversions at 31 CPU-s take 42 min on one core and
       the main rows 28 min more, about 70 min of CI wall time.
     - blocks the release
     - Targets of 15 CPU-s for a clean and 50 CPU-s for a rippled extracted conversion (65 CPU-min
       for a full ldx_channel sign-off, about 35 min wall on 2 cores). .ci/run stays within 60
       minutes on 2 cores.
     - .ci/run prints nproc and the run times. The targets are missed (doc/speed.md, Verdict). The
       specification now reads the codes of conv and zero from ldx_mod's decisions (case F of the
       projection, 43 minutes on 2 cores), and U1 sets the loop's target. Open: step 7
       (``ldx_channel:spec:linearity``). The 2-core time of .ci/run is in doc/speed.md, CI on 2 cores.
   * - T1
     - At 0 nA M1 carries only the photodiode's dark current (2.7 pA at ff), so every M2 unit leaks
       its off current. At ff 1.3 V with OUT at 0.6 V and w=2 l=4 units, I(OUT) was 24 pA with one
       unit a side, 173 pA with 8 and 1.07 nA with 50, and the loop reads 1, 3 and 12 while every
       unit passes 50 pA.
     - breaks a binding row
     - The row holds the whole mirror: I(OUT) at 0 nA with the photodiode at IIN, divided by N, is
       at most 50 pA at ff 1.3 V, measured at ports. Matching area comes from long units, not from
       many.
     - The row mirror_leakage of signoff/ldx_channel.toml (integ.leak_pa, at most 50 pA). On the
       extracted cell the worst is 17.3 pA at ff 1.3 V (RUN), with w=10 l=20 units, two a side.
   * - T2
     - A 1:1 nfet_01v8_lvt mirror of w=40 l=10 from 25.6 nA, switched at its drain into OUT at
       0.6 V at tt, removed 270.5 fC for a 1 after a 1 and 382.6 fC for a 1 after a 0. The loop then
       lies 1.96% of full scale off its line and reads 48 counts low at 20 nA.
     - breaks a binding row
     - The DAC steers I_DAC between OUT and a node held at V_TH (270.0 and 270.4 fC). Its bench
       prints both charges with a row on their difference, and the loop uses both. ldx_dac does so,
       with its switches as the sink's cascode: 284.66 and 285.67 fC at tt, and dac_memory at most
       -0.58 count a conversion over the 9 points, after extraction (RUN, doc/ldx_dac.md). model.py's
       loop takes both charges and that of a 0 after a 1.
     - The dac_memory, dac_one_after_one and dac_one_after_zero rows (RUN); tests/test_model.py for
       the loop; the predicted codes in doc/ldx_integ.md, Predicted codes with the measured parts
       (benches/study/predicted_codes.py on RUN's figures, linearity at most 0.382 %).
   * - T3
     - Faults run after all other checks, each on max(1, cores / faults) cores, so on 2 cores the
       linearity fault's 81 conversions run on one core after the main rows. At 15 and 50 CPU-s,
       conversions take 64.5 of the 70 CPU-min and leave under a minute for DRC, LVS and rc
       extraction of nine cells, the integ bench, 40 mc samples and the tile's cross-check.
     - blocks the release
     - The tile gets its own configuration with locked limits of its own, and ``make test`` runs the
       configurations side by side. Step 4 times DRC, LVS and extraction of
       ldx_integ, and the speed study projects the whole of CI.
     - ``make test`` runs the configurations side by side, one make job each, up to nproc.
       The tile's limits are locked (ldx_channel_x3.limits.toml), and its configuration,
       signoff/ldx_channel_x3.toml, comes with step 9 (``ldx_channel_x3:*``). Open: steps 7 and 9.
       doc/speed.md projects the channel's sign-off. ldx_integ's drc took 4.0 + 0.9 CPU-s (KLayout,
       Magic), its extractions 0.35 ("c") and 0.68 CPU-s ("rc"), lvs 0.01 to 0.03 CPU-s, and the
       extracted integ bench 15.6 CPU-s for its 9 points (doc/ldx_integ.md, Layout, from the channel's
       sign-off of 2026-12-23 with ldx_integ alone).
   * - T4
     - Every bench starts from the operating point with START high, so OUT equals V_R however weak
       M3 is. A minimum M3 (w=0.42 l=0.15) on 1 pF at ss 1.1 V left a node at 0.95 V unmoved in one
       10 us START (V_R 0.7 V) and took 0.45 V only to 0.54 V. After an overload the next 0 nA
       conversion reads 2, at the limit.
     - breaks a binding row
     - M3 is sized at ss 1.1 V (or made a transmission gate). A row of the project's own checks that
       one START period from OUT near either rail leaves OUT within 0.1 DAC step of V_R at every
       point.
     - M3 is a transmission gate (nfet_01v8_lvt 1.68/0.15, pfet_01v8_lvt 2.52/0.5). The row reset
       of signoff/ldx_channel.toml (integ.reset_steps, at most 0.1) starts OUT 50 mV inside either
       rail with 20 nA in; after extraction the worst is 0.0099 step at ss 1.2 V (RUN). See also L10.
   * - T5
     - The leak bends the ramp by about (mean v) / V_A of the swing. With C = 1 pF, a 0.256 V step
       and V_A = 10 V, a model with r_o halved was off by 1.9 to 2.3% and one with no r_o by 1.8 to
       2.3%, both inside the 3% of integrator_model, while model_match moves by about 1.4 counts.
     - misleads a user
     - The locked row stays. A row of the project's own compares the model's departure from a
       straight ramp with the transient's, and a test shows that a halved r_o fails it.
     - The row model_bend of signoff/ldx_channel.toml (integ.bend_ratio, 0.6 to 1.3; 0.747 to 0.887
       after extraction, RUN). tests/test_integ_bench.py shows on recorded runs, schematic and extracted,
       that r_o halved or doubled leaves the band while integrator_model still passes with no r_o.
       See also L12.
   * - S1
     - An 8-bit sequencer has 256 states, and the 256 EN cycles fill them, so none is left for
       START or for holding the result. A free-running restart clears the code before it is read.
     - blocks the release
     - ldx_seq gets a request input REQ and the states IDLE, START, 256 EN cycles and HOLD, at least
       258 states. An overload reads 256 and holds.
     - Open: step 9, under the rule for ldx_seq in the cells document (``ldx_channel_x3:ldx_seq``).
   * - U1
     - The loop, not the counter, sets the cost, and the budget rested on stand-ins. One 10 nA
       conversion of the four real cells, no counter, at tt took 124.8 CPU-s on "rc", 51.4 CPU-s with
       the bias's schematic and 477.7 CPU-s rippled. The project's own runs (the architecture
       document, section Budgets) gave 59 CPU-s on the schematic and 74 CPU-s on "c". At these
       figures the channel's configuration is about 444 CPU-min, 240 min on 2 cores.
     - blocks the release
     - The measured table replaces the stand-in figures. The comparator, which triples the Newton
       iterations, and the bias, whose 57 devices are evaluated at every iteration, are made lean in
       their redraw, with a target of 10 CPU-s for one conversion of ldx_mod on "c". The loop's cells
       are extracted "c" in the conversion benches. Each issue that adds a bench measures .ci/run on
       2 cores, and a missed budget is written down.
     - The bias's share is measured (doc/speed.md, The bias's share): the redrawn bias adds
       2.84 CPU-s on the schematic and 3.39 CPU-s extracted "c" to one conversion of
       benches/study/loop_cost.sp, against 13.46 and 18.47 CPU-s for the first bias, and so misses
       the target of 3 CPU-s by 0.39 CPU-s on "c". One 10 nA conversion of ldx_mod, the redrawn
       comparator and integrator included, takes 9.59 CPU-s on "c" at tt (doc/speed.md, The loop as
       one block), against 74 CPU-s in the Budgets: the target of 10 CPU-s is met. The same run with
       bypass=0 takes 18.81 CPU-s (L24). Open: the configuration's whole cost with conv and zero in
       step 7 (c) (``ldx_channel:spec:linearity``). .ci/run on 2 cores is measured in doc/speed.md,
       CI on 2 cores.
   * - U2
     - bypass=1 moves a rippled code by up to 3 counts. On the schematic integrator with stand-ins,
       whose true ripple shift is 0, the rippled codes read 105 to 107 against 102 to 104 clean at
       tt 1.1 V, ff 1.1 V and ff 1.3 V (shift 3, failing the ripple row). bypass=0 reads 0 to 1, and
       reltol=1e-4 reads 0.
     - breaks a binding row
     - The conversion and count benches run bypass=0, which the count bench proves at the 9 points.
       One rippled conversion is repeated with reltol=1e-4 as the second simulation of the ripple
       figure.
     - Open: benches/count.sp still runs bypass=1 (count_errors 0 at the 9 points with it, RUN). Its
       proof of bypass=0 comes before any conversion figure, in step 7 (c), and the repeat with
       reltol=1e-4 with the ripple bench in step 8 (``ldx_channel:spec:ripple``).
   * - U3
     - One shared bias does not keep mismatch out of the gain between channels. In 40 fixed-seed
       samples at tt, IB1 - IB2 is 6.73 % sigma (single pfet_01v8_lvt w=2 l=4 units), the DAC
       mirrors 4.72 % and I_DAC1 - I_DAC2 8.26 %, so mean +- 3 sigma spans -26.6 to +23.0 % against
       gain_mismatch's +-5 %. The integrator's mirrors alone give 2.39 %.
     - breaks a stretch row
     - The plan's claim is dropped. The matched gate that +-5 % needs, about 4,800 um2 a channel,
       does not fit beside the binding area row, so gain_mismatch is a measured and printed stretch
       row whose sizes follow the area.
     - The redrawn bias's output units (pfet_01v8_lvt w=4 l=4) give 5.54 % sigma for IB1 - IB2 and
       6.61 % for IB1 - IB3 in 40 fixed-seed samples at tt, extracted (doc/ldx_bias.md, Mismatch;
       ``signoff sim signoff/study/bias_mc.toml``). Open: the mc bench in step 9
       (``ldx_channel_x3:*``).
   * - U4
     - Neither "c" extraction nor the benches can see the star. A counter rail joined to the loop's
       VDD at the block's far end extracts on "c" to the same netlist as a true star. With the pin's
       impedance on VDD only, the counter's return shared nothing with the loop's VSS (the MIM plate,
       the V_TH and VD diodes, the DAC's sink).
     - breaks a binding row
     - gruel check proves the star on ldx_channel: with the pin shapes taken out of a copy, the
       counter's VDD and VSS and the loop's fall apart into separate nets. The pad and bond-wire
       impedance sits in both VDD and VSS of the channel's benches.
     - Open: step 8 (``ldx_channel:spec:ripple``, ``ldx_channel:spec:area``).
   * - L1
     - The specification asks for this table in doc/design_review.rst with a severity for each
       finding. The project kept it as docs/review.md, with no severity column.
     - misleads a user
     - The documents moved to doc/, and the table became this file, with a severity column.
     - This file. Later findings are added as rows here.
   * - L2
     - On a copy of a built mir8, every licon of the ptap ring's left side was removed (24 with the
       two corner contacts), leaving tap, li, mcon and met1. The side then ties nothing to VSS, yet
       gruel check printed PASS guard, and drc, lvs, pex and spec passed in the sign-off, because one
       licon anywhere on the ring meets licon.16 and extraction sees one tap net. pair behaved the
       same with its 44 left-side licons.
     - misleads a user
     - gruel check walks the ring's centre line and fails any stretch over 1 um without a licon (on
       tap, under li that carries an mcon) or an mcon (under li and met1). At 1 um the middle of a
       gap is at most 240 ohm of p+ tap from a contact, below the licon's own 585 ohm (146 and
       185 ohm for n+ tap), per the kit's Magic extraction rules and licon.16. The README gives the
       rule.
     - Fault guard_uncontacted in signoff/mir8.toml and signoff/pair.toml. tests/test_check.py: a
       1.005 um gap fails and a 1.000 um gap passes (licon and mcon), the longer of two gaps is
       named in both orders, and a side without li fails.
   * - L3
     - The same weakness for the shield: a plane tied to its port by nothing. Moving the label SH off
       the met2 plane onto a pad of its own leaves the plane floating while the port SH still has a
       label on metal, and drc, lvs, pex and spec still pass.
     - misleads a user
     - gruel check already failed this, since it asks for a label of the shield's net on the plane
       itself. The case is planted as shield_floating. A shield whose net reaches the plane through
       a route, as in a tile, needs a trace of the metal and vias from the plane to the port, which
       gruel check does not have yet.
     - Fault shield_floating in signoff/capbank.toml and its test in tests/test_check.py. Every shield
       in a block built so far carries its label on the plane itself (ldx_integ's bank, VSS), so the
       check holds there. A trace is needed only for a block that reaches its shield through a route
       alone, and none does yet.
   * - L4
     - After ``make``, ``signoff run signoff/mir8.toml`` typed in a fresh shell failed every planted
       fault with "gruel: command not found", since only make put the venv on PATH. The run was not
       SIGNOFF PASS.
     - blocks the release
     - The faults call .venv/bin/gruel with PYTHONPATH=src, so the copy runs its own code, and
       ``make test`` runs the sign-off with the caller's PATH and no PYTHONPATH.
     - ``make test`` in .ci/run. The command was also run outside CI in an empty environment (env -i,
       PATH /usr/local/bin:/usr/bin:/bin, no PDK_ROOT): SIGNOFF PASS for mir8.
   * - L5
     - src/gruel/check.py opened with a table of its checks and exit codes, check.Check was one
       262-line class, and tiler.tile was 158 lines.
     - costs time
     - check.py opens with one line and the checks are described once, in the README. Both units
       are split into named steps of at most 40 lines, with no change of behaviour.
     - The existing tests, unchanged, pass. The three example builds gave the same bytes before and
       after the tiler's split. The four planted faults that existed then (six runs on mir8, pair
       and capbank) gave the same gruel check output before and after the split of check.py.
   * - L6
     - Two builds of the same command, seconds apart, gave GDS files that differ in the library and
       structure timestamps of the header, so a changed GDS did not mean a changed layout.
     - misleads a user
     - The GDS is written without timestamps (gds2_write_timestamps off).
     - tests/test_repeatable.py builds each of the three arrays twice, a second apart, and compares
       every file byte for byte.
   * - L7
     - The arrays' corners counted as closed with only the locked points run, where ss always has
       high res and cap and ff low, at 27 C. ss with low res and cap, ff with high, and the
       temperature ends had never been simulated.
     - breaks a binding row
     - Each array's shortest bench was run once outside CI at the crossings, on the extracted
       netlist. Every row held. The mirror and pair figures are solver residue, and the four
       capacitors stay equal at 48.478 fF (cap low) and 64.341 fF (cap high).
     - The crossings sections of the mir8, pair and capbank datasheets, with their commands, from
       ``signoff sim`` of the configurations in signoff/crossings, outside CI.
   * - L8
     - In the pair's crossings at ss, -40 C and 1.1 V with GB at 0.5 V, the source node S sat at
       1.026 V, 74 mV below VDD (0.910 V at ss and 27 C). The bench's ideal tail hides this, but a
       transistor tail there has almost no headroom (doc/pair.md, Crossings, from ``signoff sim
       signoff/crossings/pair.toml`` outside CI). The temperature is beyond the specification's 27 C.
     - breaks a binding row
     - No fix in the array: the pair is a matched layout and its bias is the bench's. The comparator
       that uses a pair must set its input common mode and tail for ss at 1.1 V. ldx_comp's tail is a
       long pMOS switched from VDD, and its rows hold at ss 1.1 V after extraction; at ss, -40 C and
       1.1 V it decides, but slowly (L18).
     - The ldx_comp rows at the 9 points (RUN), and doc/ldx_comp.md, Crossings (run outside CI).
   * - L9
     - In the integ bench's crossing ff at 85 C and 1.1 V the photodiode's dark current is 2.4 nA.
       M2 mirrors it into OUT, so the 0 nA code would read about 24, and the ramp, at 4.9 nA
       instead of 2.5 nA, leaves M2's saturation near 1 V: model_err_pct 50.98 %, bend_ratio 0.022.
       The temperature is beyond the specification's 27 C.
     - misleads a user
     - No fix in the integrator: the dark current is the photodiode's, and the specification holds
       at 27 C. A channel used hot needs a dark-current reference (a covered photodiode) or a
       subtracted zero code.
     - Listed in doc/ldx_integ.md, Crossings, with the command that made it (``signoff sim
       signoff/crossings/ldx_integ.toml integ``, outside CI).
   * - L10
     - In the integ bench's crossing ss at -40 C and 1.1 V, M3 as first drawn (nfet_01v8_lvt and
       pfet_01v8_lvt, each 0.42/0.5) left OUT 46 mV above V_R after one START period, 0.20 DAC
       step against the reset row's 0.1. At 1.1 V neither device conducts well at V_R.
     - breaks a binding row
     - M3 widened to nfet 1.68/0.15 and pfet 2.52/0.5: 0.061 step at the same crossing. A pMOS of
       L = 0.35 um was not used, because it leaked at the top of the ramp at ff 1.1 V and took
       bend_ratio to 0.49.
     - The reset row at the 9 points, and doc/ldx_integ.md, Crossings (run outside CI).
   * - L11
     - ldx_integ's bounding box is 5912 um2, 59 % of the channel's 10,000 um2. The mirror's 20 um long
       units make it 127.8 um wide, and about 2700 um2 above the mirror holds nothing.
     - breaks a binding row
     - No fix in the block alone: its units are set by the leakage and mismatch rows. The empty
       corner can take the comparator, the DAC or the counter when ldx_mod is laid out.
     - Open: the floorplan and the compacted integrator (step 7) and the area row of ldx_channel
       (step 8, ``ldx_channel:spec:area``).
   * - L12
     - After extraction the mirror's IN and OUT trunks, side by side along 125 um, coupled 13.8 fF
       from OUT into IIN. The ramp's charge through it moved IIN, and bend_ratio fell to 0.55 to 0.61,
       under model_bend's 0.6 at 6 of the 9 points (the channel's sign-off of the first layout of
       ldx_integ, 2026-12-23, doc/ldx_integ.md, Layout).
     - breaks a binding row
     - A pMOS mirror draws a VDD trunk between IN and OUT. The coupling is 1.2 fF (pmir's datasheet,
       from its extracted netlist) and bend_ratio 0.747 to 0.887 after extraction (RUN).
     - The model_bend row after extraction (RUN), and pmir's datasheet (the IN to OUT capacitance of
       its extracted netlist).
   * - L13
     - The count bench on the extracted counter miscounted at 3 of the 9 points (count_errors 252 at
       tt 1.1 V, 32 at tt 1.2 V, 384 at ss 1.2 V), and every option set tried moved the misses. The
       cause was the bench's CLK, a periodic pulse source. ngspice 45 loses the breakpoint at the end
       of 91 of its 526 rising edges through rounding, steps about 15 ns past the 1 ns ramp, and
       solves the flops as if CLK had switched between two time points.
     - breaks a binding row
     - CLK is a pwl with both corners of every edge written out (src/gruel/stimulus.py). The count
       bench then reads 0 at the 9 points with ``method=gear reltol=1e-3 bypass=1 klu``, 61.5 to
       67.4 CPU-s a point with parasitics "c". A looser reltol still miscounts (2e-3 at 3 points,
       5e-3 at 8), so it stays at 1e-3.
     - count_errors (RUN, and doc/ldx_count.md, The count bench), and the crossings run once outside
       CI (doc/ldx_count.md, Crossings). Note that the conversion benches are to run bypass=0 (U2), so
       the count bench must prove that set too.
   * - L14
     - The study benches (conv_speed, conv_speed_ripple, minl_chosen, minl_035) drove CLK with the
       same pulse source and the supply ripple with a pwl repeated by r=0, which loses breakpoints
       the same way. Their codes and times rested on steps that jumped some edges.
     - misleads a user
     - Every periodic source of the benches is written out by ``python -m gruel.stimulus`` between
       marker lines, and the studies were run again (doc/speed.md, doc/ldx_integ.md).
     - tests/test_stimulus.py refuses a bench with a pulse source or a repeated pwl and a deck whose
       written sources are out of date.
   * - L15
     - In the speed study's rippled conversion, the integrator's "c" extraction reads 105 against
       103 clean, with the counter and without it, a shift of 2 counts at the ripple row's limit.
       Its "rc" extraction reads 103 in both (doc/speed.md, Second round, runs d13 and e14).
     - breaks a binding row
     - None yet. The plan now extracts ldx_channel "c", the extraction that showed the shift. Those
       runs used bypass=1, which moves a rippled code by up to 3 counts (U2), so the shift may be the
       solver's. Step 8 has to find where the two extractions differ under ripple, with bypass=0 and
       the repeat at reltol=1e-4.
     - Open: ``ldx_channel:spec:ripple`` (step 8); doc/speed.md, Findings for other files.
   * - L16
     - A 1 mV decision as the first one after the operating point read wrong at tt and ff 1.3 V
       (+1 mV read 0) on the first comparator's schematic, while the same input after any earlier
       cycle read right.
     - breaks a binding row
     - The decision bench starts with that case. The redrawn comparator reads it right at the 9 points
       on its schematic and extracted.
     - decision_errors (RUN3), whose first cycle is 1 mV straight after the operating point
       (doc/ldx_comp.md).
   * - L17
     - The first comparator's pair lifted INP, on the integrator's 1 pF, by up to 78.9 mV while CLK was
       high, and by 72 to 90 mV in a deck of the joined cells with OUT 0.15 to 0.35 V under V_TH. The
       redrawn comparator's INN jumps V_TH by up to 85 mV for a few ns at each edge, and V_TH sits 10
       to 28 mV low while the pair's drains fall, so the loop decides about 15 mV under V_TH.
     - misleads a user
     - The nMOS pair in weak inversion draws a fifth of the charge, and a neutralising unit a side gives
       it back. Within 32 mV no code moves by more than one count (doc/ldx_comp.md).
     - kickback_above and kickback_below (RUN3); the peak on INP is 8.3 mV at +-10 mV and 15.1 mV at
       250 mV (doc/ldx_comp.md, Kick at large overdrive). Open: the codes of conv at the 9 points in
       step 7 (c) (``ldx_channel:spec:linearity``).
   * - L18
     - At ss, -40 C and 1.1 V the extracted comparator takes 2923 ns to decide at 1 mV (the first one
       took 3307 ns), over decision_time's 2500 ns, and at -0.4 mV it has not decided 3 us after the
       edge, so the offset bench stops with no decision. The temperature is beyond the specification's
       27 C.
     - misleads a user
     - None: the regular-Vt pair sits deep in weak inversion there, and its X nodes carry about 17 fF of
       wiring (the schematic decides in 737 ns). All 21 decisions are right and come 2 us before the
       reset.
     - doc/ldx_comp.md, Crossings (``signoff sim signoff/crossings/ldx_comp.toml``, run once outside
       CI).
   * - L19
     - The latch decides on 1 mV, so a few tenths of a fF more on one of X1, X2, LN or LP, or a clock
       net beside one of them, moves its offset by mV. The first placement of each comparator failed
       decision_errors at all 9 points (7 wrong), and a placement of the redrawn one whose X nodes were
       not reset read 2 wrong at ss 1.1 V, or at ff, 85 C in another.
     - breaks a binding row
     - Both pairs of nodes between VSS tracks with equal spans, CLK kept from X1 and X2 by supplies,
       the latch's sources in mirrored order, and X1 and X2 reset to VDD, so that the pair's gain carries
       the decision (doc/ldx_comp.md, Layout). The extracted offset without mismatch is -0.58 mV at tt.
     - decision_errors (RUN3); tests/test_tile_comp.py holds the track order and the equal spans.
   * - L20
     - The first comparator's comp_offset was -9.48 mV at tt 1.3 V, 0.52 mV inside its limit, most of
       its mean (-3.18 mV) being the pair's kick on INP against an ideal INN. 30 samples fix sigma only
       to about 13 %, and a change of layout redraws the extracted mismatch.
     - breaks a binding row
     - The redrawn pair (nfet_01v8, 12 um2 a side, sigma 1.5 mV) with its neutralising units reads a
       mean of -0.2 mV, and its worst is -5.00 mV, 5.00 mV inside the limit.
     - comp_offset (RUN3); doc/ldx_comp.md.
   * - L21
     - ldx_bias's current goes as 1 / R_ref and with temperature. With the redrawn bias, at ss, -40 C
       and 1.1 V IB1 is 18.74 nA, under the 22 nA that 20 nA in needs, and at ff, 85 C and 1.1 V it is
       43.60 nA, over bias_current's 40 nA (the first bias gave 18.0 and 41.0 nA). At -40 C the
       extracted DAC's memory row reads -1.005 count, just past its -1 (the first bias gave -1.09),
       because the same edge charge is a larger part of a smaller I_DAC x 10 us. Both temperatures lie
       beyond the specification's 27 C.
     - misleads a user
     - None: at 27 C every row holds at the 9 points and at the crossings of res and cap. A current
       that held over temperature would need a reference with a temperature term of its own.
     - doc/ldx_bias.md and doc/ldx_dac.md, Crossings (``signoff sim`` of
       signoff/crossings/ldx_bias.toml and ldx_dac.toml, run once outside CI on the redrawn bias).
   * - L22
     - The channel's cells add up to 15,025 um2 before ldx_mod's wiring: ldx_integ 5912.1, ldx_bias
       5630.9, ldx_comp 1739, ldx_dac 1109.8 and ldx_count 632.96 um2 (RUN), against the area row's
       10,000 um2. Each is a box around two rows with space left in it. ldx_bias's pMOS array carries nine
       trunks a row for six units.
     - breaks a binding row
     - ldx_bias is redrawn in 2586.8 um2 (RUN2), ldx_integ in 1286.1 um2 with the MIM bank over its
       mirror and ldx_comp in 937.87 um2 (RUN3). The floorplan (doc/floorplan.md) places them in 106.5
       x 81 um, and ldx_mod is drawn in 106.27 x 77.91 um (8,279.5 um2) with the counter's place kept.
     - The floorplan, doc/ldx_mod.md and the cells' datasheets (RUN3). Open: the counter's fold and
       ``ldx_channel:spec:area`` (step 8).
   * - L23
     - The first comparator's pair kicked V_TH down by 330 mV for about 50 ns at each falling edge. The
       bias's start-up device, whose gate is on V_TH, turned on, pulled VP down and ran every output of
       the bias high for about a microsecond, so the DAC took more charge each cycle: the loop's
       schematics read 71 at 10 nA, where the comparator's stand-in and the same deck with V_TH ideal at
       the comparator read 87. The same cells extracted "c" read 87.
     - breaks a binding row
     - The comparator is redrawn with an nMOS pair of a fifth of the gate area and neutralising units
       (doc/ldx_comp.md, Why it was redrawn). ldx_mod extracted reads 86 at 10 nA.
     - doc/speed.md, The loop as one block; doc/ldx_mod.md, A first look at the loop. Open: conv at
       the 9 points in step 7 (c) (``ldx_channel:spec:linearity``).
   * - L24
     - bypass=0, which the conversion benches must use (U2), takes ldx_mod's 10 nA conversion from 9.59
       to 18.81 CPU-s on "c", twice rather than the 30 % more that the Budgets assumed.
     - costs time
     - None yet. The iterations stay the same (76,662 against 76,220), so the extra time is not in
       more Newton steps; where it goes inside ngspice was not measured.
     - doc/speed.md, The loop as one block. Open: the configuration's cost with conv and zero in step 7
       (c) (``ldx_channel:spec:linearity``).
