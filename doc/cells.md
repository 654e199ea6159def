# Cells of the modulator: rules carried until each cell is built

The cells are those of the architecture document, section "The modulator (cell ldx_channel)". A rule
below binds the cell when it is built; its case stays on signoff/pending until then.

| cell | rule | from | pending row |
|---|---|---|---|
| ldx_seq | Inputs REQ (a conversion request), CLK, VDD, VSS; outputs START, EN, EOC. States: IDLE, START, 256 EN cycles, HOLD. REQ in IDLE or HOLD gives one START cycle, then exactly 256 cycles with EN high, then HOLD: EN low, EOC high, Q0..Q8 held until the next REQ. A free-running restart is not allowed. An 8-bit cycle counter alone has 256 states, so IDLE/START/HOLD need state outside it (a 9th bit or separate flops). Tests: an overload conversion reads 256 and holds it through HOLD; EN is high for 256 cycles exactly; no START without REQ. | second review, case 1 | ldx_channel_x3:ldx_seq |
