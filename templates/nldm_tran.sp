* meltcalc deck: NLDM transient, one (input_net_transition, total_output_net_capacitance) point
* cell {{cell}}  arc {{related_pin}} -> {{pin}}  input transition {{slew}} ns  load {{load}} pF
* Input rises at t_r0..t_r1 and falls at t_f0..t_f1; each output edge is measured by crossing
* count, so the measures do not assume the arc's sense: meltcalc reads it off v_out_*.
.lib "{{models}}" tt
.temp {{temp}}
{{subckt}}
Vpwr vpwr 0 {{vdd}}
Vin in 0 PWL(0 0 {{t_r0}} 0 {{t_r1}} {{vdd}} {{t_f0}} {{vdd}} {{t_f1}} 0)
{{side}}
Xdut {{conn}} {{cell}}
Cload out 0 {{load}}p
.tran {{tmax}} {{tstop}} 0 {{tmax}}
.meas tran t_in_rise WHEN v(in)={{v_in_rise}} RISE=1
.meas tran t_in_fall WHEN v(in)={{v_in_fall}} FALL=1
.meas tran v_out_0 FIND v(out) AT={{t_r0}}
.meas tran v_out_1 FIND v(out) AT={{t_f0}}
.meas tran v_out_2 FIND v(out) AT={{t_end}}
.meas tran t1_th_rise WHEN v(out)={{v_out_rise}} CROSS=1
.meas tran t1_th_fall WHEN v(out)={{v_out_fall}} CROSS=1
.meas tran t1_lo_rise WHEN v(out)={{v_lo_rise}} CROSS=1
.meas tran t1_hi_rise WHEN v(out)={{v_hi_rise}} CROSS=1
.meas tran t1_lo_fall WHEN v(out)={{v_lo_fall}} CROSS=1
.meas tran t1_hi_fall WHEN v(out)={{v_hi_fall}} CROSS=1
.meas tran t2_th_rise WHEN v(out)={{v_out_rise}} CROSS=2
.meas tran t2_th_fall WHEN v(out)={{v_out_fall}} CROSS=2
.meas tran t2_lo_rise WHEN v(out)={{v_lo_rise}} CROSS=2
.meas tran t2_hi_rise WHEN v(out)={{v_hi_rise}} CROSS=2
.meas tran t2_lo_fall WHEN v(out)={{v_lo_fall}} CROSS=2
.meas tran t2_hi_fall WHEN v(out)={{v_hi_fall}} CROSS=2
.end
