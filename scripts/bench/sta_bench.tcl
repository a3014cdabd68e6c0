# Delay-calculator benchmark, OpenSTA side (see README, Benchmark): time a netlist written by
# examples/gen_netlist.rs with the eight fresh sample libraries and report what
#   meltcalc dcalc --lib <the eight> --netlist $BENCH_VERILOG --top $BENCH_TOP --paths-only --worst N
# prints: per analysis (max, min) the N output ports with the latest / earliest arrival, one
# path each through its worse edge. BENCH_WORST=all reports what --paths-only alone prints:
# every output port, rise and fall, max and min.
# Run from the repository root:
#   BENCH_VERILOG=gen.v sta -no_init -no_splash -exit scripts/bench/sta_bench.tcl
# Environment: BENCH_VERILOG (required), BENCH_TOP (default bench), BENCH_WORST (N or all,
# default 100), BENCH_DIGITS (default 5, as meltcalc prints).

proc env_or {name default} {
  if {[info exists ::env($name)]} { return $::env($name) }
  return $default
}
set verilog $::env(BENCH_VERILOG)
set top [env_or BENCH_TOP bench]
set worst [env_or BENCH_WORST 100]
set digits [env_or BENCH_DIGITS 5]
set samples [file join [file dirname [info script]] .. .. samples]

foreach cell {inv_2 nand3_1 nor2_4 a21oi_2 o2bb2ai_1 mux2i_1 xor2_1 fa_1} {
  read_liberty [file join $samples meltcalc_sky130_fd_sc_hd__${cell}__tt_025C_1v80.lib]
}
set_cmd_units -time ns -capacitance pF
read_verilog $verilog
link_design $top
set_input_transition 0.05 [all_inputs]
set_load 0.005 [all_outputs]
if {$worst == "all"} {
  set n [llength [all_outputs]]
  foreach to {-rise_to -fall_to} {
    report_checks -path_delay min_max $to [all_outputs] -unconstrained -group_path_count $n \
      -endpoint_path_count 1 -fields {slew capacitance} -digits $digits
  }
} else {
  report_checks -path_delay min_max -unconstrained -group_path_count $worst -endpoint_path_count 1 \
    -fields {slew capacitance} -digits $digits
}
