integ_study: the integrator's operating point at the 9 inputs, its headroom, the photodiode and the IIN node
* Run on the schematic only: device figures (@m...[gds]) void a run on the extracted netlist.
.param vth=0.5 vr=0.628
Vsup vdd 0 {vdd}
Vvr vr 0 {vr}
Vvth vth 0 {vth}

* one copy of ldx_integ with its photodiode and input, OUT held at a level, START low
.subckt held vdd vr out i=0
Iph pd 0 {i}
Xpd 0 pd sky130_fd_pr__photodiode area=40000 perim=800
Viin pd iin 0
Xdut vdd 0 iin out 0 vr ldx_integ
.ends

* I(OUT) and r_o at the 9 inputs, each copy's OUT stepped by -+10 mV about V_TH
X0 vdd vr o0 held i=0n
V0 o0 0 {vth}
X1 vdd vr o1 held i=2.5n
V1 o1 0 {vth}
X2 vdd vr o2 held i=5n
V2 o2 0 {vth}
X3 vdd vr o3 held i=7.5n
V3 o3 0 {vth}
X4 vdd vr o4 held i=10n
V4 o4 0 dc {vth} ac 1
X5 vdd vr o5 held i=12.5n
V5 o5 0 {vth}
X6 vdd vr o6 held i=15n
V6 o6 0 {vth}
X7 vdd vr o7 held i=17.5n
V7 o7 0 {vth}
X8 vdd vr o8 held i=20n
V8 o8 0 {vth}

* M2's headroom at 20 nA: OUT swept up to VDD
Xsweep vdd vr osw held i=20n
Vsw osw 0 {vth}

* a stand-in for the DAC's sink, nfet_01v8_lvt w=40 l=10 at 25.6 nA, drain swept from 0
Idac vdd gdac 25.6n
Xdiode gdac gdac 0 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=10
Xsink dsink gdac 0 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=10
Vsink dsink 0 {vth}

* IIN's own admittance at 0, 2.5 and 20 nA, from a 1 A AC test current
Xz0 vdd vr vth held i=0
Xz1 vdd vr vth held i=2.5n
Xz2 vdd vr vth held i=20n
Iz0 0 xz0.iin dc 0 ac 1
Iz1 0 xz1.iin dc 0 ac 1
Iz2 0 xz2.iin dc 0 ac 1

* the photodiode alone at 0.9 V of reverse bias
Vpd pdk 0 dc 0.9 ac 1
Xpdk 0 pdk sky130_fd_pr__photodiode area=40000 perim=800

