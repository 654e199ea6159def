capbank caps: (largest - smallest) / mean in % of the 4 unit capacitances, top plate to bottom plate, SH grounded
* Four copies of capbank. In copy k the top plate Tk carries 1 V AC at 1 MHz; the other top plates,
* the shield SH and the bottom plate B sit at 0 V. Vbk holds B and reads the current that Tk drives into it:
* C_k = |Im I(Vbk)| / (2 pi f). The DC level of the driven plate is the bench supply {vdd}.
Vsup vdd 0 {vdd}
V0 t00 0 dc {vdd} ac 1
X0 t00 0 0 0 b0 0 capbank
Vb0 b0 0 0
V1 t11 0 dc {vdd} ac 1
X1 0 t11 0 0 b1 0 capbank
Vb1 b1 0 0
V2 t22 0 dc {vdd} ac 1
X2 0 0 t22 0 b2 0 capbank
Vb2 b2 0 0
V3 t33 0 dc {vdd} ac 1
X3 0 0 0 t33 b3 0 capbank
Vb3 b3 0 0

.control
ac lin 1 1meg 1meg
let w = 2 * 3.141592653589793 * 1e6
let c0 = abs(imag(i(vb0))) / w
let c1 = abs(imag(i(vb1))) / w
let c2 = abs(imag(i(vb2))) / w
let c3 = abs(imag(i(vb3))) / w
let mx01 = (c0 + c1 + abs(c0 - c1)) / 2
let mx23 = (c2 + c3 + abs(c2 - c3)) / 2
let cmax = (mx01 + mx23 + abs(mx01 - mx23)) / 2
let mn01 = (c0 + c1 - abs(c0 - c1)) / 2
let mn23 = (c2 + c3 - abs(c2 - c3)) / 2
let cmin = (mn01 + mn23 - abs(mn01 - mn23)) / 2
let unit_spread_pct = real((cmax - cmin) / ((c0 + c1 + c2 + c3) / 4) * 100)
print unit_spread_pct
.endc
.end
