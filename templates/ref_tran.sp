* meltcalc reference deck: one cell instance, one input edge
* cell {{cell}}  arc {{related_pin}} -> {{pin}} ({{state}})  input {{edge}}  transition {{slew}} ns  load {{load}} pF
* Independent of characterisation but for the kit's cell netlist: the kit's full combined model
* library, its cell netlist file included whole, supplies from the kit header's voltage_map,
* each side input on a DC source of its own, a fixed 0.5 ps step over a generous window and
* no autostop. The input ramp starts at t0 from the DC operating point. Every output crossing
* is the last one in the window (CROSS=LAST): a glitch on a multi-stage cell before the final
* edge does not count. The direction of the output edge is read from v_before and v_end;
* v_late, a while before v_end, shows whether the output still moves. A damaged variant is a
* copy of the kit's subckt under its own name with the reference's own breakdown source.
.lib "{{models}}" {{section}}
.include "{{netlist}}"
{{copy}}
.temp {{temp}}
{{supplies}}
{{sides}}
Vin in 0 PWL(0 {{v_from}} {{t0}} {{v_from}} {{t1}} {{v_to}})
Xdut {{conn}} {{cell}}
Cload out 0 {{load}}p
.tran {{step}} {{tstop}} 0 {{step}}
.meas tran t_in WHEN v(in)={{v_in}} {{in_edge}}=1
.meas tran v_before FIND v(out) AT={{t0}}
.meas tran v_late FIND v(out) AT={{t_late}}
.meas tran v_end FIND v(out) AT={{t_end}}
.meas tran out_th_rise WHEN v(out)={{v_out_rise}} CROSS=LAST
.meas tran out_th_fall WHEN v(out)={{v_out_fall}} CROSS=LAST
.meas tran out_lo_rise WHEN v(out)={{v_lo_rise}} CROSS=LAST
.meas tran out_hi_rise WHEN v(out)={{v_hi_rise}} CROSS=LAST
.meas tran out_lo_fall WHEN v(out)={{v_lo_fall}} CROSS=LAST
.meas tran out_hi_fall WHEN v(out)={{v_hi_fall}} CROSS=LAST
.end
