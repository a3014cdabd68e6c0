* meltcalc deck: one stage of a path alone, cell {{cell}}, {{path_pin}} {{path_edge}} -> {{out_pin}} {{out_edge}}
* The stage is run again by itself to attribute the path's error: copies of the cell, each with
* its own input sources and lumped load to ground, change one thing at a time from the delay
* calculator's inputs to what ngspice of the whole path saw:
*   copy 0 (table): the calculator's input slew {{calc_slew}} ns and load {{calc_load}} pF;
*   copy 1 (slew): ngspice's input slew {{spice_slew}} ns, the calculator's load;
*   copy 2 (load): ngspice's input slew and the load its fanout drew, {{spice_load}} pF;
*   copy 3 (mis): as copy 2, and the moving side inputs switch too (only when some move).
* Held side inputs: {{held}}. In copies 0-2 the moving ones sit at the levels under which
* {{path_pin}} alone switches {{out_pin}}: {{single}}.
* Delay: the output's first threshold crossing in its direction after the copy's first ramp
* starts (TD), minus the path pin's crossing. Every ramp starts after 0.05 ns from the DC
* operating point; fixed 0.5 ps step, no autostop (every copy runs to the end).
.lib "{{models}}" tt
.temp {{temp}}
{{subckts}}
Vpwr vpwr 0 {{vdd}}
{{copies}}.tran {{tmax}} {{tstop}} 0 {{tmax}}
{{measures}}.end
