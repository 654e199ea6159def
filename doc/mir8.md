# mir8: the 1:8 nMOS mirror array

    gruel mirror --unit nfet_01v8_lvt:w=2,l=1 --ratio 1:8 --pattern DAAAADAAAAD --rows 2 --guard ptap -o build/mir8

| item | value |
|---|---|
| ports | IN OUT VSS |
| units | 2 inputs (D), 16 outputs (A), 4 edge dummies; nfet_01v8_lvt w = 2 um, l = 1 um each |
| grid | 2 rows x 11 columns; pitch x = 1.84 um, y = 3.625 um |
| centroids | D and A at (9.985, 2.8125) um, the array centre (placement report; gruel check) |
| guard | ptap ring on VSS, tap width 0.41 um, around all 22 units; 176 licon and 164 mcon, the longest stretch without one 0.295 um (licon) and 0.445 um (mcon, at the corners), against gruel check's 1 um |
| area | 200.09 um2 (signoff figure mir8.area_um2) |
| wiring | 24.39 fF extracted, parasitics "c" |
| build | 0.23 to 0.33 s wall, 0.18 to 0.28 s user CPU, 3 runs of the command above with /usr/bin/time (target 5 s) |

## Specification rows (after extraction)

Run: `make test` on 2026-12-23, `signoff run signoff/mir8.toml`: SIGNOFF PASS, 6.09 s wall, 17.95 s user +
1.76 s sys CPU. Corners tt, ss, ff, each at 1.1, 1.2 and 1.3 V, 27 C.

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

## Crossings (outside CI)

The locked corners pair ss with high res and cap, and ff with low. To see the rest of the specification's
ranges we ran the ratio bench once at the crossings: each process with the other res/cap setting, ff at
1.1 V, ss at 1.3 V, and two points beyond the specification's 27 C, which are information only. The
corners are in signoff/crossings/mir8.toml and CI does not run them. Each run is on the extracted netlist,
was made from the project's root on 2026-12-23 under /usr/bin/time, and took 1.33 to 2.51 s wall and
1.87 to 2.91 s user CPU. We gave every run its own `--out` folder because `signoff sim` otherwise
empties build/signoff/mir8.

    signoff sim signoff/crossings/mir8.toml ratio --corner ss_rclow --at vdd=1.1,1.2,1.3 -j 1 --out /tmp/crossings/out/mir8_ss_rclow
    signoff sim signoff/crossings/mir8.toml ratio --corner ff_rchigh --at vdd=1.1,1.2,1.3 -j 1 --out /tmp/crossings/out/mir8_ff_rchigh
    signoff sim signoff/crossings/mir8.toml ratio --corner ff_1v1 --at vdd=1.1 -j 1 --out /tmp/crossings/out/mir8_ff_1v1
    signoff sim signoff/crossings/mir8.toml ratio --corner ss_1v3 --at vdd=1.3 -j 1 --out /tmp/crossings/out/mir8_ss_1v3
    signoff sim signoff/crossings/mir8.toml ratio --corner ss_cold --at vdd=1.1 -j 1 --out /tmp/crossings/out/mir8_ss_cold
    signoff sim signoff/crossings/mir8.toml ratio --corner ff_hot --at vdd=1.1 -j 1 --out /tmp/crossings/out/mir8_ff_hot

| crossing | process | res/cap | vdd | temp | err_pct_1u | err_pct_10n | limit | status |
|---|---|---|---|---|---|---|---|---|
| ss_rclow | ss | low | 1.1 V | 27 C | 5.3368e-10 % | 1.6753e-08 % | <= 1 % | met |
| ss_rclow | ss | low | 1.2 V | 27 C | 5.3368e-10 % | 1.6753e-08 % | <= 1 % | met |
| ss_rclow | ss | low | 1.3 V | 27 C | 5.3368e-10 % | 1.6753e-08 % | <= 1 % | met |
| ff_rchigh | ff | high | 1.1 V | 27 C | 8.3726e-10 % | 9.9153e-08 % | <= 1 % | met |
| ff_rchigh | ff | high | 1.2 V | 27 C | 8.3726e-10 % | 9.9153e-08 % | <= 1 % | met |
| ff_rchigh | ff | high | 1.3 V | 27 C | 8.3726e-10 % | 9.9153e-08 % | <= 1 % | met |
| ff_1v1 | ff | low | 1.1 V | 27 C | 8.3726e-10 % | 9.9153e-08 % | <= 1 % | met |
| ss_1v3 | ss | high | 1.3 V | 27 C | 5.3368e-10 % | 1.6753e-08 % | <= 1 % | met |
| ss_cold | ss | high | 1.1 V | -40 C | 5.3368e-10 % | 6.4458e-08 % | <= 1 % | information |
| ff_hot | ff | low | 1.1 V | 85 C | 1.217e-10 % | 1.6753e-08 % | <= 1 % | information |

