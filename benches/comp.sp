comp: ldx_comp deciding a fixed sequence of inputs near V_TH, with the memory cases
* Written by benches/make_comp_bench.py; INP less V_TH in mV, one cycle each: 1 1 -1 1 -1 -100 1 100 -1 -100 1 100 -1 1 1 -1 -1 100 1 -100 -1.
* The latch races in a few ns, so the bench keeps reltol at 1e-4; at 1e-3 a 1 mV input decides at random.
.param vth=0.5
.options method=gear reltol=1e-4
Vsup vdd 0 {vdd}
Vclk clk 0 pwl(
+ 0 0 1e-09 {vdd} 5e-06 {vdd} 5.001e-06 0 1e-05 0 1.0001e-05 {vdd} 1.5e-05 {vdd} 1.5001e-05 0
+ 2e-05 0 2.0001e-05 {vdd} 2.5e-05 {vdd} 2.5001e-05 0 3e-05 0 3.0001e-05 {vdd} 3.5e-05 {vdd}
+ 3.5001e-05 0 4e-05 0 4.0001e-05 {vdd} 4.5e-05 {vdd} 4.5001e-05 0 5e-05 0 5.0001e-05 {vdd}
+ 5.5e-05 {vdd} 5.5001e-05 0 6e-05 0 6.0001e-05 {vdd} 6.5e-05 {vdd} 6.5001e-05 0 7e-05 0
+ 7.0001e-05 {vdd} 7.5e-05 {vdd} 7.5001e-05 0 8e-05 0 8.0001e-05 {vdd} 8.5e-05 {vdd} 8.5001e-05 0
+ 9e-05 0 9.0001e-05 {vdd} 9.5e-05 {vdd} 9.5001e-05 0 0.0001 0 0.000100001 {vdd} 0.000105 {vdd}
+ 0.000105001 0 0.00011 0 0.000110001 {vdd} 0.000115 {vdd} 0.000115001 0 0.00012 0 0.000120001 {vdd}
+ 0.000125 {vdd} 0.000125001 0 0.00013 0 0.000130001 {vdd} 0.000135 {vdd} 0.000135001 0 0.00014 0
+ 0.000140001 {vdd} 0.000145 {vdd} 0.000145001 0 0.00015 0 0.000150001 {vdd} 0.000155 {vdd}
+ 0.000155001 0 0.00016 0 0.000160001 {vdd} 0.000165 {vdd} 0.000165001 0 0.00017 0 0.000170001 {vdd}
+ 0.000175 {vdd} 0.000175001 0 0.00018 0 0.000180001 {vdd} 0.000185 {vdd} 0.000185001 0 0.00019 0
+ 0.000190001 {vdd} 0.000195 {vdd} 0.000195001 0 0.0002 0 0.000200001 {vdd} 0.000205 {vdd}
+ 0.000205001 0 0.00021 0 0.000210001 {vdd} 0.000215 {vdd} 0.000215001 0)
Vinp inp 0 pwl(
+ 0 {vth + 1m} 6e-06 {vth + 1m} 6.001e-06 {vth + 1m} 1.6e-05 {vth + 1m} 1.6001e-05 {vth - 1m}
+ 2.6e-05 {vth - 1m} 2.6001e-05 {vth + 1m} 3.6e-05 {vth + 1m} 3.6001e-05 {vth - 1m}
+ 4.6e-05 {vth - 1m} 4.6001e-05 {vth - 100m} 5.6e-05 {vth - 100m} 5.6001e-05 {vth + 1m}
+ 6.6e-05 {vth + 1m} 6.6001e-05 {vth + 100m} 7.6e-05 {vth + 100m} 7.6001e-05 {vth - 1m}
+ 8.6e-05 {vth - 1m} 8.6001e-05 {vth - 100m} 9.6e-05 {vth - 100m} 9.6001e-05 {vth + 1m}
+ 0.000106 {vth + 1m} 0.000106001 {vth + 100m} 0.000116 {vth + 100m} 0.000116001 {vth - 1m}
+ 0.000126 {vth - 1m} 0.000126001 {vth + 1m} 0.000136 {vth + 1m} 0.000136001 {vth + 1m}
+ 0.000146 {vth + 1m} 0.000146001 {vth - 1m} 0.000156 {vth - 1m} 0.000156001 {vth - 1m}
+ 0.000166 {vth - 1m} 0.000166001 {vth + 100m} 0.000176 {vth + 100m} 0.000176001 {vth + 1m}
+ 0.000186 {vth + 1m} 0.000186001 {vth - 100m} 0.000196 {vth - 100m} 0.000196001 {vth - 1m})
Vinn inn 0 {vth}
Xdut vdd 0 clk inp inn outp outn ldx_comp

