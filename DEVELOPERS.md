# meltcalc — for developers

Read README.md first for the pipeline and the checks. The rules below are the project's own.

- **Sources of numbers.** Every number comes from the project's own ngspice runs. You may read the kit's header, grids
  and tables to compare against, but never write them out. A failed run never gets a default.
- **Tolerances.** No tolerance is widened to make a check pass. A limit is the specification's (its id in
  `../shared/spec/items.tsv`) or the project's own (tighter, or a check the specification has no figure for, with its
  measured reason); never an issue's or a person's. A wider bound needs a measured reason, covers one class of arcs, is
  at most twice the specification's figure, and is written beside the check.
  Every bound is a `Bound` in `src/verify/bound.rs` (its reason in `why`) and is listed in `bound::ALL`;
  `tests/gates.rs` tests its edges and fails on a bound that is not in `ALL`, or on a tolerance written anywhere else
  (a `TOL` constant, an assertion against `1e-9` or against a literal factor or offset). `tests/bounds_pinned.rs` holds
  every value a second time: change both. A bound names the specification's id of its class in `spec` (None: the
  project's own, its reason in `why`) and, where wider, the measured numbers in `wider`.
- **Cells and arcs.** A cell is one name in `characterize::CELLS`; its arcs, states, `when` and `sdf_cond` come from
  its kit `function` (`src/logic/`), never from a table typed into the code. A new kind of deck is a template in `templates/`
  and a method of `deck::bench::Bench`; a new round of simulations is a step of `characterize::procedure`.
- **In-path check.** A damaged variant timable as a cell whose breakdown source has a terminal on an input pin
  (`characterize::in_path::pin_drawn`, from `kit::topology::pin_terminals`) is never written for path use: that
  pin's driver supplies the source's DC current, so the delay depends on the driver's strength and fanout, which
  Liberty does not carry, and one driver's check cannot vouch for another (`../shared/cases/c-written-variant-driver`).
  It is decided from the netlist before any in-path run; its tables are still measured for the report. Any other
  damaged variant is written only when `characterize::in_path` times every arc state as the middle stage of a
  three-stage path (fresh inv_2 before and after, `SLEWS_NS` x `LOADS_PF`, both edges) within the path bound;
  otherwise the job writes its report and no Liberty. A new point or driver is a constant there; the verdict's edges
  are unit-tested in that file, the topology rule in `kit::topology` and on the kit's cells in `tests/kit.rs`.
  Written internal-source variants in paths with other drivers and loads are rows of
  `tests/cases/internal_source/paths.tsv` (a netlist instantiating the variant by name); `cargo run --release
  --example internal_source_paths` rewrites `reports/internal_source_paths.md` outside CI, and CI checks its rows.
- **DC transfer.** The DC rounds live in `src/dc/` (a concern of its own, not a branch of `characterize`): a new round
  is a function of `dc::procedure` handed every bench at once, a new DC deck a template with the line
  `* meltcalc: strict convergence` and a method of `Bench`. Stopping rules are counts (rounds, points, a voltage
  resolution); the curve's refinement threshold and the up/down agreement are bounds (`DC_REFINE`, `DC_HYSTERESIS`).
  A Liberty entry that no tool uses (`input_voltage`, `output_voltage`) is still played back: `verify::dc` against
  `verify::reference::dc`, which follows the reference's rule below.
- **Netlists and the delay calculator.** Netlists are read and flattened in `src/netlist/`; the calculator
  (`src/dcalc/`) copies OpenSTA 3.1.0 rule for rule, each rule written with its experiment in `notes/opensta-dcalc.md`
  and pinned by `tests/sta_ports.rs`. A new path case is a row of `tests/cases/paths.tsv` (with a netlist in
  `tests/cases/`): the OpenSTA, SDF and ngspice sign-offs pick it up. A damaged stage is an instance of the damaged
  cell's name (`sky130_fd_sc_hd__inv_2__obd_p1_x0`) in that netlist: the tests characterise the variant from the name,
  and `signoff_damaged_paths.rs` adds the ground-return control.
- **Kit and paths.** Use only sky130A from `$PDK_ROOT`. An unknown kit is `nokit`. The pruned model copy and every run
  folder live outside the repository, under the work folder.
