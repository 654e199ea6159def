bias: ldx_bias at its operating point, with one channel's DAC on it
* IB1 feeds 0.5 V, about the DAC diode's gate, and a copy of that current is taken out of VD, as the
* DAC does while its decision is 0. C is the integrator's bank, four MIM units of 11 x 11 um, read
* from an AC run at 100 kHz, so that V_R - V_TH is given in DAC steps of IB1 x 10 us / C.
Vsup vdd 0 {vdd}
Vib ib 0 0.5
Fdump vd 0 Vib 1
Xb vdd 0 vth vr vd vc ib ib2 ib3 ldx_bias
Vcap cap 0 dc 0 ac 1
Xc1 cap 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xc2 cap 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xc3 cap 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Xc4 cap 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11

.control
op
let ib_na = i(vib) * 1e9
let vth = v(vth)
let vr = v(vr)
let vd_mv = (v(vd) - v(vth)) * 1e3
let supply_ua = -i(vsup) * 1e6
ac lin 1 100k 100k
let c_pf = abs(imag(i(vcap))) / (2 * pi * 100k) * 1e12
let ib_na = op1.ib_na
let vth = op1.vth
let vr = op1.vr
let vd_mv = op1.vd_mv
let supply_ua = op1.supply_ua
let step_v = ib_na * 1e-9 * 10e-6 / (c_pf * 1e-12)
let dv_steps = (vr - vth) / step_v
print ib_na vth vr vd_mv supply_ua c_pf step_v dv_steps
.endc
.end