.control
tran 10n 0.00022
meas tran supply find v(vdd) at=1u
let half = supply / 2
meas tran outp_0 find v(outp) at=9.5e-06
meas tran outn_0 find v(outn) at=9.5e-06
let wrong_0 = ((outp_0 gt half) ne 1) or ((outn_0 gt half) eq 1)
meas tran outp_1 find v(outp) at=1.95e-05
meas tran outn_1 find v(outn) at=1.95e-05
let wrong_1 = ((outp_1 gt half) ne 1) or ((outn_1 gt half) eq 1)
meas tran outp_2 find v(outp) at=2.95e-05
meas tran outn_2 find v(outn) at=2.95e-05
let wrong_2 = ((outp_2 gt half) ne 0) or ((outn_2 gt half) eq 0)
meas tran delay_2 trig v(clk) val=$&half rise=1 td=1.95e-05 targ v(outp) val=$&half cross=1 td=2e-05
meas tran outp_3 find v(outp) at=3.95e-05
meas tran outn_3 find v(outn) at=3.95e-05
let wrong_3 = ((outp_3 gt half) ne 1) or ((outn_3 gt half) eq 1)
meas tran delay_3 trig v(clk) val=$&half rise=1 td=2.95e-05 targ v(outp) val=$&half cross=1 td=3e-05
meas tran outp_4 find v(outp) at=4.95e-05
meas tran outn_4 find v(outn) at=4.95e-05
let wrong_4 = ((outp_4 gt half) ne 0) or ((outn_4 gt half) eq 0)
meas tran delay_4 trig v(clk) val=$&half rise=1 td=3.95e-05 targ v(outp) val=$&half cross=1 td=4e-05
meas tran outp_5 find v(outp) at=5.95e-05
meas tran outn_5 find v(outn) at=5.95e-05
let wrong_5 = ((outp_5 gt half) ne 0) or ((outn_5 gt half) eq 0)
meas tran outp_6 find v(outp) at=6.95e-05
meas tran outn_6 find v(outn) at=6.95e-05
let wrong_6 = ((outp_6 gt half) ne 1) or ((outn_6 gt half) eq 1)
meas tran delay_6 trig v(clk) val=$&half rise=1 td=5.95e-05 targ v(outp) val=$&half cross=1 td=6e-05
meas tran outp_7 find v(outp) at=7.95e-05
meas tran outn_7 find v(outn) at=7.95e-05
let wrong_7 = ((outp_7 gt half) ne 1) or ((outn_7 gt half) eq 1)
meas tran outp_8 find v(outp) at=8.95e-05
meas tran outn_8 find v(outn) at=8.95e-05
let wrong_8 = ((outp_8 gt half) ne 0) or ((outn_8 gt half) eq 0)
meas tran delay_8 trig v(clk) val=$&half rise=1 td=7.95e-05 targ v(outp) val=$&half cross=1 td=8e-05
meas tran outp_9 find v(outp) at=9.95e-05
meas tran outn_9 find v(outn) at=9.95e-05
let wrong_9 = ((outp_9 gt half) ne 0) or ((outn_9 gt half) eq 0)
meas tran outp_10 find v(outp) at=0.0001095
meas tran outn_10 find v(outn) at=0.0001095
let wrong_10 = ((outp_10 gt half) ne 1) or ((outn_10 gt half) eq 1)
meas tran delay_10 trig v(clk) val=$&half rise=1 td=9.95e-05 targ v(outp) val=$&half cross=1 td=0.0001
meas tran outp_11 find v(outp) at=0.0001195
meas tran outn_11 find v(outn) at=0.0001195
let wrong_11 = ((outp_11 gt half) ne 1) or ((outn_11 gt half) eq 1)
meas tran outp_12 find v(outp) at=0.0001295
meas tran outn_12 find v(outn) at=0.0001295
let wrong_12 = ((outp_12 gt half) ne 0) or ((outn_12 gt half) eq 0)
meas tran delay_12 trig v(clk) val=$&half rise=1 td=0.0001195 targ v(outp) val=$&half cross=1 td=0.00012
meas tran outp_13 find v(outp) at=0.0001395
meas tran outn_13 find v(outn) at=0.0001395
let wrong_13 = ((outp_13 gt half) ne 1) or ((outn_13 gt half) eq 1)
meas tran delay_13 trig v(clk) val=$&half rise=1 td=0.0001295 targ v(outp) val=$&half cross=1 td=0.00013
meas tran outp_14 find v(outp) at=0.0001495
meas tran outn_14 find v(outn) at=0.0001495
let wrong_14 = ((outp_14 gt half) ne 1) or ((outn_14 gt half) eq 1)
meas tran outp_15 find v(outp) at=0.0001595
meas tran outn_15 find v(outn) at=0.0001595
let wrong_15 = ((outp_15 gt half) ne 0) or ((outn_15 gt half) eq 0)
meas tran delay_15 trig v(clk) val=$&half rise=1 td=0.0001495 targ v(outp) val=$&half cross=1 td=0.00015
meas tran outp_16 find v(outp) at=0.0001695
meas tran outn_16 find v(outn) at=0.0001695
let wrong_16 = ((outp_16 gt half) ne 0) or ((outn_16 gt half) eq 0)
meas tran outp_17 find v(outp) at=0.0001795
meas tran outn_17 find v(outn) at=0.0001795
let wrong_17 = ((outp_17 gt half) ne 1) or ((outn_17 gt half) eq 1)
meas tran outp_18 find v(outp) at=0.0001895
meas tran outn_18 find v(outn) at=0.0001895
let wrong_18 = ((outp_18 gt half) ne 1) or ((outn_18 gt half) eq 1)
meas tran outp_19 find v(outp) at=0.0001995
meas tran outn_19 find v(outn) at=0.0001995
let wrong_19 = ((outp_19 gt half) ne 0) or ((outn_19 gt half) eq 0)
meas tran outp_20 find v(outp) at=0.0002095
meas tran outn_20 find v(outn) at=0.0002095
let wrong_20 = ((outp_20 gt half) ne 0) or ((outn_20 gt half) eq 0)
let decision_errors = wrong_0 + wrong_1 + wrong_2 + wrong_3 + wrong_4 + wrong_5 + wrong_6 + wrong_7 + wrong_8 + wrong_9 + wrong_10 + wrong_11 + wrong_12 + wrong_13 + wrong_14 + wrong_15 + wrong_16 + wrong_17 + wrong_18 + wrong_19 + wrong_20
let decision_time = delay_2
if delay_3 gt decision_time
  let decision_time = delay_3
end
if delay_4 gt decision_time
  let decision_time = delay_4
end
if delay_6 gt decision_time
  let decision_time = delay_6
end
if delay_8 gt decision_time
  let decision_time = delay_8
end
if delay_10 gt decision_time
  let decision_time = delay_10
end
if delay_12 gt decision_time
  let decision_time = delay_12
end
if delay_13 gt decision_time
  let decision_time = delay_13
end
if delay_15 gt decision_time
  let decision_time = delay_15
end
meas tran isup avg i(vsup) from=1e-05 to=0.00021
let supply_ua = -isup * 1e6
let decision_time_ns = decision_time * 1e9
print decision_errors decision_time_ns supply_ua
.endc
.end
