# meltcalc

A cell characteriser for damaged silicon. meltcalc takes `sky130_fd_sc_hd` cells from the sky130A kit and
characterises them with ngspice 45, both fresh and with gate-oxide breakdown modelled as a gate-to-drain current source
I = K·V^p. The breakdown parameters come from Table I of "A Model for Gate Oxide Breakdown in CMOS Inverters" (a
reference document beside the repository, found by its title in `../shared/seeds/INDEX.md`). From
the results it writes NLDM Liberty that OpenSTA and Yosys read: every sensitised arc of a cell, state by state with
`when` and `sdf_cond`, plus a worst-case group per input and sense, and per pin Liberty's `input_voltage` and
`output_voltage` groups from a DC transfer curve of every arc state (VOL, VOH, VIL, VIH, noise margins; the curves
themselves as CSV and plots). It also includes a delay calculator that times gate-level netlists of the cells it
writes.

> Breakdown variants are named stress scenarios applied to sky130 devices, not a claim about sky130 silicon.
> Every Liberty header and report that meltcalc writes says so, and so does every report under `reports/`
> (`tests/reports.rs` fails on one that does not).

**Figures and their runs.** Every measured figure on this page names its run: a committed report that a test
regenerates and compares (the test fails when the report differs), a value a named test prints on every CI run
(read off the CI log of commit 8999ed1 for the checks that existed then, whose figures the later commits' CI prints
unchanged; for the checks added since, the in-path check, the cases of `../shared/cases`, the stage table, the variant
report and the planted code faults, off the CI log of commit 6d0db45; for the checks added or changed since (the SDF of
the default mode, side levels, the DC files read back, refusals from the netlist), each figure names its run beside
it; `reports/ci.md`), or a command run outside CI with the commit it ran on.

## Two commands on a fresh machine

```sh
cargo run --release -- characterize          # main job: inv_2 fresh + P1 (on X0), tt, into ./out
cargo test --release --no-fail-fast -- --nocapture          # every test and sign-off check; prints each measured figure
```

