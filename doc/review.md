# Review table

One row for each finding of the design review of the plan (R1 to R12) and of the second review
(S1 onward). Each row names the test or run that covers it, or says 'open' with the step that will.
Steps are those of the architecture document, section "Order of work".

## Design review of the plan

| id | finding, in short | covered by | status |
|---|---|---|---|
| R1 | the full ldx_channel sign-off costs 216 conversions | .ci/run prints nproc and the wall and CPU time of each `signoff run` (Makefile target `test`); the conversion speed targets are measured in step 6 | open: step 6 |
| R2 | a planted fault's re-run can time out | patience = 2 and only the three spec faults in signoff/ldx_channel.toml | open: step 7 |
| R3 | the behavioural loop leaks toward 0 V when v is absolute | src/gruel/model.py works in deviations around V_TH | open: step 4 |
| R4 | model parameters can't be read by device probes after extraction | r_o, N, I_DAC, C measured at ports of the extracted cells, START low, node held at V_TH | open: steps 4 and 5 |
| R5 | gruel check can't tell a removed guard or shield from one never asked for | the placement report records each ring asked for (kind, layer, net, groups): tests/test_mirror_build.py, tests/test_pair.py; each shield (layer, net, units covered): tests/test_capbank.py; gruel check judges each recorded one and fails an absent or cut ring and an absent or holed shield: tests/test_check.py and the four layout faults of signoff/mir8.toml and signoff/capbank.toml | covered (steps 1 and 3) |
| R6 | integrator_min_l can't break the ripple row by mirror physics | a code of 0 or 256 in either ripple run prints 256; the minimum-L study on the schematic at all 9 points | open: step 4 |
| R7 | leakage at ff breaks zero_code with short mirror units | each integrator mirror unit leaks at most 50 pA at ff, 1.3 V, with a test | open: step 4 |
| R8 | nothing ends the conversion | port EN freezes the count; the bench (one channel) and ldx_seq (tile) time 256 cycles; see also S1 | open: steps 6 and 9 |
| R9 | the 5% gain-mismatch row has no matching budget | one shared ldx_bias in the tile; mirror sizes from a table of kit mismatch runs. First entries of that table: the mc rows of mir8 and pair (docs/mir8.md, docs/pair.md) | open: step 9 |
| R10 | the mc cross-check bound was tighter than model_match | each code within 2 counts of the loop's | open: step 9 |
| R11 | planted patches were outside tests/cases | planted layout faults live in tests/cases/faults/ (guard_removed, guard_cut, shield_removed, shield_holed) | covered (step 3) |
| R12 | a signed mismatch row with a lone max always fails | benches/mir8_mc.sp prints ratio_err_pct_1u signed and benches/pair_mc.sp prints offset_mv signed; the locked rows set min and max; `signoff run` judges mean - 3 sigma and mean + 3 sigma (docs/mir8.md, docs/pair.md) | covered (steps 1 and 2) |

## Second review of the plan

| id | case, in short | verdict | covered by | status |
|---|---|---|---|---|
| S1 | an 8-bit sequencer has no state left for START or for holding the result: 256 EN cycles fill its 256 states, and a free-running restart clears the code before it is read | holds for the plan: START, 256 EN cycles and a held result need at least 258 states | rule for ldx_seq in docs/cells.md (request input REQ, IDLE, START, 256 EN cycles, HOLD; overload reads 256 and holds); pending row ldx_channel:ldx_seq | not built yet: step 9 |
