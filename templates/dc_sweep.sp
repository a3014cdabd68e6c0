* meltcalc deck: DC transfer of {{cell}} from {{related_pin}} to {{pin}}, swept up then down
* The input steps {{vstep}} V from 0 to one step past VDD, then back to one step below 0 (FIND
* at a sweep's very last point can fail). Each sweep starts from the operating point of its
* first value and follows the previous point, so a second solution (hysteresis, a wrong
* operating point) shows as a difference between up_<k> and dn_<k>, the output at k steps.
* meltcalc: strict convergence (a warning that gmin or source stepping failed is an error)
.lib "{{models}}" tt
.temp {{temp}}
{{subckt}}
Vpwr vpwr 0 {{vdd}}
Vin in 0 0
{{side}}
Xdut {{conn}} {{cell}}
.control
dc Vin 0 {{vend}} {{vstep}}
{{up}}
dc Vin {{vend}} {{vbelow}} -{{vstep}}
{{down}}
.endc
.end
