# meltcalc

A cell characteriser for damaged silicon. meltcalc takes `sky130_fd_sc_hd` cells from the sky130A kit and
characterises them with ngspice 45, both fresh and with gate-oxide breakdown modelled as a gate-to-drain current source
I = K·V^p. The breakdown parameters come from Table I of the oxide-breakdown report (`../shared/seeds/000_…txt`). From
the results it writes NLDM Liberty that OpenSTA and Yosys read. It also includes a delay calculator that times
gate-level netlists of the cells it writes.

> Breakdown variants are named stress scenarios applied to sky130 devices, not a claim about sky130 silicon.
> Every Liberty header and report that meltcalc writes says so.

## Two commands on a fresh machine

```sh
cargo run --release -- characterize          # main job: inv_2 fresh + P1 on X0, tt, into ./out
cargo test --release --no-fail-fast -- --nocapture          # every test and sign-off check; prints each measured figure
```

The first command writes `out/meltcalc_sky130_fd_sc_hd__inv_2__tt_025C_1v80.lib` and
`out/meltcalc_sky130_fd_sc_hd__inv_2__obd_p1_x0__tt_025C_1v80.lib`, each with a short `.md` report. It then prints where
the files are, how many ngspice runs it started, and how long it took. A rerun starts no ngspice, because results are
cached by a hash of the deck text and the ngspice version. The key leaves out the work folder's own path, so a moved or
copied work folder keeps its results. `.ci/run` runs the test command and then prints `UNMET.md`.

Other commands:

```sh
meltcalc characterize --cell sky130_fd_sc_hd__inv_2 --level P1 --level N3 --device X1 --out out
meltcalc dcalc --lib out/<fresh>.lib --netlist tests/cases/inv_chain11.v --top inv_chain11 \
               --input-transition 0.05 --load 0.01
meltcalc scenarios                           # Table I as parsed from the seed
```

Environment variables:

| Variable | Use | Default |
|---|---|---|
| `PDK_ROOT`, `PDK` | Where the kit is found | `/opt/pdk`, `sky130A` |
| `MELTCALC_WORK` or `--work` | Run folders, result cache and the pruned model copy; always outside the repository | `~/.cache/meltcalc` |

Any kit other than sky130A is rejected with `meltcalc-101: nokit …`.

## What it does (pipeline = tree)

| stage | where | what |
|---|---|---|
| kit | `src/kit/` | Finds sky130A. Reads the cell's subckt from `libs.ref/sky130_fd_sc_hd/spice`. Makes a pruned copy of the `tt` section of `sky130.lib.spice` with only the FETs the cell uses: a small deck then runs in a median 0.148 s of wall time against 5.105 s with the full library (`farm-bench --vs`, ratio 0.028), and `tests/kit.rs` proves it gives bit-identical measures. |
| scenario | `src/scenario.rs`, `data/obd_table1.tsv` | Parses Table I from the seed: P1..P3 and N1..N3, with separate output-high and output-low (K, p) pairs, plus the 2.8e-5 A/V linear term at P3. When V(g,d) ≥ 0 the output-low pair applies, otherwise the output-high pair. |
| deck | `templates/*.sp`, `src/deck/` | `.sp` templates: NLDM transient, pin capacitance, DC transfer, output I-V, the B-source alone and a transistor-level path. A damaged cell is a copy of the subckt named `<cell>__obd_<level>_<device>` with `Bobd_<device>` from gate to drain. |
| run | `src/run/` | `ngspice -b` runs one thread per run, each deck in its own run folder, on a rayon pool sized by `nproc`. Results are cached by sha256(ngspice version + deck text). A failed run, a non-converged run or a missing measure is a numbered error that names the deck. It is never cached and never replaced by a default. Each cache entry carries its key, the deck's list of measures and a sha256 of its text; an entry that is empty, cut, edited or short of a measure is removed with a one-line note on stderr, and the deck reruns. ngspice children get SIGKILL when meltcalc dies, however it dies. A runner removes the run folders of dead jobs (the pid is in the folder name) when it starts. |
| measure | `src/measure/` | `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` use the kit's thresholds and `slew_derate_from_library`. `rise_capacitance` and `fall_capacitance` are charge/VDD, with the breakdown leakage current taken out by a mirror expression. VOH and VOL come from a 1 mV DC sweep. |
| characterize | `src/characterize/` | A procedure that yields the decks of each arc, then assembles the measures into the Liberty model. The timing sense is read from the simulated output levels. |
| fit | `src/fit/table.rs` | NLDM table lookup: bilinear inside the grid, extrapolated linearly outside it, as OpenSTA's `TableModel` does. |
| write | `src/write/` | One Liberty file per cell per scenario. Header values come from the kit's tt header. Each file has full `pg_pin` groups, pins with direction, capacitance, function and `related_power_pin`/`related_ground_pin`, and `timing()` groups with `related_pin`, `timing_sense`, `timing_type` and the four tables. |
| verify | `src/verify/`, `scripts/sta/*.tcl`, `scripts/yosys/*` | OpenSTA read-back of arcs, paths and caps, Yosys mapping, the sign-off checks (`checks.rs`) and the planted faults (`faults.rs`). |
| dcalc | `src/dcalc/` | A nom reader for structural Verilog, followed by arrival and slew propagation with lumped pin-capacitance loads, as OpenSTA does without parasitics. |

