# capbank: the shielded MIM bank

    gruel capbank --unit cap_mim_m3_1:w=5,l=5 --count 4 --shield met2 -o build/capbank

| item | value |
|---|---|
| ports | T0 T1 T2 T3 B SH |
| units | 4 cap_mim_m3_1, capm 5 x 5 um, on a 2 x 2 grid at 5.84 um pitch; via3 array to a met4 top plate each |
| bottom plate | one met3 plate under all four, 1 um beyond the capm on every side (port B) |
| shield | one met2 plane, 0.5 um beyond the bottom plate: 1.5 um beyond every capm (1 um asked) (port SH) |
| area | 191.55 um2 (signoff figure capbank.area_um2) |
| wiring | 37.95 fF extracted, parasitics "c" |
| build | 0.31 s wall, 0.26 s user CPU (/usr/bin/time, one run) |

## Specification rows (after extraction)

Run: `make test` on 2026-12-23, `signoff run signoff/capbank.toml`: SIGNOFF PASS, 5.34 s wall, 9.55 s user +
0.99 s sys CPU. Corners tt, ss, ff, each at 1.1, 1.2 and 1.3 V, 27 C.

| row | limit | worst | where | status |
|---|---|---|---|---|
| unit_spread: (largest - smallest) / mean of the 4 unit capacitances, SH grounded | <= 1 % | 0 % | all 9 points | met |

The four units are the four corners of one square: each sees the same plates, neighbours and shield.
The extracted netlist gives each the same wiring capacitance to B (2.993 fF) and to SH (0.048 fF).

## Crossings (outside CI)

The locked corners pair ss with high res and cap, and ff with low. To see the rest of the specification's
ranges we ran the caps bench once at the crossings: each process with the other res/cap setting, ff at
1.1 V, ss at 1.3 V, and two points beyond the specification's 27 C, which are information only. The
corners are in signoff/crossings/capbank.toml and CI does not run them. Each run is on the extracted
netlist, was made from the project's root on 2026-12-23 under /usr/bin/time, and took 1.39 to 2.30 s wall
and 1.93 to 2.71 s user CPU. We gave every run its own `--out` folder because `signoff sim` otherwise
empties build/signoff/capbank.

    signoff sim signoff/crossings/capbank.toml caps --corner ss_rclow --at vdd=1.1,1.2,1.3 -j 1 --out /tmp/crossings/out/capbank_ss_rclow
    signoff sim signoff/crossings/capbank.toml caps --corner ff_rchigh --at vdd=1.1,1.2,1.3 -j 1 --out /tmp/crossings/out/capbank_ff_rchigh
    signoff sim signoff/crossings/capbank.toml caps --corner ff_1v1 --at vdd=1.1 -j 1 --out /tmp/crossings/out/capbank_ff_1v1
    signoff sim signoff/crossings/capbank.toml caps --corner ss_1v3 --at vdd=1.3 -j 1 --out /tmp/crossings/out/capbank_ss_1v3
    signoff sim signoff/crossings/capbank.toml caps --corner ss_cold --at vdd=1.1 -j 1 --out /tmp/crossings/out/capbank_ss_cold
    signoff sim signoff/crossings/capbank.toml caps --corner ff_hot --at vdd=1.1 -j 1 --out /tmp/crossings/out/capbank_ff_hot

| crossing | process | res/cap | vdd | temp | unit_spread_pct | limit | status |
|---|---|---|---|---|---|---|---|
| ss_rclow | ss | low | 1.1 V | 27 C | 0 % | <= 1 % | met |
| ss_rclow | ss | low | 1.2 V | 27 C | 0 % | <= 1 % | met |
| ss_rclow | ss | low | 1.3 V | 27 C | 0 % | <= 1 % | met |
| ff_rchigh | ff | high | 1.1 V | 27 C | 0 % | <= 1 % | met |
| ff_rchigh | ff | high | 1.2 V | 27 C | 0 % | <= 1 % | met |
| ff_rchigh | ff | high | 1.3 V | 27 C | 0 % | <= 1 % | met |
| ff_1v1 | ff | low | 1.1 V | 27 C | 0 % | <= 1 % | met |
| ss_1v3 | ss | high | 1.3 V | 27 C | 0 % | <= 1 % | met |
| ss_cold | ss | high | 1.1 V | -40 C | 0 % | <= 1 % | information |
| ff_hot | ff | low | 1.1 V | 85 C | 0 % | <= 1 % | information |

The worst spread is 0 % at every crossing, inside and outside the ranges.

A spread of exactly 0 at every point could also mean that the corners never reach the capacitors, so we
looked at the unit capacitances. We ran the decks that `signoff sim` wrote for ss_rclow (1.1 V), ss_1v3,
ff_rchigh (1.1 V) and ff_1v1 with plain `ngspice -b run.sp`, adding `print c0 c1 c2 c3`. Every unit
reads 48.478 fF with low cap and 64.341 fF with high cap (56.038 fF at tt, see Second checks), and the
four units are equal at each corner. The MIM model follows the cap setting, and the spread stays at zero
because the four units are identical in the extracted netlist.

## Second checks

| figure | check | result |
|---|---|---|
| unit capacitance | hand calculation from the kit's model: 2 fF/um2 x (5 + 0.15 um)^2 = 53.045 fF, plus 2.993 fF of extracted wiring from T to B = 56.038 fF | 56.038 fF from the caps bench (tt, 1.2 V) |
| unit_spread | unit C0 widened to w = 5.05 um in a copy of the extracted netlist: hand calculation (56.553 - 56.038) / 56.167 = 0.917 % | 0.9169 % |

## Planted layout faults (gruel check)

| fault | FAIL line |
|---|---|
| shield_removed | FAIL shield: met2 plane SH is absent: no met2 under T0, T1, T2, T3 |
| shield_holed | FAIL shield: met2 plane SH is holed: hole at (4.92, 4.92; 5.92, 5.92) um |
| shield_floating | FAIL shield: met2 plane SH has no label on its met2 |

shield_floating moves the label SH off the plane onto a 1 x 1 um met2 pad 2 um beyond the shield's corner.
The plane then floats while the port SH still has a label on metal, so the ports line passes and only
the shield line fails. On a copy of the project with this fault planted, `signoff run signoff/capbank.toml
--only drc,lvs,pex,spec` passed all four groups (2026-12-23; the pad grows capbank.area_um2 to 283.59).
