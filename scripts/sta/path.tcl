# Time a chain-like netlist from its one input port to its one output port, once for each
# edge at the input. report_checks -digits 8: arrivals and slews at every pin of the path.
# meltcalc prepends:  set libs {<path> ...}, verilog, top, slew (ns), load (pF)

meltcalc_design $libs $verilog $top $slew $load {}
set in [all_inputs]
set out [all_outputs]
if {[llength $in] != 1 || [llength $out] != 1} {
  puts "Error: meltcalc: $top needs exactly one input and one output port,\
        has [llength $in] and [llength $out]"
  exit 1
}

# Instance output pins, so the caller can pick the per-stage arrivals out of the path.
foreach p [get_pins -hierarchical * -filter "direction == output"] {
  puts "OUTPIN [get_full_name $p]"
}
puts "EDGE rise"
report_checks -rise_from $in -to $out -unconstrained -fields {slew} -digits 8
puts "EDGE fall"
report_checks -fall_from $in -to $out -unconstrained -fields {slew} -digits 8
puts MELTCALC_DONE