- **One thread per ngspice run.** `.spiceinit` sets `num_threads=1`. Pools are sized with `nproc`, and limits are set by
  count (points, iterations), never by seconds.
- **What to commit.** Commit sources, small Liberty samples (`samples/`) and short reports (`reports/`). Never commit
  waveforms or bulk output. Test inputs the project writes go in `tests/cases/`; files taken from elsewhere go in
  `tests/fixtures/`.
- **Planted faults.** Each fault must be caught by a value outside its tolerance, never by a simulator error, and a
  NaN never counts as caught (`caught()` wants a finite value past its bound). Nothing in `src/` plants a fault: no
  fault enum, no fault function, no hook. A data fault (an edited Liberty model or library, an edited kit netlist) is
  a transformation in `tests/common/faults.rs` that the test applies to what production gives back or is handed. A
  code fault is a patch `tests/cases/faults/<name>.patch` whose first lines say it is a deliberate test bug (its
  comments claim nothing false); `CODE_FAULTS` in `tests/faults.rs` names the check that must catch it (a test of
  `tests/fault_checks.rs` or of another test file, which passes on the crate as it is) and the figures it must push
  past their bounds. The test copies the sources under the target folder, applies each patch in turn, builds and
  runs that one check there (`cargo test --test <file> -- --exact <test>`, over the tests' ngspice cache), reads the
  printed figures and restores the patched files; a patch that no longer applies fails the test by name. A new data
  fault adds its arm to `every_fault_changes_its_target`, a new code fault its row to `CODE_FAULTS` (its patched
  figures must differ from the unpatched copy's, which meet their bounds). A check that cannot fail is a defect.
- **Independent reference.** `src/verify/reference/` shares only the kit's netlist with characterisation (but for
  the DC playback of a damaged cell, which takes characterisation's damaged subckt: a listed miss in UNMET.md): its own
  templates (`ref_tran.sp`, `ref_cap.sp`, `ref_op.sp`), its own reader of the kit header, the kit's full model library,
  and for a damaged variant's transient its own breakdown source (`breakdown.rs`: a copy of the kit subckt, its own
  B-source text from Table I's values; it shares those values as `scenario` parses them). Keep it so:
  it must not call `deck::bench`, `deck::stimulus`, `measure` or `characterize`.
- **UNMET.md and PROOF.md.** Every id of the specification (`../shared/spec/items.tsv`) is in exactly one: UNMET.md
  (not built, or its figure not met; the single list of figures not yet met, and CI prints it) or PROOF.md (the tests
  that show it and its figure). `tests/checklist.rs` keeps them in step. No accuracy gate stands on that list: a
  figure a test judges with `check` fails CI when missed, whatever UNMET.md says; only a bound of `bound::LISTABLE`
  (the project's own diagnostics, never an accuracy figure) may stand as a listed miss, through `listed_miss` and a
  row of UNMET.md's second table. A check of the project's own that does not yet cover what it should is a row there
  too. A mode, cell, arc or corner whose model misses is left out of what is written or offered and stands in the
  third table by name with its measured error. Nothing else is skipped.
- **Words.** A reference document is cited by its title and section (Table I of "A Model for Gate Oxide Breakdown in
  CMOS Inverters"), never by its file name; the code finds it by its title in `../shared/seeds/INDEX.md`. The project
  did the work: the words credit no person, and a figure names its run (a report a test regenerates and compares, a
  test's printed value with the commit of the CI log it was read from, or a command with its commit). No path of one
  machine outside `.ci/run`; temporary folders lie under TMPDIR. `tests/wording.rs` scans every committed file.
- **Registry rules (hard).**
  - Ask a package registry only for packages that the project imports, never for another project's source or test
    data.
  - What was refused is not asked for again by another name, route or site.
- **Machine facts.**
  - Never compile for the native CPU (no march=native flag): gcc 12.2 miscompiles under it on some hosts.
  - Yosys wants `TMPDIR` set to a short path.
  - OpenSTA is silent on many defects, so read values back through it.
- **Error codes.** Errors are numbered `meltcalc-NNN` by stage: 1xx kit, 2xx scenario/deck, 3xx run, 4xx measure,
  5xx Liberty read, 6xx write, 7xx verify, 8xx netlist/dcalc, 9xx CLI.
