startup: ldx_bias from three VDD ramps, each on its own copy of the cell
* Ramps of 10 us and of 1 ms to the point's supply, and one of 1 ms that stops at 1.1 V. A copy has
* started when, 0.5 ms after its ramp ends, IB1 gives at least 15 nA into 0.5 V and V_TH is between
* 0.4 and 0.7 V; a reference that stays at zero current gives none.
.options method=gear reltol=1e-3
Vfast vfast 0 pwl(0 0 10u {vdd})
Vslow vslow 0 pwl(0 0 1m {vdd})
Vlow vlow 0 pwl(0 0 1m 1.1)
Vfast_ib fast_ib 0 0.5
Vslow_ib slow_ib 0 0.5
Vlow_ib low_ib 0 0.5
Xfast vfast 0 fast_vth fast_vr fast_vd fast_vc fast_ib fast_ib2 fast_ib3 ldx_bias
Xslow vslow 0 slow_vth slow_vr slow_vd slow_vc slow_ib slow_ib2 slow_ib3 ldx_bias
Xlow vlow 0 low_vth low_vr low_vd low_vc low_ib low_ib2 low_ib3 ldx_bias

.control
tran 1u 1.5m
meas tran ib_fast find i(vfast_ib) at=0.51m
meas tran vth_fast find v(fast_vth) at=0.51m
meas tran ib_slow find i(vslow_ib) at=1.5m
meas tran vth_slow find v(slow_vth) at=1.5m
meas tran ib_low find i(vlow_ib) at=1.5m
meas tran vth_low find v(low_vth) at=1.5m
let stuck_fast = (ib_fast lt 15n) or (vth_fast lt 0.4) or (vth_fast gt 0.7)
let stuck_slow = (ib_slow lt 15n) or (vth_slow lt 0.4) or (vth_slow gt 0.7)
let stuck_low = (ib_low lt 15n) or (vth_low lt 0.4) or (vth_low gt 0.7)
let not_started = stuck_fast + stuck_slow + stuck_low
print not_started
.endc
.end
