# What OpenSTA 3.1.0 does when it times a netlist: the rules meltcalc's delay calculator copies

Measured on this machine with `sta` 3.1.0 and the sample Liberty files (samples/), no parasitics,
`set_input_transition` on every input, `set_load` on every output, no clocks (unconstrained paths
from every input at time 0). The wrapper is `verify::sta_ports` (scripts/sta/ports.tcl); the rules
marked **[test]** are pinned by tests/sta_ports.rs, so an OpenSTA that changes them fails there.
Sources read for orientation (The-OpenROAD-Project/OpenSTA: search/Sim.cc, search/SearchPred.cc,
dcalc/GraphDelayCalc.cc, liberty/TableModel.cc, sdf/SdfReader.cc) are newer or older than 3.1.0;
where they disagree with the binary, the binary wins and the difference is noted.

## The recipe

1. **Loads** **[test]**. For a driver's rise: the sum of `rise_capacitance` of every fanout pin
   (`capacitance` when absent), plus `set_load` of output ports on the net; `fall_capacitance` for
   its fall. The same for min and max analysis (no `*_capacitance_range` in meltcalc's files). An
   output port that also drives a gate gets both (u3/Y in ports_mix.v: 0.01 + 0.004112 falling).
2. **Slews** **[test]**. Input ports: the `set_input_transition` value for rise and fall, min and
   max (stored as f32: 0.05 ns reads back 4.99999972e-11 s). A driver pin: per edge, the max
   (max analysis) or min (min analysis) of the transition tables of *every* timing arc into it:
   every group, every input, both senses, whether that arc is live or not under the constants.
   The one exception: an input pin tied to `1'b0`/`1'b1` in the netlist has slew 0 and its arcs
   are not timed at all, so they are not in the merge. `set_case_analysis` constants, constants
   propagated through functions, `when` = 0 and sense-filtered arcs change no slew: the slews of a
   run with constants equal those without, bit for bit. Each arc's lookup uses the input pin's
   slew of the same analysis (min slew for min), for the input edge of that arc. A load pin gets
   its driver's slew (no wire). Negative table results are clipped to 0 for slews only.
3. **Delays**. `cell_rise`/`cell_fall` at (input slew of the same analysis and input edge, load
   of the output edge). Bilinear inside the grid; outside, the end segments extended (linear
   extrapolation on both axes, no clipping of the axis value); negative delays are kept
   (nand3_1 at 3 ns and 0 pF: cell_fall -0.1127 ns, and a negative arrival). PVT scale factor 1.
4. **Which arcs carry arrivals** **[test]** (per instance, after constants are known):
   - constants: `set_case_analysis` on ports, netlist ties, and every output whose function is
     constant given its inputs' constants (OpenSTA evaluates the cell function as a BDD per
     instance, e.g. nand3 with A=0 gives Y=1; it does not see through two instances, so
     nand3(!a0, b, a0) is not constant). Propagated constants behave exactly like case-analysis
     ones below, including in `when` expressions;
   - an arc from a constant pin is off; a pin whose value is constant has no arrival (an output
     port with a constant has no timing: sta_ports leaves it out);
   - a group with `when`: off if the `when` evaluates to 0; live if 1 *or undetermined* (X);
   - a group without `when`: off as soon as another group between the same two pins has a `when`
     that evaluates to 1, **whatever the senses** (a test xor cell written for the experiment, with a positive_unate `when B`
     group switched off the negative_unate unconditioned one with B=1, leaving no path at all);
     otherwise live. Newer sources add: only if that group has arcs to every output edge the
     unconditioned one has (always true for meltcalc's files);
   - an edge pair whose sense disagrees with the cell function's sense under the constants is off
     (xor2 with B=1: A is negative unate, so the positive_unate groups' rise->rise and fall->fall
     pairs carry nothing); with the other input unknown the sense is non_unate and every pair is
     on.
5. **Arrivals** **[test]**. Every input port starts at 0, rise and fall. Max: the max over live
   arcs of (arrival at the input edge + delay); min: the min over live arcs, per-state `when`
   groups included (a21oi_2 Y rise at 0.05 ns / 0.0141 pF: min over all groups 0.11773 ns against
   0.16946 over the unconditioned groups alone). `-from <port>` keeps paths from that port only;
   slews stay the merged ones.
6. **Precision.** OpenSTA keeps tables, axes, slews, delays and arrivals in f32, in seconds and
   farads. A straightforward f64 lookup in ns/pF agrees to about 1e-7 relative inside the grid
   (tests use 1e-7 ns) and to a few 1e-7 relative when extrapolating (3e-7 seen at 3 ns input
   slew). report_checks prints the f32 values converted to ns with 8 decimals: a printed number
   can be off by 1e-8 + 1.2e-7 x value from OpenSTA's own double (`sta_ports::report_tol`).

Newer OpenSTA sources (2026) differ from 3.1.0 on point 2: their delay calculator skips arcs from
constant pins (`DcalcPred::searchFrom`) and merges a slew only through arcs that pass the sense
filter (`annotateDelaySlew ... searchThru(edge, arc)`). If OpenSTA is upgraded, rerun
tests/sta_ports.rs before trusting this page.

Evidence for point 2 with case analysis (samples, a21oi_2 Y -> inv_2 A -> port with 0.01 pF, A1=1,
A2=0, B1 free; tests/sta_ports.rs has the same on ports_a21oi.v): u1/Y rise
max slew 7.909522e-11 s = A2's group (A2 is the constant 0 pin), rise min 4.700442e-11 s = B1's
`!A1&!A2` group (its `when` is 0), unchanged from the run without constants; the arrival at y
rise max 9.082604e-11 s = B1's `A1&!A2` delay 3.002007e-11 + inv_2 delay 6.080598e-11 at the
merged max slew 2.970537e-11 (A1's group). Netlist ties (tests/cases/ports_tie.v): y's rise max
slew 0.1163042 ns from A's groups only, against 0.1298116 ns for the same gate held by
set_case_analysis (C's group at 0.05 ns).

## SDF (read_sdf, TIMESCALE 1ns, DIVIDER /)

Read with no Warning and applied as expected **[test]** (tests/cases/ports_mix.sdf):

| construct | effect |
|---|---|
| `(COND B == 1'b1 (IOPATH A X (r) (f)))` | the group whose Liberty `sdf_cond` equals the string, whitespace ignored (`B==1'b1` matches `B == 1'b1`) |
| `(CONDELSE (IOPATH A Y (r) (f)))` | every group without `when`/`sdf_cond` between the pins (both senses for xor2) |
| `(IOPATH A Y (r) (f))` (no COND) | every group between the pins, conditioned or not |
| `(IOPATH (posedge A) X ...)` / `(negedge A)` | only the arcs whose input edge is rise / fall; with COND or CONDELSE this reaches one arc of one group, e.g. CONDELSE posedge A on xor2 sets the positive_unate A^X^ (first triple) and the negative_unate A^Xv (second) |
| `(r) (f)` | first triple for arcs ending in an output rise, second for a fall; one triple serves both; an empty `()` leaves that edge's Liberty delay |
| `(0.05:0.06:0.07)` | min analysis takes 0.05, max 0.07, typ is ignored; `(0.111::0.112)` and `(0.021)` work too |
| `(INSTANCE u1/x1)` | hierarchical instance path with DIVIDER / |
| `(INSTANCE u4\[0\])` | escaped Verilog name `\u4[0] ` (brackets escaped) |
| `// comment` lines | ignored |
| `(TIMESCALE 1ps)` | values scaled by 1e-12 |

Values are stored as f32(value) x f32(timescale): 0.302 -> 3.019999806e-10 s. Annotated arcs use
exactly these values in min (first) and max (last) analysis; arcs with no entry keep their
Liberty delay; slews are never changed by SDF (they stay the Liberty lookups above). A later entry
overwrites an earlier one for the same arc.

Warnings (sta_ports turns each into error 703): a COND whose string is not some group's
`sdf_cond` (terms in another order, `when` syntax `B&C`, extra parentheses) -> `Warning 191 ...
IOPATH A -> Y not found` and nothing annotated; unescaped `(INSTANCE u4[0])` -> 195 instance not
found; a CELLTYPE other than the instance's cell -> 190; a pin the cell lacks -> 194;
`(0.5:0.6)` -> Error 170 syntax error.

After `read_sdf` the search is the same as without it: at every pin the latest (max) / earliest (min) over the
live arcs of the input's arrival plus the annotated delay, whatever the cell's logic **[test]**
(tests/dcalc_cli.rs on ../shared/cases/c-mis-path, get_property per pin and the vertex's worst path in full):
nand3_1 u5 with A from the start and B through four inv_2 gets u5/Y rise (max) from B, 0.177341 ns, though A
alone switches it at 0.06794 ns. This is why the default mode's SDF carries per-arc delays and warning 836 names
the pins a reader times otherwise (README, SDF of the default mode).

`write_sdf -digits 8 -no_timestamp f.sdf` exists. Per timing group it writes
`(COND <sdf_cond> (IOPATH A X (rmin::rmax) (fmin::fmax)))` for conditioned groups and a plain
`(IOPATH A X ...)` for unconditioned ones (no CONDELSE, no posedge/negedge), plus zero
INTERCONNECT entries and VOLTAGE/PROCESS/TEMPERATURE. It does not round-trip for a non-unate
input: the plain IOPATH of the positive_unate unconditioned group, written last, overwrites every
A->X group on reading, so read back the negative_unate `when B` group of xor2 has the positive
group's delays (0.1376 instead of 0.0709 ns falling) and y[1] rise max moves from 0.391875 to
0.380568 ns. meltcalc's writer should use COND per state and CONDELSE with posedge/negedge per
unconditioned group, never a bare IOPATH on a pin with several groups.

## OpenSTA 3.1.0 quirks met on the way

- `get_property <pin> arrival_max_rise` before anything triggered a timing update segfaults;
  `sta::vertex_worst_arrival_path_rf` then returns NULL. Call `sta::find_timing` first.
- `get_property` prints 6 digits whatever `set_cmd_units -digits`; `[$path arrival]` and
  `[$vertex slew rise max]` give the doubles (seconds).
- `$edge arc_delay $arc [sta::cmd_scene] min|max` gives one arc's delay; `sta::pin_sim_logic_value`
  a pin's constant (0, 1, X); `$edge sim_timing_sense` the sense under constants;
  `sta::edge_disable_reason` says `constant` for all three reasons of point 4.
- `report_checks` prints the merged pin slew in its Slew column, not the slew of that path's arc.
- `sta_cond_default_arcs_enabled` is 1 (unconditioned groups stay on without constants).
