# One instance u1 of the cell between an input port and an output port; report_dcalc prints,
# for each edge of the arc from_pin -> to_pin, the table lookup OpenSTA did (delay and slew).
# meltcalc prepends:  set lib, verilog, top, from_pin, to_pin, slew (ns), load (pF)

meltcalc_design [list $lib] $verilog $top $slew $load {}
report_dcalc -from [get_pins u1/$from_pin] -to [get_pins u1/$to_pin] -digits 8
puts MELTCALC_DONE