The first command writes `out/meltcalc_sky130_fd_sc_hd__inv_2__tt_025C_1v80.lib` with a short `.md` report, and
for P1 on X0 only `out/meltcalc_sky130_fd_sc_hd__inv_2__obd_p1_x0__tt_025C_1v80.md`: the variant is timable as a
cell, but its breakdown source's gate is input pin A, so A's driver supplies the source's current and the variant's
delay in a path depends on that driver, which Liberty does not carry (see Damaged variants); no Liberty is written
for it and the report gives what its tables gave; then the job's variant report `out/variants.md` and `out/variants.csv`, and its DC transfer data (`out/dc.md`, `out/dc.csv`,
`out/dc_curves/`, `out/dc_plots/`, see DC transfer below). It then prints where
the files are, how many ngspice runs it started, their CPU time in core-seconds (user + system time of the ngspice
processes), their wall times summed, and how long the job took (cold, an empty work folder, on two cores: `360 ngspice run(s), 15.4 core-s CPU, 16.0 s summed
run wall, 9.4 s elapsed`, no in-path run, as P1's source is on pin A; `taskset -c 2,3 meltcalc characterize --work
<empty folder>`, the binary of commit ce7a05a). A rerun starts no ngspice, because results are cached by a hash of the
deck text and the ngspice version: the version line `ngspice -v` prints for the ngspice first on PATH when the job
starts, the ngspice every run of the job then starts. A job under another ngspice version reruns every deck. The key
leaves out the work folder's own path, so a moved or copied work folder keeps its results, and it holds the model
copy's content hash (see `run` below). `.ci/run` runs the test command and then prints `UNMET.md`.

Other commands:

```sh
meltcalc characterize --cell all --level P1 --out out        # the eight cells, fresh and P1 (default NMOS)
meltcalc characterize --cell sky130_fd_sc_hd__xor2_1 --cell sky130_fd_sc_hd__fa_1 --out out
meltcalc dcalc --lib out/<fresh>.lib --netlist tests/cases/inv_chain11.v --top inv_chain11 \
               --input-transition 0.05 --load 0.01
meltcalc dcalc --lib out/<cell1>.lib --lib out/<cell2>.lib ... --netlist tests/cases/rca4.v --top rca4 \
               --case 'B[0]=1' --case CIN=0 --from 'A[0]' --to COUT --sdf out/rca4.sdf
meltcalc dc --cell all --level all --out out                 # DC transfer only: every variant, timable or not
meltcalc dc --cell sky130_fd_sc_hd__nor2_4 --level N1 --device all --out out
meltcalc scenarios                           # Table I as committed (data/obd_table1.tsv)
```

`--cell` is repeatable; `all` names the eight cells: inv_2, nand3_1, nor2_4, a21oi_2, o2bb2ai_1, mux2i_1, xor2_1
and fa_1. Every argument (cells, levels, device, output folder) is checked before the first ngspice run. Long runs
print progress on stderr (runs done / total, and how many came from the cache).

Environment variables:

| Variable | Use | Default |
|---|---|---|
| `PDK_ROOT`, `PDK` | Where the kit is found | `/opt/pdk`, `sky130A`, each taken when the variable is unset or empty (`kit::DEFAULT_PDK_ROOT`; `tests/cli.rs` reruns the main job with neither set and an empty HOME) |
| `MELTCALC_WORK` or `--work` | Run folders, result cache and the pruned model copy; always outside the repository | `~/.cache/meltcalc` |

Any kit other than sky130A is rejected with `meltcalc-101: nokit …`; so is a default `/opt/pdk` that holds no sky130A (the message names the default and the missing file).

## What it does (pipeline = tree)

| stage | where | what |
|---|---|---|
| kit | `src/kit/` | Finds sky130A. Reads the cell's subckt from `libs.ref/sky130_fd_sc_hd/spice`. Makes a pruned copy of the `tt` section of `sky130.lib.spice` with only the FETs the cell uses, so that a small deck does not load the whole library (seconds per ngspice process). Within each FET subckt only the size bins holding the cells' (w, l) stay: ngspice copies every bin for every instance. `tests/kit.rs` runs one NLDM point (both input edges) of inv_2 A -> Y and one of fa_1 CIN -> COUT in one state with the copy and with the kit's full library and requires bit-identical measures; no other cell, state or point is compared. The copy is `<work>/models/sky130_tt_pruned_<h>.lib.spice`, `<h>` the first 8 bytes of its text's sha256, with the full sha256 beside it in `<copy>.sha256` (as `sha256sum` writes it); both are written to a temporary name and renamed. Every use reads the copy again: a copy whose sha256 is not that of the text it should hold (edited or cut), or a missing or wrong hash file, gets one line on stderr (`meltcalc: model copy … differs from its hash (edited or cut); rebuilt`) and is rewritten. |
| logic | `src/logic/` | A nom parser of Liberty `function` strings (OpenSTA's precedence: `!`/`'`, `^`, AND, OR). Sensitisation from the function: for every output and input, each assignment of the other inputs under which the output follows the input is one arc state, with its sense (positive or negative unate) read from the function. Its `when` (`!A1&A2`) and `sdf_cond` (`A1 == 1'b0 && A2 == 1'b1`) come with it. |
| scenario | `src/scenario.rs`, `data/obd_table1.tsv` | Parses Table I from the text of "A Model for Gate Oxide Breakdown in CMOS Inverters" (found by its title in the reference index; `cargo run --example gen_table1` writes the committed file, which `tests/scenario.rs` parses again and compares): P1..P3 and N1..N3, with separate output-high and output-low (K, p) pairs, plus the 2.8e-5 A/V linear term at P3. When V(g,d) ≥ 0 the output-low pair applies, otherwise the output-high pair. |
| deck | `templates/*.sp`, `src/deck/` | `.sp` templates: NLDM transient, pin capacitance, DC transfer (a sweep up and down, finer sweeps of intervals, small-signal gain at points), output I-V, a B-source line swept alone (copied from a generated cell deck), an output-swing transient (input rising, then falling, at the grid's slowest point) and a transistor-level path (`src/verify/path/`: a whole flattened netlist, one input ramped, rising then falling, every other input at its case-analysis constant, every output loaded; the nets that switch follow from the cells' functions, nodes are numbered so any net name is safe). A bench ties each side input to the rail of its state and leaves other outputs unloaded. The NLDM deck holds two copies of the cell, one per input edge, each starting from its own DC operating point, so no edge inherits charge on an internal node from a previous one. A damaged cell is a copy of the subckt named `<cell>__obd_<level>_<device>` with `Bobd_<device>` from the gate to the output-side channel terminal (see Damaged variants). |
| run | `src/run/` | `ngspice -b` runs one thread per run, each deck in its own run folder, on a rayon pool sized by `nproc`. Results are cached by sha256(ngspice version + deck text). The version is the line `ngspice -v` prints (`ngspice-45 : Circuit level simulation program`) for the first executable `ngspice` on PATH when the job starts; every run of the job starts that file by its path, so a result is served only to the version that made it (a job prints that line and path on stderr when it starts). A version that cannot be read (no ngspice on PATH, `-v` failing, or no line with `ngspice-` and a number) is `meltcalc-302` naming the command, before any run or cache look-up; there is no default version. A failed run, a non-converged run or a missing measure is a numbered error that names the deck. It is never cached and never replaced by a default. Each cache entry carries its key, the deck's list of measures and a sha256 of its text; an entry that is empty, cut, edited or short of a measure is removed with a one-line note on stderr, and the deck reruns. ngspice children get SIGKILL when meltcalc dies, however it dies. A runner removes the run folders of dead jobs (the pid is in the folder name) when it starts. Before a deck runs or a cached result is served, every model copy the deck names under the work folder must still have the content its name's hash says (each copy is read once per job, and again only when its inode, size, mtime or ctime change); otherwise `meltcalc-308` names the copy and the deck (`meltcalc-309`: the copy cannot be read), and nothing is run or served. The key hashes the deck text, so it holds the copy's name; since a result is only stored or served while the copy's content has the hash its name says, the key holds the copy's content hash, with the key format unchanged and no read of the copy per deck. Each run's CPU time (the ngspice process's user + system time, from `wait4`) and its wall time are summed apart: "core-s" in every summary is CPU time. |
| measure | `src/measure/` | `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` use the kit's thresholds and `slew_derate_from_library`; the sense is read from the simulated output levels and must equal the function's. `rise_capacitance` and `fall_capacitance` are charge/VDD, with the breakdown leakage current taken out by a mirror expression. VOH and VOL come from the DC transfer (`dc`). |
| dc | `src/dc/` | The DC transfer of every arc state (`procedure.rs`, in rounds: sweep up and down, finer sweeps, unity-gain multisection): VOL, VOH, VIL, VIH, NML, NMH and the largest gain; `groups.rs` makes each pin's `input_voltage` / `output_voltage` group from its worst state. See DC transfer below. |
| characterize | `src/characterize/` | `procedure.rs` yields each state's decks in rounds: DC transfer (`dc`) and pin capacitance; four probes at the grid's corners; then the whole grid, each point's window and step sized from the probes. `assemble.rs` turns the measures into the Liberty model. |
| fit | `src/fit/` | NLDM table lookup as OpenSTA's `TableModel` does it (bilinear inside the grid, linear outside), and the worst group: the element-wise maximum over a sense's states. |
| write | `src/write/` | One Liberty file per cell per scenario, its header and pin limits from the kit's tt Liberty. Each output pin holds, per related pin and sense, the unconditioned worst group, then one group per state with `when` and `sdf_cond`. Non-unate inputs get separate positive_unate and negative_unate groups, never `non_unate`. Every group of a pin uses the same indices; each distinct grid has its own `lu_table_template`, named by size and a hash of its indices, so files read together never disagree on a template. At library level, one `input_voltage` group per input pin and one `output_voltage` group per output pin (named `<cell>_<pin>`, each with a comment that it is the worst of the pin's states), which the pins name. `dc.rs` writes the DC data, `plot.rs` draws its SVG plots (no plotting crate: axes, ticks, legend, markers, per-pixel decimation that keeps steep steps). |
| verify | `src/verify/`, `scripts/sta/*.tcl`, `scripts/yosys/*` | OpenSTA read-back of arcs (with case analysis per state), paths and caps; Yosys mapping onto the eight libraries and onto each damaged one, with an equivalence proof; the sign-off checks (`checks.rs`, `breakdown.rs`, `swing.rs`, `readback.rs`, `unseen.rs`, `spec.rs`, `dc.rs`; `path/`: transistor-level path decks, whole or compact, `sensitize.rs` the worst paths and their constants, `stage.rs` one stage alone, `attribute.rs` a path's error stage by stage), and their bounds (`bound.rs`); the planted faults live in the tests (`tests/common/faults.rs`, `tests/cases/faults/`). |
| netlist | `src/netlist/` | A nom reader for structural Verilog as Yosys `write_verilog -noattr` and OpenROAD write it: buses (msb first), bit- and part-selects, concatenations, sized constants, escaped names, `assign`s of nets, bits and constants; a `` `timescale `` line is skipped (it does not change a netlist without delays). Anything else (expressions, parameters, `inout`, `reg`, primitives, x/z constants, other compiler directives) is a numbered error naming its line. `flatten` replaces instances of the netlist's own modules by their contents (`u1/u2/n3`) and resolves `assign` aliases to one canonical net each. |
| dcalc | `src/dcalc/` | The delay calculator, as OpenSTA 3.1.0 times a netlist without parasitics (`notes/opensta-dcalc.md` has each rule with its experiment): `graph` (stages and arcs), `sim` (case analysis and constants through the cells' functions; which `when` groups are live), `calc` (lumped pin-capacitance loads, NLDM lookups, slews and arrivals for rise and fall, max and min), `report` (per stage and per path, `-from`/`-to`), `sdf` (SDF 3.0 with COND per state, and the arrivals a reader of it gets: warning 836), `mode` (`sta`, `accurate`: which remedies) and `mis` (multiple input switching after one input edge: the causal input, warnings 832 and 833). |

The cell structure (pins, function, `pg_pin`, area, footprint), the header (units, thresholds), the limits and the grid
come from the kit's tt Liberty. Every table value and capacitance comes from meltcalc's own ngspice runs; no shipped
table is copied.

**Grid.** meltcalc characterises on the kit's 7×7 grid, with each interval split once at its geometric mean, giving
13×13 points that include all of the kit's points. On the bare 7×7 grid, bilinear interpolation misses direct ngspice
runs of inv_2 by up to 6.5 % (cell_fall at 0.418 ns and 0.0266 pF: 1.30 times P5's max(5 %, 2 ps)); on the split grid
by at most 0.37 of it (`cargo run --release --example grid_split` at 8651e2a: 20 off-grid points, the unseen check's
seed). `Setup::grid_split = 1` restores the kit grid.

**Arcs and states.** From the functions: inv_2 1 state; nand3_1 3; nor2_4 2; a21oi_2 5 (B1 has 3); o2bb2ai_1 12 (3 per
input); mux2i_1 6 (S is non-unate: one positive, one negative state); xor2_1 4 (A and B non-unate); fa_1 18 (COUT 6,
all positive; SUM 12, per input 2 positive and 2 negative). 51 states in all. A state without side inputs (inv_2) has
no `when` and is its own worst group.

**Speed.** Each NLDM point measures both input edges at once on two copies of the cell, and stops at its last measure
(`.option autostop`), so the run lasts only until both outputs have crossed their far slew thresholds. The four corner
probes of each state (a generous window, 5 ps step) give the delay and output transitions that size every grid
point: the window covers the ramp, 2 estimated delays and 4 estimated transitions; the max step is the fastest
estimated output transition over 40, at most the input ramp over 4, at least 0.5 ps. `tests/step.rs` checks the
sized points (the grid's corners and middle, the first state of every output pin) against a 0.1 ps step; a window
too short loses a measure, which is an error naming the deck.

Cold job, the eight cells fresh, one cell at a time, each with an empty work folder (`taskset -c 6,7 meltcalc
characterize --cell sky130_fd_sc_hd__<cell> --level none --work <empty folder>`, the binary of commit 81502d1; two
cores of an 8-core AMD EPYC guest whose other cores ran other jobs, load average 3 to 7). core-s is ngspice CPU time
(user + system, as the job prints it); the summed run wall time is larger where runs waited for a core.

| cell | arc states | ngspice runs | core-s (CPU) | summed run wall (s) | elapsed (s, 2 cores) |
|---|---|---|---|---|---|
| inv_2 | 1 | 180 | 13.1 | 13.9 | 8.1 |
| nand3_1 | 3 | 540 | 40.1 | 46.5 | 25.4 |
| nor2_4 | 2 | 360 | 65.8 | 76.1 | 39.4 |
| a21oi_2 | 5 | 900 | 133.2 | 156.3 | 84.0 |
| o2bb2ai_1 | 12 | 2160 | 274.5 | 305.5 | 160.0 |
| mux2i_1 | 6 | 1081 | 115.3 | 119.3 | 64.4 |
| xor2_1 | 4 | 721 | 91.2 | 93.4 | 49.1 |
| fa_1 | 18 | 3254 | 1073.0 | 1097.2 | 565.6 |
| all eight | 51 | 9196 | 1806.2 | 1908.2 | 996.0 |

Each state costs 180 or 181 runs: 169 grid points, 4 probes, the pin capacitance and 6 or 7 of the DC transfer (a
sweep up and down, 1 to 2 rounds of finer sweeps, 4 rounds of gain points). fa_1's two copies of 28 transistors make
its runs the slowest (0.33 core-s of CPU each in the table).

## DC transfer and noise margins

For every cell, every sensitised arc state (the timing arcs' states: side inputs at their levels) and every variant,
timable or not, `src/dc/` measures the output against the related input:

- **VOL and VOH** are the output with the input at the rail that drives it low and high (by the state's sense). A
  partial-swing variant is told by them (see Damaged variants).
- **VIL and VIH** are where the gain, sign(sense) x dVout/dVin, crosses 1: VIL the lowest rising crossing, VIH the
  highest falling one. **NML = VIL - VOL**, **NMH = VOH - VIH**. A curve whose gain never reaches 1 (a broken stage)
  has no VIL, VIH or margins and says so with its largest gain (`dc.csv`'s `note`); nothing is defaulted.

The rounds (`dc::procedure`, templates `dc_sweep.sp`, `dc_zoom.sp`, `dc_gain.sp`), every stopping rule a count:

1. **Sweep** (one run per state): the input from 0 to VDD in 1 mV steps and back down, one `dc` analysis each
   (ngspice follows the previous point). Up and down must agree within 1 mV at every point (`bound::DC_HYSTERESIS`),
   else `meltcalc-432` names the deck: a second operating point. Measured: at most 15 uV over the full job's 357
   curves (a21oi_2 N1 on X1; `reports/dc_full.md`, `meltcalc dc --cell all --level all` at fde21c6), 5 uV on the CI
   sample (`tests/signoff_dc.rs`).
2. **Finer sweeps**, at most 4 rounds: every interval where the output moves more than 5 mV (`bound::DC_REFINE`) is
   swept again in up to 200 steps (not finer than 0.1 uV). The written curve is then a polyline whose neighbouring
   points lie within 5 mV (a multi-stage cell moves 0.5 V within one 1 mV step: xor2_1's states reach gains up to 534
   on the CI sample, `reports/dc.md`).
3. **Unity-gain points**, at most 4 rounds: the curve's step gains bracket VIL and VIH; the small-signal gain (an AC
   analysis at 1 mHz after each operating point: the derivative of the DC curve) at 11 points across each bracket
   narrows it to the sub-interval where the gain crosses 1, down to 1 uV; the first round also reads the gain around
   the steepest step, so a curve without unity points gets its true peak.

**Convergence.** A DC deck carries the line `* meltcalc: strict convergence`: when ngspice warns that its fallbacks
failed at a point (a gmin or source stepping that failed, a further gmin increment) the run is `meltcalc-310`, never
a curve. Its notes that a dynamic gmin stepping started and completed are kept: on steep stretches Newton from the
previous point overshoots and the stepping finds the point, and the sweep down must still agree with the sweep up.

**Outputs.** `dc.csv` (one row per cell x variant x arc state: cell, level, device, terminal, variant cell,
related_pin, pin, when, sense, VOL, VOH, VIL, VIH, NML, NMH, max gain, hysteresis, curve points, largest step,
note), `dc_curves/<variant cell>.csv` (every point of every state), `dc_plots/<cell>__<arc>.svg` (each arc state,
fresh against every level, VIL and VIH marked) and `dc.md` (the table and the plots). `characterize` writes them for
its variants, `meltcalc dc` runs only the DC rounds (with progress). Voltages and the largest gain are written to 7
decimals, curve inputs to 12 (the finer sweeps' steps reach 0.1 uV where the gain is in the hundreds). The written
files are read back by a reader of the tests' own (`tests/common/dc_files.rs`: by header name, every column; a
column missing, extra, renamed or unparsed, a row or a curve file missing is a failure) and held, row by row, against
sources the writer does not share (`tests/signoff_dc.rs`, the CI sample's 21 states written by `write::dc::write`,
and the files of `meltcalc dc --cell sky130_fd_sc_hd__inv_2 --level all`): VOL and VOH against the reference's `.op`
at the rails, VIL and VIH against where its fine stencil's slope reaches unity, NML and NMH against VIL - VOL and
VOH - VIH of the reference's own values, each curve at its playback points and rails, all within 15 mV (P6); cell,
level, device, terminal, variant cell, related pin, pin, `when` and sense against the variant asked for and the
kit function evaluated by the test (the rows are exactly the function's sensitised states, each once), the sense
also against the reference's rails; curve points, largest step and largest gain against the curve file, the step
within `DC_REFINE`, the hysteresis within `DC_HYSTERESIS` and not below 0; every number against what was measured
within the printed digits (`DC_DIGITS`, 0.2 uV). Measured (what the tests print, `taskset -c 0,1 cargo test --release
--test signoff_dc -- --nocapture` at 04f9658; CI prints the same lines): levels within 0.4
uV, VIL, VIH, NML and NMH within 0.35 mV (xor2_1 N1 B -> X when !A), curves within 0.02 mV; the CLI's P3 row NML
-13.9178 mV and NMH 0.620568 V against the reference's -13.9180 mV and 0.620567 V. Planted on the written text
(`tests/common/faults.rs`, `DcFault`): NML and NMH under each other's heading (52x the bound, inv_2 P2), NML's sign
flipped (106x, xor2_1 N1), VOH in mV (119880x), two states' curves exchanged (120x, xor2_1 A -> X); and every number
column with its sign flipped or in mV and every pair of them exchanged (54 edits, the least 50x: a hysteresis of 5 uV
with its sign flipped), the curves of every pair of states of a variant exchanged (18, the least 4.4x against the
reference's curve, nand3_1 P1's B and C states), each caught by value; each column removed, renamed or garbled, a
row, a curve file, its output column or a point removed or garbled (71 cases) each fails. In each written Liberty file, per pin, the
worst state: an input's `input_voltage` has the lowest VIL and highest VIH over the states where it is the related
pin (vimin..vimax the swept 0..VDD), an output's `output_voltage` the highest VOL and lowest VOH (vomin..vomax the
lowest and highest output on its curves); OpenSTA and Yosys read them with no message (OpenSTA does not use them).
`reports/dc_full.md` summarises the full job (`meltcalc dc --cell all --level all`, run outside CI at fde21c6: 56
variants, 357 curves, 1255 core-s cold on 8 cores; every curve has both unity-gain points) per cell and variant, and
`tests/signoff_dc.rs` requires the CI sample's rows there to be what the sample gives; `reports/dc.md` is the CI
sample's table, with the worst playback difference per curve (regenerated and compared by `tests/signoff_dc.rs`):

![inv_2 A -> Y, fresh and the six levels](reports/dc/inv_2__A_Y.svg)

Positive stress on the NMOS raises VOL (P1 0.122 V, P2 0.621 V, P3 0.577 V); negative stress on the PMOS lowers VOH
(N1 1.381 V, N2 1.106 V, N3 0.922 V; these and the margins below from `reports/dc.md`). The source from the input pin to the output also bends the curve near the
rails: at P2 the output rises again past 1.1 V input, at N1..N3 it rises from 0 V input towards the switching point.
P3 leaves NML at -14 mV and N3 NMH at 37 mV.

**Playback** (`verify::dc`, `verify::reference::dc`): a DC curve has no reader in OpenSTA or Yosys, so each curve of
the CI sample is played back by an independent `.op` deck (`templates/ref_op.sp`: the kit's full model library, the
kit's netlist file whole, supplies from the kit header, every input on a DC source of its own, one `op` per point)
at 10 inputs from a fixed seed between the sweep's points (half uniform over 0..VDD, half where the curve crosses
outputs uniform over its range, so the steep stretch is always visited), at both rails (which are sweep points: VOL
and VOH are defined there), and around VIL and VIH.
There the slope of two `.op` runs 5 mV either side of the written point (and of the points 15 mV either side) must
reach unity within 15 mV of it, read as a position: the slope tolerance that corresponds to 15 mV. The same with
runs 0.5 mV either side: on xor2_1's states whose gain climbs to hundreds within a few mV, the 5 mV stencil reads a
slope well above the derivative (3.31 at xor2_1's VIH of A -> X when !B, whose small-signal gain is 1), which puts
its unity point up to 14.1 mV from the written one, while the fine stencil's lies within 0.35 mV (`reports/dc.md`,
`tests/signoff_dc.rs`). The 5 mV stencil is the project's own choice; the specification's figure is the 15 mV (P6). And the slope 15 mV above VIL minus
15 mV below must lie above 0 (below 0 at VIH): the gain rises through 1 at VIL.

**Errors.** `meltcalc-310` a DC deck whose point converged only after a failed fallback (ngspice's warning quoted),
`meltcalc-421` a measure missing from a DC deck's results, `meltcalc-431` a non-unate state (none is), `meltcalc-432`
the sweeps up and down differ (deck, input and both outputs named), `meltcalc-433` the small-signal gain does not
cross 1 where the sweep's steps did (deck, bracket and gains named); `meltcalc-604` a DC output cannot be written
(every file is built first and written by way of a temporary name), `meltcalc-605` a voltage group the library does
not hold, defined twice, non-finite or with vil above vih (vol above voh), `meltcalc-640`..`645` a plot without
series, finite points, a range, a size or its markers' series; the reference `.op` deck `meltcalc-773`..`776` (a
state that does not fit the kit's netlist, an input outside 0..VDD, a missing output, a copy under the kit's name),
`meltcalc-780` a playback point outside the curve.

## Damaged variants

A damaged variant is the cell's kit netlist with one ngspice B-source, I = K·V^p from Table I (`Bobd_<device>`),
between a MOS device's gate and one of its channel terminals. It is named `<cell>__obd_<level>_<device>` (for example
`sky130_fd_sc_hd__inv_2__obd_p1_x0`; `…_gs` with `--terminal gs`), one Liberty file per cell, scenario and device,
so a netlist could mix fresh and damaged instances. A variant is written for path use only when its breakdown source
has no terminal on an input pin of the cell and it passes the in-path check below: which variants a path may use is
what the job writes. Of the nine variants of the full job (every level on the default devices) that are timable as
cells, seven have the source's gate on an input pin and two (o2bb2ai_1 P1 on X9 and fa_1 P1 on X24, gates internal)
miss the in-path check, so the full job writes the fresh cells only (`reports/variants.md`, `UNMET.md` B7); other
devices give written variants (below).

```sh
meltcalc characterize --cell all --level all                 # the eight cells, fresh and the six levels, default devices
meltcalc characterize --cell sky130_fd_sc_hd__nand3_1 --level P1 --device X2 --device X3
meltcalc characterize --cell sky130_fd_sc_hd__nor2_4 --level N1 --device all --terminal gs
```

**Where the source sits.** SPICE calls a MOSFET's first channel terminal the drain, but the kit netlists list the two
channel terminals in either order (inv_2's X1 is `VPWR A Y`). meltcalc takes as the drain the channel terminal on the
output side (`src/kit/topology.rs`): the terminal fewer channel hops from a *stage output*, which is an output pin or
an internal node that drives a gate (fa_1's carry node). Hops run through other devices' channels and never through a
supply rail; a terminal on a rail is never the drain; on a tie the netlist's first terminal stays. In a series stack
the drain is thus the terminal nearer the output (nand3_1's X1, gate B, in the middle of the NMOS stack: the node
towards X3 and Y). `--terminal gs` puts the source between the gate and the other channel terminal instead (Fig. 3 of
"A Model for Gate Oxide Breakdown in CMOS Inverters" shows both).

**Which device.** `--device X3` (repeatable) or `--device all` (every MOS device of the cell). Without `--device`,
each level damages the cell's documented device of the level's polarity: positive stress (P1..P3) an NMOS, negative
stress (N1..N3) a PMOS, as in Table I of "A Model for Gate Oxide Breakdown in CMOS Inverters". The default device of a polarity is, among the devices of that polarity whose
channel reaches the first output pin without crossing a rail, the one gated by the first input pin that sits nearest
that output (fewest hops, netlist order on a tie); if no such device is gated by the first input, the nearest device
of all, which is the output stage (fa_1, o2bb2ai_1). `tests/kit.rs` checks this table against the code:

| cell | P1..P3: NMOS | N1..N3: PMOS |
|---|---|---|
| inv_2 | X0 (gate A, drain Y) | X1 (gate A, drain Y) |
| nand3_1 | X3 (gate A, drain Y) | X0 (gate A, drain Y) |
| nor2_4 | X1 (gate A, drain Y) | X2 (gate A, drain a_27_297#) |
| a21oi_2 | X10 (gate A1, drain Y) | X1 (gate A1, drain a_27_297#) |
| o2bb2ai_1 | X9 (gate a_112_297#, drain Y) | X1 (gate B2, drain Y) |
| mux2i_1 | X9 (gate A0, drain Y) | X2 (gate A0, drain Y) |
| xor2_1 | X9 (gate A, drain a_285_47#) | X4 (gate A, drain a_285_297#) |
| fa_1 | X24 (gate a_76_199#, drain COUT) | X25 (gate a_76_199#, drain COUT) |

**Partial swing is a result.** Before any transient, each arc state's DC output levels are measured (1 mV sweep, the
input at each rail, side inputs at their state). A state whose VOL is at or above, or whose VOH at or below, one of the
kit's output thresholds (50 % delay, 20 % and 80 % slew, rise and fall) has no NLDM table at that threshold. Its
variant is reported *not timable*, with VOL/VOH and the missed thresholds per arc and state
(`src/measure/swing.rs`). No Liberty is written for it (a cell with a missing arc would drop paths in STA silently),
nothing is defaulted, and the job goes on with the other variants and exits 0. A simulator failure stays an error.
A variant timable as a cell gets the same tables as a fresh cell: every state arc with `when`/`sdf_cond`, the worst
groups, and pin capacitances with the breakdown leakage taken out.

**Sources on input pins** (`characterize::in_path::pin_drawn`, from `kit::topology::pin_terminals`). Those tables
are made with an ideal source on the input and a capacitor on the output; in a path neither holds. A breakdown source
with a terminal on an input pin (its gate, at either terminal, or a channel terminal) passes DC current through that
pin, and the pin's driver supplies it: the variant's delay then depends on the driver's strength and on how many such
pins it drives, which no Liberty table carries. `../shared/cases/c-written-variant-driver` shows it on nand3_1 N1 on
X2 (gate on pin C): within the path bound with a fresh inv_2 as driver (+8.6 %), past it with a fresh nand3_1
(+14.3 %), a fresh o2bb2ai_1 (+14.0 %) or a nand3_1 driving three such pins (+22.9 %), the case's own figures; a check
with one driver cannot vouch for another. Such a variant is never written for path use: its status is *not timable in
a path*, the reason names the pin ("the breakdown source on X2 (gate on pin C) draws DC current from pin C's driver;
its delay depends on the driver's strength and fanout, which Liberty does not carry …"), decided from the netlist
before any in-path run (none is run for it). Its tables are still measured: its `.md` report gives the pin
capacitances and every state's DC levels, its rows the largest changes against the fresh cell. `tests/signoff_cases.rs`
runs the case's command (`meltcalc characterize --cell sky130_fd_sc_hd__nand3_1 --level N1 --device X2`): no Liberty,
that status and reason naming the pin the case names, the report whole and no other file. Over every MOS device of the
eight cells, at both terminals, the devices whose source touches no input pin (gate on an internal node; no kit cell
joins a channel terminal to an input pin) are the internal-source devices: o2bb2ai_1 X4, X9; mux2i_1 X4, X5; xor2_1
X2, X8; fa_1 X14, X16, X19, X20, X24, X25. (`tests/kit.rs` checks this list against the code; the rule's edges,
gate-source and a channel terminal on a pin included, are unit-tested in `kit::topology`.)

**The in-path check** (`src/characterize/in_path.rs`, `templates/in_path_tran.sp`), for an internal-source variant
timable as a cell. Its driver sees only the pin's capacitance, as for a fresh cell; but an output short of a rail
drives the next cell with less than the full-swing ramp its table was made with. So before it is written, every arc
state is timed as the middle stage of a three-stage path: a fresh inv_2 drives its input, a fresh inv_2 loads its
output, input transitions 0.01, 0.05 and 0.2 ns and loads 0.0005, 0.005 and 0.05 pF on the path's end, both input
edges; the delay calculator (default mode, the fresh inv_2's tables measured in the same work folder and the
variant's) against ngspice of the same three stages (the kit's netlists, the variant's breakdown source as
characterised), each within the path bound (10 %, P2). A variant with one point past the bound is *not timable in a
path*: no Liberty is written, its `.md` report lists every point, and the job goes on and exits 0. The deck also
measures the DC current the input pin draws from its driver with the path's input low and high, and the source's
V(gate, drain) at the same instants (none for an internal source). `tests/signoff_cases.rs` times the variants of
`../shared/cases/c-damaged-driver` (nor2_4 P3 and N1, gate on pin A, which the job refuses from the netlist) with the
same check: it reproduces the case's calculator and transistor-level figures and its misses, and holds the pin current
against I = K·V^p of Table I parsed from the document at those voltages (the gate pin's arcs; every other arc's pin
draws none: worst 0.08 of the 1e-5 relative bound), and fails it with low and high exchanged. Fresh cells pass the
same check (fresh inv_2 within 7.2 %, nor2_4 within 8.8 %, both at 0.2 ns and 0.0005 pF:
`tests/signoff_cases.rs::fresh_cells_pass_the_in_path_check`).

**Which internal-source variants are written** (run outside CI, gate-drain, the binary of ce7a05a: `meltcalc
characterize --cell <cell> --level all --device <its internal-source devices>` for xor2_1, mux2i_1 and o2bb2ai_1,
from the cache of runs made with the binary of 733e935, whose check of these variants is the same). Written: xor2_1
P1 on X2 and on X8 (one source, a_35_297# to X), mux2i_1 P1 and P2 on X4 (a_283_205# to a_204_297#), N1 and N2 on
X5 (a_283_205# to a_27_47#). Not timable in a path: mux2i_1 P1 on X5 (-12.0 % at A0 -> Y when A1&!S, 0.01 ns input
fall, 0.05 pF), o2bb2ai_1 P1 on X4 and on X9 (one source, a_112_297# to Y: -23.2 % at B2 -> Y when !A1_N&!A2_N&!B1,
0.01 ns input fall, 0.05 pF). Every other level on those devices is not timable. fa_1 (18 states, about 1 core-s per
DC run, 800 to 900 core-s per variant's tables) was sampled: P1 on X24 is not timable in a path (the full job: +22.0 %
at CIN -> SUM when !A&B, 0.01 ns input fall, 0.0005 pF); `meltcalc dc --cell sky130_fd_sc_hd__fa_1 --level P1 --level
N1 --device X14 --device X20` (one source, a_995_47# to SUM) gives P1 timable as a cell (VOL 0.060 V, VOH 1.731 V) and
N1 not (VOH 1.386 V), and `meltcalc characterize --cell sky130_fd_sc_hd__fa_1 --level P1 --device X14` writes fa_1 P1
on X14 (3294 ngspice runs, 794.7 core-s CPU); fa_1's other internal-source variants were not run.

**In other paths.** The in-path check uses the fresh inv_2 as driver and load. For an internal-source variant the
driver sees the pin's capacitance only, as for a fresh cell. `reports/internal_source_paths.md` (`cargo run --release
--example internal_source_paths` at ed58ffc) times four written variants, xor2_1 P1 on X2, mux2i_1 P2 on X4 and N2 on
X5 and fa_1 P1 on X14, in 152 paths with other drivers (a fresh nand3_1, a fresh o2bb2ai_1, a nand3_1 driving three
instances of the variant), other loads (a fresh nand3_1; an inv_2, two nand3_1 and an o2bb2ai_1 together), both senses
of each arc, input transitions 0.01 to 0.2 ns and loads 0.005 and 0.05 pF: the calculator against ngspice of the whole
path, all 304 points within the path bound, worst -6.14 % (0.61 of the bound: xor2_1 through A from a nand3_1, 0.05 ns
input rise, 0.05 pF; fa_1 P1 on X14 at worst 0.26 of the bound).
`tests/signoff_damaged_paths.rs::internal_source_variant_in_other_paths_as_reported` checks every row of the committed
report in CI (no run). The written variants not timed there (xor2_1 P1 on X8, the same source as on X2; mux2i_1 P1 on
X4 and N1 on X5) rest on the in-path check alone; so does any internal-source variant of the kit cells not listed
above.

**Reports.** Each variant gets `<library>.md` (a not-timable one only that). Each job writes `variants.md` and
`variants.csv` to its output folder: per cell × level × device, written, not timable or not timable in a path with
the reason, the highest VOL and lowest VOH over the states (`write::summary::worst_levels`, unit-tested on unequal
levels in both orders), and per table class the largest change against the fresh cell (ps and %; also for a variant
not timable in a path, whose tables were measured): damaged minus fresh at every written grid point of every timing
group, the largest |change| kept with its sign, its % taken of the fresh value there (`write::summary::changes`; its
unit test, on unequal changes with the groups in both orders, fails when the smallest is kept, the sign flips or the
damaged value is the base). `tests/signoff_reference.rs` holds the main job's P1 row (inv_2 P1 on X0, `meltcalc
characterize` run by the test) against the reference deck run fresh and with a breakdown source of its own
(`verify::reference::breakdown`: a copy of the kit subckt with its own B-source text from Table I's values) at the grid
points where `../shared/cases/c-variant-changes` places the largest changes and at the small corner, both input
edges, and against that case's table, each within max(5 %, 2 ps): cell_rise -150.9 ps (-12.2 %), cell_fall -22.9 ps,
rise_transition +28.0 ps, fall_transition +45.5 ps; worst 0.031 of the bound (the fresh value cell_fall's % implies);
a report that keeps the smallest change, planted by the test, misses by 11x to 20x the bound (`cargo test --release
--test signoff_reference reference_variant_changes_of_the_main_job` at d8d625f). `reports/variants.md` is the summary
of the full job (`meltcalc characterize --cell all --level all`, default devices, run outside CI: 8 variants written,
48 not timable (nine of them not timable in a path: seven refused from the netlist, two by the in-path check); 17550
ngspice runs, 3503.6 core-s CPU, 3006 s elapsed on two cores from a work folder holding only some of the cells'
runs, with the binary of 6213086, and again with that of ce7a05a, whose source is the same, from the cache: 0 runs;
`tests/signoff_damaged.rs` requires the CI sample's rows of `reports/variants.csv` to be what the sample gives, the
refusal of sources on input pins and the in-path check included). `samples/` also holds the tables of the damaged inv_2 (P1 on X0) and nand3_1 (P1 on X2) as
the Liberty writer gives them, for the format checks (`tests/signoff_damaged.rs`, `tests/wording.rs`): the job does not
write them, as the source of each has its gate on an input pin (A; C).

## Delay calculator

`meltcalc dcalc` times a gate-level netlist of the written cells without parasitics, by default in the `accurate`
mode (the one offered for path sign-off against transistor level, P2; see Two modes below), which departs from OpenSTA's
rules only where a transistor-level run of one input edge does; `--mode sta` times as OpenSTA 3.1.0 does:
`--input-transition` (ns) on every input port, `--load` (pF) on every output port, `--case PORT=0|1`
(set_case_analysis, repeatable; bus bits as `A[0]`). It prints, for every stage (instance output pin), the arrival and
slew for rise and fall, latest (max) and earliest (min), and the worst path to each output port edge pin by pin, with
the `when` of the group each stage used; `--from`/`--to` restrict paths as report_checks does, `--paths-only` leaves out
the stage table. `--sdf FILE` writes SDF 3.0 holding, per arc edge and analysis, the delay this run's arrivals timed it
with: the lookup at the slew its input's arrival carries and the stage's load (in `--mode sta` OpenSTA's own delays;
in the default mode the slews after a cell timed from its causal input are that arc's, Two modes below). A tool reading
the file takes, at every cell, the latest input for max and the earliest for min (OpenSTA does), so where the default
mode times a cell from an earlier input it gets another arrival there and after it: the command names each such
instance output pin, edge and analysis in warning `meltcalc-836`, with the arrival a reader gets (from the file's own
delays, from the run's start points) and the run's, and writes the file (SDF of the default mode, below). The stage
table is checked per pin: `tests/dcalc_cli.rs`
runs `meltcalc dcalc --mode sta` on `../shared/cases/c-stage-slews` (seven fresh samples, the case's constants) and
holds every stage row, read back by its headings, against the case's `expected.tsv` and against OpenSTA on the same
files read per pin with `get_property` (`verify::sta_ports::sta_pins`, `scripts/sta/pins.tcl`), within 0.1 %
(`bound::DCALC_VS_STA`; worst 0.24 and 0.35 of it, the table's five decimals); the same table with the max and min
slews under each other's heading, planted by the test, misses on 22 values (u7/Y 1160x the bound); `tests/dcalc.rs`
prints the table of a cell whose arcs give unequal min and max, in both orders, and reads each value back under its
heading (`cargo test --release --test dcalc_cli --test dcalc` at d8d625f). A value below 5 ps cannot be held to 0.1 %
through the printed table (its rounding alone is 0.1 % there); the case's smallest is 6.75 ps. The rules, each
measured on OpenSTA 3.1.0 (`notes/opensta-dcalc.md`, pinned by `tests/sta_ports.rs`):

- A net's load for an edge is the sum of its load pins' `rise_capacitance` / `fall_capacitance` plus `set_load`.
- Constants from `--case` and from `1'b0`/`1'b1` ties go through each instance's cell function, exactly (every level of
  the unknown inputs is tried). An arc from a constant pin is off; a group whose `when` is 0 is off; a `when` that is 1
  turns off the unconditioned groups between the same pins; an undetermined `when` stays live, so with no constants
  every group is live and the worst wins for max, the best for min. An edge pair against the function's sense under
  the constants is off (xor2 with B=1 keeps only A's negative arcs).
- Slews are merged per pin and edge over every arc into it, live or not (max for the max analysis, min for min): in
  OpenSTA 3.1.0 constants change no slew. Arcs from a pin tied in the netlist are not timed at all. Each arc's delay
  uses its input's slew of the same analysis.
- A lookup outside a table's index is extrapolated linearly, as OpenSTA does, with a warning (`meltcalc-830`) that
  names the cell, the arc and the index it left.
- SDF: one CELL per instance, `(COND <sdf_cond> (IOPATH A Y (rise) (fall)))` for each state's group, `CONDELSE` for the
  unconditioned ones where a pin pair has conditioned ones, `(posedge A)`/`(negedge A)` where one output edge has two
  input edges (the positive and negative groups of a non-unate input); `(v)` where min and max agree, `(min::max)`
  otherwise; no INTERCONNECT (loads are lumped); `DIVIDER /`, `TIMESCALE 1ns`. OpenSTA's own `write_sdf` writes a bare
  IOPATH for an unconditioned group, which on reading overwrites every group between the pins: it does not round-trip
  a non-unate input, ours does.

Errors are numbered, one per bad input, never a panic, and no SDF is written unless the whole run succeeds (a temporary
file renamed into place): 801 syntax or no `endmodule`, 802 bus ranges and selects, 803 expressions, 804 unsupported
constructs (parameters, `inout`, `reg`, primitives), 805 bad constants (`1'bx`), 806 a loop of modules, 807 duplicates,
808 depth or size; 811 a cell in no library, 812 an unknown pin, 813 a net with two drivers, 814 an undriven net or
output, 815 a combinational loop (each naming its line); 816 no such top, 817 a constraint on a port of the wrong
direction, 818 library units other than ns/pF, 819 a transition or load that is NaN, infinite or negative; 830 the
extrapolation warning; 831 the SDF cannot be written; 832 to 835, 837 and 838 the warnings and note of the two modes
(below); 836 (a warning; the SDF is written) an instance output edge that a reader of the SDF times otherwise than the
run; 903 a bad `--case`, 904 a bad `--from`/`--to`. Reading Liberty:
509 a table with a non-finite or non-increasing index, 510 a negative or non-finite capacitance or limit.

Committed cases (`tests/cases/paths.tsv`: Verilog, top, from, to, case constants, input transition, load), each timed
by the calculator, by OpenSTA on the same Liberty, and by ngspice of the whole transistor-level netlist; the errors per
case and edge are in `reports/dcalc.md`:

| case | what | constants |
|---|---|---|
| `inv_chain11` | 11 inv_2 | — |
| `mixed8` | a chain through each of the eight cells, fa_1's SUM to a second output | side inputs of every stage through ports |
| `rca4` | 4-bit ripple-carry adder of fa_1 (buses), A[0] to COUT through the carry chain | A[i] ≠ B[i] above bit 0, B[0] ≠ CIN |
| `xor_parity` | 8 xor2_1, the path alternating A and B | each pin timed in both senses |
| `when_pick` | 2 a21oi_2 through B1, state `!A1&!A2` | the side inputs' constants pick the state's group (without them the worst group: +50 % / +44 % against ngspice, the planted fault below) |
| `inv_chain11_p1` | `inv_chain11` with u6 damaged: `sky130_fd_sc_hd__inv_2__obd_p1_x0` (source from pin A to Y) | — |
| `mixed8_p1` | `mixed8` with u5 damaged: `sky130_fd_sc_hd__fa_1__obd_p1_x24` (COUT's output-stage NMOS, gate internal), path through A -> COUT | as `mixed8` |
| `mixed8_p1_nor` | `mixed8` with u3 damaged: `sky130_fd_sc_hd__nor2_4__obd_p1_x1` (source from pin A to Y, so its current comes from the driver u2), path through A -> Y | as `mixed8` |

These three cases time variants the job does not write (each is not timable in a path, `UNMET.md`): the tests write
their characterised tables as the Liberty writer gives them, to measure how the calculator and OpenSTA fare on long
paths through them; that is a measurement, not an offer for path use.

A netlist instance of a damaged cell is named as characterisation names it, `<cell>__obd_<level>_<device>[_gs]`
(`verify::path::damaged_cells` reads it back): the tests characterise that variant of the fresh cell, the calculator
and OpenSTA read its Liberty beside the eight fresh ones, and the transistor-level deck gets its subckt with the
breakdown source. Such a case also runs a control deck whose breakdown sources draw their current from ground
instead of the gate node (`SourceReturn::Ground`); `reports/damaged_paths.md` has both, per case and edge, with the
part of the error that the current drawn from the gate's driver makes.

### Two modes, and synthesized paths against ngspice

`--mode accurate` (the default) adds three remedies to OpenSTA's rules above, for where those rules depart from a
transistor-level run of one input edge with every other input held (`src/dcalc/mode.rs`, `src/dcalc/mis.rs`);
`--mode sta` keeps OpenSTA's rules (the calculator equals OpenSTA 3.1.0 there, P1):

- slews merged over the live arcs only (OpenSTA merges every arc's slew into a pin, a held input's included);
- multiple input switching: with one start input (`--from` one port with every other input held by `--case`, or a
  netlist whose inputs but one are held), each net's level before and after each input edge is known, so at a cell
  where several inputs switch the output is timed from the input whose change gives it its final level (the first
  of those that reach a controlling level, the last of those that release it), and the output's slew is that arc's,
  which every later stage's lookup uses. OpenSTA takes the latest input for max whatever the logic. Both modes name
  such cells: `meltcalc-832` where two inputs switch within half a transition of each other, `meltcalc-833` where the
  output switches on an input before the latest one. Where the order of events is not known (several free inputs),
  the `accurate` mode says so (`meltcalc-834`, naming the starts and free inputs) and times such a cell from its
  latest input with the worst of the groups its constants leave, as OpenSTA does: the path bound is shown only for paths timed from one start input with the others
  held.
- side inputs' levels (`side_levels`): with the same one start input, a switching cell is timed with the `when` group
  (its delay and its transition table) whose condition the other inputs' levels at the switching input's event meet:
  a held input's level (tied, `--case`, or a net that does not switch on this edge), the final level of an input that
  switched clearly before, the initial level of one that switches clearly after. "Clearly" is `mis::ORDER_MARGIN`,
  a rule of the product: the two 50 % crossings at least half the larger of the two transitions apart, the window
  `meltcalc-832` names (on a 20-80 % ramp the earlier input is then at 80 % of its swing or beyond when the later
  one crosses 50 %); `tests/dcalc_cli.rs::a_side_level_is_known_only_outside_the_ordering_window` holds its edge on
  both sides, with the larger transition on either input. Where a level is undecided (inside that window, or a
  switching input with no arrival) the cell keeps the worst of the groups the constants leave, with `meltcalc-838`
  naming the cell, the input and the undecided one; where every level is known but the library has no group for
  that state, the worst of the others, with `meltcalc-837` naming the state. OpenSTA picks a group by constants
  only, so with a side input that switches every group stays live and the worst wins.
  `../shared/cases/c-mis-aoi` is such a path: in drives a21oi_2 u3's A1 directly and its B1 through two inv_2 (A2
  tied to 1); on in fall u3 switches on B1 after A1 has fallen, the state `[!A1&A2]`, which the default mode now
  names on u3's stage line (delay 0.06008 ns where the unconditioned worst group gave 0.07928 ns): out fall 0.17477
  against 0.17254 ns of the project's ngspice of the whole netlist, +1.29 % (+14.73 % before, and in `sta`), the
  control `ctl_aoi.v` (A1 tied to 0) +1.35 %; worst of both netlists and edges +1.35 %
  (`tests/signoff_cases.rs::mis_aoi_default_mode_within_the_path_bound`, which CI prints; `cargo test --release
  --test signoff_cases` at d643809; `sta` misses mis_aoi's
  out rise by +37.20 %, timing u3 from B1, which arrives after u3 has switched on A1).

**Which mode may sign off a path.** Only the default, `accurate`: `tests/signoff_synth.rs`, `tests/signoff_dcalc.rs`
and `tests/signoff_cases.rs` hold it within 10 % of transistor level on every path they time, and fail CI on a miss.
`sta` misses reconvergent paths where a cell switches on an earlier input (below: up to +95 %; the reconvergent
case `../shared/cases/c-mis-path`, +104.5 %): it is not offered for path sign-off, says so on stderr
(`meltcalc-835`) and stands in `UNMET.md` by name with its measured errors; the tests print its figures as
measurements.

**SDF of the default mode.** SDF carries one delay per arc edge and analysis, and every reader (OpenSTA after
`read_sdf`, a simulator) times a cell from the latest input for max and the earliest for min whatever the logic. Where
the `accurate` mode times a cell from an earlier causal input (warning 833), no delay written for the later input's arc
can give the reader the run's arrival without being wrong whenever that input alone switches the cell, so the file
holds each arc's own delay at the slews and loads the run propagated, and `meltcalc dcalc --sdf` names in warning
`meltcalc-836` every instance output pin, edge and analysis whose arrival a reader gets otherwise, with that arrival
(the latest, or earliest, input's over the file's delays: `dcalc::sdf::differ`) and the run's; pins after a named one
are named too ("as this run: the stage before differs"). Where 836 names nothing, a reader's arrivals are the run's.
On `../shared/cases/c-mis-path` (default mode, `--case one=1`, 0.05 ns, 0.01 pF) it names u5/Y rise max and fall min
and u6/Y fall max and rise min: OpenSTA after `read_sdf` gives out fall (max) 0.21892 ns, the value the warning states,
where the run has 0.10952 ns (the case's transistor-level figure: 0.10895 ns); with `--mode sta` 0.22277 ns against
the run's 0.22278 ns, no 836 (the `MET dcalc_cli.mis.` lines that
`tests/dcalc_cli.rs::sdf_of_the_reconvergent_case_read_back_by_opensta_in_both_modes` prints in CI). So a flow that
times or simulates with the SDF of a reconvergent path gets, at the named pins, the value 836 states, not the
`accurate` mode's arrival.

`tests/signoff_synth.rs` times three datapaths of the project's own, written in RTL (`tests/cases/synth/*.v`: a
16-bit subtract-compare-select step, an 8-bit ALU slice, a cascadable 8-bit magnitude comparator), mapped by
Yosys/ABC onto the eight fresh libraries (`cargo run --release --example synth_cases`; `tests/synth_cases.rs` checks
the committed netlists are what the script makes and proves each equivalent to its RTL by SAT). Per case and input
edge it takes the worst path the calculator finds without constants that can be sensitised with every other input
held: the constants come from the project's own logic simulation (`src/verify/path/sensitize.rs`: hill climbing on
how many path nets toggle, preferring side inputs that stay still; fixed seed, counted restarts). ngspice runs the
compact deck (`Extent::Compact`: the instances that drive or load a switching net, every other net they read held at
its level, the loads left out as their pin caps, the window after each input edge 1.5 times the calculator's latest
arrival plus 0.3 ns, at most 0.6 ns per stage of the longest switching chain); each path net must toggle exactly once
per edge, and the `accurate` mode's slew at each net of its path must lie within 20 % of ngspice's (`path_slew`, the
project's own; every net within 0.84 of it, alu8 rise `_069_` at -15.9 % since a stage timed from its causal input
takes that arc's slew: +61.6 % before). Measured (`reports/synth_paths.md`, regenerated and compared by
`tests/signoff_synth.rs`):

