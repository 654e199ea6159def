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

Each build folder holds NAME.spice (the netlister's subcircuit), NAME.gds (the layout) and
NAME.placement.json / NAME.placement.txt (every unit's centre, each group's centroid, each guard ring).
`make check-mir8` builds mir8 and runs its sign-off.

## Required tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC (KLayout and Magic), LVS (Magic and Netgen), extraction and the specification rows, `signoff run signoff/NAME.toml` |
| ngspice, Magic, Netgen, KLayout | called by `signoff` |
| python3.11, make, GNU time | the venv, the builds, the run times |
| the sky130A kit in $PDK_ROOT (default /opt/pdk) | rules, models and cells |

Only a last line `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN`, `PARTIAL`, `FAIL`
or `ERROR` is not. signoff/pending lists every figure not met and every part not built yet.