.control
op
let v_th = v(vth)
let pd_dark_pa = -i(vpd) * 1e12
let v_r = v(vr)
print pd_dark_pa v_th v_r
let i_in_0 = -i(v.x0.viin)
let i_out_0 = i(v0)
let v_iin_0 = v(x0.iin)
let i_in_1 = -i(v.x1.viin)
let i_out_1 = i(v1)
let v_iin_1 = v(x1.iin)
let i_in_2 = -i(v.x2.viin)
let i_out_2 = i(v2)
let v_iin_2 = v(x2.iin)
let i_in_3 = -i(v.x3.viin)
let i_out_3 = i(v3)
let v_iin_3 = v(x3.iin)
let i_in_4 = -i(v.x4.viin)
let i_out_4 = i(v4)
let v_iin_4 = v(x4.iin)
let i_in_5 = -i(v.x5.viin)
let i_out_5 = i(v5)
let v_iin_5 = v(x5.iin)
let i_in_6 = -i(v.x6.viin)
let i_out_6 = i(v6)
let v_iin_6 = v(x6.iin)
let i_in_7 = -i(v.x7.viin)
let i_out_7 = i(v7)
let v_iin_7 = v(x7.iin)
let i_in_8 = -i(v.x8.viin)
let i_out_8 = i(v8)
let v_iin_8 = v(x8.iin)
let v_below = v(vth) - 0.01
let v_above = v(vth) + 0.01
alter v0 dc = $&op1.v_below
alter v1 dc = $&op1.v_below
alter v2 dc = $&op1.v_below
alter v3 dc = $&op1.v_below
alter v4 dc = $&op1.v_below
alter v5 dc = $&op1.v_below
alter v6 dc = $&op1.v_below
alter v7 dc = $&op1.v_below
alter v8 dc = $&op1.v_below
op
let i_below_0 = i(v0)
let i_below_1 = i(v1)
let i_below_2 = i(v2)
let i_below_3 = i(v3)
let i_below_4 = i(v4)
let i_below_5 = i(v5)
let i_below_6 = i(v6)
let i_below_7 = i(v7)
let i_below_8 = i(v8)
alter v0 dc = $&op1.v_above
alter v1 dc = $&op1.v_above
alter v2 dc = $&op1.v_above
alter v3 dc = $&op1.v_above
alter v4 dc = $&op1.v_above
alter v5 dc = $&op1.v_above
alter v6 dc = $&op1.v_above
alter v7 dc = $&op1.v_above
alter v8 dc = $&op1.v_above
op
let r_o_0 = 0.02 / (op2.i_below_0 - i(v0))
let r_o_1 = 0.02 / (op2.i_below_1 - i(v1))
let r_o_2 = 0.02 / (op2.i_below_2 - i(v2))
let r_o_3 = 0.02 / (op2.i_below_3 - i(v3))
let r_o_4 = 0.02 / (op2.i_below_4 - i(v4))
let r_o_5 = 0.02 / (op2.i_below_5 - i(v5))
let r_o_6 = 0.02 / (op2.i_below_6 - i(v6))
let r_o_7 = 0.02 / (op2.i_below_7 - i(v7))
let r_o_8 = 0.02 / (op2.i_below_8 - i(v8))
let i_in_0 = op1.i_in_0
let i_out_0 = op1.i_out_0
let v_iin_0 = op1.v_iin_0
print i_in_0 i_out_0 r_o_0 v_iin_0
let i_in_1 = op1.i_in_1
let i_out_1 = op1.i_out_1
let v_iin_1 = op1.v_iin_1
print i_in_1 i_out_1 r_o_1 v_iin_1
let i_in_2 = op1.i_in_2
let i_out_2 = op1.i_out_2
let v_iin_2 = op1.v_iin_2
print i_in_2 i_out_2 r_o_2 v_iin_2
let i_in_3 = op1.i_in_3
let i_out_3 = op1.i_out_3
let v_iin_3 = op1.v_iin_3
print i_in_3 i_out_3 r_o_3 v_iin_3
let i_in_4 = op1.i_in_4
let i_out_4 = op1.i_out_4
let v_iin_4 = op1.v_iin_4
print i_in_4 i_out_4 r_o_4 v_iin_4
let i_in_5 = op1.i_in_5
let i_out_5 = op1.i_out_5
let v_iin_5 = op1.v_iin_5
print i_in_5 i_out_5 r_o_5 v_iin_5
let i_in_6 = op1.i_in_6
let i_out_6 = op1.i_out_6
let v_iin_6 = op1.v_iin_6
print i_in_6 i_out_6 r_o_6 v_iin_6
let i_in_7 = op1.i_in_7
let i_out_7 = op1.i_out_7
let v_iin_7 = op1.v_iin_7
print i_in_7 i_out_7 r_o_7 v_iin_7
let i_in_8 = op1.i_in_8
let i_out_8 = op1.i_out_8
let v_iin_8 = op1.v_iin_8
print i_in_8 i_out_8 r_o_8 v_iin_8
alter v0 dc = $&op1.v_th
alter v1 dc = $&op1.v_th
alter v2 dc = $&op1.v_th
alter v3 dc = $&op1.v_th
alter v4 dc = $&op1.v_th
alter v5 dc = $&op1.v_th
alter v6 dc = $&op1.v_th
alter v7 dc = $&op1.v_th
alter v8 dc = $&op1.v_th
op
let gds_m2 = @m.x1.xdut.xm2a.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.x1.xdut.xm2b.msky130_fd_pr__pfet_01v8_lvt[gds]
let r_o_devices_1 = 1 / gds_m2
let gm_m1 = @m.x1.xdut.xm1a.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.x1.xdut.xm1b.msky130_fd_pr__pfet_01v8_lvt[gm]
print gds_m2 r_o_devices_1 gm_m1

ac lin 1 1k 1k
let w = 2 * 3.141592653589793 * 1e3
let g_iin_0 = real(1 / v(xz0.iin))
let c_iin_0 = imag(1 / v(xz0.iin)) / w
let tau_iin_0 = c_iin_0 / g_iin_0
print g_iin_0 c_iin_0 tau_iin_0
let g_iin_1 = real(1 / v(xz1.iin))
let c_iin_1 = imag(1 / v(xz1.iin)) / w
let tau_iin_1 = c_iin_1 / g_iin_1
print g_iin_1 c_iin_1 tau_iin_1
let g_iin_2 = real(1 / v(xz2.iin))
let c_iin_2 = imag(1 / v(xz2.iin)) / w
let tau_iin_2 = c_iin_2 / g_iin_2
print g_iin_2 c_iin_2 tau_iin_2
let c_pd = abs(imag(i(vpd))) / w
print c_pd

ac lin 1 100k 100k
let c_out = abs(imag(i(v4))) / (2 * 3.141592653589793 * 1e5)
print c_out

dc vsw 0.5 1.3 0.005
wrdata integ_study_m2.txt i(vsw)
dc vsink 0 0.7 0.002
wrdata integ_study_sink.txt i(vsink)
.endc
.end