| case | path | `sta` | `accurate` |
|---|---|---|---|
| magcmp8 | b[7] rise -> gt rise | +72.39 % | +3.25 % |
| magcmp8 | b[7] fall -> gt fall | +8.60 % | +8.09 % |
| alu8 | b[1] rise -> zero fall | +95.45 % | +2.56 % |
| alu8 | b[1] fall -> zero rise | +4.43 % | +0.24 % |
| sub_cmp_sel16 | b[2] rise -> y[1] rise | +2.67 % | +1.59 % |
| sub_cmp_sel16 | a[2] fall -> y[1] fall | +3.03 % | +1.93 % |

Each stage's error along the `sta` path is split by running the stage alone (`src/verify/path/attribute.rs`,
`templates/stage_tran.sp`, four copies of the cell in one deck): `table` (the calculator against the cell at the
calculator's input slew and load), `slew` (ngspice's input waveform, played through its five measured crossings),
`load` (the cell driving its real fanout, each fanout cell's other inputs at their levels when the stage switched,
instead of the pin-cap sum) and `mis` (the other switching inputs moving as they did); `rest` is what is left, checked
within 1 % of the path delay (`attribution_rest`, the project's own, a diagnostic of the `sta` mode's misses, not an
accuracy gate; one stage misses: the one listed miss in `UNMET.md`).
The `sta` misses are multiple input switching (`mis` +0.2792 of +0.3370 ns on magcmp8, +0.6121 of +0.7596 ns on
alu8); elsewhere the largest parts are the load (pin caps are the worst state's, a fanout that does not switch draws
less) and the input slew (`reports/synth_paths.md`). Each remedy was measured alone on every committed case
(`reports/synth_remedies.md`, regenerated and compared by `tests/signoff_synth.rs`) and is kept because no case's
error, the larger of its two edges, goes up and some case's goes down (`side_levels` alone lowers alu8 rise from
95.454 to 89.697 % and changes no other case; in the `accurate` mode it takes magcmp8 rise from 3.283 to 3.252 % and
alu8 rise from 2.626 to 2.560 %). Per edge one does go up: `live_slews` raises
xor_parity rise from 0.019 to 1.632 % and rca4 rise from 0.414 to 0.688 %, while it lowers their other edges more
(7.351 to 0.575 %, 1.558 to 1.482 %). A third, per-state pin caps
(`src/dcalc/caps.rs`: a load pin whose cell's other inputs are constant takes the capacitance characterisation
measured in that state, which Liberty's NLDM pin cannot hold; only sensitised states are measured), lowers most cases
a little but raises rca4's (rise 0.414 -> 3.975 %), so the `accurate` mode leaves it off; the test keeps the verdict.
The compact deck equals the whole netlist's within 0.5 % (`compact_vs_whole`, the project's own): worst 0.58 of the
bound in `reports/compact_vs_whole.md`, made outside CI by `cargo run --release --example compact_vs_whole` at
a4805ee (the whole netlists cost about 1500 core-s). CI does not simulate the whole netlists: `tests/signoff_synth.rs`
reads the committed report and checks that it holds every chosen path, both edges, within the bound (a listed miss in
`UNMET.md`).

