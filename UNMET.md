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
| P2 | `synth.magcmp8.b[7]_rise.sta`, `synth.alu8.b[1]_rise.sta`, `synth.magcmp8.b[7]_rise.sta.attribution._092_` | 10 % per path, the `sta` mode on the synthesized cases; and per stage, the parts of its error (table, input slew, load, multiple input switching) adding up to it within 1 % of the path delay (issue 20) | `sta`: magcmp8 +72.39 % (0.8025 against 0.4655 ns; +0.279 of the +0.337 ns is multiple input switching at o2bb2ai_1 `_104_`, which switches on B2 0.36 ns before A2_N, the latest input, from which OpenSTA's rule times it) and alu8 +95.45 % (1.5554 against 0.7958 ns; +0.611 of +0.760 ns at nor2_4 `_287_`, which falls on A 0.72 ns before B arrives), `reports/synth_paths.md`; the `accurate` mode (the output timed from the input that switches it) is +3.28 % and +3.86 % there. Attribution: 1.30 % of the 0.4655 ns path at nand3_1 `_092_` (6.1 ps; its fanout two nor2_4 and an inv_2), every other stage of the six paths within 1 % (the stage alone plays ngspice's input waveform through five measured crossings and drives its real fanout cells). P2 is met on the hand-built cases (worst +9.10 %, `reports/dcalc.md`) and by the `accurate` mode on every synthesized path (worst +8.09 %) |
| P4 | — | median error at most 10 % against the shipped tt tables with extracted netlists | not built (issue 9): plain netlists only (P3: worst median 23.7 %, fa_1 cell_fall) |
| P6 | — | DC margins, immunity and propagation played back in ngspice at points never visited: voltages within 15 mV | DC margins built and met (issue 8: curves within 0.02 mV, VIL/VIH within 14.1 mV by the 5 mV stencil, 0.35 mV by the fine one, `tests/signoff_dc.rs`); immunity and propagation not built (issue 10: B5, B6) |
| R1 | — | next release: ohmic breakdown resistor against the power law on the same arcs | not built (issue 16) |
| R2 | — | next release: 11-stage chains with damaged stages in patterns, delay against breakdown resistance | not built (issue 17) |
| R3 | — | next release: statistical threshold shifts, fixed seed, 100 samples, delay sigma per arc | not built (issue 18) |
