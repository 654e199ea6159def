resbank ohms: the two string resistances of resbank and the error of their ratio against 2
* String A (4 units) and string B (2 units) each have 0.1 V across them, from {vdd}/2 to {vdd}/2 + 0.1 V,
* with VSS (the ring and the substrate) at 0 V. R = 0.1 V / I, and the ideal R_A / R_B is 2.
Vsup vdd 0 {vdd}
Va0 a0 0 {vdd / 2}
Va1 a1 0 {vdd / 2 + 0.1}
Vb0 b0 0 {vdd / 2}
Vb1 b1 0 {vdd / 2 + 0.1}
X1 a0 a1 b0 b1 0 resbank

.control
op
let ra = 0.1 / abs(i(va1))
let rb = 0.1 / abs(i(vb1))
let ra_kohm = ra / 1e3
let rb_kohm = rb / 1e3
let unit_kohm = rb / 2e3
let ratio_err_pct = abs(ra / (2 * rb) - 1) * 100
print ra_kohm
print rb_kohm
print unit_kohm
print ratio_err_pct
.endc
.end
