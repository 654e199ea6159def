# gruel

gruel (Guard-Ring and Unit-Element Library) is a Python 3.11 array compiler for SKY130 at a 1.2 V
supply. It draws matched unit arrays (mirrors, pairs, capacitor banks) with guard rings and shields,
writes their SPICE from its own netlister, and draws their GDS with klayout.db. The plan and the
specification are in the project's architecture document; the locked limits are in signoff/*.limits.toml.

## Set-up and use

Two commands do everything on a fresh machine, from the project's root:

    make            # the main job: makes the venv (.venv) and builds the example arrays in build/
    make test       # the tests: pytest, the builds, `signoff run` of every design, then signoff/pending

`make` runs, exactly:

    gruel mirror --unit nfet_01v8_lvt:w=2,l=1 --ratio 1:8 --pattern DAAAADAAAAD --rows 2 --guard ptap -o build/mir8
    gruel pair --unit pfet_01v8_lvt:w=4,l=0.5 --pattern ABBA/BAAB --dummies 1 --guard nwell -o build/pair
    gruel capbank --unit cap_mim_m3_1:w=5,l=5 --count 4 --shield met2 -o build/capbank

Each build folder holds NAME.spice (the netlister's subcircuit), NAME.gds (the layout) and
NAME.placement.json / NAME.placement.txt (every unit's centre, each group's centroid, each guard ring
and shield asked for). Bad input gets one line on stderr naming the argument, exit status 2, and no
output folder. `gruel COMMAND --help` lists the options.

`gruel check build/NAME` runs gruel's own layout checks (pattern, guard, shield, ports): one PASS or FAIL
line each; exit 1 on a FAIL, 2 on a missing, unreadable or disagreeing file. `make check-NAME` builds
NAME, runs `gruel check build/NAME`, then `signoff run signoff/NAME.toml`.

| design | datasheet | sign-off |
|---|---|---|
| mir8 | doc/mir8.md | signoff/mir8.toml |
| pair | doc/pair.md | signoff/pair.toml |
| capbank | doc/capbank.md | signoff/capbank.toml |

doc/review.md holds the review table; doc/cells.md the rules carried for cells not built yet.

## Required tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC (KLayout and Magic), LVS (Magic and Netgen), extraction and the specification rows, `signoff run signoff/NAME.toml` |
| ngspice, Magic, Netgen, KLayout | called by `signoff` |
| python3.11, make, GNU time | the venv, the builds, the run times |
| the sky130A kit in $PDK_ROOT (default /opt/pdk) | rules, models and cells |

Only a last line `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN`, `PARTIAL`, `FAIL`
or `ERROR` is not. signoff/pending lists every figure not met and every part not built yet.
