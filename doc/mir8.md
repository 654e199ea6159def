# mir8: the 1:8 nMOS mirror array

    gruel mirror --unit nfet_01v8_lvt:w=2,l=1 --ratio 1:8 --pattern DAAAADAAAAD --rows 2 --guard ptap -o build/mir8

| item | value |
|---|---|
| ports | IN OUT VSS |
| units | 2 inputs (D), 16 outputs (A), 4 edge dummies; nfet_01v8_lvt w = 2 um, l = 1 um each |
| grid | 2 rows x 11 columns; pitch x = 1.84 um, y = 3.625 um |
| centroids | D and A at (9.985, 2.8125) um, the array centre (placement report; gruel check) |
| guard | ptap ring on VSS, tap width 0.41 um, around all 22 units |
| area | 200.09 um2 (signoff figure mir8.area_um2) |
| wiring | 24.39 fF extracted, parasitics "c" |
| build | 0.23 to 0.33 s wall, 0.18 to 0.28 s user CPU, 3 runs of the command above with /usr/bin/time (target 5 s) |

## Specification rows (after extraction)

Run: `make test` on 2026-12-23, `signoff run signoff/mir8.toml`: SIGNOFF PASS, 6.4 s wall, 18.1 s user +
2.6 s sys CPU. Corners tt, ss, ff, each at 1.1, 1.2 and 1.3 V, 27 C.

| row | limit | worst | where | status |
|---|---|---|---|---|
| ratio_1u: \|Iout/(8 Iin) - 1\| at 1 uA, OUT at V(IN) | <= 1 % | 8.4e-10 % | ff, 1.1 V | met |
| ratio_10n: the same at 10 nA | <= 1 % | 9.9e-08 % | ff, 1.1 V | met |
| ratio_mismatch (stretch): signed, mean +- 3 sigma of 30 samples at 1 uA | -5 % to +5 % | -17.88 % / +19.82 % | tt | missed |

The systematic ratio error is near zero because every unit is drawn and wired alike, each on its own
diffusion (the extracted netlist has 18 devices with equal w, l, ad, as, pd, ps), and OUT sits at V(IN).
Parasitics "c" carry no DC current.

The stretch row is missed by the kit's mismatch at this unit size. Mean 0.97 %, sigma 6.28 % over the
30 samples (from the 30 run logs of the mc bench). The unit size is fixed by the specification's command;
sigma would have to fall from 6.28 % to 1.67 %, which takes about 14 times the gate area (sigma scales as 1 / sqrt(area)).

## Second checks

| figure | check | result |
|---|---|---|
| ratio bench | hand-written stand-in schematics with the output at m = 15, 17 and 8, and with IN and OUT swapped, run with ngspice on the bench deck (schematic, tt, 1.2 V) | 6.2500 %, 6.2500 %, 50.000 %, 98.4375 %: equal to 1 - 15/16, 17/16 - 1, 1 - 8/16, 1 - 2/128 |
| mc sign | stand-in schematic with the output at m = 17, mismatch off | +6.25 % (signed as Iout/(8 Iin) - 1) |
| mc sigma | hand calculation: sigma(dVt) = 5.456 mV um / sqrt(2 um2) x sqrt(1/2 + 1/16) = 2.893 mV (kit parameter sw_mm_vth0 of nfet_01v8_lvt); gm/Id = 21.58 /V of one unit at 0.5 uA (ngspice, tt); 21.58 x 2.893 mV = 6.24 % | 6.28 % from the 30 samples |

## Planted layout faults (gruel check)

| fault | FAIL line |
|---|---|
| guard_removed | FAIL guard: ptap ring VSS is absent: no tap on its recorded place (-1.35, -1.29; 21.32, 7.19) um |
| guard_cut | FAIL guard: ptap ring VSS is cut: no tap at (20.91, 2.7; 21.32, 3.2) um |
