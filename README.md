# gruel

gruel (Guard-Ring and Unit-Element Library) is a Python 3.11 array compiler for SKY130 at a 1.2 V
supply. It draws matched unit arrays (mirrors, pairs, capacitor banks, resistor rows) with guard rings
and shields, writes their SPICE from its own netlister, and draws their GDS with klayout.db. It is
proven on the cells of a photodiode sigma-delta channel.

The plan and the specification are in the architecture document, ../shared/architecture.md, in the
shared folder that sits beside the project's root. The locked limits are kept as equal copies in
signoff/*.limits.toml (`rsync -rl --exclude pending ../shared/lock/ .` renews them), and `signoff lock`
compares them with ../shared/lock. A clone without ../shared beside it still builds and signs off, but
its lock check reads `LOCK N/A: there is no ../shared` and compares nothing.

## Set-up and use

Two commands set everything up on a fresh machine, from the project's root:

    make            # the main job: makes the venv (.venv), builds the example arrays and the channel's cells in build/
    make test       # the tests: pytest, then `signoff run` of every design and of the channel side by side, then signoff/pending

`make` creates .venv with python3.11 and installs klayout 0.30.12 and pytest 8.3.4 from PyPI. It puts
src/ on the venv's path (a .pth entry) and writes the launcher .venv/bin/gruel, so nothing is built or
installed from the project itself. A fresh shell does not have `gruel` on its PATH. Use
`.venv/bin/gruel ...`, or `. .venv/bin/activate` first.

`make` runs, exactly:

    gruel mirror --unit nfet_01v8_lvt:w=2,l=1 --ratio 1:8 --pattern DAAAADAAAAD --rows 2 --guard ptap -o build/mir8
    gruel pair --unit pfet_01v8_lvt:w=4,l=0.5 --pattern ABBA/BAAB --dummies 1 --guard nwell -o build/pair
    gruel capbank --unit cap_mim_m3_1:w=5,l=5 --count 4 --shield met2 -o build/capbank
    gruel mirror --unit pfet_01v8_lvt:w=10,l=20 --ratio 1:1 --pattern DADDAD --guard nwell -o build/pmir
    gruel resbank --unit res_xhigh_po:w=0.35,l=20 --pattern DAABBAAD --guard ptap -o build/resbank
    gruel tile ldx_integ
    gruel tile ldx_count
    gruel tile ldx_comp
    gruel tile ldx_dac
    gruel tile ldx_bias
    gruel tile ldx_mod

The last part of the `-o` folder is the cell's name (NAME below), and `gruel tile CELL` builds into
build/CELL. Each build folder holds NAME.spice (the netlister's subcircuit), NAME.gds (the layout) and
NAME.placement.json and NAME.placement.txt (every unit's centre, each group's centroid, each guard ring
and shield asked for). Bad input gets one line on stderr naming the argument, exit status 2, and no
output folder. `gruel COMMAND --help` lists the options.

A MOS unit is nfet_01v8_lvt, pfet_01v8_lvt, nfet_01v8 or pfet_01v8 (the regular-Vt devices get no
lvtn). A resistor unit is res_xhigh_po (sky130_fd_pr__res_xhigh_po, 2 kohm/sq) in one of the kit's
widths 0.35, 0.69, 1.41, 2.85 or 5.73 um, with l from 0.51 um. `gruel resbank` draws one row of units
and joins each group into a series string between two ports named after it. The example above has
the ports A0 A1 B0 B1 VSS, string A from A0 to A1 and string B from B0 to B1 (doc/resbank.md).

## Sign-off

Only a last line `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN`, `PARTIAL`, `FAIL`
or `ERROR` is not. signoff/pending lists every figure not met and every part not built yet, and `make
test` prints it at the end.

A green `make test` is therefore not a sign-off. Today the arrays end `SIGNOFF PASS` and ldx_channel
ends `SIGNOFF OPEN`, because its conversion rows wait for their benches on ldx_mod and for
ldx_channel. `make test` took 18.9 min on 2 cores, pytest included, after the comparator and the
integrator were redrawn (doc/speed.md, CI on 2 cores, run of 2026-12-24).

| design | datasheet | sign-off | locked limits |
|---|---|---|---|
| mir8 | doc/mir8.md | signoff/mir8.toml | signoff/mir8.limits.toml |
| pair | doc/pair.md | signoff/pair.toml | signoff/pair.limits.toml |
| capbank | doc/capbank.md | signoff/capbank.toml | signoff/capbank.limits.toml |
| pmir | doc/pmir.md | signoff/pmir.toml | none, its rows are the project's own |
| resbank | doc/resbank.md | signoff/resbank.toml | none, its rows are the project's own |
| ldx_integ, ldx_count, ldx_comp, ldx_dac, ldx_bias, ldx_mod | doc/ldx_integ.md and the others by cell name | signoff/ldx_channel.toml | signoff/ldx_channel.limits.toml |
| ldx_channel_x3 (not built yet) | | | signoff/ldx_channel_x3.limits.toml |

`make check-NAME` builds NAME, runs `gruel check build/NAME`, then `signoff run signoff/NAME.toml`,
for mir8, pair, capbank, pmir and resbank. The six channel cells share one configuration, so `make
check-ldx_channel` builds and checks all six before `signoff run signoff/ldx_channel.toml`, and `make
check-CELL` for one of them checks that cell and runs the same whole configuration.

After `make`, `signoff run signoff/NAME.toml` also works as typed in a fresh shell. The planted layout
faults damage their copy's GDS with .venv/bin/python and call .venv/bin/gruel with PYTHONPATH=src, so
they need the venv and nothing else on PATH. The channel's post scripts (`python3 benches/integ.py`)
use only the standard library and gruel's src.

The sign-off runs DRC in the kit's KLayout deck and in Magic's full rules, LVS in Magic and Netgen,
extraction, the specification's rows and the planted faults. It does not run the antenna rules, and
it runs the density rules only on cells that set density = true, which none of ours does.

## gruel check

`gruel check build/NAME` reads NAME.gds, NAME.placement.json and NAME.spice of a built folder and prints
one PASS or FAIL line for each check, or for each recorded ring and shield. A ring or shield removed
from the drawing does not show in RC extraction or LVS, which is why these checks exist.

| check | passes when |
|---|---|
| pattern | each recorded unit has a drawn gate (poly and diff; capm for a MIM bank; poly under poly_rs for a resistor row) centred on it to 1 nm in x and y; every drawn gate is recorded; each group's centroid and the array centre agree with the report to 1 nm; where the report asks for a common centroid, every group's centroid is the array centre to 1 nm |
| guard | each recorded ring is one tap loop (one merged polygon with one hole) on its recorded place, under its implant (psdm for ptap, nsdm for nwell), outside (ptap) or inside (nwell) the n-well; contacts run along every side (below); a closed met1 loop lies over it; the gates of its groups lie in the hole; its met1 carries a label of its net |
| shield | each recorded shield is one piece of its layer with no hole, covers every capm of its groups by the recorded margin on every side, and carries a label of its net on that layer (a shield whose label sits on a separate pad floats, and fails) |
| ports | every port of `.subckt NAME` in NAME.spice has a text label lying on a shape of its metal |

On a block built by `gruel tile`, the pattern, guard and shield checks run on each array in turn, in
the array's own frame and with the net names the block gives it (the line names the array, as in
`PASS guard: gate_n: ptap ring VSS: ...`), and the ports check runs on the block.

A kind that the report does not record prints `PASS <check>: nothing recorded, nothing checked`, and a
block with no gruel arrays (ldx_count, kit cells only) prints that line for pattern, guard and shield.
The exit status is 0 when every line passes and 1 on any FAIL. It is 2, with one line on stderr, when a
file is missing or unreadable, a report section is missing or malformed, or the files disagree (the
report's cell is not the GDS top cell, a recorded unit has no drawn device, a ring or shield carries
only another net's label, the netlist's ports are not the report's). A crash of the check is exit 2.

Contacts along a ring. The kit counts a tap only where it is contacted (licon.16, "All taps must be
contacted", and the latch-up reach of LU.2 and LU.3 is measured from tap contacts), but one licon
anywhere on a ring satisfies licon.16 for the whole ring. So gruel check walks the ring's centre line
and requires a licon on the tap, and an mcon on the li and under the met1, with no stretch longer
than 1 um without one. A licon counts only where its li also carries an mcon, and an mcon only where
both li and met1 cover it. With 1 um, the middle of a gap lies 0.5 um of 0.41 um wide tap from a
contact: 240 ohm of p+ tap or 146 ohm of n+ tap (197 and 120 ohm/sq), below the 585 ohm and 185 ohm
of the licon itself (the kit's Magic extraction rules), so a ring with such a gap is still as stiff
as its contacts. gruel draws its licons at licon.2 spacing and its gaps are 0.295 um at most (the
corners). In the middle of a side, two missing cuts in a row still pass and three fail. The FAIL line gives the gap and its two
ends, for example

    FAIL guard: ptap ring VSS has no licon along 8.74 um of its centre line, from (-0.81, 6.985) um to (-0.81, -1.085) um, over the 1 um limit

## The channel

The modulator's cells are written by hand in cells/ (ldx_integ, ldx_count, ldx_comp, ldx_bias,
ldx_dac and ldx_mod, the loop drawn as one block, so far) and signed off in signoff/ldx_channel.toml, which `make test` runs beside the arrays.
Each cell's layout is built by `gruel tile CELL` from a recipe in src/gruel/blocks/, which places
gruel's own arrays and joins their ports with src/gruel/route.py. The hand-written cell is the
schematic that LVS compares it with, and `gruel check build/CELL` checks each array of the block and
the block's ports. The kit cells of the counter and the comparator (sky130_fd_sc_hd) are read from
$PDK_ROOT at build time and placed as instances, and nothing of the kit is copied into the repository.
src/gruel/model.py holds the sampled integrator model of "Sigma-delta analog to digital converter for
use in lab-on-a-chip devices for biochemical clinical analyses" (section Design and simulations) and
the behavioural loop, and src/gruel/measure.py holds the benches' arithmetic. While designing:

    signoff sim signoff/ldx_channel.toml integ                      # the integ bench at the 9 points, extracted
    signoff sim signoff/study/ldx_integ.toml study --schematic     # the integrator study (doc/ldx_integ.md)
    signoff sim signoff/study/loop_cost.toml loop_cost loop_cost_ideal --corner tt --at vdd=1.2 -j 1
                                                                    # the bias's share of a conversion (doc/speed.md)
    signoff sim signoff/study/mod_cost.toml mod_cost --corner tt --at vdd=1.2 -j 1
                                                                    # one conversion of ldx_mod on "c" (doc/speed.md)

signoff/study/ and signoff/crossings/ hold configurations that are run outside CI, never in it.

Clocks and other periodic sources in the benches are pwl lists with every corner written out, because
ngspice's periodic pulse (and pwl with r=) loses the breakpoint after some edges and then miscounts the
counter. A deck names each such source on a marker line, and the lines up to `* end of sources` are
written by

    PYTHONPATH=src .venv/bin/python -m gruel.stimulus benches/study/conv_speed.sp   # and every deck with a marker
    PYTHONPATH=src .venv/bin/python benches/make_count_bench.py                       # benches/count.sp

doc/design_review.rst holds the review table, doc/floorplan.md the plan of ldx_channel, and doc/cells.md the
rules carried for cells not built yet.

## Required tools

| tool | where it comes from | used for |
|---|---|---|
| `signoff` | the machine (/usr/local/bin/signoff, installed in /opt/signoff) | the project's sign-off: `signoff run signoff/NAME.toml`, `signoff sim`, `signoff lock` |
| ngspice, Magic, Netgen, KLayout | the machine (/usr/local/bin) | called by `signoff` |
| the sky130A kit | the machine, in $PDK_ROOT (default /opt/pdk) | rules, models and the kit's standard cells |
| python3.11, make, GNU time, rsync | Debian and the machine's Python; .ci/run installs make, time and rsync with apt where they are missing | the venv, the builds, the run times, the lock copy |

.ci/run checks that signoff, ngspice, magic, netgen and python3.11 are on PATH and stops with one line
if one is missing, because none of them can be installed from a registry.
