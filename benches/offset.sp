offset: ldx_comp's input offset, found by bisection on INP less V_TH, one fresh decision a step
* Each step starts from the operating point and decides once at the rising CLK edge at 5 us, so no
* decision before it can bias the next. Positive: INP must sit that far above V_TH to read 1.
* INP sits on the integrator's 1 pF, fed through 1 TOhm, so its own kickback is part of the offset.
.param vth=0.5
.options method=gear reltol=1e-4
Vsup vdd 0 {vdd}
Vclk clk 0 pwl(0 0 5u 0 5.001u {vdd} 9u {vdd} 9.001u 0)
Vinn inn 0 {vth}
Vdiff level inn 0
Rlevel level inp 1e12
Cint inp 0 1p
Xdut vdd 0 clk inp inn outp outn ldx_comp

.control
let low = -50m
let high = 50m
let step = 0
while step lt 14
  let middle = (low + high) / 2
  alter vdiff dc = $&middle
  tran 10n 8u
  meas tran supply find v(vdd) at=1u
  meas tran decided find v(outp) at=8u
  meas tran other find v(outn) at=8u
  if (decided gt supply / 2) eq (other gt supply / 2)
    echo no decision at $&middle
    quit 1
  end
  if decided gt supply / 2
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let offset_mv = (low + high) / 2 * 1000
* an offset against either end of the search is no measurement
if (low eq -50m) or (high eq 50m)
  echo offset outside +-50 mV
  quit 1
end
print offset_mv
.endc
.end
