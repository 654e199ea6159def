mir8 ratio: |Iout/(8 Iin) - 1| in % at Iin = 1 uA and 10 nA, OUT held at V(IN)
* Two copies of mir8, one per input current, solved in one operating point.
* Iin flows from the bench supply {vdd} into IN. E holds OUT at V(IN); Vm reads Iout.
Vsup vdd 0 {vdd}

Ia vdd ina 1u
Xa ina outa 0 mir8
Ea ea 0 ina 0 1
Vma ea outa 0

Ib vdd inb 10n
Xb inb outb 0 mir8
Eb eb 0 inb 0 1
Vmb eb outb 0

.control
op
let err_pct_1u = abs(i(vma) / (8 * 1e-6) - 1) * 100
let err_pct_10n = abs(i(vmb) / (8 * 10e-9) - 1) * 100
print err_pct_1u
print err_pct_10n
.endc
.end
