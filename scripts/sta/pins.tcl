# Time a whole netlist as ports.tcl does (meltcalc prepends the same set lines: libs, verilog,
# top, slew, load, case, sdf; from is not used here: arrivals start at every input) and print,
# for every instance output pin of the flattened design, OpenSTA's own slew and arrival per edge
# and analysis, each read with get_property on the pin (ns, as get_property prints them):
#   PIN <pin> <property> <value>
# for the eight properties slew_max_rise slew_min_rise slew_max_fall slew_min_fall
# arrival_max_rise arrival_min_rise arrival_max_fall arrival_min_fall. An arrival no path
# reaches prints as INF or -INF. Each reached arrival is printed a second time in full, the
# arrival of the pin vertex's worst path (seconds, %.17g), as get_property rounds to 1e-6 ns:
#   EXACT <pin> <arrival property> <value s>
# With an SDF (sdf not ""), read_sdf before timing.

meltcalc_design $libs $verilog $top $slew $load $case
if {$sdf ne ""} {
  read_sdf $sdf
}

# Arrivals and slews are computed lazily; get_property of an arrival before this crashes 3.1.0.
sta::find_timing

set props {slew_max_rise slew_min_rise slew_max_fall slew_min_fall arrival_max_rise arrival_min_rise \
  arrival_max_fall arrival_min_fall}
foreach pin [get_pins -hierarchical *] {
  if {[get_property $pin direction] ne "output"} {
    continue
  }
  set name [get_full_name $pin]
  foreach p $props {
    puts "PIN $name $p [get_property $pin $p]"
  }
  # A port pin of a hierarchical instance has no vertex (and no arrival: INF above).
  set vertex [lindex [$pin vertices] 0]
  if {$vertex eq "" || $vertex eq "NULL"} {
    continue
  }
  foreach rf {rise fall} {
    foreach mm {max min} {
      set path [sta::vertex_worst_arrival_path_rf $vertex $rf $mm]
      if {$path ne "NULL"} {
        puts "EXACT $name arrival_${mm}_${rf} [format %.17g [$path arrival]]"
      }
    }
  }
}
puts MELTCALC_DONE
