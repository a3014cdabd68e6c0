* meltcalc deck: small-signal gain of {{cell}} from {{related_pin}} to {{pin}} at DC input points
* At each input voltage, the operating point and an AC analysis at {{freq}} Hz with a unit AC
* input: g_<k> = Re V(out) is dVout/dVin of the DC transfer curve there (at so low a frequency
* no capacitance carries current). Each point starts with `destroy all`, so an analysis that
* fails leaves no plot and its measure fails, never an earlier point's value.
* meltcalc: strict convergence (a warning that gmin or source stepping failed is an error)
.lib "{{models}}" tt
.temp {{temp}}
{{subckt}}
Vpwr vpwr 0 {{vdd}}
Vin in 0 DC 0 AC 1
{{side}}
Xdut {{conn}} {{cell}}
.control
{{points}}
.endc
.end
