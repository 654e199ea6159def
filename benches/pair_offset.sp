pair offset: |V(GA) - V(GB)| in uV that balances the drain currents, 1 uA tail into S, GB at 0.5 V, drains at 0.1 V
* The tail flows from the bench supply {vdd} into S; the n-well NW sits at {vdd}.
* Vda and Vdb hold the drains at 0.1 V and read their currents. Bga closes a servo loop on GA:
* a pMOS carries less current as its gate rises, so GA rises while I(DA) > I(DB).
* Loop gain: 1e9 V/A x gm (about 12 uS at 0.5 uA) = 1.2e4, so the residual is 1e-4 of the offset.
Vsup vdd 0 {vdd}
Itail vdd s 1u
Xp da db ga gb s vdd pair
Vda da 0 0.1
Vdb db 0 0.1
Vgb gb 0 0.5
Bga ga 0 V = 0.5 + 1e9 * (i(vda) - i(vdb))

.control
op
let offset_uv = abs(v(ga) - v(gb)) * 1e6
print offset_uv
.endc
.end
