bias_mc: the three DAC currents of one ldx_bias, each into 0.5 V
* One sample of the kit's mismatch a run. The difference is over the mean of the two.
Vsup vdd 0 {vdd}
Vib1 ib1 0 0.5
Vib2 ib2 0 0.5
Vib3 ib3 0 0.5
Xb vdd 0 vth vr vd vc ib1 ib2 ib3 ldx_bias

.control
op
let i1 = i(vib1)
let i2 = i(vib2)
let i3 = i(vib3)
let ib1_na = i1 * 1e9
let ib12_pct = 200 * (i1 - i2) / (i1 + i2)
let ib13_pct = 200 * (i1 - i3) / (i1 + i3)
print ib1_na ib12_pct ib13_pct
.endc
.end
