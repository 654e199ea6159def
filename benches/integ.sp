integ: ldx_integ at its ports, r_o, N and C with OUT held at V_TH, a ramp from V_R, reset from both rails, leakage at 0 nA
* Five copies of ldx_integ, each with the 200 x 200 um photodiode at IIN beside its photocurrent source.
* V_TH and V_R are bench levels until ldx_bias exists: V_R sits half a DAC step (25.6 nA x 10 us / 1 pF) above V_TH.
.param vth=0.5 vr=0.628
Vsup vdd 0 {vdd}
Vvr vr 0 {vr}
Vvth vth 0 {vth}
Vlow low 0 0
Vhigh high 0 {vdd}

* held at V_TH, 2.5 nA: r_o from a +-10 mV step, N, and C from an AC run at 100 kHz
Iph1 pd1 0 2.5n
Xpd1 0 pd1 sky130_fd_pr__photodiode area=40000 perim=800
Viin1 pd1 iin1 0
Xheld vdd 0 iin1 held low vr ldx_integ
Vheld held 0 dc {vth} ac 1

* free, 2.5 nA: START falls at 0 and OUT ramps from V_R
Iph2 pd2 0 2.5n
Xpd2 0 pd2 sky130_fd_pr__photodiode area=40000 perim=800
Xramp vdd 0 pd2 ramp start vr ldx_integ
Vstart start 0 pwl(0 {vdd} 1n 0)

* reset from 50 mV inside either rail, 20 nA in, START high for one 10 us period
Iph3 pd3 0 20n
Xpd3 0 pd3 sky130_fd_pr__photodiode area=40000 perim=800
Xlo vdd 0 pd3 resetlo high vr ldx_integ
Iph4 pd4 0 20n
Xpd4 0 pd4 sky130_fd_pr__photodiode area=40000 perim=800
Xhi vdd 0 pd4 resethi high vr ldx_integ
.ic v(resetlo)=0.05 v(resethi)={vdd-0.05}

* dark, OUT held at V_TH: the whole mirror's leakage
Xpd5 0 pd5 sky130_fd_pr__photodiode area=40000 perim=800
Xdark vdd 0 pd5 dark low vr ldx_integ
Vdark dark 0 {vth}

.control
op
let i_in = -i(viin1)
let i_out = i(vheld)
let n_mirror = i_out / i_in
let leak_pa = i(vdark) / n_mirror * 1e12
let v_th = v(vth)
let v_r = v(vr)
print v_th v_r i_in i_out n_mirror leak_pa
let v_below = v_th - 0.01
let v_above = v_th + 0.01
alter vheld dc = $&v_below
op
let i_below = i(vheld)
alter vheld dc = $&op1.v_above
op
let i_above = i(vheld)
alter vheld dc = $&op1.v_th
let r_o = 0.02 / (op2.i_below - op3.i_above)
print r_o
ac lin 1 100k 100k
let c_out = abs(imag(i(vheld))) / (2 * 3.141592653589793 * 1e5)
print c_out
tran 10u 101u 1u 0.2u
meas tran v_lo find v(resetlo) at=10u
meas tran v_hi find v(resethi) at=10u
linearize v(ramp)
wrdata integ_ramp.txt v(ramp)
.endc
.end
