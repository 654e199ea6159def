# gruel

gruel (Guard-Ring and Unit-Element Library) is a Python 3.11 array compiler for SKY130 at a 1.2 V
supply. It draws matched unit arrays (mirrors, pairs, capacitor banks, resistor rows) with guard rings and shields,
writes their SPICE from its own netlister, and draws their GDS with klayout.db. The plan and the
specification are in the project's architecture document; the locked limits are in signoff/*.limits.toml.

## Set-up and use

Two commands do everything on a fresh machine, from the project's root:

    make            # the main job: makes the venv (.venv) and builds the example arrays in build/
    make test       # the tests: pytest, then `signoff run` of every design and of the channel side by side, then signoff/pending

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

Each build folder holds NAME.spice (the netlister's subcircuit), NAME.gds (the layout) and
NAME.placement.json / NAME.placement.txt (every unit's centre, each group's centroid, each guard ring
and shield asked for). Bad input gets one line on stderr naming the argument, exit status 2, and no
output folder. `gruel COMMAND --help` lists the options. A MOS unit is nfet_01v8_lvt, pfet_01v8_lvt,
nfet_01v8 or pfet_01v8 (the regular-Vt devices get no lvtn). A resistor unit is res_xhigh_po
(sky130_fd_pr__res_xhigh_po, 2 kohm/sq) in one of the kit's widths 0.35, 0.69, 1.41, 2.85 or 5.73 um,
with l from 0.51 um. `gruel resbank` draws one row of units and joins each group into a series string
from port G0 to G1 (doc/resbank.md).

`make check-NAME` builds NAME, runs `gruel check build/NAME`, then `signoff run signoff/NAME.toml`.
After `make`, `signoff run signoff/NAME.toml` also works as typed in a fresh shell: its planted faults
call gruel through .venv/bin/gruel, so nothing has to be on PATH.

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

A kind that the report does not record prints `PASS <check>: nothing recorded, nothing checked`. The
exit status is 0 when every line passes and 1 on any FAIL. It is 2, with one line on stderr, when a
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

| design | datasheet | sign-off |
|---|---|---|
| mir8 | doc/mir8.md | signoff/mir8.toml |
| pair | doc/pair.md | signoff/pair.toml |
| capbank | doc/capbank.md | signoff/capbank.toml |
| pmir | doc/pmir.md | signoff/pmir.toml |
| resbank | doc/resbank.md | signoff/resbank.toml |
| ldx_integ | doc/ldx_integ.md | signoff/ldx_channel.toml |
| ldx_count | doc/ldx_count.md | signoff/ldx_channel.toml |
| ldx_comp | doc/ldx_comp.md | signoff/ldx_channel.toml |
| ldx_bias | doc/ldx_bias.md | signoff/ldx_channel.toml |
| ldx_dac | doc/ldx_dac.md | signoff/ldx_channel.toml |

## The channel

The modulator's cells are written by hand in cells/ (ldx_integ, ldx_count, ldx_comp, ldx_bias and ldx_dac so far) and signed off in
signoff/ldx_channel.toml, which `make test` runs beside the arrays. Each cell's layout is built by
`gruel tile CELL` from a recipe in src/gruel/blocks/, which places gruel's own arrays and joins their
ports with src/gruel/route.py; the hand-written cell is the schematic that LVS compares it with, and
`gruel check build/CELL` checks each array of the block and the block's ports. The kit cells of the counter and the comparator
(sky130_fd_sc_hd) are read from $PDK_ROOT at build time and placed as instances; nothing of the kit is
copied into the repository. While other cells are not
built, the run ends `SIGNOFF OPEN`, with signoff/pending naming what is missing. src/gruel/model.py holds the paper's sampled integrator
model and the behavioural loop; src/gruel/measure.py holds the benches' arithmetic. While designing:

    signoff sim signoff/ldx_channel.toml integ                      # the integ bench at the 9 points, extracted
    signoff sim signoff/study/ldx_integ.toml study --schematic     # the integrator study (doc/ldx_integ.md)

signoff/study/ and signoff/crossings/ hold configurations that are run by hand and never in CI.

Clocks and other periodic sources in the benches are pwl lists with every corner written out, because
ngspice's periodic pulse (and pwl with r=) loses the breakpoint after some edges and then miscounts the
counter. A deck names each such source on a marker line, and the lines up to `* end of sources` are
written by

    PYTHONPATH=src .venv/bin/python -m gruel.stimulus benches/study/conv_speed.sp   # and every deck with a marker
    PYTHONPATH=src .venv/bin/python benches/make_count_bench.py                       # benches/count.sp

doc/design_review.rst holds the review table; doc/cells.md the rules carried for cells not built yet.

## Required tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC (KLayout and Magic), LVS (Magic and Netgen), extraction and the specification rows, `signoff run signoff/NAME.toml` |
| ngspice, Magic, Netgen, KLayout | called by `signoff` |
| python3.11, make, GNU time | the venv, the builds, the run times |
| the sky130A kit in $PDK_ROOT (default /opt/pdk) | rules, models and cells |

Only a last line `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN`, `PARTIAL`, `FAIL`
or `ERROR` is not. signoff/pending lists every figure not met and every part not built yet.
