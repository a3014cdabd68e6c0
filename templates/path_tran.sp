* meltcalc deck: transistor-level path {{top}}, input transition {{slew}} ns, load {{load}} pF
* The input rises then falls; each stage's output is measured at its first crossing (input
* rise) and its second (input fall).
.lib "{{models}}" tt
.temp {{temp}}
{{subckts}}
Vpwr vpwr 0 {{vdd}}
Vin {{in}} 0 PWL(0 0 {{t_r0}} 0 {{t_r1}} {{vdd}} {{t_f0}} {{vdd}} {{t_f1}} 0)
{{instances}}
Cload {{out}} 0 {{load}}p
* Stop at the last measure (see nldm_tran.sp).
.option autostop
.tran {{tmax}} {{tstop}} 0 {{tmax}}
.meas tran t_in_rise WHEN v({{in}})={{v_in_rise}} RISE=1
.meas tran t_in_fall WHEN v({{in}})={{v_in_fall}} FALL=1
{{measures}}
.end
