# ldx_integ: the current-mirror integrator

ldx_integ is the first stage of the channel. The photodiode's current flows through M1, a diode-connected
pMOS at IIN. M2 mirrors it (N = 1) into the integration capacitor C at OUT, and the DAC takes I_DAC back out
of OUT in every clock period in which the comparator decided 1. While START is high, a transmission gate
(M3) holds OUT at V_R. This is the circuit of "Sigma-delta analog to digital converter for use in
lab-on-a-chip devices for biochemical clinical analyses" (Minas and Rocha, section Design and simulations,
figure 3), ported to 1.2 V. The schematic is cells/ldx_integ.spice, written by hand, and the layout is
built by `gruel tile ldx_integ` from gruel's own arrays (see Layout).

| port | direction | use |
|---|---|---|
| VDD | supply | 1.1 to 1.3 V, also the n-well of M1, M2 and M3's pMOS |
| VSS | supply | ground, the bottom plate of C |
| IIN | input | the photodiode's cathode (the anode is on VSS) |
| OUT | output | the integrating node, to the comparator and the DAC |
| START | input | high for one 10 us period before a conversion: OUT is reset to VR |
| VR | input | the reset level V_R, a port until ldx_bias exists |

## Sizes

| part | size | reason |
|---|---|---|
| M1, M2 | pfet_01v8_lvt w = 10 um, l = 20 um; 2 units each, repeated instances | the whole mirror leaks 17.3 pA at ff 1.3 V (the limit is 50 pA); 400 um2 of gate a side, the size of the kit mismatch table's 1.69 % point |
| N | 1 | full scale is I_DAC / N = 25.6 nA, so the DAC runs at 25.6 nA and C stays at 1 pF |
| C | 4 cap_mim_m3_1 of 11 x 11 um, in parallel, top plate on OUT | 0.999 pF at tt (0.875 pF with cap low, 1.133 pF with cap high); a DAC step of 0.256 V at tt |
| M3 | nfet_01v8_lvt w = 1.68 l = 0.15 with pfet_01v8_lvt w = 2.52 l = 0.5; START inverted by devices of the same two sizes (M4n, M4p) | at 1.1 V neither device alone conducts well at V_R; sized at ss, -40 C, 1.1 V (see Crossings) |
| V_TH | 0.5 V (bench level); ldx_bias must keep it within 0.45 to 0.65 V | the node's swing keeps at least 70 mV of headroom at both ends over this window |
| V_R | V_TH + 0.128 V = 0.628 V | half a DAC step (25.6 nA x 10 us / 1 pF) |
| I_DAC | 25.6 nA at tt; at least 22 nA at every corner point | 20 nA then never clips; the sink must hold I_DAC to 1 % down to 0.2 V on the node |

We chose long units over many. At 0 nA M1 carries only the photodiode's dark current, so V(IIN) rises to
within a few mV of VDD and every M2 unit leaks its off current (design review, T1). That leakage falls
with W/L and rises with the number of units, while the gate area sets the matching. The units bench of the study configuration holds
five mirrors of 2 units a side with OUT at V_TH (the third is ldx_integ itself, VR at 0.628 V):

    signoff sim signoff/study/ldx_integ.toml units --schematic --corner ff -j 1 --out /tmp/units_ff
    signoff sim signoff/study/ldx_integ.toml units --schematic --corner tt -j 1 --out /tmp/units_tt

Each ngspice run took 0.53 to 0.54 s user CPU.

| unit (w x l) | gate a side | I(OUT) at 0 nA, ff 1.3 V | I(OUT) at 0 nA, tt 1.2 V | Early voltage at 10 nA, ff |
|---|---|---|---|---|
| 20 x 10 um | 400 um2 | 60.5 pA | 9.45 pA | 15.6 V |
| 10 x 10 um | 200 um2 | 32.0 pA | 6.61 pA | 16.4 V |
| 10 x 20 um (ldx_integ) | 400 um2 | 18.1 pA | 5.56 pA | 17.9 V |
| 5 x 20 um | 200 um2 | 13.3 pA | 5.11 pA | 22.7 V |
| 4 x 8 um | 64 um2 | 24.4 pA | 6.05 pA | 17.7 V |

The 5 x 20 um unit leaks less, but it has half the gate area, so its mismatch would be about 1.4 times
larger. The 10 x 20 um unit keeps the 400 um2 a side of the mismatch table and leaves the leakage row a
margin of almost 3. Note that VR must sit near V_TH: in a first run of this bench VR was tied to VDD, and
the reset gate, though switched off, then leaked 3.4 nA into OUT at ff 1.3 V.

N = 1 keeps the smallest capacitor for a given DAC step. A larger N raises I_DAC and C together, and M2's
leakage per unit of input stays the same.

## Operating point

All figures in this section come from the study bench on the schematic (signoff/study/ldx_integ.toml),
at the three corners of the specification:

    signoff sim signoff/study/ldx_integ.toml study --schematic -j 3 --out /tmp/study9

The bench holds OUT at V_TH with START low, for each of the 9 inputs. r_o is taken from OUT stepped by
10 mV either side of V_TH, N from I(OUT) / I(IIN), and C from the imaginary part of OUT's admittance at
100 kHz. Phi and Gamma follow for h = 10 us. Each point's ngspice run took 1.11 to 1.27 s user CPU
(ngspice -b on the deck it wrote, /usr/bin/time).

