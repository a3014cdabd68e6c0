# Shared by the OpenSTA scripts (meltcalc prepends it to each): read the libraries and the
# netlist, link `top`, and set what every meltcalc timing sets: the input transition (ns) on
# every input, the load (pF) on every output, and set_case_analysis {{port 0|1} ...}.
proc meltcalc_design {libs verilog top slew load case} {
  foreach lib $libs {
    read_liberty $lib
  }
  set_cmd_units -time ns -capacitance pF
  read_verilog $verilog
  link_design $top
  set_input_transition $slew [all_inputs]
  set_load $load [all_outputs]
  foreach pv $case {
    set_case_analysis [lindex $pv 1] [get_ports [lindex $pv 0]]
  }
}

