# Paths with one damaged stage

Written by `tests/signoff_damaged_paths.rs` on the cases of `tests/cases/paths.tsv` that instantiate a damaged variant (driver and load fresh), at tt: the arrival at `to` after each input edge of `from`, side inputs held. calc and OpenSTA read the eight fresh libraries and the damaged Liberty. *ngspice* runs the whole transistor-level netlist with the damaged cell's breakdown source as characterised: its current leaves the gate node. *control* is the same netlist with that source drawing its current from ground, still set by V(gate, drain). Bounds: calc vs OpenSTA 0.1 %, calc and OpenSTA vs ngspice 10 %; the control is a measurement.

Where the damaged device's gate is a pin of its cell, the gate's driver supplies the source's current, which NLDM cannot see (the cell was characterised from an ideal source, the driver's tables without it); the control takes it off the driver, so *driver's current* = (control - ngspice) / ngspice is the part of calc's error that current makes, and calc vs control what is left (calc vs ngspice = driver's current + calc vs control, to first order). Where the gate is an internal node, no source current crosses the cell's pins: the cell's own stage supplies it, as it did when the damaged cell was characterised, so calc answers to ngspice, and the control removes a current the damaged Liberty already holds.

| case | damaged (gate) | input edge | calc (ns) | OpenSTA (ns) | ngspice (ns) | control (ns) | calc vs OpenSTA | OpenSTA vs ngspice | calc vs ngspice | driver's current | calc vs control |
|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_chain11_p1 | inv_2__obd_p1_x0 (A pin) | in rise -> out fall | 0.30405 | 0.30405 | 0.29741 | 0.30318 | -7.3e-6 % | +2.24 % | +2.24 % | +1.94 % | +0.29 % |
| inv_chain11_p1 | inv_2__obd_p1_x0 (A pin) | in fall -> out rise | 0.33561 | 0.33561 | 0.33527 | 0.33829 | -7.6e-6 % | +0.10 % | +0.10 % | +0.90 % | -0.79 % |
| mixed8_p1 | fa_1__obd_p1_x24 (a_76_199# internal) | in rise -> y fall | 0.59306 | 0.59306 | 0.58102 | 0.61343 | -4.5e-6 % | +2.07 % | +2.07 % | none | -3.32 % |
| mixed8_p1 | fa_1__obd_p1_x24 (a_76_199# internal) | in fall -> y rise | 0.87068 | 0.87068 | 0.85275 | 0.90681 | +3.1e-7 % | +2.10 % | +2.10 % | none | -3.98 % |
| mixed8_p1_nor | nor2_4__obd_p1_x1 (A pin) | in rise -> y fall | 0.62496 | 0.62496 | 0.60541 | 0.61598 | +4.9e-6 % | +3.23 % | +3.23 % | +1.74 % | +1.46 % |
| mixed8_p1_nor | nor2_4__obd_p1_x1 (A pin) | in fall -> y rise | 0.92458 | 0.92458 | 0.86484 | 0.90447 | +4.6e-6 % | +6.91 % | +6.91 % | +4.58 % | +2.22 % |
