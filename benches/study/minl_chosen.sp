minl: ldx_integ in two 10 nA conversions, on a clean VDD and on VDD with a 50 mV p-p 1.03 MHz square ripple
* The comparator, DAC and counter are ideal stand-ins on fixed levels. A bridge and a flip-flop decide b
* at each rising CLK edge, a switched current sinks I_DAC from OUT while b = 1, and the integral of b over
* the 256 periods gives the count. Only the integrator sits on the rippled supply.
.param vth=0.5 vr=0.628 idac=25.6n tclk=10u
.param swing=50m fripple=1.03meg tedge=20n

.options reltol=1e-4 abstol=1e-15 method=gear

* clock and reset
Vstart start 0 pwl(0 {vdd} {tclk - 1n} {vdd} {tclk} 0)
Vclk clk 0 pulse(0 1 0 1n 1n {tclk/2 - 1n} {tclk})
aclk [clk] [clock] clock_level

* clean supply
Vclean vddc 0 {vdd}
Iphc pdc 0 10n
Xpdc 0 pdc sky130_fd_pr__photodiode area=40000 perim=800
Viinc pdc iinc 0
Vvrc vrc 0 {vr}
Xclean vddc 0 iinc outc start vrc ldx_integ
acmpc [outc] [abovec] comparator
aflopc abovec clock null null heldc null flop
abitc [heldc] [bitc] bit
Gdacc outc 0 bitc 0 {idac}

* rippled supply, centred on vdd
* The square starts mid-edge at t = 0, so both copies share one operating point.
Vmid vddm 0 {vdd}
Vripple vddr vddm pwl(0 0 {tedge/2} {swing/2} {0.5/fripple - tedge/2} {swing/2} {0.5/fripple + tedge/2} {-swing/2}
+ {1/fripple - tedge/2} {-swing/2} {1/fripple} 0) r=0
Iphr pdr 0 10n
Xpdr 0 pdr sky130_fd_pr__photodiode area=40000 perim=800
Viinr pdr iinr 0
Vvrr vrr 0 {vr}
Xripple vddr 0 iinr outr start vrr ldx_integ
acmpr [outr] [abover] comparator
aflopr abover clock null null heldr null flop
abitr [heldr] [bitr] bit
Gdacr outr 0 bitr 0 {idac}

.model clock_level adc_bridge(in_low=0.5 in_high=0.5)
.model comparator adc_bridge(in_low={vth} in_high={vth})
.model flop d_dff
.model bit dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)

.control
save v(outc) v(outr) v(bitc) v(bitr) v(iinc) v(iinr) i(viinc) i(viinr) i(vclean) i(vripple) i(vvrc)
tran 10n 2570u 0 20n

* count over the 256 periods after reset
meas tran ones_clean integ v(bitc) from=10u to=2570u
meas tran ones_ripple integ v(bitr) from=10u to=2570u
let code_clean = floor(ones_clean / 10u + 0.5)
let code_ripple = floor(ones_ripple / 10u + 0.5)
let shift_counts = abs(code_ripple - code_clean)
if (code_clean le 0) or (code_clean ge 256) or (code_ripple le 0) or (code_ripple ge 256)
  let shift_counts = 256
end
echo "code_clean = $&code_clean"
echo "code_ripple = $&code_ripple"
echo "shift_counts = $&shift_counts"
meas tran vout_clean find v(outc) at=2570u
meas tran vout_ripple find v(outr) at=2570u

* mean currents at the ports
* Under ripple the edge currents through the gate capacitance swamp the mean of IIN alone. They flow
* in VDD as well, so the output current is taken as VDD less IIN.
let iin_c = -i(viinc)
let iin_r = -i(viinr)
let idd_c = -i(vclean)
let idd_r = -i(vripple)
meas tran iin_clean avg iin_c from=10u to=2570u
meas tran iin_ripple avg iin_r from=10u to=2570u
meas tran idd_clean avg idd_c from=10u to=2570u
meas tran idd_ripple avg idd_r from=10u to=2570u
meas tran viin_clean avg v(iinc) from=10u to=2570u
meas tran viin_ripple avg v(iinr) from=10u to=2570u
let iout_clean = idd_clean - iin_clean
let iout_ripple = idd_ripple - iin_ripple
print iout_clean iout_ripple

* N at the operating point, where the reset gate holds OUT at V_R and VR takes M2's current
let n_reset = i(vvrc)[0] / -i(viinc)[0]
echo "n_reset = $&n_reset"

* CPU time of the analysis
rusage time > rusage.txt
shell sed -n "s/^Total.analysis.time.*=/cpu_s\\x20=/p" rusage.txt
.endc
.end
