unit_sizes: candidate units of the integrator's mirror, 2 a side, at 0 nA (leakage) and at 10 nA (r_o)
* Kit devices, with ldx_integ itself as the third candidate; OUT is held at V_TH = 0.5 V.
Vsup vdd 0 {vdd}
Vvr vr 0 0.628

* w=20 l=10, 0 nA
Xpd_dark0 0 iin_dark0 sky130_fd_pr__photodiode area=40000 perim=800
X1a_dark0 iin_dark0 iin_dark0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=10
X1b_dark0 iin_dark0 iin_dark0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=10
X2a_dark0 out_dark0 iin_dark0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=10
X2b_dark0 out_dark0 iin_dark0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=10
V_dark0 out_dark0 0 0.5

* w=20 l=10, 10 nA
Xpd_lit0 0 iin_lit0 sky130_fd_pr__photodiode area=40000 perim=800
Iph_lit0 iin_lit0 0 10n
X1a_lit0 iin_lit0 iin_lit0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=10
X1b_lit0 iin_lit0 iin_lit0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=10
X2a_lit0 out_lit0 iin_lit0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=10
X2b_lit0 out_lit0 iin_lit0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=10
V_lit0 out_lit0 0 0.5

* w=10 l=10, 0 nA
Xpd_dark1 0 iin_dark1 sky130_fd_pr__photodiode area=40000 perim=800
X1a_dark1 iin_dark1 iin_dark1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10
X1b_dark1 iin_dark1 iin_dark1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10
X2a_dark1 out_dark1 iin_dark1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10
X2b_dark1 out_dark1 iin_dark1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10
V_dark1 out_dark1 0 0.5

* w=10 l=10, 10 nA
Xpd_lit1 0 iin_lit1 sky130_fd_pr__photodiode area=40000 perim=800
Iph_lit1 iin_lit1 0 10n
X1a_lit1 iin_lit1 iin_lit1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10
X1b_lit1 iin_lit1 iin_lit1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10
X2a_lit1 out_lit1 iin_lit1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10
X2b_lit1 out_lit1 iin_lit1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10
V_lit1 out_lit1 0 0.5

* ldx_integ itself (w=10 l=20), 0 nA, START low
Xpd_dark2 0 iin_dark2 sky130_fd_pr__photodiode area=40000 perim=800
X_dark2 vdd 0 iin_dark2 out_dark2 0 vr ldx_integ
V_dark2 out_dark2 0 0.5

* ldx_integ itself (w=10 l=20), 10 nA, START low
Xpd_lit2 0 iin_lit2 sky130_fd_pr__photodiode area=40000 perim=800
Iph_lit2 iin_lit2 0 10n
X_lit2 vdd 0 iin_lit2 out_lit2 0 vr ldx_integ
V_lit2 out_lit2 0 0.5

* w=5 l=20, 0 nA
Xpd_dark3 0 iin_dark3 sky130_fd_pr__photodiode area=40000 perim=800
X1a_dark3 iin_dark3 iin_dark3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20
X1b_dark3 iin_dark3 iin_dark3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20
X2a_dark3 out_dark3 iin_dark3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20
X2b_dark3 out_dark3 iin_dark3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20
V_dark3 out_dark3 0 0.5

* w=5 l=20, 10 nA
Xpd_lit3 0 iin_lit3 sky130_fd_pr__photodiode area=40000 perim=800
Iph_lit3 iin_lit3 0 10n
X1a_lit3 iin_lit3 iin_lit3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20
X1b_lit3 iin_lit3 iin_lit3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20
X2a_lit3 out_lit3 iin_lit3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20
X2b_lit3 out_lit3 iin_lit3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20
V_lit3 out_lit3 0 0.5

* w=4 l=8, 0 nA
Xpd_dark4 0 iin_dark4 sky130_fd_pr__photodiode area=40000 perim=800
X1a_dark4 iin_dark4 iin_dark4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
X1b_dark4 iin_dark4 iin_dark4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
X2a_dark4 out_dark4 iin_dark4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
X2b_dark4 out_dark4 iin_dark4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
V_dark4 out_dark4 0 0.5

* w=4 l=8, 10 nA
Xpd_lit4 0 iin_lit4 sky130_fd_pr__photodiode area=40000 perim=800
Iph_lit4 iin_lit4 0 10n
X1a_lit4 iin_lit4 iin_lit4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
X1b_lit4 iin_lit4 iin_lit4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
X2a_lit4 out_lit4 iin_lit4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
X2b_lit4 out_lit4 iin_lit4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
V_lit4 out_lit4 0 0.5

.control
op
let leak_pa_0 = i(v_dark0) * 1e12
let i_out_0 = i(v_lit0)
let leak_pa_1 = i(v_dark1) * 1e12
let i_out_1 = i(v_lit1)
let leak_pa_2 = i(v_dark2) * 1e12
let i_out_2 = i(v_lit2)
let leak_pa_3 = i(v_dark3) * 1e12
let i_out_3 = i(v_lit3)
let leak_pa_4 = i(v_dark4) * 1e12
let i_out_4 = i(v_lit4)
alter v_lit0 dc = 0.49
alter v_lit1 dc = 0.49
alter v_lit2 dc = 0.49
alter v_lit3 dc = 0.49
alter v_lit4 dc = 0.49
op
let i_below_0 = i(v_lit0)
let i_below_1 = i(v_lit1)
let i_below_2 = i(v_lit2)
let i_below_3 = i(v_lit3)
let i_below_4 = i(v_lit4)
alter v_lit0 dc = 0.51
alter v_lit1 dc = 0.51
alter v_lit2 dc = 0.51
alter v_lit3 dc = 0.51
alter v_lit4 dc = 0.51
op
let r_o_0 = 0.02 / (op2.i_below_0 - i(v_lit0))
let early_v_0 = r_o_0 * op1.i_out_0
let leak_pa_0 = op1.leak_pa_0
print leak_pa_0 r_o_0 early_v_0
let r_o_1 = 0.02 / (op2.i_below_1 - i(v_lit1))
let early_v_1 = r_o_1 * op1.i_out_1
let leak_pa_1 = op1.leak_pa_1
print leak_pa_1 r_o_1 early_v_1
let r_o_2 = 0.02 / (op2.i_below_2 - i(v_lit2))
let early_v_2 = r_o_2 * op1.i_out_2
let leak_pa_2 = op1.leak_pa_2
print leak_pa_2 r_o_2 early_v_2
let r_o_3 = 0.02 / (op2.i_below_3 - i(v_lit3))
let early_v_3 = r_o_3 * op1.i_out_3
let leak_pa_3 = op1.leak_pa_3
print leak_pa_3 r_o_3 early_v_3
let r_o_4 = 0.02 / (op2.i_below_4 - i(v_lit4))
let early_v_4 = r_o_4 * op1.i_out_4
let leak_pa_4 = op1.leak_pa_4
print leak_pa_4 r_o_4 early_v_4
.endc
.end