The cell structure (pins, function, `pg_pin`, area, footprint), the header (units, thresholds) and the grid come from
the kit's tt Liberty. Every table value and capacitance comes from meltcalc's own ngspice runs; no shipped table is
copied.

**Grid.** meltcalc characterises on the kit's 7×7 grid, with each interval split once at its geometric mean, giving
13×13 points that include all of the kit's points. On the bare 7×7 grid, bilinear interpolation missed direct ngspice
runs by up to 6.5 % (cell_fall at 0.42 ns and 0.027 pF), which is over the brief's max(5 %, 2 ps). With the split, the
worst miss is 1.9 %. `Setup::grid_split = 1` restores the kit grid.

## Sign-off checks (each a cargo test; each prints its figure)

| check | test file | bound |
|---|---|---|
| OpenSTA reads every written Liberty with no Warning or Error; delays, slews and pin caps read back through OpenSTA equal the written values | `signoff_tools.rs` | f32 precision (1e-6 relative) |
| Yosys maps a design made of each library's own cell `function` with `-e '.*'`; `check -assert` is clean | `signoff_tools.rs` | exactly one instance of the cell |
| Fresh inv_2 against the kit's shipped tt tables: median \|error\| per class, with a histogram in `reports/inv_2_vs_kit.md` | `signoff_kit.rs` | 25 % |
| 20 off-grid points from a fixed seed: direct ngspice runs against interpolation of the written tables, fresh and P1 | `signoff_unseen.rs` | max(5 %, 2 ps) |
| 11-stage inv_2 chain: calc against OpenSTA, and both against transistor-level ngspice, rise and fall | `signoff_path.rs` | 1 % and 10 % |
| B-source current against K·V^p at ±1 V and ±1.8 V, all six levels | `signoff_breakdown.rs` | 1e-5 relative |
| VOL/VOH of P1 against a prediction from the fresh output I-V and Table I; the P1 VOL rise is about 0.12 V | `signoff_breakdown.rs` | 2 mV |
| Written `timing_sense` against the simulated output level | `signoff_breakdown.rs` | 10 % of VDD |
| Written pin capacitance against a second ngspice measurement | `signoff_tools.rs` | 5 % |
| Transient max step against a 0.1 ps step | `step.rs` | max(0.2 %, 0.1 ps) |
| Cache: a rerun starts no ngspice (counted); a failure is not cached; a damaged entry reruns its deck; a copied work folder reruns nothing; stale run folders go | `runner.rs`, `cli.rs` | — |
| A killed meltcalc (SIGINT, SIGTERM, SIGKILL) leaves no process in its run folders | `interrupt.rs` | 5 s |
| Yosys runs leave nothing in /tmp | `tmpdir.rs` | — |
| Spec: the written header (units, thresholds, derate, nom_*, operating_conditions and its process/voltage/temperature, default_max_transition, voltage_map) and pin limits (output max_transition and max_capacitance, input max_transition) equal the kit's tt header; the corner name (`tt_025C_1v80`) matches each deck's `.lib` section, `.temp` and `Vpwr` | `spec.rs` (`src/verify/spec.rs`) | exact |
| Every bound above fails just past each edge (relative and absolute, + and −) and passes just inside; NaN/inf never pass | `gates.rs` | each bound |

