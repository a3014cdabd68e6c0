* meltcalc deck: NLDM transient, one (input_net_transition, total_output_net_capacitance) point
* cell {{cell}}  arc {{related_pin}} -> {{pin}}  input transition {{slew}} ns  load {{load}} pF
* Two copies of the cell side by side, each starting from its own DC operating point: in copy r
* the input rises, in copy f it falls, both from t_r0. Each output edge is thus measured from a
* settled cell (no memory of a previous edge in internal nodes). The edges are measured by
* crossing count, so the measures do not assume the arc's sense: meltcalc reads it off the
* outputs' levels before the edges (v_r_0, v_f_0) and checks it against the function.
.lib "{{models}}" tt
.temp {{temp}}
{{subckt}}
Vpwr vpwr 0 {{vdd}}
{{side}}
Vin_r in_r 0 PWL(0 0 {{t_r0}} 0 {{t_r1}} {{vdd}})
Vin_f in_f 0 PWL(0 {{vdd}} {{t_f0}} {{vdd}} {{t_f1}} 0)
Xdut_r {{conn_r}} {{cell}}
Xdut_f {{conn_f}} {{cell}}
Cload_r out_r 0 {{load}}p
Cload_f out_f 0 {{load}}p
* Stop at the last measure, the far slew threshold of the slower output: the window needs no
* tail, and ngspice 45 can fail its very last step before tstop ("Timestep too small"), which a
* run that ends at its measures never takes. The sense comes from the DC levels at t_r0.
.option autostop
.tran {{tmax}} {{tstop}} 0 {{tmax}}
.meas tran t_in_rise WHEN v(in_r)={{v_in_rise}} RISE=1
.meas tran t_in_fall WHEN v(in_f)={{v_in_fall}} FALL=1
.meas tran v_r_0 FIND v(out_r) AT={{t_r0}}
.meas tran v_f_0 FIND v(out_f) AT={{t_f0}}
.meas tran r_th_rise WHEN v(out_r)={{v_out_rise}} CROSS=1
.meas tran r_th_fall WHEN v(out_r)={{v_out_fall}} CROSS=1
.meas tran r_lo_rise WHEN v(out_r)={{v_lo_rise}} CROSS=1
.meas tran r_hi_rise WHEN v(out_r)={{v_hi_rise}} CROSS=1
.meas tran r_lo_fall WHEN v(out_r)={{v_lo_fall}} CROSS=1
.meas tran r_hi_fall WHEN v(out_r)={{v_hi_fall}} CROSS=1
.meas tran f_th_rise WHEN v(out_f)={{v_out_rise}} CROSS=1
.meas tran f_th_fall WHEN v(out_f)={{v_out_fall}} CROSS=1
.meas tran f_lo_rise WHEN v(out_f)={{v_lo_rise}} CROSS=1
.meas tran f_hi_rise WHEN v(out_f)={{v_hi_rise}} CROSS=1
.meas tran f_lo_fall WHEN v(out_f)={{v_lo_fall}} CROSS=1
.meas tran f_hi_fall WHEN v(out_f)={{v_hi_fall}} CROSS=1
.end
