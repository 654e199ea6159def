count: ldx_count over a fixed decision sequence, with the code read after each phase
* Written by benches/make_count_bench.py; phases: START clears; 200 ones in 256 cycles; START clears; overload, 256 of 256; EN low, the decisions toggle, the code holds; START clears the code.
* Every conversion bench runs with these options; this bench is what proves that they count right.
.options method=gear reltol=1e-3 bypass=1
Vsup vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 0 1n 1n 4.999u 10u)
Vbs bs 0 pwl(
+ 0 0 1.25e-05 0 1.2501e-05 {vdd * 1} 0.0002625 {vdd * 1} 0.000262501 0 0.0003325 0
+ 0.000332501 {vdd * 1} 0.0005825 {vdd * 1} 0.000582501 0 0.0006525 0 0.000652501 {vdd * 1}
+ 0.0009025 {vdd * 1} 0.000902501 0 0.0009725 0 0.000972501 {vdd * 1} 0.0012225 {vdd * 1}
+ 0.001222501 0 0.0012925 0 0.001292501 {vdd * 1} 0.0015425 {vdd * 1} 0.001542501 0 0.0016125 0
+ 0.001612501 {vdd * 1} 0.0018625 {vdd * 1} 0.001862501 0 0.0019325 0 0.001932501 {vdd * 1}
+ 0.0021825 {vdd * 1} 0.002182501 0 0.0022525 0 0.002252501 {vdd * 1} 0.0025025 {vdd * 1}
+ 0.002502501 0 0.0025825 0 0.002582501 {vdd * 1} 0.0051425 {vdd * 1} 0.005142501 0 0.0051525 0
+ 0.005152501 {vdd * 1} 0.0051625 {vdd * 1} 0.005162501 0 0.0051725 0 0.005172501 {vdd * 1}
+ 0.0051825 {vdd * 1} 0.005182501 0 0.0051925 0 0.005192501 {vdd * 1} 0.0052025 {vdd * 1}
+ 0.005202501 0 0.0052125 0 0.005212501 {vdd * 1} 0.0052225 {vdd * 1} 0.005222501 0 0.0052325 0
+ 0.005232501 {vdd * 1} 0.0052425 {vdd * 1} 0.005242501 0)
Ven en 0 pwl(
+ 0 0 1.25e-05 0 1.2501e-05 {vdd * 1} 0.0025725 {vdd * 1} 0.002572501 0 0.0025825 0
+ 0.002582501 {vdd * 1} 0.0051425 {vdd * 1} 0.005142501 0)
Vstart start 0 pwl(
+ 0 0 2.5e-06 0 2.501e-06 {vdd * 1} 1.25e-05 {vdd * 1} 1.2501e-05 0 0.0025725 0 0.002572501 {vdd * 1}
+ 0.0025825 {vdd * 1} 0.002582501 0 0.0052425 0 0.005242501 {vdd * 1})
Xdut vdd 0 clk bs en start q0 q1 q2 q3 q4 q5 q6 q7 q8 ldx_count

.control
tran 1u 0.00526
meas tran supply find v(vdd) at=1u
meas tran q0_0 find v(q0) at=0.00257125
meas tran q1_0 find v(q1) at=0.00257125
meas tran q2_0 find v(q2) at=0.00257125
meas tran q3_0 find v(q3) at=0.00257125
meas tran q4_0 find v(q4) at=0.00257125
meas tran q5_0 find v(q5) at=0.00257125
meas tran q6_0 find v(q6) at=0.00257125
meas tran q7_0 find v(q7) at=0.00257125
meas tran q8_0 find v(q8) at=0.00257125
let code_0 = (q0_0 gt supply / 2) * 1 + (q1_0 gt supply / 2) * 2 + (q2_0 gt supply / 2) * 4 + (q3_0 gt supply / 2) * 8 + (q4_0 gt supply / 2) * 16 + (q5_0 gt supply / 2) * 32 + (q6_0 gt supply / 2) * 64 + (q7_0 gt supply / 2) * 128 + (q8_0 gt supply / 2) * 256
let off_0 = abs(code_0 - 200)
meas tran q0_1 find v(q0) at=0.00514125
meas tran q1_1 find v(q1) at=0.00514125
meas tran q2_1 find v(q2) at=0.00514125
meas tran q3_1 find v(q3) at=0.00514125
meas tran q4_1 find v(q4) at=0.00514125
meas tran q5_1 find v(q5) at=0.00514125
meas tran q6_1 find v(q6) at=0.00514125
meas tran q7_1 find v(q7) at=0.00514125
meas tran q8_1 find v(q8) at=0.00514125
let code_1 = (q0_1 gt supply / 2) * 1 + (q1_1 gt supply / 2) * 2 + (q2_1 gt supply / 2) * 4 + (q3_1 gt supply / 2) * 8 + (q4_1 gt supply / 2) * 16 + (q5_1 gt supply / 2) * 32 + (q6_1 gt supply / 2) * 64 + (q7_1 gt supply / 2) * 128 + (q8_1 gt supply / 2) * 256
let off_1 = abs(code_1 - 256)
meas tran q0_2 find v(q0) at=0.00524125
meas tran q1_2 find v(q1) at=0.00524125
meas tran q2_2 find v(q2) at=0.00524125
meas tran q3_2 find v(q3) at=0.00524125
meas tran q4_2 find v(q4) at=0.00524125
meas tran q5_2 find v(q5) at=0.00524125
meas tran q6_2 find v(q6) at=0.00524125
meas tran q7_2 find v(q7) at=0.00524125
meas tran q8_2 find v(q8) at=0.00524125
let code_2 = (q0_2 gt supply / 2) * 1 + (q1_2 gt supply / 2) * 2 + (q2_2 gt supply / 2) * 4 + (q3_2 gt supply / 2) * 8 + (q4_2 gt supply / 2) * 16 + (q5_2 gt supply / 2) * 32 + (q6_2 gt supply / 2) * 64 + (q7_2 gt supply / 2) * 128 + (q8_2 gt supply / 2) * 256
let off_2 = abs(code_2 - 256)
meas tran q0_3 find v(q0) at=0.00525125
meas tran q1_3 find v(q1) at=0.00525125
meas tran q2_3 find v(q2) at=0.00525125
meas tran q3_3 find v(q3) at=0.00525125
meas tran q4_3 find v(q4) at=0.00525125
meas tran q5_3 find v(q5) at=0.00525125
meas tran q6_3 find v(q6) at=0.00525125
meas tran q7_3 find v(q7) at=0.00525125
meas tran q8_3 find v(q8) at=0.00525125
let code_3 = (q0_3 gt supply / 2) * 1 + (q1_3 gt supply / 2) * 2 + (q2_3 gt supply / 2) * 4 + (q3_3 gt supply / 2) * 8 + (q4_3 gt supply / 2) * 16 + (q5_3 gt supply / 2) * 32 + (q6_3 gt supply / 2) * 64 + (q7_3 gt supply / 2) * 128 + (q8_3 gt supply / 2) * 256
let off_3 = abs(code_3 - 0)
let count_errors = off_0 + off_1 + off_2 + off_3
print code_0 code_1 code_2 code_3 count_errors
.endc
.end
