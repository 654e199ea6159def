# pmir: the integrator's 1:1 pMOS mirror array

    gruel mirror --unit pfet_01v8_lvt:w=10,l=20 --ratio 1:1 --pattern DADDAD --guard nwell -o build/pmir

pmir is the array form of ldx_integ's mirror (M1 and M2, two units a side). The two input units are
diode-connected at IN and sit in the middle of the row, the two output units drive OUT from either side
of them, and a dummy closes each end. Every unit lies in one n-well with an n-tap ring around the row.
VDD is the sources' net, the n-well and the ring, so the array has no separate well port. A VDD trunk runs
above the row between the IN and OUT trunks, which keeps the IN to OUT capacitance at 1.20 fF (Cw0 of the
netlist that the sign-off run below extracted).

| item | value |
|---|---|
| ports | IN OUT VDD |
| units | 2 inputs (D), 2 outputs (A), 2 edge dummies; pfet_01v8_lvt w = 10 um, l = 20 um each |
| grid | 1 row x 6 columns (dummy, A, D, D, A, dummy); pitch x = 20.84 um |
| centroids | D and A at (62.385, 5.0) um, the array centre (placement report; gruel check) |
| guard | n-tap ring on VDD in the n-well, tap width 0.41 um, outer edge (-1.35, -1.29; 126.12, 12.06) um; 820 licon and 774 mcon, the longest stretch without one 0.35 um (licon) and 0.36 um (mcon), against gruel check's 1 um |
| area | 1752.5 um2 (figure pmir.area_um2 of the sign-off run below) |
| build | 0.23 to 0.32 s wall, 0.19 to 0.25 s user CPU, 3 runs of the command above with /usr/bin/time |

The figures of the ring are those that `gruel check build/pmir` prints.

## Specification rows (after extraction)

Run: `make test` on 2026-12-23 (under `taskset -c 0-2`), `signoff run signoff/pmir.toml`: SIGNOFF PASS,
7.97 s wall, 11.93 s user + 2.36 s sys CPU. Corners tt, ss and ff, each at 1.1, 1.2 and 1.3 V, 27 C. There is
no locked limits file for pmir, so the corners and rows are the project's own, written in signoff/pmir.toml
after signoff/mir8.limits.toml.

The bench (benches/pmir_ratio.sp) sinks the input current from IN to ground and holds OUT at V(IN) with a
voltage-controlled source. A 0 V source in series reads the current that leaves OUT.

| row | limit | worst | where | status |
|---|---|---|---|---|
| ratio_10n: \|Iout/Iin - 1\| at 10 nA, OUT at V(IN) | <= 1 % | 2.608e-07 % | ss, 1.3 V | met |
| ratio_20n: the same at 20 nA | <= 1 % | 5.2636e-08 % | tt, 1.3 V | met |

As in mir8, the systematic error is solver residue. The input and output units are drawn alike (the
extracted netlist has four equal devices, w = 10, l = 20, ad = as = 2.85, pd = ps = 20.57) and the output
sees the input's V_SD. At 10 nA and tt 1.2 V, V(IN) is 0.838 V, so the units work in weak inversion at
V_SG = 0.362 V, below the model's |V_th| of 0.460 V. These come from plain `ngspice -b` runs of the tt 1.2 V
decks that signoff wrote for the ratio and compliance benches, with V(IN) and the input device's vth printed.

## Output compliance (outside CI)

In the integrator, OUT does not sit at V(IN) but sweeps 0.3 to 0.9 V, so the ratio also carries the output
units' finite r_o. No specification row holds this yet. We measured it on the extracted netlist with the
study configuration signoff/study/pmir_compliance.toml and its bench benches/study/pmir_compliance.sp, which
hold OUT at each voltage with a source that also reads Iout. The run was made from the project's root on
2026-12-23 with -j 1 and took 1.45 s wall, 1.93 s user + 0.22 s sys CPU (/usr/bin/time):

    signoff sim signoff/study/pmir_compliance.toml compliance --corner tt --at vdd=1.2 -j 1

