mir8 mc: signed Iout/(8 Iin) - 1 in % at Iin = 1 uA, OUT held at V(IN)
* One sample per run; signoff sets the seed and the mismatch.
* Iin flows from the bench supply {vdd} into IN. E holds OUT at V(IN); Vm reads Iout.
Vsup vdd 0 {vdd}
Ia vdd ina 1u
Xa ina outa 0 mir8
Ea ea 0 ina 0 1
Vma ea outa 0

.control
op
let ratio_err_pct_1u = (i(vma) / (8 * 1e-6) - 1) * 100
print ratio_err_pct_1u
.endc
.end