## Sign-off checks (each a cargo test; each prints its figure)

Measured values in this table are what the row's test prints (the CI log of commit 8999ed1, and of 6d0db45 for the
rows added since), or the report it names.

| check | test file | bound |
|---|---|---|
| OpenSTA reads every written Liberty (the eight cells, inv_2 P1) with no Warning or Error; input pin caps read back equal the written ones. The CLI's inv_2 P2 on gs also reads clean (`cli.rs`); the damaged sample's and the path cases' below | `signoff_tools.rs`, `cli.rs` | f32 precision (1e-6 relative) |
| Per state arc, with `set_case_analysis` on the side inputs: exactly that state's group is live, and OpenSTA's delays and slews at three grid points equal its tables | `signoff_tools.rs` | f32 precision |
| Without case analysis: OpenSTA's delay and arrival equal the maximum over the unconditioned groups | `signoff_tools.rs` | f32 precision |
| The sense OpenSTA uses for each state against the direction the output takes in ngspice: sign(sense) × (V(out) with the input at VDD − V(out) with it at 0 V), side inputs in the state, must lie above 0 V | `signoff_tools.rs` | 1 mV past 0 V |
| Yosys: `read_liberty -lib` of the eight files, `abc -liberty` maps a design with AND, OR, XOR and MUX logic with `-e '.*'`, `check -assert` clean, and a SAT miter proves the mapped netlist equal to the source. Every damaged Liberty written (the CI sample's inv_2 P1, nand3_1 P1 on X2 and fa_1 P1 on X24; the path cases' nor2_4 P1 on X1; the CLI's inv_2 P2 on gs), each alone: a design computing the kit's functions of the cell, every output at once, maps (`extract`, as ABC refuses a one-cell library) to exactly one instance of the damaged cell (fa_1: COUT and SUM on one), `check -assert` clean, proven equivalent | `signoff_tools.rs`, `signoff_damaged.rs`, `signoff_damaged_paths.rs`, `cli.rs` | equivalent |
| The eight cells against the kit's shipped tt tables: per cell and class, median \|error\| over every kit group against meltcalc's worst group of the same pin, related pin and sense; histograms in `reports/vs_kit.md` | `signoff_kit.rs` | 25 % |
| Unseen points: per cell, 10 off-grid points (fixed seed) on every state arc, direct ngspice against the state's `when` group; and the maximum over each sense's states against the worst group. Before any run each point is held against the grid it is read on, apart from the draw (`verify::off_grid`): on both axes inside an interval, at least 1 % of the interval's width from either grid value, else error 738 and the check fails (unit-tested: each axis and end just inside and just past, grid values, the sampler's points snapped to the grid) | `signoff_unseen.rs` | max(5 %, 2 ps) |
| Unseen points of every timable variant of the damaged CI sample (inv_2 at P1..N3, nand3_1 at P1 and N1 and P1 on X2, fa_1 at P1 and N1, default devices unless named; inv_2 P1, nand3_1 P1 on X2 and fa_1 P1 are timable as cells, none in a path, so the job writes none of them; the tests write their tables to check them): 10 off-grid points on every state arc, against the state's group and the worst groups; measured worst 0.28 of the bound (inv_2 P1 cell_fall) | `signoff_damaged.rs` | max(5 %, 2 ps) |
| Reference deck, independent of characterisation but for the kit's netlist (`src/verify/reference/`, `templates/ref_tran.sp`: one cell instance, one input edge per run, the kit's full model library and its netlist file whole, supplies from the kit header's `voltage_map`, side inputs on DC sources, its own ramp from the kit header, a fixed 0.5 ps step over a 10 ns window, no autostop, its own `CROSS=LAST` measures; an output not settled at the end, off the rails for a fresh cell or moving by more than 1 % of VDD over the window's last 1 ns for any, is error 767): per cell, 2 off-grid points per output pin (the first in the grid's largest-slew interval; both held against the grid and that interval before any run, as the unseen points are, error 738) on a state picked by the seed, and every state of a21oi_2 B1, mux2i_1 S and fa_1 SUM at one point, each both input edges (70 runs, states from the written groups' `when`). The written tables against it per cell and class, those states' maximum against the worst group, and the direction of each output edge against the written sense (worst: nor2_4 cell_fall, 0.67 of the bound, 1.3 ps at a near-zero delay) | `signoff_reference.rs` | max(5 %, 2 ps); direction above 0 V (1 mV) |
| Variant report of the main job (`meltcalc characterize`), the P1 row: per class the largest change (CSV and Markdown) and the fresh value its % implies against the reference deck run fresh and with its own breakdown source (P1 of Table I on X0) at the points of `../shared/cases/c-variant-changes` and the small corner, both edges (12 runs), and against that case's table; planted: the smallest change kept. Unit test of `write::summary::changes` (`src/write/summary.rs`): unequal changes, groups in both orders, sign and fresh base | `signoff_reference.rs` | max(5 %, 2 ps) |
| The committed damaged samples (inv_2 P1, nand3_1 P1 on X2) are what the sample writes; `reports/variants.csv` (the full job, run outside CI) agrees with the sample's status, VOL and VOH | `signoff_damaged.rs` | identical |
| Every input pin's `rise_capacitance`, `fall_capacitance` and `capacitance` (the eight cells, inv_2 P1) against a second method that shares only the kit netlist with characterisation (small-signal AC over the input's bias, see below), the pin's largest state; its own integration error (every other bias point against all) per state. Measured: worst 0.29 of the bound (fa_1 CIN, -1.45 %), integration error at most 0.021 % (o2bb2ai_1 A1_N) | `signoff_tools.rs` | 5 % |
| Pin caps against the kit's shipped `capacitance`, `rise_capacitance`, `fall_capacitance`: per cell and input pin ours, the second method and the kit's, per cell the median \|error\| of ours against the kit's (6.3 % nor2_4 to 38.5 % fa_1 in `reports/pin_caps.md`; the kit's netlists have no wiring); `reports/pin_caps.md` must equal what the test computes | `signoff_tools.rs` | report, identical |
| Sized points against a 0.1 ps step: the four corners and the middle of the grid, on the first state of every output pin of every cell, and of inv_2 P1 (each run ends at its last measure: this checks the step; a window too short loses a measure, an error) | `step.rs` | max(0.2 %, 0.1 ps) |
| Spec: the written header (units, thresholds, derate, nom_*, operating_conditions and its process/voltage/temperature, default_max_transition, voltage_map) and pin limits (output max_transition and max_capacitance, input max_transition) of every written library (fresh and damaged) equal the kit's tt header; the corner name (`tt_025C_1v80`) matches each deck's `.lib` section, `.temp` and `Vpwr` | `spec.rs` | exact |
| The committed samples are what characterisation writes; the default job writes no Liberty for inv_2 P1 on X0, whose report says it is not timable in a path and names pin A, its source's gate (so does P2 on X0 with `--terminal gs`) | `cli.rs` | identical |
| 11-stage inv_2 chain: calc against OpenSTA, and both against transistor-level ngspice, rise and fall | `signoff_path.rs` | 0.1 % and 10 % |
| Delay calculator against OpenSTA reading the same eight libraries, every committed case with its constants and with none, the reader's netlists (hierarchy, buses, escaped names, netlist ties) and a netlist Yosys/ABC generate from `tests/cases/gen_cmp.v`: every output port's arrival and slew, rise and fall, max and min | `signoff_dcalc.rs` | 0.1 % |
| Stage table of `meltcalc dcalc --mode sta` on `../shared/cases/c-stage-slews`: every stage row (arrival and slew, rise and fall, max and min), read by its headings, against the case's `expected.tsv` and OpenSTA read per pin (`get_property`); planted: max and min slews under each other's heading. The table of a cell with unequal min and max in both orders; table lookup off the grid in both axes, in the last interval and outside, on a table whose corners differ, against worked arithmetic | `dcalc_cli.rs`, `dcalc.rs` | 0.1 %; 1e-12 |
| SDF: OpenSTA reads the calculator's SDF of every case with no Warning or Error, in both modes. `--mode sta`: its arrivals after `read_sdf` equal the calculator's and its own before, and warning 836 names nothing. Default mode (`accurate`, what `--sdf` writes unless told otherwise): the file holds the delay every arrival came through, and OpenSTA's arrival after `read_sdf` at every instance output pin, edge and analysis equals the calculator's wherever warning 836 does not name it and the value the warning states where it does (a reader's latest or earliest input over the file's delays), the named set being exactly where the two differ: every committed path case with its constants and with none, the reader's netlists, the synthesized cases with each chosen path's constants, the Yosys netlist (`signoff_dcalc.rs`: worst 0.23 of the bound over 3380 pin arrivals of 32 timings; 836 names 112 pin edges, all in the synthesized cases with a chosen path's constants (magcmp8 b[7] rise, alu8 b[1] rise, sub_cmp_sel16 b[2] rise and a[2] fall), none in `tests/cases/paths.tsv`'s; read off the CI log of 742983f, where the default mode picks the group of the side inputs' levels: 34 edges before that, at 6adbabb), and the CLI on `c-mis-path` read per pin against its printed table (out fall max: OpenSTA 0.21892 ns, the warning's value, the run 0.10952 ns; `--mode sta` 0.22277 against 0.22278 ns). Planted: the warnings left out, every named edge misses. The reader's rule on a nand2 with the late input on either pin (both orders; min and max exchanged fails). The CLI's SDF of a run that extrapolates also reads clean | `signoff_dcalc.rs`, `dcalc_cli.rs`, `dcalc.rs` | 1e-6 (f32); 0.1 % (printed table); 1e-12 |
| Delay calculator against ngspice of the whole transistor-level netlist, every committed case, both input edges, the default mode (`sta` measured beside it; `reports/dcalc.md`) | `signoff_dcalc.rs` | 10 % per path |
| The cases of `../shared/cases` that time a path, read from the case folders: `c-mis-path` (reconvergent, in -> nand3_1 A and B through four inv_2) in the default mode, with and without `--from`, against the project's ngspice of the whole netlist and the case's figures (worst +0.52 %), `sta` measured with its note 835 and warning 833; `c-mis-aoi` (reconvergent, in -> a21oi_2 A1 and B1 through two inv_2, A2 tied to 1) and its control `ctl_aoi.v` in the default mode, both edges, against the project's ngspice of each whole netlist and the case's figures (worst +1.35 %), u3 on in fall timed with its `[!A1&A2]` group, `sta` measured; `c-damaged-driver`: the case's `meltcalc characterize` writes no Liberty for nor2_4 P3 and N1 ("not timable in a path", naming pin A), the in-path check, run by the test, reproduces the case's calculator (0.1 %) and transistor-level figures and its misses, the pin current it reports equals Table I's at the measured V(gate, drain), a driver with three inputs is error 217; fresh inv_2 and nor2_4 pass the in-path check (worst 8.8 %); `c-written-variant-driver`: the case's `meltcalc characterize --cell sky130_fd_sc_hd__nand3_1 --level N1 --device X2` writes no Liberty, its status is not timable in a path with the reason naming pin C (the gate the case names), decided from the netlist, the report whole and no other file left | `signoff_cases.rs` | 10 % per path; 0.1 %; 1e-5 relative; no Liberty |
| Which variants may be written for path use, from the netlist: over every MOS device of the eight cells at both terminals, a source with its gate on an input pin is refused naming that pin, and the rest is the README's list of internal-source devices; unit test on invented netlists: gate on a pin (gate-drain and gate-source), internal gate with terminals on the output, an internal node or a rail, a channel terminal on an input pin, both terminals on pins | `kit.rs`, `kit::topology` (unit) | exact |
| Internal-source variants the job writes (xor2_1 P1 on X2, mux2i_1 P2 on X4 and N2 on X5, fa_1 P1 on X14) in other paths: drivers nand3_1 and o2bb2ai_1, three such pins on one driver, loads nand3_1 and a fanout of four, both senses, calc against ngspice of the whole path, read from the committed `reports/internal_source_paths.md` (made outside CI: 304 points, worst 0.61 of the bound); each variant it names touches no input pin by the job's rule; a row dropped, doubled or garbled fails | `signoff_damaged_paths.rs` | 10 % per path |
| The in-path check's verdict: each point just inside the path bound passes and just past it fails, on each side; NaN and no point fail; one arc past among many fails the variant; its worst point and pin current are the largest in either order | `in_path.rs` (unit) | 10 % per path |
| Synthesized cases (`tests/cases/synth`): the worst sensitisable path per input edge against ngspice of the compact transistor-level deck, default (`accurate`) mode, a miss fails (`sta` measured beside it, not offered for path sign-off); every path net toggles exactly once per edge; the `accurate` mode's slew at every net of its path against ngspice's; each stage's error split (table, input slew, load, multiple input switching) adds up within 1 % of the path delay (a diagnostic: one stage a listed miss in `UNMET.md`); each remedy raises no case's error; the committed `reports/compact_vs_whole.md` (made outside CI) holds every chosen path, both edges, within its bound | `signoff_synth.rs` | 10 % per path; 20 %; 1 % of the path; 0.5 % |
| The synthesized netlists are what `examples/synth_cases.rs` makes from their RTL, and each is equivalent to it (SAT) | `synth_cases.rs` | identical |
| One stage alone, four copies (table, slew, load, mis) on nor2_4: equal inputs give equal delays, a bigger load a bigger delay, a side input moving early or late as it does | `stage_alone.rs` | 1e-4 ns |
| Paths with one damaged stage (`inv_chain11_p1`, `mixed8_p1`, `mixed8_p1_nor`): OpenSTA links the netlist of fresh and damaged instances and times it against ngspice with the same breakdown source, both edges; calc and OpenSTA against the ground-return control, measured (`reports/damaged_paths.md`) | `signoff_damaged_paths.rs` | 10 % per path |
| Verilog reader: buses, bit- and part-selects, concatenations, constants, escaped names, assigns, two-level hierarchy flattened (names and bindings), a Yosys-written netlist; every bad-input kind is its numbered error naming the line | `netlist.rs` | — |
| Fuzz: the Verilog, Liberty and function readers fed every truncation of real inputs, shuffled lines and tokens, random bytes and token soups (fixed seed, bounded by count): no panic, no stack overflow | `fuzz.rs` | — |
| Liberty read: a NaN or non-monotonic table index, a negative or non-finite capacitance or limit is a numbered error naming the line | `liberty_read.rs` | — |
| OpenSTA's own rules that the calculator copies (loads per edge, slews merged whatever the constants, min analysis, constants through functions, netlist ties, what `read_sdf` takes) pinned on small netlists | `sta_ports.rs` | f32 |
| Bad netlists (unknown cell, unknown pin, two drivers, undriven net, loop, no `endmodule`) and bad numbers (NaN, inf, negative transition or load, bad `--case`, `--from`, `--to`): one numbered error naming the line, no panic, no SDF written; a lookup outside a table is a warning naming the extrapolation | `dcalc_cli.rs` | — |
| Every path case of `tests/cases/paths.tsv` (name, Verilog, top, from, to, case constants, input transition, load) in transistor-level ngspice: per input edge the arrival and slew at `to` and the arrival at every switching net; every stage measured, arrivals grow along the path, slews positive | `path_cases.rs` | — |
| B-source line of each level's damaged inv_2, taken from the DC transfer deck characterisation runs and swept alone: its current against K·V^p from Table I at ±1 V and ±VDD, all six levels; the same for the reference's own line (`verify::reference::breakdown`) | `signoff_breakdown.rs` | 1e-5 relative |
| DC levels against a prediction from the fresh output I-V of the same state and Table I: inv_2 at all six levels, nand3_1 P1 on X3 in each of its three states (the gate on the arc's input, or a side input held high); the P1 VOL rise of inv_2 is 0.122 V. A source whose output-side terminal is not the output pin, or whose gate is on an internal node, is refused (`meltcalc-718`) | `signoff_breakdown.rs` | 2 mV |
| Partial swing: every state of every variant of the CI sample, one transient at the grid's slowest point (largest input transition and load, conservative window): the lowest output after the edge that drives it low and the highest after the edge that drives it high, against each of the six output thresholds: not crossed where the state misses the threshold, crossed everywhere else (612 figures; the nearest lies 8.6 mV from its threshold, nand3_1 P1 on X3) | `signoff_damaged.rs` | 1 mV past the threshold |
| OpenSTA reads every written damaged Liberty of the CI sample (inv_2 P1, nand3_1 P1 on X2, fa_1 P1) with no Warning or Error; input pin caps, and per state with case analysis exactly its group live with its delays and slews at three grid points, equal the written ones; the sense OpenSTA reads predicts the direction ngspice gives, partial swing or not (nand3_1 P1 on X2 swings 1.597 V) | `signoff_damaged.rs` | f32 precision; 1 mV past 0 V |
| Cache: a rerun starts no ngspice (counted); a failure is not cached; a damaged entry reruns its deck; a copied work folder reruns nothing; stale run folders go; one deck under two ngspice version lines has two keys; a job (`meltcalc dc` of fresh inv_2, a private work folder) whose first `ngspice` on PATH reports ngspice-44 and hands its runs to the real one runs again, through it, every deck the first job ran, and each version's entries then serve it with 0 runs; a version that cannot be read (no ngspice on PATH, `-v` failing, no version line, `ngspice-` without a number) is `meltcalc-302` naming the command, with nothing run or stored | `runner.rs`, `cli.rs` | — |
| Model copy (inv_2 fresh, the CLI, private work folders): a copy with one parameter value edited (same length), a copy cut to half, a missing or wrong `.sha256` are each rebuilt with the note, the next job runs no ngspice and writes output byte-identical to a clean job's; a copy edited after the setup is refused before any run or cache hit (`meltcalc-308`, naming the copy and the deck) with nothing stored, also after the runner had read it whole; a removed one is `meltcalc-309` | `model_copy.rs` | identical |
| CPU time: a deck that only burns CPU gives CPU seconds > 0 and ≤ its wall time, equal to the kernel's own count of reaped children (`getrusage(RUSAGE_CHILDREN)`) but for microsecond rounding, counted once per run (two runs at once on the pool too); a cache hit adds neither CPU nor wall time | `cpu_time.rs` | 2 µs per run + 2 µs (rounding) |
| Bad arguments (device, level, cell, output folder) fail with their numbered error before any ngspice run | `cli.rs` | — |
| A killed meltcalc (SIGINT, SIGTERM, SIGKILL) leaves no process in its run folders | `interrupt.rs` | 5 s |
| Yosys runs leave nothing in the temporary folder (TMPDIR, else the system's); each gets a short TMPDIR of its own under it, and one too long for ABC (over 40 characters) is refused (`meltcalc-743`) with nothing made | `tmpdir.rs` | — |
| The compiler builds a max-magnitude fold over an array as written (Debian 13's rustc 1.85.1 with LLVM 19.1.7 does not: see Notes, Toolchain) | `toolchain.rs` | exact |
| Every bound above fails just past each edge (relative and absolute, + and −) and passes just inside, in the one-sided form too (each side); NaN/inf never pass; a bound left out of `ALL`, or a tolerance written outside `bound.rs`, fails a scan of the sources; a planted fault's figure counts as caught only when finite and past its bound | `gates.rs` | each bound |
| Every bound's value, kind and unit pinned a second time, and the specification's figures (25 % and 10 % medians, max(5 %, 2 ps), 10 % per path, 15 mV) typed with the words of `../shared/spec/items.tsv` they come from: a value changed in one place, a bound wider than its specification figure without a measured reason or over twice it, or one of the project's own with no reason fails | `bounds_pinned.rs` | — |
| The specification's checklist: every id of `../shared/spec/items.tsv` in exactly one of `UNMET.md` and `PROOF.md`, no unknown id, every test `PROOF.md` names exists | `checklist.rs` | — |
| Table I: found by the document's title in `../shared/seeds/INDEX.md` (a missing title, a section without its file or a file outside the folder is `meltcalc-207`/`208`, an unreadable one `209`), parsed from the document's text, equal to the committed `data/obd_table1.tsv`, and each value the tests type found in the document's row | `scenario.rs` | exact |
| Every report under `reports/` carries the stress-scenario disclaimer; every report a test computes (`vs_kit.md`, `dcalc.md`, `damaged_paths.md`, `synth_paths.md`, `synth_remedies.md`, `pin_caps.md`, `dc.md` and its plot) equals the committed copy, else the test fails and writes the new text under `target/tmp/reports/`; planted: a report without the sentence, one changed character, a report not committed | `reports.rs` and the report's own test | identical |
| Every committed file (`git ls-files`): no reference document named by its file name or number (other than the index the reader opens), no "the report's" citation without its title, every damaged Liberty sample citing Table I by the document's title; no limit credited to any source but the specification or the project, no work credited to a person rather than the project (first person plural, or manual work); no path of one machine outside `.ci/run`. Planted: a copy of a damaged sample with the old numbered citation, and one line of each kind | `wording.rs` | — |
| DC playback (CI sample: inv_2 fresh and P1..N3, nand3_1 fresh and P1 on X3, xor2_1 fresh and N1 on X4, 21 curves): each curve interpolated at 10 fixed-seed inputs between its points, VOL and VOH at the rails, NML and NMH, against the reference's `.op`; VIL and VIH against where the slope of `.op` runs 5 mV (and 0.5 mV) either side reaches unity, and the slope's side of unity 15 mV either way. Measured: curves within 0.02 mV, levels and margins within 0.001 mV, unity points by the fine stencil within 0.35 mV, by the 5 mV stencil within 14.1 mV (xor2_1 N1 B -> X when !A, 0.94 of the bound) | `signoff_dc.rs` | 15 mV; side above / below 0 (0.001 V/V) |
| DC physics: P1..P3 on inv_2's NMOS raise VOL above fresh, N1..N3 on its PMOS lower VOH; every fresh state's NML and NMH lie above 0 V (inv_2, nand3_1, xor2_1); inv_2 P1's DC-transfer VOL against the prediction from the fresh output I-V and Table I (-0.03 uV) | `signoff_dc.rs` | 1 uV one-sided; 2 mV |
| DC convergence: every curve swept up and down agrees (largest difference 5 uV) and its points lie within 5 mV of each other; a difference past 1 mV is `meltcalc-432` naming the deck (just inside kept); ngspice's stepping warnings fail a DC deck (`meltcalc-310`), its completed-stepping notes do not | `signoff_dc.rs` | 1 mV; 5 mV |
| Liberty `input_voltage` / `output_voltage` of inv_2 fresh and P1 as written, read back, against the reference (VOL, VOH at the rails; VIL, VIH by the fine stencil, the pin's worst state); OpenSTA, Yosys and ABC read libraries with the groups with no message, written values read back exactly | `signoff_dc.rs`, `liberty_voltage.rs`, `liberty_rw.rs` | 15 mV; exact |
| `meltcalc dc`: `dc.csv`, `dc.md`, curves and plots for every variant (inv_2 fresh, P2, N1), progress, a rerun runs nothing and writes the same, a bad level writes nothing; `reports/dc.md` and its plot are what the sample gives | `cli.rs`, `signoff_dc.rs` | identical |
| The DC files as written (`dc.csv`, `dc_curves/`; the CI sample's 21 states, and `meltcalc dc` of inv_2 at every level) read back by the tests' own reader, every column by name: VOL, VOH, VIL, VIH, NML, NMH and every curve against the reference playback's own values (worst 0.35 mV, xor2_1 N1; the CLI's P3 NML -13.9178 mV against -13.9180 mV, NMH 0.620568 against 0.620567 V); identity columns, states and sense against the kit function evaluated by the test; curve points, largest step and gain against the curve file; every number against what was measured. Planted on the written text: NML/NMH swapped (52x), a sign flipped (106x), mV for V (119880x), two states' curves exchanged (120x; all 18 pairs, least 4.4x), 54 column edits each caught by value; 71 garbled or removed files or columns each fail (printed by the test at 04f9658) | `signoff_dc.rs` | 15 mV; printed digits (0.2 uV) |

**Second pin-cap method** (`src/verify/reference/cap.rs`, `templates/ref_cap.sp`): the kit's full model library and
its cell netlist file included whole, supplies and temperature read again from the kit's header, one copy of the cell
with its outputs unloaded. Per input state a small-signal AC analysis at 1 MHz at DC biases of the input from 0 to VDD
gives C(V) = -Im(I) / (2 pi f V_ac); C = (integral of C dV) / VDD, the charge between the two DC states, which does not
depend on the path. The bias steps 5 mV, then 0.1 mV wherever the trapezoid over a pair of steps moves by more than
1e-4 of the charge (fa_1's high-gain nodes give spikes a few millivolts wide, some negative). A breakdown source on the
pin carries an AC current with an imaginary part where the output lags; it is read through a
0 V source in series and taken out, as characterisation takes the source's whole current out. The control block runs
one analysis per bias (its `meas` commands count as the deck's measures), so each cell costs two runs, one per pass.

Every bound is one `Bound` in `src/verify/bound.rs`, with its reason and the specification's figure that governs it (if any; else it is the project's own),
listed in `bound::ALL` and pinned by `tests/bounds_pinned.rs`; every check builds its
figure through it (`Bound::figure`: value |measured − reference| / max(rel·|reference|, abs), bound 1; the kit
comparison uses `Bound::median_figure`, median |error| in %; the partial-swing check `Bound::side_figure`: how far the
value lies past the limit on the wrong side / max(rel·|limit|, abs), bound 1, negative on the required side).

Each planted fault is caught by a value outside its tolerance on the arc it touches; a NaN or infinite figure never
counts as caught, and neither does a simulator error. Nothing in `src/` plants a fault: the crate carries no fault
enum, no fault function and no deck hook. A **data fault** (an edited Liberty model or library, an edited kit netlist)
is a transformation the test applies (`tests/common/faults.rs`) to what characterisation or the calculator gives back
or is handed; its tests are in `tests/faults.rs` (the calculator's in `tests/signoff_dcalc.rs`, the reference deck's
in `tests/signoff_reference.rs`). A **code fault** is a patch, `tests/cases/faults/<name>.patch`, whose first lines
say it is a deliberate test bug. `tests/faults.rs::code_faults_patched_into_a_copy_are_caught_by_value` copies the
crate's sources under the target folder, applies each patch in turn (`patch -p1`, no fuzz: a patch that no longer
applies fails the test by name), builds the copy and runs there the one check that must catch it (a test of
`tests/fault_checks.rs`, or of `tests/signoff_synth.rs`; each passes on the crate as it is), reads the figures the copy
prints and restores the patched files. The copy's target folder starts with this build's compiled dependencies, so
only the meltcalc crate is rebuilt per patch (opt-level 1, incremental), and it runs over the tests' ngspice cache, so
only the decks a patch changes are run. `every_fault_changes_its_target` shows that each data fault changes what it
claims to, and that each patch moves its figures from within their bounds (the unpatched copy) to past them.

The data faults' values are what the tests print (their `caught?` lines in the CI log of commit 8999ed1; the tests
and the code they check are unchanged since). The code faults' values are the `caught?` lines of
`taskset -c 3-5 cargo test --release --test faults -- --nocapture` at commit d16e1ca (ratio to the bound in
parentheses).

| planted data fault | caught by |
|---|---|
| rise and fall tables swapped | unseen points, cell_rise and fall_transition; the reference deck on its own (cell_rise 21 ×, fall_transition 5.9 × the bound) |
| capacitance written ×1000 | OpenSTA read-back against the second method's pin cap (AC) |
| wrong `timing_sense` | OpenSTA's sense against the direction the output takes in ngspice: inv_2, and nand3_1 P1 on X2 (partial swing, VOL 0.2027 V); the reference deck's output edge against the written sense (−1.8 V) |
| one transistor's length doubled (the kit netlist edited) | unseen points against the true netlist, cell_fall; the reference deck, cell_fall (4.5 × the bound) |
| a21oi_2 B1: the `when` of two states swapped | OpenSTA with case analysis in one state against direct ngspice of that state |
| a21oi_2: the worst group written as the minimum over states | the states' maximum from direct ngspice against the worst group |
| fa_1: SUM's and COUT's tables swapped | the states' maximum from direct ngspice against the worst groups |
| mux2i_1 S: one state's group written with the other state's sense | the sense OpenSTA reads against the direction the output takes in ngspice |
| the libraries handed to the delay calculator with every `when` lost, so the side inputs' constants choose no group | `when_pick` against ngspice (+50 % / +44 %, bound 10 %) |

| code fault (patch) | caught by (`tests/fault_checks.rs` unless named) |
|---|---|
| `ramp_scaled`: the stimulus makes characterisation's input ramps 0.8 times as long | the reference deck against the written inv_2 tables, cell_fall (7.39x, +14.8 ps); the unseen points, which share the deck builder, pass in the same patched run (worst 0.35) |
| `bsource_gate_source`: the breakdown source placed gate–source instead of gate–drain | P1 VOL against its prediction from the fresh I-V and the document's Table I: inv_2 A -> Y (0.000 vs 0.122 V, 61x), nand3_1 on X3 A -> Y when B&C (0.302 vs 0.369 V, 33x) |
| `swap_k`: the table reader takes K_OH and K_OL from each other's column | P1 VOL against its prediction (inv_2 53x; nand3_1 on X3: 0.079 vs 0.369 V, 145x); the B-source line of the generated deck swept alone against the document's Table I |
| `p_as_2`: the table reader takes every p as 2 (5 at P1) | P1 VOL against its prediction (inv_2 48x; nand3_1 on X3: 0.148 vs 0.369 V, 110x); the B-source line against the document's Table I |
| `swing_thresholds_in_vdd`: partial swing classified against thresholds as fractions of 1 V (inv_2 P2 then misses the 50 % threshold too) | the transient at the slowest point goes 0.279 V below the 0.9 V threshold (279x) |
| `swing_wrong_side`: VOL compared with each threshold the wrong way round (nand3_1 P1 on X3 loses its 20 % misses, inv_2 P1 gains them) | the transient against that threshold (8.6 mV and 238 mV on the other side) |
| `swap_min_max`: the calculator gives back its earliest and latest arrivals exchanged | `mixed8` without constants against OpenSTA (y rise max: 0.228 vs 0.939 ns, 757x the 0.1 % bound) |
| `dead_arc_slews`: the `accurate` mode keeps the dead arcs' slews | `tests/signoff_synth.rs`'s slew at every path net against ngspice: alu8 fall, `_091_` (2.4x the 20 % bound) |
| `case_wrong_port`: `meltcalc dcalc --case` gives a side input's constant to the next port (xor_parity: p2 gets p1's 0) | the binary's arrival with the committed constants against OpenSTA's with the same constants: xor_parity x8 rise, 1.284 vs 1.202 ns (67x the 0.1 % bound) |
| `dc_swap_unity`: VIL and VIH exchanged (margins taken from them) | the reference's slope on the wrong side of unity 15 mV either way: inv_2 fresh, 1103x and 764x the 0.001 V/V allowance |
| `dc_margins_swapped_levels`: NML and NMH computed with VOL and VOH exchanged | NML and NMH against VIL - VOL and VOH - VIH of the reference's `.op`: inv_2 fresh, 1.8 V off (120x) |
| `dc_wrong_state`: the DC rounds simulate a state with a side input flipped, its curve written for the true state | the curve against the reference's `.op` of the true state: nand3_1 A -> Y when B&C, 1.8 V off (120x) |
| `dc_short_sweep`: the sweep stops 0.1 V short of the upper rail, the level read there | VOL against `.op` at the rail: inv_2 P2 (whose VOL still moves with the input), 48.6 mV off (3.2x); a full-swing state's level does not move there, so the fault is caught where it matters |

`UNMET.md` lists, by the specification's id, every deliverable not built yet or not met, with its bound and measured
value (never a figure: every accuracy figure a test prints is a gate that fails CI when missed, `tests/common::check`,
whatever `UNMET.md` says; `tests/checklist.rs` refuses a figure in its first table, and
`tests/signoff_unseen.rs::a_row_of_unmet_naming_an_accuracy_figure_excuses_nothing` plants one), the project's own
checks that do not yet cover what they should and the one diagnostic whose miss may stand there (`bound::LISTABLE`,
whose test still runs and prints its value), and what is left out of what meltcalc offers because its model misses, by
name with its measured error; `PROOF.md` maps every other id to the tests that show it and its figure.

## Benchmark: the delay calculator against OpenSTA

Not a test: a recipe and its figures. `examples/gen_netlist.rs` writes a random levelised netlist of the eight cells
(splitmix64, seed 1 unless `--seed`): 64 input ports; levels widen from 32 instances by doubling up to
instances/200; an instance takes its first input from an output of the level before and its others from the last 4
levels or, one pin in 16, an input port; at most 8 loads per net; every output that loads nothing is an output port.
The 10k netlist has 201 levels and 401 output ports, the 100k one 204 levels and 3661 (the header lines the generator
writes). Both tools read the eight fresh `samples/` libraries, set an input transition of 0.05 ns and a load of
0.005 pF, time the whole design (min and max), and print the paths to the 100 output ports with the latest and the
100 with the earliest arrival, one path per port through its worse edge (`meltcalc dcalc --paths-only --worst 100`;
OpenSTA 3.1.0 `report_checks -path_delay min_max -unconstrained -group_path_count 100 -endpoint_path_count 1`,
`scripts/bench/sta_bench.tcl`). Without `--worst`, `--paths-only` prints four paths per port (1 211 853 lines,
104 MB at 100k); the script's `BENCH_WORST=all` prints the same from OpenSTA. A gate-level input ramp of 0.05 ns
gives some stages input slews below the tables' first index, so meltcalc prints its extrapolation warnings
(`meltcalc-830`) on stderr.

```sh
cargo build --release --examples
mkdir -p out
target/release/examples/gen_netlist --instances 10000 > out/gen10k.v      # --instances 100000 > out/gen100k.v
LIBS=$(for c in inv_2 nand3_1 nor2_4 a21oi_2 o2bb2ai_1 mux2i_1 xor2_1 fa_1; do
       echo --lib samples/meltcalc_sky130_fd_sc_hd__${c}__tt_025C_1v80.lib; done)
/usr/bin/time -v target/release/meltcalc dcalc $LIBS --netlist out/gen10k.v --top bench --paths-only --worst 100 --mode sta > out/mc.txt
BENCH_VERILOG=out/gen10k.v /usr/bin/time -v sta -no_init -no_splash -exit scripts/bench/sta_bench.tcl > out/sta.txt
```

Figures: the binary of commit 81502d1 (the calculator's code is unchanged since), whole-process timing, paired runs
(meltcalc and OpenSTA in turn, one warm-up each, then 5 counted runs each), both tools single-threaded on two pinned
cores of an 8-core AMD EPYC guest whose other cores were busy (load average 5 to 7); each tool's output read through
a pipe and discarded; peak is the resident set. Medians; the ratio is the median of the pairwise ratios
meltcalc/OpenSTA.

| instances | report | meltcalc wall s | meltcalc cpu s | meltcalc peak MiB | OpenSTA wall s | OpenSTA cpu s | OpenSTA peak MiB | ratio (wall) |
|---|---|---|---|---|---|---|---|---|
| 10 000 | worst 100 | 0.525 | 0.524 | 40.5 | 1.352 | 1.266 | 67.4 | 0.364 |
| 100 000 | worst 100 | 4.510 | 4.506 | 339.1 | 9.992 | 9.989 | 366.4 | 0.474 |
| 10 000 | every port | 0.516 | 0.512 | 47.9 | 1.652 | 1.630 | 68.1 | 0.307 |
| 100 000 | every port | 6.786 | 6.747 | 443.9 | 21.850 | 21.843 | 373.1 | 0.328 |

meltcalc builds the whole report in memory before printing it, which is most of its higher peak in the every-port
run at 100k. OpenSTA sums arrivals in f32 and takes a later arrival only when it is later by more than 1e-6 relative
(`fuzzyGreater`, util/Fuzzy.cc): where two `when` groups of one arc give arrivals that close, it keeps the first edge
and meltcalc the later, so the two may differ by that much. The calculator's agreement with OpenSTA is checked in CI
on the committed and synthesized cases (`tests/signoff_dcalc.rs`, 0.1 %); this benchmark times, it does not compare.

## Notes and limits

- **Yosys and ABC.** ABC (Yosys 0.69) checks each `-liberty` file alone and refuses one with fewer than three cell
  functions ("Library with only 1 cell classes cannot be used"), so `yosys_map_libs` merges the one-cell files into one
  library for ABC, while Yosys reads the files themselves; it refuses files whose units, thresholds or same-named
  templates differ, and a pin whose groups use different indices (ABC would silently drop them). ABC maps with the
  explicit script `scripts/yosys/map.abc`: its default script needs a buffer cell, which the eight lack. ABC takes
  `when` groups and uses the worst over an input's groups. **fa_1 stays unmapped by ABC**: it skips multi-output cells.
  A one-cell library (a damaged variant) is mapped by `yosys_map` / `yosys_map_outputs` with `extract` against its own
  `function` when ABC refuses it; `yosys_map_outputs` takes every output of the cell at once (fa_1's COUT and SUM map
  onto one instance) and proves the result. `extract` matches gate for gate: the design gets the cell's own passes
  (no `synth`, whose ABC restructures the gates) and `-nodefaultswaps` (with its swaps of commutative inputs Yosys
  0.69 finds no match of a full adder's sum of products in an identical graph); `tests/verify_tools.rs` pins both.
- **OpenSTA.** `report_dcalc` prints every group between two pins, disabled or not, and never the `when`;
  `scripts/sta/case.tcl` walks the timing edges itself and labels each with its `when` and why it is disabled.
- **Extracted netlists.** The kit's plain netlists have W and L only; against the shipped tables the rising outputs of
  hvt-PMOS stages are slower (see `reports/vs_kit.md`). Extracted netlists come in a later issue.
- **DC data.** OpenSTA reads `input_voltage` and `output_voltage` with no message and does not use them (noise
  analysis is not what it does); Yosys and ABC pass over them. The curves themselves have no reader but ngspice
  playback. Plots are SVG drawn by `write::plot` (no plotting crate: nothing beyond the named packages is asked of a
  registry).
- **Arcs.** Combinational arcs of the eight cells at tt. Sequential arcs and other corners come in later issues.
- **Packages.** The packages the specification names are used as named: nom, nalgebra, rayon, clap and sha2. One more is
  added: libc, for `prctl(PR_SET_PDEATHSIG)` so that ngspice dies with meltcalc and `wait4` for each run's CPU time
  (and `kill` in `tests/interrupt.rs`, `getrusage` in `tests/cpu_time.rs`).
- **Toolchain.** The crate builds with Rust 1.85 (`rust-version` in `Cargo.toml`; no let-chains). With an empty HOME
  rustup's cargo cannot choose a toolchain, so `.ci/run` points `RUSTUP_HOME` at the machine's rustup home (see
  `.ci/run`; Rust 1.95 here). Debian's `cargo` and `rustc` (1.85.1 with LLVM 19.1.7 on Debian 13) are only the fallback where
  there is none: that rustc miscompiles a max-magnitude fold over an array at -O (`fold(0.0, |a, d| if d.abs() >
  a.abs() { d } else { a })` gives 2 for [-3, 2, -1]), which made `reports/pin_caps.md` come out otherwise under it.
  The project writes such reductions with `max_by` and `total_cmp`, and `tests/toolchain.rs` fails on a compiler with
  the bug, so its numbers are never trusted silently.
- **Temporary files.** Yosys's `abc` leaves its `yosys-abc-*` folder in TMPDIR when ABC fails, as it does on one-cell
  libraries, so each Yosys run gets its own short TMPDIR, `mc-<pid>-<n>` under the process's TMPDIR (else the
  system's temporary folder), removed afterwards. ABC hangs under a long TMPDIR, so one over 40 characters is refused
  (`meltcalc-743`): set TMPDIR to a short folder.
- **ngspice's last step.** ngspice 45 can fail the very last step before `tstop` ("Timestep too small", on a
  remainder that rounding leaves). Every transient deck therefore ends at its last
  measure (`.option autostop`) before `tstop`. The decks where ngspice ignores autostop (MIN/MAX or INTEG measures: swing, pin capacitance) and the reference deck, which runs its fixed window to `tstop` by design, read their last level 10 ps before it; none of their runs has hit the failure.
