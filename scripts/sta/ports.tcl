# Time a whole netlist (hierarchy and buses as read_verilog/link_design take them) from every
# input port at time 0 (no clocks, no input delays: unconstrained paths) to every output port bit.
# meltcalc prepends:  set libs {<path> ...}, verilog, top, slew (ns, every input port),
#   load (pF, every output port), case {{port 0|1} ...} (set_case_analysis on input ports, bus
#   bits as a[2]), sdf (a path, or "" for none), from (an input port, or "" for every input)
#
# Per output port bit, rise and fall, min and max:
#   ARRIVAL <port> rise|fall min|max <arrival s> <slew s>
# the arrival from find_timing_paths (what report_checks prints, restricted by -from when given)
# and the slew of the port's vertex (OpenSTA keeps one slew per vertex, edge and min/max, merged
# over every live arc into it, whatever the path's start). An edge no path reaches has no line.
# Without -from each is also checked against the vertex's own worst arrival:
#   VERTEX <port> rise|fall min|max <arrival s>
# Values are OpenSTA's doubles in seconds, %.17g. Then, per output port bit, output edge and
# analysis, the path as report_checks prints it with 8 digits (slew and cap columns, instance
# input pins), after a line PATH <port> rise|fall max|min; "No paths found." when none.

meltcalc_design $libs $verilog $top $slew $load $case
if {$sdf ne ""} {
  read_sdf $sdf
}

set from_args {}
if {$from ne ""} {
  set from_args [list -from [get_ports $from]]
}

# Arrivals and slews are computed lazily; vertex queries before this see no arrivals (and
# `get_property <pin> arrival_max_rise` crashes 3.1.0 at this point).
sta::find_timing

foreach port [all_outputs] {
  set name [get_full_name $port]
  set vertex [lindex [[sta::get_port_pin $port] vertices] 0]
  puts "OUTPORT $name"
  foreach rf {rise fall} {
    foreach mm {min max} {
      set ends [find_timing_paths {*}$from_args -${rf}_to $port -path_delay $mm -unconstrained]
      foreach end $ends {
        set arrival [[$end path] arrival]
        puts "ARRIVAL $name $rf $mm [format %.17g $arrival] [format %.17g [$vertex slew $rf $mm]]"
      }
      if {$from eq ""} {
        set path [sta::vertex_worst_arrival_path_rf $vertex $rf $mm]
        if {$path ne "NULL"} {
          puts "VERTEX $name $rf $mm [format %.17g [$path arrival]]"
        }
      }
    }
  }
}

foreach port [all_outputs] {
  set name [get_full_name $port]
  foreach rf {rise fall} {
    foreach mm {max min} {
      puts "PATH $name $rf $mm"
      report_checks {*}$from_args -${rf}_to $port -path_delay $mm -unconstrained \
        -fields {slew cap input_pins} -digits 8
    }
  }
}
puts MELTCALC_DONE
