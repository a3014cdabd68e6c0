* meltcalc deck: {{cell}} from {{related_pin}} to {{pin}} in a path, input transition {{slew}} ns, load {{load}} pF
* The cell as a stage of a path: a fresh {{driver}} drives its input pin, a fresh {{driver}} loads its
* output, and {{load}} pF loads that. The input rises, the path settles, the input falls. t_* are the
* crossings of the delay threshold at the path's input (in) and end (far) after each edge: the
* path's delay, to set against the delay calculator's on the same three stages. i_lo and i_hi
* are the DC current the cell's input pin draws from its driver (through Vpin) with the path's
* input low and high, settled before each edge: what an NLDM table, made with an ideal source
* on the pin, does not hold. v_* are the breakdown source's gate and drain at the same instants.
.lib "{{models}}" tt
.temp {{temp}}
{{subckt}}
{{driver_subckt}}
Vpwr vpwr 0 {{vdd}}
Vin in 0 PWL(0 0 {{t_r0}} 0 {{t_r1}} {{vdd}} {{t_f0}} {{vdd}} {{t_f1}} 0)
{{side}}
Xdrv {{drv_conn}} {{driver}}
Vpin drv in_p 0
Xdut {{conn}} {{cell}}
Xld {{ld_conn}} {{driver}}
Cload far 0 {{load}}p
* Stop at the last measure (see nldm_tran.sp).
.option autostop
.tran {{tmax}} {{tstop}} 0 {{tmax}}
.meas tran i_lo FIND i(Vpin) AT={{t_before_rise}}
.meas tran i_hi FIND i(Vpin) AT={{t_before_fall}}
{{v_meas}}
.meas tran t_in_rise WHEN v(in)={{v_in_rise}} RISE=1
.meas tran t_in_fall WHEN v(in)={{v_in_fall}} FALL=1
.meas tran t_far_rise WHEN v(far)={{v_far_rise}} CROSS=1 TD={{t_r0}}
.meas tran t_far_fall WHEN v(far)={{v_far_fall}} CROSS=1 TD={{t_f0}}
.end