| corner | input | N | r_o | C | Phi | Gamma |
|---|---|---|---|---|---|---|
| tt 1.2 V | 2.5 nA | 1.029 | 5.81 GOhm | 0.999 pF | 0.99828 | 9.997e6 Ohm |
| tt 1.2 V | 10 nA | 1.021 | 1.70 GOhm | 0.999 pF | 0.99412 | 9.977e6 Ohm |
| tt 1.2 V | 20 nA | 1.016 | 0.964 GOhm | 0.999 pF | 0.98968 | 9.954e6 Ohm |
| ss 1.1 V | 2.5 nA | 1.016 | 5.74 GOhm | 1.133 pF | 0.99846 | 8.818e6 Ohm |
| ss 1.1 V | 10 nA | 1.010 | 1.65 GOhm | 1.133 pF | 0.99467 | 8.801e6 Ohm |
| ss 1.1 V | 20 nA | 1.007 | 0.928 GOhm | 1.133 pF | 0.99054 | 8.783e6 Ohm |
| ff 1.3 V | 2.5 nA | 1.044 | 5.84 GOhm | 0.875 pF | 0.99805 | 1.142e7 Ohm |
| ff 1.3 V | 10 nA | 1.032 | 1.74 GOhm | 0.875 pF | 0.99344 | 1.140e7 Ohm |
| ff 1.3 V | 20 nA | 1.026 | 0.998 GOhm | 0.875 pF | 0.98861 | 1.137e7 Ohm |

N is 1 to 4 % above 1. M1 works at V_SD = V_SG (0.3 to 0.5 V) and M2 at V_SD = VDD - V_TH, so M2 gains
a little by DIBL, and N rises with VDD. This is a gain error of the channel, not a linearity error.

As a second check of r_o, the devices' own output conductance at 2.5 nA (the sum of gds of M2's two
units, read on the schematic) gives 5.94 GOhm at tt, 5.88 GOhm at ss and 5.98 GOhm at ff. The port
measurement is 2.3 % lower at each corner. It is a secant over 20 mV and it includes M3's off state, and
we did not separate the two.

## Swing and headroom

