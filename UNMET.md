# Figures not yet met

One list for the whole project; `.ci/run` prints it. Each row of the first table is a deliverable of the
specification (`../shared/spec/items.tsv`, by id) not built yet, or built with its figure not met; the built and met
ones are in `PROOF.md`, and `tests/checklist.rs` keeps the two in step with the specification. The second table lists
the project's own checks that miss their limit or do not yet cover what they are meant to (a listed miss: the test
still runs and prints its value). `figure` is the exact name a test prints, which `check()` then excuses (the test
still runs and prints its value), or `—` when nothing is built or no test prints one. Each measured value names the
test or report that gives it. Nothing else is skipped. No release is cut while a row remains.

| id | figure | bound | measured |
|---|---|---|---|
| B5 | — | glitch height that just flips the output against glitch width, by bisection; played back within 15 mV (P6) | not built (issue 29) |
| B6 | — | output glitch peak and area against input glitch and load; played back within 15 mV (P6) | not built (issue 32) |
| P2 | `synth.magcmp8.b[7]_rise.sta`, `synth.alu8.b[1]_rise.sta`, `synth.magcmp8.b[7]_rise.sta.attribution._092_` | 10 % per path (P2), the `sta` mode on the synthesized cases; and per stage, the parts of its error (table, input slew, load, multiple input switching) adding up to it within 1 % of the path delay (`attribution_rest`, the project's own) | `sta` (`reports/synth_paths.md`, regenerated and compared by `tests/signoff_synth.rs`): magcmp8 +72.39 % (0.8025 against 0.4655 ns; +0.2792 of the +0.3370 ns is multiple input switching at o2bb2ai_1 `_104_`, which switches on B2 before A2_N, the latest input, from which OpenSTA's rule times it) and alu8 +95.45 % (1.5554 against 0.7958 ns; most of it at nor2_4 `_287_`, which falls on A before B arrives); the `accurate` mode (the output timed from the input that switches it) is +3.28 % and +3.86 % there. Attribution (`tests/signoff_synth.rs`): nand3_1 `_092_` on magcmp8 rise leaves a rest of 1.30 % of the 0.4655 ns path (-0.0061 ns; its fanout two nor2_4 and an inv_2), every other stage of the six paths within 1 %. P2 is met on the committed path cases (`reports/dcalc.md`) and by the `accurate` mode on every synthesized path (`reports/synth_paths.md`) |
| P4 | — | median error at most 10 % against the shipped tt tables with extracted netlists | not built (no open issue): plain netlists only (P3: worst median 23.7 %, fa_1 cell_fall, `reports/vs_kit.md`) |
| P6 | — | DC margins, immunity and propagation played back in ngspice at points never visited: voltages within 15 mV | DC margins built and met (`reports/dc.md`, regenerated and compared by `tests/signoff_dc.rs`); immunity and propagation not built (issues 29 and 32: B5, B6) |
| R1 | — | next release: ohmic breakdown resistor against the power law on the same arcs | not built (no open issue) |
| R2 | — | next release: 11-stage chains with damaged stages in patterns, delay against breakdown resistance | not built (no open issue) |
| R3 | — | next release: statistical threshold shifts, fixed seed, 100 samples, delay sigma per arc | not built (no open issue) |

## The project's own checks: listed misses

| check | figure | limit | measured | why not met yet |
|---|---|---|---|---|
| DC reference independent of characterisation (`verify::reference::dc`) | — | its own deck, sharing only the kit's netlist with characterisation | fresh cells: met. Damaged cells: the `.op` deck plays back characterisation's own damaged subckt (the kit subckt with characterisation's `Bobd_<device>` line), so a fault in how characterisation places the breakdown source would be played back as written | the `.op` reference builds no breakdown source of its own yet; the transient reference's (`verify::reference::breakdown`) is not used there (issue 34) |
| DC playback at points the sweep never visited (P6) | — | every played-back voltage at a point the sweep did not visit | the curve is played back at 10 points between the sweep's points; VOL and VOH at the rails, which are sweep points (`tests/signoff_dc.rs`) | the levels are defined at the rails; an unvisited point near a rail is not yet played back (issue 34) |
| Compact path deck against the whole netlist (`compact_vs_whole`, 0.5 %) | — | CI simulates both | CI reads the committed `reports/compact_vs_whole.md` (worst 0.58 of the bound there, made by `cargo run --release --example compact_vs_whole` outside CI: 1505 core-s) and checks its rows; no whole netlist is simulated in CI | the whole netlists cost 1505 core-s, over the CI budget (issue 34) |
| `path_slew` on every net of the synthesized paths, `accurate` mode against ngspice (`tests/signoff_synth.rs::accurate_slews_of_every_path_net_against_spice`) | `synth.alu8.b[1]_rise.accurate.slew._069_` | 20 % (`path_slew`, the project's own) | +61.63 % (0.0413 against 0.0256 ns) at `_069_`, the output of nor2_4 `_287_`, which falls on A before B arrives and which the `accurate` mode times from A, its causal input; every other net of the six paths within 0.84 of the bound | not explained yet: the NLDM slew of A -> Y at A's slew and the net's pin-cap load is the table's, and the stage-alone copies (`reports/synth_paths.md`) split the delay, not the slew |

## Finds in files the project cannot change (../shared)

| file | find | what the project does instead |
|---|---|---|
| `../shared/notes/liberty-facts.md` (ngspice 45) | its note on `pow(x,y)` credits a person's manual work with putting the sign back, which the deck expression does | `src/scenario.rs` writes the sign into the B-source expression (`Scenario::expr`), and says so |
