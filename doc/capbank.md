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

Run: `make test` on 2026-12-23, `signoff run signoff/capbank.toml`: SIGNOFF PASS, 5.3 s wall, 9.1 s user +
1.3 s sys CPU. Corners tt, ss, ff, each at 1.1, 1.2 and 1.3 V, 27 C.

| row | limit | worst | where | status |
|---|---|---|---|---|
| unit_spread: (largest - smallest) / mean of the 4 unit capacitances, SH grounded | <= 1 % | 0 % | all 9 points | met |

The four units are the four corners of one square: each sees the same plates, neighbours and shield.
The extracted netlist gives each the same wiring capacitance to B (2.993 fF) and to SH (0.048 fF).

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
