pmir ratio: |Iout/Iin - 1| in % at Iin = 10 nA and 20 nA, OUT held at V(IN)
* Two copies of pmir, one for each input current, solved in one operating point.
* Iin is sunk from IN to ground. E holds OUT at V(IN), and Vm reads the current that leaves OUT.
Vsup vdd 0 {vdd}

Ia ina 0 10n
Xa ina outa vdd pmir
Ea ea 0 ina 0 1
Vma outa ea 0

Ib inb 0 20n
Xb inb outb vdd pmir
Eb eb 0 inb 0 1
Vmb outb eb 0

.control
op
let err_pct_10n = abs(i(vma) / 10e-9 - 1) * 100
let err_pct_20n = abs(i(vmb) / 20e-9 - 1) * 100
print err_pct_10n
print err_pct_20n
.endc
.end
