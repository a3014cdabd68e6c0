# Figures not yet met

One list for the whole project; `.ci/run` prints it. Each row is a deliverable of the brief
(`../shared/brief/items.tsv`, by id) not built yet, or built with its figure not met; the built and
met ones are in `PROOF.md`, and `tests/checklist.rs` keeps the two in step with the brief. `figure`
is the exact name a test prints, which `check()` then excuses (the test still runs and prints its
value), or `—` when nothing is built. Nothing else is skipped. No release is cut while a row remains.

| id | figure | bound | measured |
|---|---|---|---|
| B5 | — | glitch height that just flips the output against glitch width, by bisection; played back within 15 mV (P6) | not built (issue 10) |
| B6 | — | output glitch peak and area against input glitch and load; played back within 15 mV (P6) | not built (issue 10) |
| P4 | — | median error at most 10 % against the shipped tt tables with extracted netlists | not built (issue 9): plain netlists only (P3: worst median 23.7 %, fa_1 cell_fall) |
| P6 | — | DC margins, immunity and propagation played back in ngspice at points never visited: voltages within 15 mV | DC margins built and met (issue 8: curves within 0.02 mV, VIL/VIH within 14.1 mV by the 5 mV stencil, 0.35 mV by the fine one, `tests/signoff_dc.rs`); immunity and propagation not built (issue 10: B5, B6) |
| R1 | — | next release: ohmic breakdown resistor against the power law on the same arcs | not built (issue 16) |
| R2 | — | next release: 11-stage chains with damaged stages in patterns, delay against breakdown resistance | not built (issue 17) |
| R3 | — | next release: statistical threshold shifts, fixed seed, 100 samples, delay sigma per arc | not built (issue 18) |
