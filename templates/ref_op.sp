* meltcalc reference deck: DC operating points of {{dut}} ({{cell}} in the kit)
* The output of each state at given input voltages, played back against characterisation's
* DC transfer curves. Shares only the kit's netlist with characterisation: the kit's full
* model library, the kit's cell file included whole, supplies and temperature from the kit's
* Liberty header. Outputs are left unloaded, each on a node of its own (out_<pin>).
* Every input has its own DC source; the control block steps through (input swept, output
* read, side levels) and the input voltages, one `op` per point. Each point starts with
* `destroy all`, so an analysis that fails leaves no plot and its `print` fails (never an
* earlier point's value). numdgt: print rounding stays far below ngspice's own tolerances.
.lib "{{models}}" tt
.include "{{cells}}"
{{copy}}
.temp {{temp}}
{{supplies}}
{{inputs}}
Xdut {{conn}} {{dut}}
.control
set numdgt=12
{{steps}}
.endc
.end
