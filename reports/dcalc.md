# Delay calculator against OpenSTA and ngspice

Written by `tests/signoff_dcalc.rs` on the committed cases (`tests/cases/paths.tsv`), timed with the eight fresh libraries at tt and the damaged variants the cases name (`reports/damaged_paths.md`). The calculator's arrival at `to` after each input edge of `from` (side inputs held by case analysis) against ngspice of the whole transistor-level netlist (the kit's plain subckts, a damaged cell's with its breakdown source, the same constants, a ramp whose 20-80 % time is the input transition, the same output load). Bound: 10 % per path.

| case | from -> to | input edge | calc (ns) | ngspice (ns) | error |
|---|---|---|---|---|---|
| inv_chain11 | in -> out | rise -> fall | 0.30530 | 0.30429 | +0.33 % |
| inv_chain11 | in -> out | fall -> rise | 0.33630 | 0.33495 | +0.40 % |
| mixed8 | in -> y | rise -> fall | 0.62634 | 0.61547 | +1.77 % |
| mixed8 | in -> y | fall -> rise | 0.92619 | 0.90577 | +2.25 % |
| rca4 | A[0] -> COUT | rise -> rise | 0.45466 | 0.45655 | -0.41 % |
| rca4 | A[0] -> COUT | fall -> fall | 0.96747 | 0.95263 | +1.56 % |
| xor_parity | in -> x8 | rise -> rise | 1.20245 | 1.20222 | +0.02 % |
| xor_parity | in -> x8 | fall -> fall | 1.00614 | 0.93724 | +7.35 % |
| when_pick | in -> y | rise -> rise | 0.08701 | 0.08074 | +7.77 % |
| when_pick | in -> y | fall -> fall | 0.09873 | 0.09049 | +9.10 % |
| inv_chain11_p1 | in -> out | rise -> fall | 0.30405 | 0.29741 | +2.24 % |
| inv_chain11_p1 | in -> out | fall -> rise | 0.33561 | 0.33527 | +0.10 % |
| mixed8_p1 | in -> y | rise -> fall | 0.59306 | 0.58102 | +2.07 % |
| mixed8_p1 | in -> y | fall -> rise | 0.87068 | 0.85275 | +2.10 % |
| mixed8_p1_nor | in -> y | rise -> fall | 0.62496 | 0.60541 | +3.23 % |
| mixed8_p1_nor | in -> y | fall -> rise | 0.92458 | 0.86484 | +6.91 % |
