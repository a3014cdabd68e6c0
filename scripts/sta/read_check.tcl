# Read every Liberty file meltcalc wrote, then list each cell's pins as OpenSTA sees them.
# OpenSTA is silent on many defects, so the caller compares these values with what was written.
# meltcalc prepends:  set libs {<path> ...}

foreach lib $libs {
  read_liberty $lib
}

# Pin capacitance straight from the port (farads, %.9e): `get_property capacitance` rounds to
# six decimals of the user unit and gives only the rise/max value. The port's min and max are
# taken over rise_capacitance and fall_capacitance.
set scene [sta::cmd_scene]
foreach lc [get_lib_cells */*] {
  set lib_name [get_name [get_property $lc library]]
  puts "CELL $lib_name [get_name $lc]"
  foreach p [get_lib_pins -of_objects $lc] {
    set cmin [format %.9e [$p capacitance $scene min]]
    set cmax [format %.9e [$p capacitance $scene max]]
    puts "PIN [get_name $p] [get_property $p direction] $cmin $cmax"
  }
}
puts MELTCALC_DONE
