pmir compliance: |Iout/Iin - 1| in % with OUT held at 0.3, 0.5, 0.7 and 0.9 V, at Iin = 10 nA and 20 nA
* One copy of pmir for each point, solved in one operating point. Iin is sunk from IN to ground,
* and Vo holds OUT and reads the current that leaves it.
Vsup vdd 0 {vdd}

I_10n_0v3 in_10n_0v3 0 10n
X_10n_0v3 in_10n_0v3 out_10n_0v3 vdd pmir
Vo_10n_0v3 out_10n_0v3 0 0.3

I_10n_0v5 in_10n_0v5 0 10n
X_10n_0v5 in_10n_0v5 out_10n_0v5 vdd pmir
Vo_10n_0v5 out_10n_0v5 0 0.5

I_10n_0v7 in_10n_0v7 0 10n
X_10n_0v7 in_10n_0v7 out_10n_0v7 vdd pmir
Vo_10n_0v7 out_10n_0v7 0 0.7

I_10n_0v9 in_10n_0v9 0 10n
X_10n_0v9 in_10n_0v9 out_10n_0v9 vdd pmir
Vo_10n_0v9 out_10n_0v9 0 0.9

I_20n_0v3 in_20n_0v3 0 20n
X_20n_0v3 in_20n_0v3 out_20n_0v3 vdd pmir
Vo_20n_0v3 out_20n_0v3 0 0.3

I_20n_0v5 in_20n_0v5 0 20n
X_20n_0v5 in_20n_0v5 out_20n_0v5 vdd pmir
Vo_20n_0v5 out_20n_0v5 0 0.5

I_20n_0v7 in_20n_0v7 0 20n
X_20n_0v7 in_20n_0v7 out_20n_0v7 vdd pmir
Vo_20n_0v7 out_20n_0v7 0 0.7

I_20n_0v9 in_20n_0v9 0 20n
X_20n_0v9 in_20n_0v9 out_20n_0v9 vdd pmir
Vo_20n_0v9 out_20n_0v9 0 0.9

.control
op
let iout_na_10n_0v3 = i(vo_10n_0v3) * 1e9
let err_pct_10n_0v3 = abs(i(vo_10n_0v3) / 10e-9 - 1) * 100
let iout_na_10n_0v5 = i(vo_10n_0v5) * 1e9
let err_pct_10n_0v5 = abs(i(vo_10n_0v5) / 10e-9 - 1) * 100
let iout_na_10n_0v7 = i(vo_10n_0v7) * 1e9
let err_pct_10n_0v7 = abs(i(vo_10n_0v7) / 10e-9 - 1) * 100
let iout_na_10n_0v9 = i(vo_10n_0v9) * 1e9
let err_pct_10n_0v9 = abs(i(vo_10n_0v9) / 10e-9 - 1) * 100
let iout_na_20n_0v3 = i(vo_20n_0v3) * 1e9
let err_pct_20n_0v3 = abs(i(vo_20n_0v3) / 20e-9 - 1) * 100
let iout_na_20n_0v5 = i(vo_20n_0v5) * 1e9
let err_pct_20n_0v5 = abs(i(vo_20n_0v5) / 20e-9 - 1) * 100
let iout_na_20n_0v7 = i(vo_20n_0v7) * 1e9
let err_pct_20n_0v7 = abs(i(vo_20n_0v7) / 20e-9 - 1) * 100
let iout_na_20n_0v9 = i(vo_20n_0v9) * 1e9
let err_pct_20n_0v9 = abs(i(vo_20n_0v9) / 20e-9 - 1) * 100
let vin_10n = v(in_10n_0v3)
let vin_20n = v(in_20n_0v3)
print iout_na_10n_0v3
print iout_na_10n_0v5
print iout_na_10n_0v7
print iout_na_10n_0v9
print iout_na_20n_0v3
print iout_na_20n_0v5
print iout_na_20n_0v7
print iout_na_20n_0v9
print err_pct_10n_0v3
print err_pct_10n_0v5
print err_pct_10n_0v7
print err_pct_10n_0v9
print err_pct_20n_0v3
print err_pct_20n_0v5
print err_pct_20n_0v7
print err_pct_20n_0v9
print vin_10n
print vin_20n
.endc
.end
