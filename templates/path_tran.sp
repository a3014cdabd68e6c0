* meltcalc deck: transistor-level path {{top}} from {{from}} to {{to}}, input transition {{slew}} ns, load {{load}} pF
* The input rises, the netlist settles, the input falls. Every other input is held at its case
* constant, every output port carries the load. Each net that switches is measured at its first
* threshold crossing, in the direction its cells' functions give, after each input edge starts
* (TD); the path's output also at the slew thresholds.
* Nodes are numbered (any net name is safe in ngspice); their netlist names:
{{names}}.lib "{{models}}" tt
.temp {{temp}}
{{subckts}}
Vpwr vpwr 0 {{vdd}}
Vin {{in}} 0 PWL(0 0 {{t_r0}} 0 {{t_r1}} {{vdd}} {{t_f0}} {{vdd}} {{t_f1}} 0)
{{holds}}{{instances}}{{loads}}* Stop at the last measure (see nldm_tran.sp).
.option autostop
.tran {{tmax}} {{tstop}} 0 {{tmax}}
.meas tran t_in_rise WHEN v({{in}})={{v_in_rise}} RISE=1
.meas tran t_in_fall WHEN v({{in}})={{v_in_fall}} FALL=1
{{measures}}.end
