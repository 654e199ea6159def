# pair: the pMOS ABBA/BAAB pair array

    gruel pair --unit pfet_01v8_lvt:w=4,l=0.5 --pattern ABBA/BAAB --dummies 1 --guard nwell -o build/pair

| item | value |
|---|---|
| ports | DA DB GA GB S NW |
| units | 4 of A, 4 of B, 4 dummy columns' units (one column at each end of both rows); pfet_01v8_lvt w = 4 um, l = 0.5 um |
| grid | 2 rows x 6 columns; pitch x = 1.34 um, y = 7.02 um |
| centroids | A and B at (3.885, 5.51) um, the array centre (placement report; gruel check) |
| guard | n-tap ring on NW in the n-well, tap width 0.41 um; n-well 0.18 um beyond the ring |
| area | 190.37 um2 (signoff figure pair.area_um2) |
| wiring | 51.62 fF extracted, parasitics "c" |
| build | 0.28 s wall, 0.21 s user CPU (/usr/bin/time, one run) |

## Specification rows (after extraction)

Run: `make test` on 2026-12-23, `signoff run signoff/pair.toml`: SIGNOFF PASS, 4.5 s wall, 15.7 s user +
1.6 s sys CPU. Corners tt, ss, ff, each at 1.1, 1.2 and 1.3 V, 27 C.

| row | limit | worst | where | status |
|---|---|---|---|---|
| offset: \|V(GA) - V(GB)\| balancing the drains, 1 uA tail, GB 0.5 V, drains 0.1 V | <= 500 uV | 2.3e-07 uV | tt, 1.1 V | met |
| offset_mismatch (stretch): signed, mean +- 3 sigma of 30 samples | -10 mV to +10 mV | -18.61 mV / +15.36 mV | tt | missed |

The stretch row is missed by the kit's mismatch at this unit size: mean -1.62 mV, sigma 5.66 mV over the
30 samples (30 run logs of the mc bench).

## Second checks

| figure | check | result |
|---|---|---|
| offset bench | a 1 mV source in series with the gate of A, on the extracted netlist (tt, 1.2 V), ngspice on the bench deck | offset_uv = 999.90 (1000 expected, less the servo's 1e-4 residual); offset_mv = -1.000 (GA sits 1 mV below GB) |
| mc sigma | hand calculation: 10.89 mV um (kit parameter sw_mm_vth0 of pfet_01v8_lvt) / sqrt(2 um2) = 7.70 mV a unit; 4 units a side: 3.85 mV; difference of the two sides: 5.45 mV | 5.66 mV from the 30 samples |

## Planted layout faults (gruel check)

| fault | FAIL line |
|---|---|
| guard_removed | FAIL guard: nwell ring NW is absent: no tap on its recorded place (-2.25, -1.74; 9.57, 13.53) um |
| guard_cut | FAIL guard: nwell ring NW is cut: no tap at (9.16, 5.645; 9.57, 6.145) um |
