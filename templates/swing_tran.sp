* meltcalc deck: output swing of {{cell}} from {{related_pin}} to {{pin}}, input transition {{slew}} ns, load {{load}} pF
* The input rises, the cell settles, the input falls, each edge followed by the conservative
* window. v_lo is the lowest output after the edge that drives the output low, v_hi the
* highest after the edge that drives it high ({{sense}}): how far the output swings, to compare
* with the library's output thresholds.
.lib "{{models}}" tt
.temp {{temp}}
{{subckt}}
Vpwr vpwr 0 {{vdd}}
Vin in 0 PWL(0 0 {{t_r0}} 0 {{t_r1}} {{vdd}} {{t_f0}} {{vdd}} {{t_f1}} 0)
{{side}}
Xdut {{conn}} {{cell}}
Cload out 0 {{load}}p
* No .option autostop: ngspice 45 disables it for MIN/MAX measures (with a warning), so the run
* goes to tstop; the measures end 10 ps before it.
.tran {{tmax}} {{tstop}} 0 {{tmax}}
.meas tran v_lo MIN v(out) FROM={{lo_from}} TO={{lo_to}}
.meas tran v_hi MAX v(out) FROM={{hi_from}} TO={{hi_to}}
.end