| OUT | Iout at 10 nA | \|Iout/Iin - 1\| at 10 nA | Iout at 20 nA | \|Iout/Iin - 1\| at 20 nA |
|---|---|---|---|---|
| 0.3 V | 10.323 nA | 3.2304 % | 20.529 nA | 2.6474 % |
| 0.5 V | 10.206 nA | 2.0638 % | 20.324 nA | 1.6202 % |
| 0.7 V | 10.087 nA | 0.87247 % | 20.113 nA | 0.56742 % |
| 0.9 V | 9.9562 nA | 0.43818 % | 19.878 nA | 0.61127 % |

tt, VDD 1.2 V, 27 C. V(IN) is 0.83782 V at 10 nA and 0.80193 V at 20 nA. Iout is above Iin below V(IN) and
falls through it between 0.7 and 0.9 V, as a larger V_SD should give. A 1 % bar over the whole swing would
be missed at 0.3 and 0.5 V at both currents.

As a second calculation we compared the slope between neighbouring points with the output conductance that
the model itself reports. We added three more copies of pmir to the deck that `signoff sim` wrote (OUT at
0.4, 0.6 and 0.8 V), printed gds of the two output devices of each, and ran it with plain `ngspice -b`.

| current | OUT | secant from the table | gds of the two output units | ratio |
|---|---|---|---|---|
| 10 nA | 0.3 to 0.5 V | 0.5833 nS | 0.5810 nS at 0.4 V | 1.004 |
| 10 nA | 0.5 to 0.7 V | 0.5957 nS | 0.5925 nS at 0.6 V | 1.005 |
| 10 nA | 0.7 to 0.9 V | 0.6553 nS | 0.6425 nS at 0.8 V | 1.020 |
| 20 nA | 0.3 to 0.5 V | 1.0271 nS | 1.0246 nS at 0.4 V | 1.003 |
| 20 nA | 0.5 to 0.7 V | 1.0529 nS | 1.0483 nS at 0.6 V | 1.004 |
| 20 nA | 0.7 to 0.9 V | 1.1787 nS | 1.1533 nS at 0.8 V | 1.022 |

The two agree to 2.2 %, and gds is positive, so Iout falls as OUT rises. A swapped sense would turn the
secant negative and a lost unit would halve it. Taking the 0.7 to 0.9 V secant down to V(IN) gives 9.9969 nA
at 10 nA and 19.9933 nA at 20 nA, within 0.034 % of Iin, which is what the specification rows see at OUT =
V(IN). The secant at 10 nA, 1/0.5833 nS = 1.71 GOhm, is also close to the 1.70 GOhm r_o of ldx_integ's
schematic at tt in doc/ldx_integ.md.

## Second checks of the ratio bench

| check | result |
|---|---|
| the deck signoff wrote for tt 1.2 V, run with plain ngspice and `print i(vma) i(vmb)` | i(vma) = +10.000 nA, i(vmb) = +20.000 nA, so the current is read leaving OUT |
| the same deck with a hand-written stand-in of pmir, output at m = 3 and at m = 1 (input m = 2) | 50.000 % at both currents for both, equal to 3/2 - 1 and 1 - 1/2 |
| tests/test_pmir.py, ideal stand-ins whose OUT copies 1.009, 1.011 and 0.989 times Iin | 0.9 %, 1.1 % and 1.1 % at both currents |

## Planted layout faults (gruel check)

The three guard faults of tests/cases/faults, used unchanged, are planted on a copy of the build by
`signoff run signoff/pmir.toml`. Each must make `gruel check build/pmir` print its line.

| fault | FAIL line |
|---|---|
| guard_removed | FAIL guard: nwell ring VDD is absent: no tap on its recorded place (-1.35, -1.29; 126.12, 12.06) um |
| guard_cut | FAIL guard: nwell ring VDD is cut: no tap at (125.71, 5.135; 126.12, 5.635) um; has no closed met1 loop over it (1 piece: no met1 at (125.71, 5.135; 126.12, 5.635) um) |
| guard_uncontacted | FAIL guard: nwell ring VDD has no licon along 13.69 um of its centre line, from (-0.77, 11.855) um to (-0.77, -1.085) um, over the 1 um limit |

guard_uncontacted takes the 38 licons off the ring's left side. By hand, the gap runs from the top side's
first licon (x = -0.77 um) to the centre line's corner (x = -1.145 um), down the left side from y = 11.855
to -1.085 um and back along the bottom, so 0.375 + 12.94 + 0.375 = 13.69 um, as the FAIL line gives.
guard_removed also fails the ports line, because the VDD label sat on the ring's met1.
