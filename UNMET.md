# Figures not yet met

One list for the whole project; `.ci/run` prints it. Each row of the first table is a deliverable of the
specification (`../shared/spec/items.tsv`, by id) not built yet, or built with its figure not met; the built and met
ones are in `PROOF.md`, and `tests/checklist.rs` keeps the two in step with the specification. No figure stands in
the first table (its figure column is `—`, which `tests/checklist.rs` requires): every accuracy figure a test prints
is a gate that fails CI when missed (`tests/common::check`), whatever this file says. The second table lists the
project's own checks that do not yet cover what they are meant to, and the one diagnostic whose miss may stand as a
listed miss (`bound::LISTABLE`: how well the stage-alone copies explain a path's error, not an accuracy figure; its
test still runs and prints its value). The third lists what is left out of what meltcalc offers because its model
misses, by name with its measured error. Each measured value names the test or report that gives it. Nothing else
is skipped. No release is cut while a row remains.

| id | figure | bound | measured |
|---|---|---|---|
| B5 | — | glitch height that just flips the output against glitch width, by bisection; played back within 15 mV (P6) | not built (issue 29) |
| B6 | — | output glitch peak and area against input glitch and load; played back within 15 mV (P6) | not built (issue 32) |
| B7 | — | damaged cells with suffixed names mixed with fresh ones in one path, within the path bound (10 %, P2) | fresh tables built and met (`tests/spec.rs`, `tests/signoff_tools.rs`, `tests/signoff_unseen.rs`, `tests/signoff_reference.rs`; OpenSTA and Yosys read every library written). Damaged: the tables of every variant timable as a cell are measured and checked (`tests/signoff_damaged.rs`), but none of the nine of the full job is written for path use: seven have their breakdown source's gate on an input pin, whose driver supplies its current (refused from the netlist, `characterize::in_path::pin_drawn`), and the two with internal gates miss the in-path check (`characterize::in_path`: the variant between two fresh inv_2, three input transitions, three loads, both edges); the nine stand by name in the third table below (`reports/variants.md`). Variants on other devices whose source touches no input pin are written when they pass the in-path check (xor2_1 P1 on X2 and X8, mux2i_1 P1 and P2 on X4, N1 and N2 on X5, fa_1 P1 on X14; four of them within the path bound in 152 paths with other drivers and loads, `reports/internal_source_paths.md`; README, Damaged variants); B7 stays here as the full job writes none |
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
| CI time on 2 cores near 30 minutes (the project's own aim, so that later work has room; the specification's limit is 60 minutes, P14, met) | — | 30 min | 45 min 37 s at 39bc378, 48 min 03 s at cf407cc, 53 min 27 s at 742983f, 59 min 00 s at 0e9a8e6 (`reports/ci.md`) | the planted faults (faults.rs, 942 s on 2 cores at cf407cc: the thirteen code-fault patches are each built into a copy of the sources, beside the damaged CI sample's characterisation) and the eight cells' whole characterisation (cli.rs, 767 s) are most of it; no cheaper design that proves the same has been found yet |
| Attribution of each stage's error on the synthesized paths (`tests/signoff_synth.rs::attribution_adds_up_within_one_percent_of_the_path`, a diagnostic of the `sta` mode's misses, `bound::LISTABLE`) | `synth.magcmp8.b[7]_rise.sta.attribution._092_` | 1 % of the path delay (`attribution_rest`, the project's own) | nand3_1 `_092_` on magcmp8 rise leaves a rest of 1.30 % of the 0.4655 ns path (-0.0061 ns; its fanout two nor2_4 and an inv_2); every other stage of the six paths within 1 % | five refinements tried (the charge from the edge's start, three-point input shapes, lumped charge, tail points, held inputs driven by real cells): none left it under 1 % |

## Left out of what is offered, by name, with the measured error

| what | left out of | bound | measured | until |
|---|---|---|---|---|
| `meltcalc dcalc --mode sta` (OpenSTA 3.1.0's rules) | path sign-off against transistor level: the default mode is `accurate`; `sta` says so on stderr (`meltcalc-835`) | 10 % per path (P2) | magcmp8 b[7] rise -> gt +72.39 % (0.8025 against 0.4655 ns; +0.2792 of the +0.3370 ns is multiple input switching at o2bb2ai_1 `_104_`, which switches on B2 before A2_N), alu8 b[1] rise -> zero +95.45 % (1.5554 against 0.7958 ns; nor2_4 `_287_` falls on A before B arrives) (`reports/synth_paths.md`); `../shared/cases/c-mis-path` out fall +104.48 % (0.22278 against 0.10895 ns; `tests/signoff_cases.rs`), `../shared/cases/c-mis-aoi` out rise +37.20 % (0.14524 against 0.10586 ns) and out fall +14.73 % (0.19795 against 0.17254 ns; `tests/signoff_cases.rs`) | OpenSTA's latest-input rule is what `sta` copies (P1 holds it equal to OpenSTA); it stays out of path sign-off |
| inv_2 P1 on X0, nor2_4 P1 on X1, nor2_4 P3 on X1, nor2_4 N1 on X2, a21oi_2 P1 on X10, mux2i_1 P1 on X9, xor2_1 P1 on X9 (every variant of the full job timable as a cell whose source's gate is an input pin) | the written library: `meltcalc characterize` writes no Liberty for them ("not timable in a path", the reason naming the pin) | 10 % per path (P2) | not a figure: the pin's driver supplies the breakdown source's DC current, so the delay depends on the driver's strength and fanout (the figures of `../shared/cases/c-written-variant-driver`: nand3_1 N1 on X2, gate on pin C, +8.6 % with an inv_2 driver, +14.3 % with a nand3_1, +22.9 % with a nand3_1 driving three such pins); decided from the netlist (`reports/variants.md`, the full job with the binary of ce7a05a) | the calculator carries the current a damaged input pin draws from its driver; no NLDM table holds it |
| o2bb2ai_1 P1 on X9, fa_1 P1 on X24 (the full job's variants timable as cells whose source's gate is internal) | the written library ("not timable in a path") | 10 % per path (P2), in-path check | worst in-path error (input transition, load on the path's end; `reports/variants.md`, the full job with the binary of ce7a05a): o2bb2ai_1 P1 -23.2 % (B2 -> Y when !A1_N&!A2_N&!B1, 0.01 ns input fall, 0.05 pF), fa_1 P1 +22.0 % (CIN -> SUM when !A&B, 0.01 ns input fall, 0.0005 pF) | the calculator carries a partial-swing input's effect on the next stage; no NLDM table holds it |

## Finds in files the project cannot change (../shared)

| file | find | what the project does instead |
|---|---|---|
| `../shared/cases/c-mis-path/README.md` | calls `--mode sta` the default and gives the accurate mode 0.11147 ns for out fall: the project as it was when the case was filed; the default is `accurate` since issue 38, and it gives 0.10952 ns (the default mode's SDF, issue 47, is read against 0.10952 ns) | `tests/signoff_cases.rs` and `tests/dcalc_cli.rs` read the case's netlist, flags and transistor-level figures from it, not those two values, and time the default mode against the project's own ngspice and the case's transistor-level 0.10895 ns |
| `../shared/notes/liberty-facts.md` (ngspice 45) | its note on `pow(x,y)` credits a person's manual work with putting the sign back, which the deck expression does | `src/scenario.rs` writes the sign into the B-source expression (`Scenario::expr`), and says so |
