* meltcalc deck: DC transfer of {{cell}} from {{related_pin}} to {{pin}}, finer between sweep points
* Each `dc` below sweeps one interval of the first sweep where the output moved too far for a
* straight line between its ends to stand for the curve; z<j>_<i> is the output at the i-th
* inner point of interval j. Each sweep runs one step past its end (FIND at the last point can
* fail) and starts from its own operating point.
* meltcalc: strict convergence (a warning that gmin or source stepping failed is an error)
.lib "{{models}}" tt
.temp {{temp}}
{{subckt}}
Vpwr vpwr 0 {{vdd}}
Vin in 0 0
{{side}}
Xdut {{conn}} {{cell}}
.control
{{sweeps}}
.endc
.end
