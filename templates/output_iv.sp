* meltcalc deck: output I-V of {{cell}} pin {{pin}} with {{related_pin}} held at {{vin}} V
* The current the cell sinks (or sources) at each forced output voltage; used to predict
* where a breakdown current balances the output stage.
.lib "{{models}}" tt
.temp {{temp}}
{{subckt}}
Vpwr vpwr 0 {{vdd}}
Vin in 0 {{vin}}
{{side}}
Vout out 0 0
Xdut {{conn}} {{cell}}
* one step past VDD: FIND at the very last point can fail
.dc Vout 0 {{vend}} {{vstep}}
{{measures}}
.end
