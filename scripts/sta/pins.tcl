# Time a whole netlist as ports.tcl does (meltcalc prepends the same set lines: libs, verilog,
# top, slew, load, case; sdf and from are not used here) and print, for every instance output
# pin of the flattened design, OpenSTA's own slew and arrival per edge and analysis, each read
# with get_property on the pin (ns, as get_property prints them):
#   PIN <pin> <property> <value>
# for the eight properties slew_max_rise slew_min_rise slew_max_fall slew_min_fall
# arrival_max_rise arrival_min_rise arrival_max_fall arrival_min_fall. An arrival no path
# reaches prints as INF or -INF.

meltcalc_design $libs $verilog $top $slew $load $case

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
}
puts MELTCALC_DONE
