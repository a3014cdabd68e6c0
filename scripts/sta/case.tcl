# One instance u1 of the cell with every input pin on its own input port and every output pin on
# its own output port (ports are named after the pins). Side inputs get constants with
# set_case_analysis. For every timing edge (one per Liberty timing() group) from u1/from_pin to
# u1/to_pin this prints its sense, its `when` (as OpenSTA renders it), why OpenSTA disabled it (empty
# when live) and, per edge pair, the table lookups (delay and slew). report_dcalc itself prints
# every edge between the pins, live or not, and never its `when`, so this loop walks the same
# edges and labels each one. Last, report_checks gives the max arrival at the output port for
# each output edge, as a path search uses it.
# meltcalc prepends:  set lib, verilog, top, from_pin, to_pin, case {{port 0|1} ...}, slew (ns), load (pF)

meltcalc_design [list $lib] $verilog $top $slew $load $case

set scene [sta::cmd_scene]
set from [get_pins u1/$from_pin]
set to [get_pins u1/$to_pin]
foreach from_vertex [$from vertices] {
  foreach to_vertex [$to vertices] {
    set iter [$from_vertex out_edge_iterator]
    while {[$iter has_next]} {
      set edge [$iter next]
      if { [$edge to] != $to_vertex || [$edge role] == "wire" } {
        continue
      }
      puts "EDGE_SENSE [$edge sense]"
      puts "EDGE_WHEN [$edge cond]"
      puts "EDGE_DISABLED [sta::edge_disable_reason $edge]"
      foreach arc [$edge timing_arcs] {
        # 1 when OpenSTA's search would not go through this edge pair (sense filter).
        puts "ARC [$arc from_edge] [$arc to_edge] [sta::timing_arc_disabled $edge $arc]"
        puts [sta::report_delay_calc_cmd $edge $arc $scene max 8]
      }
    }
    $iter finish
  }
}

# Plain report_dcalc, for comparison: how many groups (edges) it prints with these constants.
sta::redirect_string_begin
report_dcalc -from $from -to $to -digits 8
set dcalc [sta::redirect_string_end]
puts "DCALC_GROUPS [regexp -all -line {^Arc type:} $dcalc]"

set in_port [get_ports $from_pin]
set out_port [get_ports $to_pin]
puts "PATH rise"
report_checks -from $in_port -rise_to $out_port -unconstrained -digits 8
puts "PATH fall"
report_checks -from $in_port -fall_to $out_port -unconstrained -digits 8
puts MELTCALC_DONE