The behavioural loop of src/gruel/model.py was run with an ideal comparator and an ideal 25.6 nA DAC,
with each input's own r_o and I(OUT) at V_TH (so M2's leakage at 0 nA is included), v[0] = V_R - V_TH.
In a first-order loop the node stays between about V_TH - I_DAC h / C and V_TH + N i_in h / C.
M2's edge is where its current at 20 nA falls 1 % below its r_o line as OUT rises. The sink's edge is
where a stand-in DAC sink (nfet_01v8_lvt w = 40 l = 10 at 25.6 nA, the mismatch table's size) falls 1 %
below its own line as its drain falls.

| corner | node low | node high | M2 edge | sink edge | margin above | margin below |
|---|---|---|---|---|---|---|
| tt 1.2 V | 0.270 V | 0.702 V | 1.044 V | 0.116 V | 0.342 V | 0.154 V |
| ss 1.1 V | 0.306 V | 0.677 V | 0.948 V | 0.116 V | 0.271 V | 0.191 V |
| ff 1.3 V | 0.238 V | 0.733 V | 1.136 V | 0.116 V | 0.403 V | 0.122 V |

The lowest margin is 0.122 V below the node at ff, where C is smallest and the step is largest. The DAC's
switch (step 6) must fit inside this margin. It also sets the lower end of V_TH's window: at 0.45 V the
margin below would be 72 mV at ff.

## Predicted codes

The same loop gives the codes below. The linearity figure is the largest distance from the least-squares
line, in % of 256 (the limit is 1 %).

| input | tt 1.2 V | ss 1.1 V | ff 1.3 V |
|---|---|---|---|
| 0 nA | 1 | 1 | 1 |
| 2.5 nA | 27 | 27 | 27 |
| 5 nA | 52 | 52 | 53 |
| 7.5 nA | 78 | 77 | 79 |
| 10 nA | 103 | 102 | 104 |
| 12.5 nA | 128 | 127 | 129 |
| 15 nA | 153 | 151 | 154 |
| 17.5 nA | 178 | 176 | 179 |
| 20 nA | 203 | 201 | 205 |
| linearity | 0.269 % | 0.347 % | 0.373 % |

Half a count of quantisation alone is 0.195 % of 256, so most of this is the rounding of the codes.
As a hand check, 256 x I(OUT) / I_DAC at 10 nA and tt is 256 x 10.21 / 25.6 = 102.1 counts, and the loop
gives 103, which includes the first decision.

Leakage at 0 nA: at ff 1.3 V, I(OUT) at 0 nA is 18.1 pA, which the mirror_leakage row reads as 17.3 pA
after dividing by N. Over a conversion this
raises the node by 18.1 pA x 2.56 ms / 0.875 pF = 53 mV. After the first decision the node sits
0.165 V below V_TH, so the code stays at 1. As an input current it is 0.18 count.

## Predicted codes with the measured parts

Step 6 put the measured parts into the same loop, point by point at the 9 points:
- r_o, I(OUT) and C at each of the 9 inputs;
- I_DAC and the DAC's three charges: a 1 after a 1, a 1 after a 0 and a 0 after a 1;
- V_TH and V_R from ldx_bias;
- the comparator's offset with no mismatch, as its threshold;
- its net kick a cycle, as a current into the node.

The command was

    PYTHONPATH=src python3 benches/study/predicted_codes.py RUN STUDY OFFSET

where RUN is `signoff run signoff/ldx_channel.toml` (2026-12-23, kept as /tmp/b13/full3run), STUDY is
`signoff sim signoff/study/ldx_integ.toml study --schematic --at vdd=1.1,1.2,1.3 -j 4 --out
/tmp/b13/study9`, and OFFSET is `signoff sim signoff/ldx_channel.toml offset --samples 0 --at
vdd=1.1,1.2,1.3 -j 4 --out /tmp/b13/off9`.

The sources differ:
- The comparator, the DAC and the bias are extracted.
- The integrator's figures are from its schematic, with OUT held at the study bench's 0.5 V. ldx_bias
  puts V_TH at 0.546 to 0.574 V.
- The DAC's figures come with its bench's schematic copy of the bias.

| input | tt 1.1 V | tt 1.2 V | tt 1.3 V | ss 1.1 V | ss 1.2 V | ss 1.3 V | ff 1.1 V | ff 1.2 V | ff 1.3 V |
|---|---|---|---|---|---|---|---|---|---|
| 0 nA | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| 2.5 nA | 24 | 24 | 24 | 29 | 28 | 28 | 21 | 20 | 20 |
| 5 nA | 48 | 47 | 46 | 56 | 55 | 54 | 40 | 39 | 39 |
| 7.5 nA | 71 | 70 | 69 | 83 | 81 | 80 | 59 | 58 | 58 |
| 10 nA | 94 | 92 | 91 | 109 | 108 | 106 | 78 | 77 | 76 |
| 12.5 nA | 116 | 115 | 113 | 136 | 134 | 132 | 97 | 96 | 95 |
| 15 nA | 139 | 137 | 135 | 163 | 160 | 158 | 116 | 115 | 113 |
| 17.5 nA | 162 | 160 | 157 | 189 | 187 | 184 | 135 | 134 | 132 |
| 20 nA | 184 | 182 | 179 | 216 | 213 | 210 | 154 | 152 | 150 |
| linearity | 0.304 % | 0.241 % | 0.269 % | 0.382 % | 0.226 % | 0.243 % | 0.243 % | 0.243 % | 0.241 % |
| gain error | -8.5 % | -9.5 % | -11.1 % | +7.1 % | +5.9 % | +4.3 % | -23.7 % | -24.3 % | -25.5 % |

How the predicted figures stand against their rows:
- Linearity is at most 0.382 % (ss 1.1 V) against the row's 1 %, so it keeps more than half its limit.
- The code at 0 nA is 1 everywhere, against zero_code's 2. That margin of one count is exactly half the
  limit.
- The gain error is a stretch row of 5 %, and it misses at 8 of the 9 points. I_DAC follows 1 / R_ref:
  it is 28.5 nA at tt so that ss keeps 22 nA, and it is 34.95 nA at ff. The part to change is the bias,
  with a trimmed or process-tracking R_ref, because the DAC only mirrors it.
- With the comparator's offset and kick set to zero (`predicted_codes.py --ideal-comparator RUN STUDY
  OFFSET`), the codes move by one count at 3 of the 9 points (ss 1.1 V at 2.5 nA, ss 1.3 V at 20 nA,
  ff 1.2 V at 17.5 nA) and not at all elsewhere. So the parts that set the codes are the DAC current and
  the integrator. Both tables come from runs of 2026-12-23, RUN the channel's sign-off of that day and STUDY
  and OFFSET made anew by the commands above. The table above came out unchanged from them.

As a hand check at tt 1.2 V and 10 nA, 256 x I(OUT) / I_DAC is 256 x 10.21 / 28.57 = 91.5 counts, and
the loop gives 92.

## The photodiode and IIN

Every bench puts the kit's sky130_fd_pr__photodiode of 200 x 200 um (area = 40000, perim = 800) at IIN,
beside the photocurrent source, and starts from the operating point. The photodiode figures below are at
0.9 V of reverse bias, which is where IIN sits at 2.5 nA. IIN's own conductance g and capacitance C_IIN
come from a 1 kHz test current into IIN (photodiode, M1 and M2's gates). The time constant is
C_IIN / g, and a step of light settles to 1 % in 4.6 time constants.

| corner | photodiode C | dark current | C_IIN | tau at 0 nA | tau at 2.5 nA | tau at 20 nA |
|---|---|---|---|---|---|---|
| tt 1.2 V | 2.48 pF | 2.91 pA | 3.98 to 4.22 pF | 34.2 ms | 74.4 us | 11.2 us |
| ss 1.1 V | 2.64 pF | 2.91 pA | 4.25 to 4.54 pF | 53.7 ms | 79.3 us | 11.9 us |
| ff 1.3 V | 2.31 pF | 2.91 pA | 3.72 to 3.93 pF | 5.96 ms | 69.8 us | 10.5 us |

The kit's model gives the same dark current at every corner, because only its capacitance follows the
corner. At 85 C it gives 2.4 nA (the integ bench's crossing ff_hot below reads I(IIN) = 4.92 nA with
2.5 nA of light).

Since every bench starts from the operating point, IIN starts settled. A real conversion after the light
changes needs 4.6 tau first: 0.32 to 0.37 ms at 2.5 nA, 48 to 55 us at 20 nA and 27 ms to 0.25 s at
0 nA. As a check, g at 2.5 nA and tt (54.4 nS) matches the gm of M1's two units read on the schematic
(54.2 nS).

## The integ bench (rows)

benches/integ.sp holds five copies of ldx_integ, each with its own photodiode:

| copy | what it measures |
|---|---|
| held, 2.5 nA | I(IIN), I(OUT) and N with OUT at V_TH, r_o from +-10 mV, C from the admittance at 100 kHz |
| ramp, 2.5 nA | START falls at 0; OUT is sampled every 10 us from 1 us on, 11 samples |
| reset low, reset high | OUT starts 50 mV inside either rail with 20 nA in and START high, and is read after one 10 us period |
| dark | I(OUT) at 0 nA with OUT at V_TH: the whole mirror's leakage |

The post script benches/integ.py runs the model from the first sample with the measured r_o, C and N,
and prints model_err_pct (the largest distance from the ramp in % of its swing). It also prints
bend_ratio, which is the model's largest distance from the chord of its 11 samples over the
transient's. The ramp spans one DAC step, from V_R to about V_R + 0.256 V, which is higher than the loop
ever drives the node, so the model is tried over a wider range than it is used. The arithmetic is in
src/gruel/measure.py and src/gruel/model.py.

Run: `signoff sim signoff/ldx_channel.toml integ --schematic -j 3 --out /tmp/sim_integ9c`
(2026-12-23). Each point's ngspice run took 0.59 to 0.80 s user CPU (ngspice -b on the deck it wrote,
/usr/bin/time), about 6.5 CPU-s for the 9 points, well inside the 2 CPU-min budget.

| corner | vdd | model_err_pct | bend_ratio | leak | reset |
|---|---|---|---|---|---|
| tt | 1.1 V | 0.183 % | 0.820 | 5.03 pA | 0.0028 step |
| tt | 1.2 V | 0.111 % | 0.900 | 5.40 pA | 0.0028 step |
| tt | 1.3 V | 0.083 % | 0.931 | 5.77 pA | 0.0014 step |
| ss | 1.1 V | 0.143 % | 0.850 | 4.16 pA | 0.0080 step |
| ss | 1.2 V | 0.091 % | 0.913 | 4.55 pA | 0.0091 step |
| ss | 1.3 V | 0.069 % | 0.938 | 4.93 pA | 0.0048 step |
| ff | 1.1 V | 0.285 % | 0.734 | 16.6 pA | 0.0014 step |
| ff | 1.2 V | 0.142 % | 0.879 | 17.0 pA | 0.0011 step |
| ff | 1.3 V | 0.102 % | 0.921 | 17.3 pA | 0.0005 step |
| limit | | <= 3 % | 0.6 to 1.3 | <= 50 pA | <= 0.1 step |

integrator_model is the locked row. mirror_leakage, reset and model_bend are rows of the project's own in
signoff/ldx_channel.toml, and all four hold on the schematic at every point. The figures after extraction
are in the Layout section.

The locked row alone cannot see r_o (design review, T5). In tests/test_integ_bench.py the recorded run at
ff 1.1 V gives model_err_pct 0.28 % as measured and stays under 3 % when r_o is made a million times
larger. model_bend's band catches r_o off by a factor of 2 either way: with r_o halved the ratio is
above 1.3 at both recorded points, and with r_o doubled it is below 0.6. The transient bends more than
the model (ratio below 1). We read this as r_o falling as OUT rises towards VDD, since the ratio is
lowest at 1.1 V, where the top of the ramp is closest to the supply.

## Layout

`gruel tile ldx_integ` runs the recipe src/gruel/blocks/ldx_integ.py and writes build/ldx_integ with the
same four files as the arrays. The placement report records each array with its origin, its own report
and the names its nets take in the block. The recipe places four gruel arrays:

| array | built as | nets in the block |
|---|---|---|
| mirror | gruel's pMOS mirror of pfet_01v8_lvt w = 10 l = 20, ratio 1:1, rows `DA/AD` (D the input, A the output), no dummies, n-tap ring | IN is IIN, OUT, VDD |
| bank | `gruel capbank --unit cap_mim_m3_1:w=11,l=11 --count 4 --shield met2` | T0 to T3 are OUT, B and SH are VSS |
| gate_n | M4n (I) under M3n (T), one column in a ptap ring | OUT, START, STARTB, VR, VSS |
| gate_p | M4p (I) under M3p (T), one column in an n-tap ring | OUT, START, STARTB, VR, VDD |

The pattern grammar reads a D at the end of a row as a dummy, so `gruel mirror` cannot be asked for
`DA/AD` from the command line. The recipe hands the same grid to gruel's mirror builder directly, and the
pattern check of `gruel check` sees both groups on the array's centre.

The cell is 49.77 x 25.84 um, inside the floorplan's 50 x 28 um box. The parts lie as follows (each
box with its ring, implant and n-well):

| part | x | y |
|---|---|---|
| mirror | -1.53 to 42.94 um | -1.47 to 24.36 um |
| bank, to the edge of its shield | 15.62 to 41.46 um | -1.47 to 24.37 um |
| gate_n | 43.27 to 47.84 um | -1.47 to 8.42 um |
| gate_p | 43.21 to 48.24 um | 12.59 to 24.36 um |

The mirror's two rows of two units take 44.47 x 25.83 um with the ring and the n-well. The bank
(25.84 um square with its shield) lies over the right part of the mirror, level with its bottom edge.
The shield stops 0.28 um (m2.3b, for met2 wider than 3 um) short of the via pad on the mirror's OUT
vertical, and the mirror's two met2 verticals, IN at the left end and OUT at the right, stay outside
it. Under the bank the mirror has only li and met1, and no via1 lies under the shield. The reset column
stands right of the mirror: gate_n at the bottom, gate_p at the top, both on one x, so that their left
verticals (VR and START) line up. The nMOS ring keeps 0.13 um (diff/tap.11) from the mirror's n-well,
and the pMOS ring's nsdm keeps 0.38 um (nsdm.1) from the mirror ring's. The two n-wells would then
stand 0.27 um apart, under nwell.2a's 1.27 um, so the recipe draws one n-well box across the gap.

Wiring:
- VR, START, STARTB and OUT run from each vertical of gate_n straight up to its twin in gate_p on met2.
  STARTB and OUT sit 0.35 um further out in gate_p, and they step across in the gap between the two
  arrays, OUT first.
- OUT: the bank's four top plates are one met4 plate. A 1 um met4 strap leads to a via stack on the
  mirror's OUT vertical, and met3 runs from there across to gate_p's OUT vertical. The stack's met3
  keeps 1.68 um from the nearest capm (Magic's capm.11 asks 1.34 um).
- VSS: the bottom plate is tied to the shield by via2 in its margin, and the shield by met2 to the
  lower left corner of gate_n's ring, below the lower end of the mirror's OUT vertical.
- VDD: a met1 bridge joins the top right corner of the mirror's ring to the top left corner of
  gate_p's ring, where no trunk of either array comes near. A via1 and a met2 pad in its middle are
  where ldx_mod's router takes VDD.

The ports are labelled in the top cell: IIN and OUT on the mirror's verticals, VDD on both n-tap rings,
VSS on the ptap ring, the shield and the bottom plate, START and VR on gate_n's verticals. OUT is also
labelled on the bank's met4, where ldx_dac's wire will come down from above. src/gruel/route.py draws
every route and refuses one that would cross, touch or come closer than the layer's spacing to metal of
another net, or to array metal the recipe has not named.

An earlier drawing had the mirror's IN and OUT trunks side by side along a 125 um array. Extraction gave
13.8 fF from OUT to IIN, and the ramp's charge through it moved IIN, so the extracted ramp bent more than
the model and bend_ratio fell to 0.55 to 0.61 (6 of the 9 points under model_bend's 0.6). A pMOS mirror
now draws a VDD trunk between IN and OUT, and pmir carries it too.

| figure | value |
|---|---|
| bounding box | 49.77 x 25.84 um, from (-1.53, -1.47) to (48.24, 24.37) um |
| area | 1286.1 um2 (signoff figure ldx_integ.area_um2), against 5912 um2 before and the floorplan's 1,400 um2 |
| wiring | 317 fF in all (pex figure ldx_integ.wiring_fF, 374 fF before); C at OUT is 92 fF more than on the schematic at tt |
| OUT to IIN | 1.73 fF, summed over the "rc" netlist (1.20 fF before) |
| parasitics | "rc", as the channel's configuration asks, so that rail resistance is in every run |

The parasitics setting is "rc" because the channel's rows must see the counter's current through the
same rail resistance as the analog cells. For ldx_integ alone the extraction gives no resistor, since
every net carries nA. C after extraction is 1.091 pF at tt (0.966 pF at ff, 1.225 pF at ss), so one
DAC step at 25.6 nA is 0.235 V at tt and V_R - V_TH = 0.128 V is 0.55 of a step, inside the 0.3 to 0.7
that ldx_bias must hold.

Sign-off of the layout: `signoff run signoff/ldx_channel.toml --only drc,lvs,pex` on 2026-12-24 gave
drc, lvs and pex PASS for all five cells (SIGNOFF PARTIAL, since the other groups were left out). It
took 5.12 s wall and 13.72 s user + 1.51 s sys CPU. `gruel check build/ldx_integ` passes its 13 lines.
The tools' own timings were not rerun for this drawing. The full `signoff run
signoff/ldx_channel.toml` of 2026-12-24 after ldx_mod was drawn (RUN3 in the design review, with the
met2 pad above) gave the same worst points as the table below, with integrator_model at 0.347 %,
mirror_leakage at 17.35 pA, reset at 0.0099 step and model_bend at 0.728.

### Rows after extraction

Run: `signoff sim signoff/ldx_channel.toml integ -j 4 --out /tmp/wi/integ_ext` (2026-12-24, 4.67 s wall
and 9.54 s user CPU for the 9 points, extraction included). The same command on the earlier drawing, run
the same day into /tmp/wi/integ_before, gave the "before" columns. The schematic columns are those of the
integ bench section. Each point's deck, rerun with `ngspice -b run.sp`, took 0.86 to 0.98 s user CPU on
the new drawing and 1.03 to 1.15 s on the earlier one.

| corner | vdd | model_err_pct, schematic | before | after | bend_ratio, schematic | before | after | leak, after | reset, after |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.1 V | 0.183 % | 0.234 % | 0.269 % | 0.820 | 0.795 | 0.778 | 5.05 pA | 0.0031 step |
| tt | 1.2 V | 0.111 % | 0.173 % | 0.207 % | 0.900 | 0.856 | 0.839 | 5.42 pA | 0.0031 step |
| tt | 1.3 V | 0.083 % | 0.148 % | 0.181 % | 0.931 | 0.881 | 0.866 | 5.79 pA | 0.0015 step |
| ss | 1.1 V | 0.143 % | 0.197 % | 0.226 % | 0.850 | 0.815 | 0.799 | 4.19 pA | 0.0087 step |
| ss | 1.2 V | 0.091 % | 0.150 % | 0.179 % | 0.913 | 0.865 | 0.848 | 4.57 pA | 0.0099 step |
| ss | 1.3 V | 0.069 % | 0.130 % | 0.157 % | 0.938 | 0.887 | 0.870 | 4.95 pA | 0.0052 step |
| ff | 1.1 V | 0.285 % | 0.306 % | 0.348 % | 0.734 | 0.747 | 0.728 | 16.6 pA | 0.0015 step |
| ff | 1.2 V | 0.142 % | 0.209 % | 0.246 % | 0.879 | 0.841 | 0.824 | 17.0 pA | 0.0013 step |
| ff | 1.3 V | 0.102 % | 0.175 % | 0.210 % | 0.921 | 0.871 | 0.856 | 17.3 pA | 0.0005 step |

Each row's worst point, before and after the redraw:

| row | limit | before | after |
|---|---|---|---|
| integrator_model | <= 3 % | 0.306 % at ff 1.1 V | 0.348 % at ff 1.1 V |
| mirror_leakage | <= 50 pA | 17.31 pA at ff 1.3 V | 17.35 pA at ff 1.3 V |
| reset | <= 0.1 step | 0.0099 step at ss 1.2 V | 0.0099 step at ss 1.2 V |
| model_bend | 0.6 to 1.3 | 0.747 at ff 1.1 V | 0.728 at ff 1.1 V |

All four rows hold at the 9 points. The leakage and the reset residue moved by under 0.05 pA and under
0.0002 step. bend_ratio fell by 0.015 to 0.019 at every point and model_err_pct rose by 0.027 to 0.042
points. The coupling from OUT to IIN is the likely cause. With the four OUT to IIN capacitors taken out
of the extracted netlist of ff 1.1 V (an edited copy of that point's deck, run with `ngspice -b` and
benches/integ.py), bend_ratio came back to 0.765 and model_err_pct to 0.264 %, both better than the
earlier drawing's with its 1.20 fF. We did not find where in the drawing the extra 0.53 fF comes from.
A second VDD trunk above OUT in every row of the mirror was tried, and it changed nothing (0.729 at ff
1.1 V), so it was not kept. model_bend still catches r_o off by a factor of 2 on the new runs. With r_o
halved, bend_ratio is 1.43 at ff 1.1 V and 1.71 at ss 1.3 V, and with r_o doubled it is 0.37 and 0.44.

## Crossings (outside CI)

The integ bench was run once at the crossings that the specification's ranges allow, with the
configuration signoff/crossings/ldx_integ.toml, on the extracted netlist of the new drawing
(2026-12-24):

    signoff sim signoff/crossings/ldx_integ.toml integ --corner ss_1v3_rclow --at vdd=1.3 -j 1 --out /tmp/wi/crossings/integ_ext_ss_1v3_rclow
    signoff sim signoff/crossings/ldx_integ.toml integ --corner ff_1v1_rchigh --at vdd=1.1 -j 1 --out /tmp/wi/crossings/integ_ext_ff_1v1_rchigh
    signoff sim signoff/crossings/ldx_integ.toml integ --corner ss_cold --at vdd=1.1 -j 1 --out /tmp/wi/crossings/integ_ext_ss_cold
    signoff sim signoff/crossings/ldx_integ.toml integ --corner ff_hot --at vdd=1.1 -j 1 --out /tmp/wi/crossings/integ_ext_ff_hot

and the same four with `--schematic` (into /tmp/wi/crossings/integ_sch_*), which gave the figures of the
earlier runs again. Each extracted command took 2.69 to 2.73 s wall and 2.30 to 2.67 s user CPU,
extraction included. The crossings configuration holds only the locked integrator_model row, so the other
three figures were compared with their limits by hand.

| crossing | process | res/cap | vdd | temp | model_err_pct, schematic / extracted | bend_ratio | leak | reset | status |
|---|---|---|---|---|---|---|---|---|---|
| ss_1v3_rclow | ss | low | 1.3 V | 27 C | 0.103 % / 0.209 % | 0.922 / 0.857 | 4.93 / 4.95 pA | 0.0037 / 0.0041 step | met |
| ff_1v1_rchigh | ff | high | 1.1 V | 27 C | 0.151 % / 0.233 % | 0.836 / 0.790 | 16.6 / 16.6 pA | 0.0018 / 0.0019 step | met |
| ss_cold | ss | high | 1.1 V | -40 C | 0.133 % / 0.216 % | 0.887 / 0.840 | 1.67 / 1.69 pA | 0.061 / 0.066 step | information, met |
| ff_hot | ff | low | 1.1 V | 85 C | 50.98 % / 37.77 % | 0.022 / 0.024 | 2478 / 2478 pA | 0.0011 / 0.0013 step | information, missed |

On the earlier drawing the extracted figures were 0.176 % and 0.873 (ss_1v3_rclow), 0.202 % and 0.807
(ff_1v1_rchigh), 0.186 % and 0.856 (ss_cold) and 36.21 % and 0.024 (ff_hot), with leak and reset as
above to within 0.03 pA and 0.001 step.

The first try of ss_cold, with M3 at nfet 0.42/0.5 and pfet 0.42/0.5, left OUT 46 mV above V_R after
one START period, 0.20 DAC step. We then widened M3 to its present size: the pMOS carries the reset near
V_R at 1.1 V, and a pMOS of L = 0.35 um instead leaked enough at the top of the ramp at ff 1.1 V to
take bend_ratio to 0.49, so it stays at L = 0.5 um.

ff_hot misses. The photodiode's dark current at 85 C is 2.4 nA, which M2 mirrors into OUT, so the 0 nA
code would read about 24 instead of 1, far above zero_code's 2. The ramp sees 4.9 nA instead of 2.5 nA,
covers twice the swing and leaves M2's saturation near 1 V, where the model no longer applies. The
temperature is beyond the specification's 27 C, and the case is listed in the design review (L9).

## Where the 1.2 V port departs from the paper

| item | paper | ldx_integ |
|---|---|---|
| supply | not stated (the comparator is shown with a bias voltage of 2.5 V) | 1.1 to 1.3 V |
| C | 0.1 pF | 1 pF of MIM, so the DAC step is 0.256 V |
| r_o | DC gain 17.34e6 (from the simulated 40 nA ramp) | 1 to 6 GOhm at 20 to 2.5 nA |
| gain | the mirror amplifies the photocurrent | N = 1, full scale set by I_DAC |
| oversampling | 64 | 256, with a 9-bit count |
| reset | M3 to a known level | a transmission gate to V_R = V_TH + half a DAC step, so 0 nA reads 1 |
| model | v about 0 V | v about V_TH (design review, R3) |
| DAC | a mirror switched by the comparator's outputs | I_DAC steered into OUT or into a node at V_TH (step 6) |

## Minimum L and the ripple row (design review, R6)

ldx_integ builds its mirror (M1 and M2) from pfet_01v8_lvt units of w = 10 um and l = 20 um. This study
asks whether the specification's ripple row would catch the same integrator with its mirror units at the
kit's minimum length, l = 0.35 um with w kept at 10 um. That cell is ldx_integ_minl. It is written by
`python3 tests/cases/study/make_minl.py` into build/study/ldx_integ_minl.spice, and it differs from
cells/ldx_integ.spice only in its name and in the l of the four mirror lines. Both cells were simulated
on the schematic, outside CI, at the locked corners tt, ss and ff, each at 1.1, 1.2 and 1.3 V and 27 C.

### Study bench

benches/study/minl_chosen.sp and benches/study/minl_035.sp are one deck with the cell's name changed.
Each holds two copies of the integrator, and every copy has its own kit photodiode (200 x 200 um) with a
10 nA photocurrent source at IIN, its own supply source and its own stand-ins. One copy runs on a clean
VDD, the other on VDD plus a 50 mV peak-to-peak square of 1.03 MHz with 20 ns edges, centred on vdd. The
square starts mid-edge at t = 0, so both copies start from the same operating point. START is high for
the first 10 us, and 256 periods of the 100 kHz clock follow. The comparator, the one-bit DAC and the
counter exist only in this bench. An XSPICE adc_bridge at V_TH = 0.5 V and a d_dff clocked on the rising
edge of CLK give b, held for the following period, a current source switched by b sinks exactly 25.6 nA
from OUT, and the count is the integral of b over the 256 periods divided by one period, rounded. These
stand-ins, START, VR (0.628 V) and the clock are ideal and sit on fixed levels, so only ldx_integ sees the
ripple. The deck prints code_clean, code_ripple and shift_counts (256 when either code is 0 or 256),
and cpu_s, the CPU time of the analysis from ngspice's `rusage`.

The deck runs with reltol = 1e-4, gear integration and a 20 ns maximum step. We checked that the codes
do not depend on these. The decks that `signoff sim` wrote for tt 1.2 V and ss 1.1 V were rerun with plain
`ngspice -b` three more times each, with reltol = 1e-5 and a 10 ns step, with trapezoidal integration, and
with the default reltol and a 50 ns step. All 12 runs gave the codes of the table below.

### Commands

    python3 tests/cases/study/make_minl.py
    signoff sim signoff/study/minl.toml minl_chosen --schematic -j 1 --out /tmp/minl/minl_chosen
    signoff sim signoff/study/minl.toml minl_035 --schematic -j 1 --out /tmp/minl/minl_035

signoff/study/minl.toml includes the locked limits and holds the ripple row once for each bench
(ripple_chosen and ripple_minl, at vdd = 1.1, 1.2 and 1.3 V), which gives the 9 points. The two sim
commands ran side by side on 2026-12-23 under /usr/bin/time. minl_chosen took 138.8 s wall and 136.7 s
user CPU, minl_035 137.8 s wall and 135.9 s user CPU.

### Results

CPU is cpu_s of each run, the analysis of both conversions. The 18 runs took 269.9 CPU-s in all.

| corner | vdd | L = 20 um: code_clean | code_ripple | shift | L = 0.35 um: code_clean | code_ripple | shift | CPU, 20 um | CPU, 0.35 um |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.1 V | 102 | 102 | 0 | 256 | 256 | 256 | 14.7 s | 14.4 s |
| tt | 1.2 V | 103 | 103 | 0 | 256 | 256 | 256 | 14.6 s | 13.8 s |
| tt | 1.3 V | 103 | 103 | 0 | 256 | 256 | 256 | 15.0 s | 13.1 s |
| ss | 1.1 V | 102 | 102 | 0 | 224 | 226 | 2 | 14.3 s | 13.2 s |
| ss | 1.2 V | 102 | 102 | 0 | 256 | 256 | 256 | 16.3 s | 15.3 s |
| ss | 1.3 V | 103 | 103 | 0 | 256 | 256 | 256 | 15.6 s | 13.9 s |
| ff | 1.1 V | 103 | 103 | 0 | 256 | 256 | 256 | 14.5 s | 16.4 s |
| ff | 1.2 V | 103 | 103 | 0 | 256 | 256 | 256 | 16.4 s | 18.8 s |
| ff | 1.3 V | 104 | 104 | 0 | 256 | 256 | 256 | 14.0 s | 15.7 s |

The table was made with a pulse source for CLK and a pwl repeated by r=0 for the ripple, which lose
some breakpoints (design review, L14). Both decks now write every corner out, and the two commands
above were run again on 2026-12-23 (outputs in /tmp/minl2, side by side with three speed runs, 129.4 s
and 133.7 s wall, 127.4 s and 131.8 s user CPU). Every code and shift of the table came out the same at
all 18 points.

At tt 1.2 V the clean code of the chosen length is 103. The mean output current over that conversion is
10.236 nA, and 256 x 10.236 nA / 25.6 nA = 102.4, so the code is within one count of the ideal.

### Verdict

The chosen length meets the ripple row at every point. Its shift is 0 at all 9 points, against the limit
of 2 counts.

A minimum-length mirror would be caught at 8 of the 9 points: tt at all three supplies, ss at 1.2 and
1.3 V, and ff at all three supplies. At each of them both runs read 256, which is no measurement, so
shift_counts reads 256 and fails. It would not be caught at ss 1.1 V, where the codes are 224 and 226.
That shift of 2 counts is exactly at the limit and passes. Note that the row catches this fault through
the overload rule. The ripple itself moves the code by no more than the limit at the one point where
the fault leaves the loop working.

### Why the codes move

The bench also prints N at the operating point (the reset gate then holds OUT at V_R, and the VR source
takes M2's current), the mean output current over the 256 periods (the mean VDD current less the
mean IIN current) and V(OUT) at the end of each conversion.

| corner | vdd | 20 um: N at V_R | I_out clean | ripple less clean | 0.35 um: N at V_R | I_out clean | ripple less clean | 0.35 um: V(OUT) at the end, clean / ripple |
|---|---|---|---|---|---|---|---|---|
| tt | 1.1 V | 1.007 | 10.170 nA | +0.006 nA | 3.481 | 25.668 nA | -0.017 nA | 0.797 / 0.794 V |
| tt | 1.2 V | 1.013 | 10.236 nA | +0.001 nA | 4.024 | 25.708 nA | -0.017 nA | 0.897 / 0.894 V |
| tt | 1.3 V | 1.019 | 10.284 nA | +0.004 nA | 4.570 | 25.747 nA | -0.017 nA | 0.997 / 0.994 V |
| ss | 1.1 V | 1.002 | 10.116 nA | +0.010 nA | 2.050 | 22.406 nA | +0.124 nA | 0.636 / 0.497 V |
| ss | 1.2 V | 1.008 | 10.175 nA | +0.008 nA | 2.363 | 25.576 nA | -0.018 nA | 0.568 / 0.564 V |
| ss | 1.3 V | 1.014 | 10.234 nA | +0.005 nA | 2.680 | 25.620 nA | -0.017 nA | 0.668 / 0.664 V |
| ff | 1.1 V | 1.013 | 10.243 nA | +0.003 nA | 13.749 | 26.580 nA | +0.471 nA | 1.063 / 1.067 V |
| ff | 1.2 V | 1.019 | 10.285 nA | +0.010 nA | 15.941 | 26.701 nA | +0.517 nA | 1.163 / 1.167 V |
| ff | 1.3 V | 1.025 | 10.345 nA | +0.004 nA | 18.153 | 26.820 nA | +0.561 nA | 1.263 / 1.267 V |

At 0.35 um the mirror multiplies its input by 2.05 to 18.2 with OUT at V_R, and the ratio grows with vdd at
every corner. Wherever 10 nA then comes out above 25.6 nA, b stays 1 and OUT climbs towards VDD. It ends
0.30 V below VDD at tt, 0.63 V below at ss and 0.04 V below at ff, with M2's mean current down to 25.6 to
25.7 nA at tt and ss and 26.6 to 27.4 nA at ff, and both runs read 256. Only at ss 1.1 V does the loop
keep working. There the ripple raises the mean output current by 0.124 nA, which is 1.2 counts over the
conversion. The rest of the shift of 2 is the residue on OUT, since the rippled run ends 0.14 V lower
(0.497 V against 0.636 V) and the DAC has taken that much more charge. At 20 um N stays within 1.00 to
1.03 and the ripple moves the mean output current by 0.010 nA at most (0.1 count), so the codes do not
move.

The output current under ripple is good to about 0.03 nA. In the option check at tt 1.2 V the rippled
L = 20 um copy gave 10.209 to 10.239 nA for the same codes. The mean of IIN alone is not usable under
ripple, because the edge currents through the gate capacitance dominate it. They flow in VDD as well and
cancel in the difference.

### Start phase of the ripple

We also ran every point with the square starting at its low level (a pulse source) in place of mid-edge.
This was plain `ngspice -b` on each run.sp that the commands above wrote, with only the Vripple line
changed, 18 runs and 289.0 CPU-s. The minimum-length codes were the same as in the table. The chosen
length shifted by 1 count at tt 1.3 V (103 to 104) and at ss 1.2 V (102 to 103) and by 0 elsewhere, so
it meets the row with either start. That check was not repeated with the written-out sources.
