# pair: the pMOS ABBA/BAAB pair array

    gruel pair --unit pfet_01v8_lvt:w=4,l=0.5 --pattern ABBA/BAAB --dummies 1 --guard nwell -o build/pair

| item | value |
|---|---|
| ports | DA DB GA GB S NW |
| units | 4 of A, 4 of B, 4 dummy columns' units (one column at each end of both rows); pfet_01v8_lvt w = 4 um, l = 0.5 um |
| grid | 2 rows x 6 columns; pitch x = 1.34 um, y = 7.02 um |
| centroids | A and B at (3.885, 5.51) um, the array centre (placement report; gruel check) |
| guard | n-tap ring on NW in the n-well, tap width 0.41 um; n-well 0.18 um beyond the ring; 152 licon and 142 mcon, the longest stretch without one 0.29 um (licon) and 0.42 um (mcon), against gruel check's 1 um |
| area | 190.37 um2 (signoff figure pair.area_um2) |
| wiring | 51.62 fF extracted, parasitics "c" |
| build | 0.28 s wall, 0.21 s user CPU (/usr/bin/time, one run) |

## Specification rows (after extraction)

Run: `make test` on 2026-12-23, `signoff run signoff/pair.toml`: SIGNOFF PASS, 5.53 s wall, 17.13 s user +
1.48 s sys CPU. Corners tt, ss, ff, each at 1.1, 1.2 and 1.3 V, 27 C.

| row | limit | worst | where | status |
|---|---|---|---|---|
| offset: \|V(GA) - V(GB)\| balancing the drains, 1 uA tail, GB 0.5 V, drains 0.1 V | <= 500 uV | 2.3e-07 uV | tt, 1.1 V | met |
| offset_mismatch (stretch): signed, mean +- 3 sigma of 30 samples | -10 mV to +10 mV | -18.61 mV / +15.36 mV | tt | missed |

The stretch row is missed by the kit's mismatch at this unit size: mean -1.62 mV, sigma 5.66 mV over the
30 samples (30 run logs of the mc bench).

## Crossings (outside CI)

The locked corners pair ss with high res and cap, and ff with low. To see the rest of the specification's
ranges we ran the offset bench once at the crossings: each process with the other res/cap setting, ff at
1.1 V, ss at 1.3 V, and two points beyond the specification's 27 C, which are information only. The
corners are in signoff/crossings/pair.toml and CI does not run them. Each run is on the extracted netlist,
was made from the project's root on 2026-12-23 under /usr/bin/time, and took 1.52 to 2.39 s wall and
1.96 to 2.78 s user CPU. We gave every run its own `--out` folder because `signoff sim` otherwise
empties build/signoff/pair.

    signoff sim signoff/crossings/pair.toml offset --corner ss_rclow --at vdd=1.1,1.2,1.3 -j 1 --out /tmp/crossings/out/pair_ss_rclow
    signoff sim signoff/crossings/pair.toml offset --corner ff_rchigh --at vdd=1.1,1.2,1.3 -j 1 --out /tmp/crossings/out/pair_ff_rchigh
    signoff sim signoff/crossings/pair.toml offset --corner ff_1v1 --at vdd=1.1 -j 1 --out /tmp/crossings/out/pair_ff_1v1
    signoff sim signoff/crossings/pair.toml offset --corner ss_1v3 --at vdd=1.3 -j 1 --out /tmp/crossings/out/pair_ss_1v3
    signoff sim signoff/crossings/pair.toml offset --corner ss_cold --at vdd=1.1 -j 1 --out /tmp/crossings/out/pair_ss_cold
    signoff sim signoff/crossings/pair.toml offset --corner ff_hot --at vdd=1.1 -j 1 --out /tmp/crossings/out/pair_ff_hot

| crossing | process | res/cap | vdd | temp | offset_uv | limit | status |
|---|---|---|---|---|---|---|---|
| ss_rclow | ss | low | 1.1 V | 27 C | 1.1369e-07 uV | <= 500 uV | met |
| ss_rclow | ss | low | 1.2 V | 27 C | 0 uV | <= 500 uV | met |
| ss_rclow | ss | low | 1.3 V | 27 C | 0 uV | <= 500 uV | met |
| ff_rchigh | ff | high | 1.1 V | 27 C | 1.1369e-07 uV | <= 500 uV | met |
| ff_rchigh | ff | high | 1.2 V | 27 C | 1.1369e-07 uV | <= 500 uV | met |
| ff_rchigh | ff | high | 1.3 V | 27 C | 0 uV | <= 500 uV | met |
| ff_1v1 | ff | low | 1.1 V | 27 C | 1.1369e-07 uV | <= 500 uV | met |
| ss_1v3 | ss | high | 1.3 V | 27 C | 0 uV | <= 500 uV | met |
| ss_cold | ss | high | 1.1 V | -40 C | 5.6843e-08 uV | <= 500 uV | information |
| ff_hot | ff | low | 1.1 V | 85 C | 1.1369e-07 uV | <= 500 uV | information |

Inside the specification's ranges the worst offset is 1.1369e-07 uV, at ss_rclow 1.1 V, ff_rchigh 1.1 and
1.2 V, and ff_1v1. Outside the ranges the worst is 1.1369e-07 uV at ff_hot.

Every figure is 0, 2^-44 V or 2^-43 V, which is solver residue and not a device offset. The A and B units
are extracted alike (w = 4, l = 0.5, ad = as = 1.14, pd = ps = 8.57 for all eight), so the balanced pair
has no systematic offset at any corner. Running the decks that `signoff sim` wrote with plain
`ngspice -b run.sp` gives other residues (0 in place of 1.1369e-07 uV at ss_rclow, 1.1 V).

Note that the tail headroom gets small at the slow, cold end. In those same plain runs, with
`print v(s) v(ga) i(vda) i(vdb)` added, S sits at 1.0264 V with a 1.1 V supply at ss and -40 C (74 mV
below vdd), at 0.9102 V at ss_rclow and 1.1 V, and at 0.6575 V at ff and 85 C. The bench's tail is an
ideal current source, so the figure is not affected, but a transistor tail would have to work in 74 mV.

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
| guard_uncontacted | FAIL guard: nwell ring NW has no licon along 15.56 um of its centre line, from (-1.695, 13.325) um to (-1.695, -1.535) um, over the 1 um limit |

guard_uncontacted takes the 44 licons off the ring's left side (42 along it and the two corner contacts) and
leaves the tap, li, mcon and met1. Before the contact rule of gruel check, this layout passed with `PASS guard`.