Every bound is one `Bound` in `src/verify/bound.rs`, with its reason, listed in `bound::ALL`; every check builds its
figure through it (`Bound::figure`: value |measured − reference| / max(rel·|reference|, abs), bound 1; the kit
comparison uses `Bound::median_figure`, median |error| in %).

Each planted fault is a test in `tests/faults.rs`, and each is caught by a value outside its tolerance on the arc it
touches:

| planted fault | caught by |
|---|---|
| rise and fall tables swapped | unseen points, cell_rise and fall_transition |
| capacitance written ×1000 | OpenSTA read-back against the measured pin cap |
| wrong `timing_sense` | OpenSTA's sense against the simulated output level |
| one transistor's length doubled | unseen points against the true netlist, cell_fall |
| B-source moved from gate–drain to gate–source | P1 VOL against its prediction |
| K_OH and K_OL swapped | P1 VOL against its prediction |
| p read as 2 instead of 5 | P1 VOL against its prediction |

`UNMET.md` lists every figure not yet met. A test for a listed figure still runs and prints its value.

## Notes and limits

- **Yosys and ABC.** Yosys 0.69's ABC refuses a Liberty file with fewer than three cell functions: "Library with only 1
  cell classes cannot be used". Every library meltcalc writes holds a single inverter, so `yosys_map` first tries
  `abc -liberty` with the explicit script `scripts/yosys/map.abc`. When ABC refuses, it maps with Yosys `extract`
  against the library's own cell `function` (`scripts/yosys/map_extract.ys`). The result records which route was used.
  On the kit's full library, the ABC route maps `!(A&B)` to one `nand2` (`tests/verify_tools.rs`).
- **Spec check on written libraries.** `tests/spec.rs` runs the spec check on invented libraries and on the kit's
  own file. It does not yet run on the written libraries: meltcalc writes no output `max_transition` (the kit's inv_2
  `Y` has 1.497817 ns, the one mismatch in each committed sample), and takes an output's `max_capacitance` and an
  input's `max_transition` from the last grid point, which equal the kit pin's values for inv_2 but need not.
- **Arcs.** Only combinational, single-input arcs are covered so far. Side inputs, sequential arcs and other corners
  come in later issues.
- **Packages.** The packages named by the brief are used as named: nom, nalgebra, rayon, clap and sha2. One more is
  added: libc, for `prctl(PR_SET_PDEATHSIG)` so that ngspice dies with meltcalc (and `kill` in `tests/interrupt.rs`).
- **Toolchain.** The crate builds with Rust 1.85 (`rust-version` in `Cargo.toml`; no let-chains). With an empty HOME
  rustup's cargo cannot choose a toolchain, so `.ci/run` then installs Debian's `cargo` and `rustc` (1.85.1 on Debian
  13) and uses them by full path.
- **Temporary files.** Yosys's `abc` leaves its `yosys-abc-*` folder in TMPDIR when ABC fails, as it does on one-cell
  libraries, so each Yosys run gets its own short TMPDIR, `/tmp/mc-<pid>-<n>`, removed afterwards.
