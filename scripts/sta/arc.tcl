# One instance u1 of the cell between an input port and an output port; report_dcalc prints,
# for each edge of the arc from_pin -> to_pin, the table lookup OpenSTA did (delay and slew).
# meltcalc prepends:  set lib, verilog, top, from_pin, to_pin, slew (ns), load (pF)

read_liberty $lib
set_cmd_units -time ns -capacitance pF
read_verilog $verilog
link_design $top
set_input_transition $slew [all_inputs]
set_load $load [all_outputs]
report_dcalc -from [get_pins u1/$from_pin] -to [get_pins u1/$to_pin] -digits 8
puts MELTCALC_DONE