Inside the specification's ranges the worst figures are 8.3726e-10 % for ratio_1u and 9.9153e-08 % for
ratio_10n. Both come from ff with high res and cap (at all three supplies) and from ff_1v1, and they agree
with the locked ff corner's 8.4e-10 % and 9.9e-08 % at 1.1 V in the specification rows above. Outside
the ranges both worst figures are at ss_cold (5.3368e-10 % and 6.4458e-08 %).

As expected, vdd does not move the figures, because the bench supply only feeds the ideal current sources.
Res and cap do not move them either, since the bench is a DC operating point and the extraction carries
capacitance only. Process and temperature do move them, but every figure is solver residue. Running the
decks that `signoff sim` wrote with plain `ngspice -b run.sp` gives other digits (5.7707e-10 % in place of
5.3368e-10 % at ss_rclow, 1.1 V), so only the order of magnitude means anything. In those same plain runs,
with `print v(ina) v(inb) i(vma) i(vmb)` added, V(IN) at 1 uA is 0.5041 V at ss, 0.4565 V at ff,
0.5510 V at ss and -40 C and 0.4188 V at ff and 85 C, and it is equal for equal process and temperature.
This shows the corners reach the transistors.

## Second checks

| figure | check | result |
|---|---|---|
| ratio bench | hand-written stand-in schematics with the output at m = 15, 17 and 8, and with IN and OUT swapped, run with ngspice on the bench deck (schematic, tt, 1.2 V) | 6.2500 %, 6.2500 %, 50.000 %, 98.4375 %: equal to 1 - 15/16, 17/16 - 1, 1 - 8/16, 1 - 2/128 |
| mc sign | stand-in schematic with the output at m = 17, mismatch off | +6.25 % (signed as Iout/(8 Iin) - 1) |
| contact gap | hand calculation from the drawn ring: with the left side's licons gone, the gap runs from the top side's first licon (x = -0.81 um) to the centre line's corner (x = -1.145 um), down the left side from y = 6.985 to -1.085 um, and back along the bottom: 0.335 + 8.07 + 0.335 = 8.74 um | 8.74 um in the FAIL line of guard_uncontacted |
| mc sigma | hand calculation: sigma(dVt) = 5.456 mV um / sqrt(2 um2) x sqrt(1/2 + 1/16) = 2.893 mV (kit parameter sw_mm_vth0 of nfet_01v8_lvt); gm/Id = 21.58 /V of one unit at 0.5 uA (ngspice, tt); 21.58 x 2.893 mV = 6.24 % | 6.28 % from the 30 samples |

## Planted layout faults (gruel check)

| fault | FAIL line |
|---|---|
| guard_removed | FAIL guard: ptap ring VSS is absent: no tap on its recorded place (-1.35, -1.29; 21.32, 7.19) um |
| guard_cut | FAIL guard: ptap ring VSS is cut: no tap at (20.91, 2.7; 21.32, 3.2) um |
| guard_uncontacted | FAIL guard: ptap ring VSS has no licon along 8.74 um of its centre line, from (-0.81, 6.985) um to (-0.81, -1.085) um, over the 1 um limit |

guard_uncontacted takes the 24 licons off the ring's left side (22 along it and the two corner contacts) and
leaves the tap, li, mcon and met1. Before the contact rule of gruel check, this layout passed with `PASS guard`.
On a copy of the project with this fault planted, `signoff run signoff/mir8.toml --only drc,lvs,pex,spec`
passed all four groups (2026-12-23): one licon anywhere on the ring meets licon.16, and extraction
merges the tap into one net.
