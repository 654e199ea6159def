pair mc: signed offset V(GA) - V(GB) in mV that balances the drain currents, 1 uA tail into S, GB at 0.5 V, drains at 0.1 V
* One sample per run; signoff sets the seed and the mismatch. Bias and servo as in pair_offset.sp.
Vsup vdd 0 {vdd}
Itail vdd s 1u
Xp da db ga gb s vdd pair
Vda da 0 0.1
Vdb db 0 0.1
Vgb gb 0 0.5
Bga ga 0 V = 0.5 + 1e9 * (i(vda) - i(vdb))

.control
op
let offset_mv = (v(ga) - v(gb)) * 1e3
print offset_mv
.endc
.end
