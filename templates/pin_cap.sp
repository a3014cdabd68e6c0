* meltcalc deck: input pin capacitance of {{cell}} pin {{related_pin}} (output {{pin}} loaded)
* C = charge the input source delivers over each edge's window / VDD. A breakdown source on
* the pin leaks DC current; `comp` carries that current (same expression) so it is taken out
* of the charge: the Liberty capacitance is the capacitive part only.
.lib "{{models}}" tt
.temp {{temp}}
{{subckt}}
Vpwr vpwr 0 {{vdd}}
Vin in 0 PWL(0 0 {{t_r0}} 0 {{t_r1}} {{vdd}} {{t_f0}} {{vdd}} {{t_f1}} 0)
{{side}}
Xdut {{conn}} {{cell}}
Cload out 0 {{load}}p
Bcomp comp 0 V={ {{leak}} }
* The charge is integrated up to t_end, 10 ps before tstop. No `.option autostop`: ngspice 45
* turns it off in any deck with an INTEG (or MIN/MAX/AVG/RMS) measure, so this run always
* goes to tstop.
.tran {{tmax}} {{tstop}} 0 {{tmax}}
.meas tran q_rise INTEG par('i(Vin)+v(comp)') FROM={{t_r0}} TO={{t_f0}}
.meas tran q_fall INTEG par('i(Vin)+v(comp)') FROM={{t_f0}} TO={{t_end}}
.end
