* meltcalc deck: DC transfer of {{cell}} from {{related_pin}} to {{pin}}
.lib "{{models}}" tt
.temp {{temp}}
{{subckt}}
Vpwr vpwr 0 {{vdd}}
Vin in 0 0
{{side}}
Xdut {{conn}} {{cell}}
* the sweep runs one step past VDD: FIND at the very last point can fail
.dc Vin 0 {{vend}} {{vstep}}
.meas dc v_out_lo_in FIND v(out) AT=0
.meas dc v_out_hi_in FIND v(out) AT={{vdd}}
.end
