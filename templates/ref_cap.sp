* meltcalc reference deck: small-signal input capacitance of {{dut}} ({{cell}} in the kit)
* C(V) = -Im(I(Vin)) / (2 pi f V_ac) at DC bias points of one input from 0 to VDD, the other
* inputs at the levels of the state; integrated over the bias by the caller (Q = int C dV).
* Shares only the kit's netlist with characterisation: the kit's full model library, the
* kit's cell file included whole, supplies and temperature from the kit's Liberty header.
* Outputs are left unloaded: the settled charge does not depend on the load, and without it
* the output stays quasi-static at {{freq}} Hz even where the gain peaks.
* Every input has its own source; a CCVS turns that source's current into a node voltage,
* since `meas ac` reads vi() of a node. One copy of the cell: the control block steps through
* (input, side levels, bias), one AC analysis per step. Each step starts with `destroy all`, so
* an analysis that fails leaves no plot and its measure fails (never an earlier step's value).
.lib "{{models}}" tt
.include "{{cells}}"
{{copy}}
.temp {{temp}}
{{supplies}}
{{inputs}}
Xdut {{conn}} {{dut}}
.save {{saves}}
.control
{{steps}}
.endc
.end
