# Damaged variants

Breakdown variants are named stress scenarios applied to sky130 devices, not a claim about sky130 silicon.

- meltcalc 0.1.0 with ngspice-45 : Circuit level simulation program, corner tt_025C_1v80
- job: --cell all --level all

VOL is the highest and VOH the lowest DC output level over the cell's arc states (input at a rail, side inputs at their state). The change columns give, per table class, the largest |change| against the fresh cell over every timing group and grid point, in ps, and in % of the fresh value at that point. A variant is not timable when a state's output does not cross one of the library's output thresholds (50 % delay, 20/80 % slew), and not timable in a path when, as the middle stage of a three-stage path (a fresh inv_2 before and after it), the delay calculator misses ngspice by more than the path bound at one of the checked points, or when its breakdown source has a terminal on an input pin, whose driver then supplies the source's DC current (its delay depends on the driver, which Liberty does not carry; decided from the netlist, with no in-path run); no Liberty is written for either.

| cell | level | device | status | VOL (V) | VOH (V) | cell_rise ps (%) | cell_fall ps (%) | rise_transition ps (%) | fall_transition ps (%) |
|---|---|---|---|---|---|---|---|---|---|
| inv_2 | fresh |  | written | 0.000 | 1.800 | - | - | - | - |
| inv_2 | P1 | X0 | not timable in a path | 0.122 | 1.757 | -150.9 (-12 %) | -22.9 (-4 %) | +28.0 (+2 %) | +45.5 (+5 %) |
| inv_2 | P2 | X0 | not timable | 0.621 | 1.704 | - | - | - | - |
| inv_2 | P3 | X0 | not timable | 0.577 | 1.494 | - | - | - | - |
| inv_2 | N1 | X1 | not timable | 0.037 | 1.381 | - | - | - | - |
| inv_2 | N2 | X1 | not timable | 0.036 | 1.106 | - | - | - | - |
| inv_2 | N3 | X1 | not timable | 0.028 | 0.922 | - | - | - | - |
| nand3_1 | fresh |  | written | 0.000 | 1.800 | - | - | - | - |
| nand3_1 | P1 | X3 | not timable | 0.369 | 1.721 | - | - | - | - |
| nand3_1 | P2 | X3 | not timable | 1.072 | 1.617 | - | - | - | - |
| nand3_1 | P3 | X3 | not timable | 1.219 | 1.247 | - | - | - | - |
| nand3_1 | N1 | X0 | not timable | 0.161 | 1.244 | - | - | - | - |
| nand3_1 | N2 | X0 | not timable | 0.176 | 0.976 | - | - | - | - |
| nand3_1 | N3 | X0 | not timable | 0.143 | 0.784 | - | - | - | - |
| nor2_4 | fresh |  | written | 0.000 | 1.800 | - | - | - | - |
| nor2_4 | P1 | X1 | not timable in a path | 0.069 | 1.757 | -67.5 (-7 %) | -34.0 (-5 %) | +18.4 (+1 %) | +34.0 (+6 %) |
| nor2_4 | P2 | X1 | not timable | 0.398 | 1.705 | - | - | - | - |
| nor2_4 | P3 | X1 | not timable in a path | 0.313 | 1.501 | -364.9 (-23 %) | -312.8 (-48 %) | +1281.7 (+95 %) | +626.3 (+540 %) |
| nor2_4 | N1 | X2 | not timable in a path | 0.001 | 1.506 | +762.4 (+47 %) | -126.0 (-19 %) | +1233.7 (+93 %) | +212.2 (+40 %) |
| nor2_4 | N2 | X2 | not timable | 0.002 | 1.244 | - | - | - | - |
| nor2_4 | N3 | X2 | not timable | 0.001 | 1.077 | - | - | - | - |
| a21oi_2 | fresh |  | written | 0.000 | 1.800 | - | - | - | - |
| a21oi_2 | P1 | X10 | not timable in a path | 0.198 | 1.721 | -662.7 (-41 %) | -62.9 (-10 %) | +392.9 (+79 %) | +162.1 (+92 %) |
| a21oi_2 | P2 | X10 | not timable | 0.788 | 1.619 | - | - | - | - |
| a21oi_2 | P3 | X10 | not timable | 0.823 | 1.262 | - | - | - | - |
| a21oi_2 | N1 | X1 | not timable | 0.002 | 1.381 | - | - | - | - |
| a21oi_2 | N2 | X1 | not timable | 0.006 | 1.106 | - | - | - | - |
| a21oi_2 | N3 | X1 | not timable | 0.005 | 0.922 | - | - | - | - |
| o2bb2ai_1 | fresh |  | written | 0.000 | 1.800 | - | - | - | - |
| o2bb2ai_1 | P1 | X9 | not timable in a path | 0.231 | 1.727 | -875.6 (-49 %) | -72.8 (-8 %) | +465.3 (+56 %) | +255.1 (+189 %) |
| o2bb2ai_1 | P2 | X9 | not timable | 0.799 | 1.624 | - | - | - | - |
| o2bb2ai_1 | P3 | X9 | not timable | 0.941 | 1.242 | - | - | - | - |
| o2bb2ai_1 | N1 | X1 | not timable | 0.120 | 1.112 | - | - | - | - |
| o2bb2ai_1 | N2 | X1 | not timable | 0.127 | 0.858 | - | - | - | - |
| o2bb2ai_1 | N3 | X1 | not timable | 0.101 | 0.663 | - | - | - | - |
| mux2i_1 | fresh |  | written | 0.000 | 1.800 | - | - | - | - |
| mux2i_1 | P1 | X9 | not timable in a path | 0.302 | 1.663 | -942.4 (-55 %) | -154.1 (-17 %) | +852.9 (+108 %) | +601.6 (+305 %) |
| mux2i_1 | P2 | X9 | not timable | 0.987 | 1.472 | - | - | - | - |
| mux2i_1 | P3 | X9 | not timable | 1.106 | 0.916 | - | - | - | - |
| mux2i_1 | N1 | X2 | not timable | 0.120 | 1.112 | - | - | - | - |
| mux2i_1 | N2 | X2 | not timable | 0.127 | 0.858 | - | - | - | - |
| mux2i_1 | N3 | X2 | not timable | 0.101 | 0.663 | - | - | - | - |
| xor2_1 | fresh |  | written | 0.000 | 1.800 | - | - | - | - |
| xor2_1 | P1 | X9 | not timable in a path | 0.203 | 1.790 | -258.0 (-14 %) | +319.2 (+91 %) | +90.6 (+12 %) | +208.9 (+37 %) |
| xor2_1 | P2 | X9 | not timable | 0.846 | 1.704 | - | - | - | - |
| xor2_1 | P3 | X9 | not timable | 0.909 | 1.408 | - | - | - | - |
| xor2_1 | N1 | X4 | not timable | 0.003 | 1.244 | - | - | - | - |
| xor2_1 | N2 | X4 | not timable | 0.011 | 0.976 | - | - | - | - |
| xor2_1 | N3 | X4 | not timable | 0.009 | 0.784 | - | - | - | - |
| fa_1 | fresh |  | written | 0.000 | 1.800 | - | - | - | - |
| fa_1 | P1 | X24 | not timable in a path | 0.060 | 1.731 | -245.1 (-17 %) | -224.2 (-30 %) | +78.0 (+113 %) | +153.3 (+23 %) |
| fa_1 | P2 | X24 | not timable | 0.522 | 1.626 | - | - | - | - |
| fa_1 | P3 | X24 | not timable | 0.701 | 1.223 | - | - | - | - |
| fa_1 | N1 | X25 | not timable | 0.029 | 1.386 | - | - | - | - |
| fa_1 | N2 | X25 | not timable | 0.041 | 1.168 | - | - | - | - |
| fa_1 | N3 | X25 | not timable | 0.034 | 0.989 | - | - | - | - |

## Not timable: why

- sky130_fd_sc_hd__inv_2__obd_p1_x0 (P1 on X0): the breakdown source on X0 (gate on pin A) draws DC current from pin A's driver; its delay depends on the driver's strength and fanout, which Liberty does not carry, so it is not written for path use (decided from the netlist: no in-path run)
- sky130_fd_sc_hd__inv_2__obd_p2_x0 (P2 on X0): A -> Y: VOL 0.6213 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.6213 V at or above slew_lower_threshold_pct_fall (0.3600 V)
- sky130_fd_sc_hd__inv_2__obd_p3_x0 (P3 on X0): A -> Y: VOL 0.5774 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.5774 V at or above slew_lower_threshold_pct_fall (0.3600 V)
- sky130_fd_sc_hd__inv_2__obd_n1_x1 (N1 on X1): A -> Y: VOH 1.3814 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.3814 V at or below slew_upper_threshold_pct_fall (1.4400 V)
- sky130_fd_sc_hd__inv_2__obd_n2_x1 (N2 on X1): A -> Y: VOH 1.1062 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.1062 V at or below slew_upper_threshold_pct_fall (1.4400 V)
- sky130_fd_sc_hd__inv_2__obd_n3_x1 (N3 on X1): A -> Y: VOH 0.9219 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 0.9219 V at or below slew_upper_threshold_pct_fall (1.4400 V)
- sky130_fd_sc_hd__nand3_1__obd_p1_x3 (P1 on X3): A -> Y when B&C: VOL 0.3686 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.3686 V at or above slew_lower_threshold_pct_fall (0.3600 V); B -> Y when A&C: VOL 0.3686 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.3686 V at or above slew_lower_threshold_pct_fall (0.3600 V); C -> Y when A&B: VOL 0.3686 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.3686 V at or above slew_lower_threshold_pct_fall (0.3600 V)
- sky130_fd_sc_hd__nand3_1__obd_p2_x3 (P2 on X3): A -> Y when B&C: VOL 1.0719 V at or above output_threshold_pct_rise (0.9000 V), VOL 1.0719 V at or above output_threshold_pct_fall (0.9000 V), VOL 1.0719 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 1.0719 V at or above slew_lower_threshold_pct_fall (0.3600 V); B -> Y when A&C: VOL 1.0719 V at or above output_threshold_pct_rise (0.9000 V), VOL 1.0719 V at or above output_threshold_pct_fall (0.9000 V), VOL 1.0719 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 1.0719 V at or above slew_lower_threshold_pct_fall (0.3600 V); C -> Y when A&B: VOL 1.0719 V at or above output_threshold_pct_rise (0.9000 V), VOL 1.0719 V at or above output_threshold_pct_fall (0.9000 V), VOL 1.0719 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 1.0719 V at or above slew_lower_threshold_pct_fall (0.3600 V)
- sky130_fd_sc_hd__nand3_1__obd_p3_x3 (P3 on X3): A -> Y when B&C: VOL 1.2188 V at or above output_threshold_pct_rise (0.9000 V), VOL 1.2188 V at or above output_threshold_pct_fall (0.9000 V), VOL 1.2188 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 1.2188 V at or above slew_lower_threshold_pct_fall (0.3600 V), VOH 1.2470 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.2470 V at or below slew_upper_threshold_pct_fall (1.4400 V); B -> Y when A&C: VOL 1.2188 V at or above output_threshold_pct_rise (0.9000 V), VOL 1.2188 V at or above output_threshold_pct_fall (0.9000 V), VOL 1.2188 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 1.2188 V at or above slew_lower_threshold_pct_fall (0.3600 V); C -> Y when A&B: VOL 1.2188 V at or above output_threshold_pct_rise (0.9000 V), VOL 1.2188 V at or above output_threshold_pct_fall (0.9000 V), VOL 1.2188 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 1.2188 V at or above slew_lower_threshold_pct_fall (0.3600 V)
- sky130_fd_sc_hd__nand3_1__obd_n1_x0 (N1 on X0): A -> Y when B&C: VOH 1.2445 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.2445 V at or below slew_upper_threshold_pct_fall (1.4400 V)
- sky130_fd_sc_hd__nand3_1__obd_n2_x0 (N2 on X0): A -> Y when B&C: VOH 0.9756 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 0.9756 V at or below slew_upper_threshold_pct_fall (1.4400 V)
- sky130_fd_sc_hd__nand3_1__obd_n3_x0 (N3 on X0): A -> Y when B&C: VOH 0.7842 V at or below output_threshold_pct_rise (0.9000 V), VOH 0.7842 V at or below output_threshold_pct_fall (0.9000 V), VOH 0.7842 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 0.7842 V at or below slew_upper_threshold_pct_fall (1.4400 V)
- sky130_fd_sc_hd__nor2_4__obd_p1_x1 (P1 on X1): the breakdown source on X1 (gate on pin A) draws DC current from pin A's driver; its delay depends on the driver's strength and fanout, which Liberty does not carry, so it is not written for path use (decided from the netlist: no in-path run)
- sky130_fd_sc_hd__nor2_4__obd_p2_x1 (P2 on X1): A -> Y when !B: VOL 0.3977 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.3977 V at or above slew_lower_threshold_pct_fall (0.3600 V)
- sky130_fd_sc_hd__nor2_4__obd_p3_x1 (P3 on X1): the breakdown source on X1 (gate on pin A) draws DC current from pin A's driver; its delay depends on the driver's strength and fanout, which Liberty does not carry, so it is not written for path use (decided from the netlist: no in-path run)
- sky130_fd_sc_hd__nor2_4__obd_n1_x2 (N1 on X2): the breakdown source on X2 (gate on pin A) draws DC current from pin A's driver; its delay depends on the driver's strength and fanout, which Liberty does not carry, so it is not written for path use (decided from the netlist: no in-path run)
- sky130_fd_sc_hd__nor2_4__obd_n2_x2 (N2 on X2): A -> Y when !B: VOH 1.2445 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.2445 V at or below slew_upper_threshold_pct_fall (1.4400 V); B -> Y when !A: VOH 1.2445 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.2445 V at or below slew_upper_threshold_pct_fall (1.4400 V)
- sky130_fd_sc_hd__nor2_4__obd_n3_x2 (N3 on X2): A -> Y when !B: VOH 1.0773 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.0773 V at or below slew_upper_threshold_pct_fall (1.4400 V); B -> Y when !A: VOH 1.0773 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.0773 V at or below slew_upper_threshold_pct_fall (1.4400 V)
- sky130_fd_sc_hd__a21oi_2__obd_p1_x10 (P1 on X10): the breakdown source on X10 (gate on pin A1) draws DC current from pin A1's driver; its delay depends on the driver's strength and fanout, which Liberty does not carry, so it is not written for path use (decided from the netlist: no in-path run)
- sky130_fd_sc_hd__a21oi_2__obd_p2_x10 (P2 on X10): A1 -> Y when A2&!B1: VOL 0.7877 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.7877 V at or above slew_lower_threshold_pct_fall (0.3600 V); A2 -> Y when A1&!B1: VOL 0.7877 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.7877 V at or above slew_lower_threshold_pct_fall (0.3600 V); B1 -> Y when A1&!A2: VOL 0.6213 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.6213 V at or above slew_lower_threshold_pct_fall (0.3600 V)
- sky130_fd_sc_hd__a21oi_2__obd_p3_x10 (P3 on X10): A1 -> Y when A2&!B1: VOL 0.8230 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.8230 V at or above slew_lower_threshold_pct_fall (0.3600 V), VOH 1.2623 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.2623 V at or below slew_upper_threshold_pct_fall (1.4400 V); A2 -> Y when A1&!B1: VOL 0.8230 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.8230 V at or above slew_lower_threshold_pct_fall (0.3600 V); B1 -> Y when !A1&!A2: VOH 1.3747 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.3747 V at or below slew_upper_threshold_pct_fall (1.4400 V); B1 -> Y when !A1&A2: VOH 1.2623 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.2623 V at or below slew_upper_threshold_pct_fall (1.4400 V); B1 -> Y when A1&!A2: VOL 0.5774 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.5774 V at or above slew_lower_threshold_pct_fall (0.3600 V)
- sky130_fd_sc_hd__a21oi_2__obd_n1_x1 (N1 on X1): A1 -> Y when A2&!B1: VOH 1.3814 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.3814 V at or below slew_upper_threshold_pct_fall (1.4400 V); B1 -> Y when !A1&A2: VOH 1.3814 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.3814 V at or below slew_upper_threshold_pct_fall (1.4400 V)
- sky130_fd_sc_hd__a21oi_2__obd_n2_x1 (N2 on X1): A1 -> Y when A2&!B1: VOH 1.1062 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.1062 V at or below slew_upper_threshold_pct_fall (1.4400 V); B1 -> Y when !A1&!A2: VOH 1.2445 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.2445 V at or below slew_upper_threshold_pct_fall (1.4400 V); B1 -> Y when !A1&A2: VOH 1.1062 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.1062 V at or below slew_upper_threshold_pct_fall (1.4400 V)
- sky130_fd_sc_hd__a21oi_2__obd_n3_x1 (N3 on X1): A1 -> Y when A2&!B1: VOH 0.9219 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 0.9219 V at or below slew_upper_threshold_pct_fall (1.4400 V); B1 -> Y when !A1&!A2: VOH 1.0773 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.0773 V at or below slew_upper_threshold_pct_fall (1.4400 V); B1 -> Y when !A1&A2: VOH 0.9219 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 0.9219 V at or below slew_upper_threshold_pct_fall (1.4400 V)
- sky130_fd_sc_hd__o2bb2ai_1__obd_p1_x9 (P1 on X9): in a path (sky130_fd_sc_hd__inv_2 -> cell -> sky130_fd_sc_hd__inv_2): worst -23.2 % at B2 -> Y when !A1_N&!A2_N&!B1 (0.01 ns input fall, 0.05 pF; calc 0.28228 ns, ngspice 0.36760 ns), bound 10 %; largest DC pin current -0.0 uA
- sky130_fd_sc_hd__o2bb2ai_1__obd_p2_x9 (P2 on X9): A1_N -> Y when A2_N&!B1&B2: VOL 0.6938 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.6938 V at or above slew_lower_threshold_pct_fall (0.3600 V); A1_N -> Y when A2_N&B1&!B2: VOL 0.6938 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.6938 V at or above slew_lower_threshold_pct_fall (0.3600 V); A1_N -> Y when A2_N&B1&B2: VOL 0.6305 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.6305 V at or above slew_lower_threshold_pct_fall (0.3600 V); A2_N -> Y when A1_N&!B1&B2: VOL 0.6938 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.6938 V at or above slew_lower_threshold_pct_fall (0.3600 V); A2_N -> Y when A1_N&B1&!B2: VOL 0.6938 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.6938 V at or above slew_lower_threshold_pct_fall (0.3600 V); A2_N -> Y when A1_N&B1&B2: VOL 0.6305 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.6305 V at or above slew_lower_threshold_pct_fall (0.3600 V); B1 -> Y when !A1_N&!A2_N&!B2: VOL 0.7988 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.7988 V at or above slew_lower_threshold_pct_fall (0.3600 V); B1 -> Y when !A1_N&A2_N&!B2: VOL 0.6938 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.6938 V at or above slew_lower_threshold_pct_fall (0.3600 V); B1 -> Y when A1_N&!A2_N&!B2: VOL 0.6938 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.6938 V at or above slew_lower_threshold_pct_fall (0.3600 V); B2 -> Y when !A1_N&!A2_N&!B1: VOL 0.7988 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.7988 V at or above slew_lower_threshold_pct_fall (0.3600 V); B2 -> Y when !A1_N&A2_N&!B1: VOL 0.6938 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.6938 V at or above slew_lower_threshold_pct_fall (0.3600 V); B2 -> Y when A1_N&!A2_N&!B1: VOL 0.6938 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.6938 V at or above slew_lower_threshold_pct_fall (0.3600 V)
- sky130_fd_sc_hd__o2bb2ai_1__obd_p3_x9 (P3 on X9): A1_N -> Y when A2_N&!B1&B2: VOL 0.8518 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.8518 V at or above slew_lower_threshold_pct_fall (0.3600 V), VOH 1.2417 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.2417 V at or below slew_upper_threshold_pct_fall (1.4400 V); A1_N -> Y when A2_N&B1&!B2: VOL 0.8518 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.8518 V at or above slew_lower_threshold_pct_fall (0.3600 V), VOH 1.2417 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.2417 V at or below slew_upper_threshold_pct_fall (1.4400 V); A1_N -> Y when A2_N&B1&B2: VOL 0.7844 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.7844 V at or above slew_lower_threshold_pct_fall (0.3600 V), VOH 1.2417 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.2417 V at or below slew_upper_threshold_pct_fall (1.4400 V); A2_N -> Y when A1_N&!B1&B2: VOL 0.8518 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.8518 V at or above slew_lower_threshold_pct_fall (0.3600 V), VOH 1.2417 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.2417 V at or below slew_upper_threshold_pct_fall (1.4400 V); A2_N -> Y when A1_N&B1&!B2: VOL 0.8518 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.8518 V at or above slew_lower_threshold_pct_fall (0.3600 V), VOH 1.2417 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.2417 V at or below slew_upper_threshold_pct_fall (1.4400 V); A2_N -> Y when A1_N&B1&B2: VOL 0.7844 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.7844 V at or above slew_lower_threshold_pct_fall (0.3600 V), VOH 1.2417 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.2417 V at or below slew_upper_threshold_pct_fall (1.4400 V); B1 -> Y when !A1_N&!A2_N&!B2: VOL 0.9415 V at or above output_threshold_pct_rise (0.9000 V), VOL 0.9415 V at or above output_threshold_pct_fall (0.9000 V), VOL 0.9415 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.9415 V at or above slew_lower_threshold_pct_fall (0.3600 V); B1 -> Y when !A1_N&A2_N&!B2: VOL 0.8518 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.8518 V at or above slew_lower_threshold_pct_fall (0.3600 V); B1 -> Y when A1_N&!A2_N&!B2: VOL 0.8518 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.8518 V at or above slew_lower_threshold_pct_fall (0.3600 V); B2 -> Y when !A1_N&!A2_N&!B1: VOL 0.9415 V at or above output_threshold_pct_rise (0.9000 V), VOL 0.9415 V at or above output_threshold_pct_fall (0.9000 V), VOL 0.9415 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.9415 V at or above slew_lower_threshold_pct_fall (0.3600 V); B2 -> Y when !A1_N&A2_N&!B1: VOL 0.8518 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.8518 V at or above slew_lower_threshold_pct_fall (0.3600 V); B2 -> Y when A1_N&!A2_N&!B1: VOL 0.8518 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.8518 V at or above slew_lower_threshold_pct_fall (0.3600 V)
- sky130_fd_sc_hd__o2bb2ai_1__obd_n1_x1 (N1 on X1): A1_N -> Y when A2_N&B1&!B2: VOH 1.2445 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.2445 V at or below slew_upper_threshold_pct_fall (1.4400 V); A2_N -> Y when A1_N&B1&!B2: VOH 1.2445 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.2445 V at or below slew_upper_threshold_pct_fall (1.4400 V); B1 -> Y when !A1_N&!A2_N&!B2: VOH 1.1123 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.1123 V at or below slew_upper_threshold_pct_fall (1.4400 V); B1 -> Y when !A1_N&A2_N&!B2: VOH 1.1123 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.1123 V at or below slew_upper_threshold_pct_fall (1.4400 V); B1 -> Y when A1_N&!A2_N&!B2: VOH 1.1123 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.1123 V at or below slew_upper_threshold_pct_fall (1.4400 V); B2 -> Y when !A1_N&!A2_N&!B1: VOH 1.1123 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.1123 V at or below slew_upper_threshold_pct_fall (1.4400 V); B2 -> Y when !A1_N&A2_N&!B1: VOH 1.1123 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.1123 V at or below slew_upper_threshold_pct_fall (1.4400 V); B2 -> Y when A1_N&!A2_N&!B1: VOH 1.1123 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.1123 V at or below slew_upper_threshold_pct_fall (1.4400 V)
- sky130_fd_sc_hd__o2bb2ai_1__obd_n2_x1 (N2 on X1): A1_N -> Y when A2_N&B1&!B2: VOH 0.9756 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 0.9756 V at or below slew_upper_threshold_pct_fall (1.4400 V); A2_N -> Y when A1_N&B1&!B2: VOH 0.9756 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 0.9756 V at or below slew_upper_threshold_pct_fall (1.4400 V); B1 -> Y when !A1_N&!A2_N&!B2: VOH 0.8580 V at or below output_threshold_pct_rise (0.9000 V), VOH 0.8580 V at or below output_threshold_pct_fall (0.9000 V), VOH 0.8580 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 0.8580 V at or below slew_upper_threshold_pct_fall (1.4400 V); B1 -> Y when !A1_N&A2_N&!B2: VOH 0.8580 V at or below output_threshold_pct_rise (0.9000 V), VOH 0.8580 V at or below output_threshold_pct_fall (0.9000 V), VOH 0.8580 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 0.8580 V at or below slew_upper_threshold_pct_fall (1.4400 V); B1 -> Y when A1_N&!A2_N&!B2: VOH 0.8580 V at or below output_threshold_pct_rise (0.9000 V), VOH 0.8580 V at or below output_threshold_pct_fall (0.9000 V), VOH 0.8580 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 0.8580 V at or below slew_upper_threshold_pct_fall (1.4400 V); B2 -> Y when !A1_N&!A2_N&!B1: VOH 0.8580 V at or below output_threshold_pct_rise (0.9000 V), VOH 0.8580 V at or below output_threshold_pct_fall (0.9000 V), VOH 0.8580 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 0.8580 V at or below slew_upper_threshold_pct_fall (1.4400 V); B2 -> Y when !A1_N&A2_N&!B1: VOH 0.8580 V at or below output_threshold_pct_rise (0.9000 V), VOH 0.8580 V at or below output_threshold_pct_fall (0.9000 V), VOH 0.8580 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 0.8580 V at or below slew_upper_threshold_pct_fall (1.4400 V); B2 -> Y when A1_N&!A2_N&!B1: VOH 0.8580 V at or below output_threshold_pct_rise (0.9000 V), VOH 0.8580 V at or below output_threshold_pct_fall (0.9000 V), VOH 0.8580 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 0.8580 V at or below slew_upper_threshold_pct_fall (1.4400 V)
- sky130_fd_sc_hd__o2bb2ai_1__obd_n3_x1 (N3 on X1): A1_N -> Y when A2_N&B1&!B2: VOH 0.7842 V at or below output_threshold_pct_rise (0.9000 V), VOH 0.7842 V at or below output_threshold_pct_fall (0.9000 V), VOH 0.7842 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 0.7842 V at or below slew_upper_threshold_pct_fall (1.4400 V); A2_N -> Y when A1_N&B1&!B2: VOH 0.7842 V at or below output_threshold_pct_rise (0.9000 V), VOH 0.7842 V at or below output_threshold_pct_fall (0.9000 V), VOH 0.7842 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 0.7842 V at or below slew_upper_threshold_pct_fall (1.4400 V); B1 -> Y when !A1_N&!A2_N&!B2: VOH 0.6630 V at or below output_threshold_pct_rise (0.9000 V), VOH 0.6630 V at or below output_threshold_pct_fall (0.9000 V), VOH 0.6630 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 0.6630 V at or below slew_upper_threshold_pct_fall (1.4400 V); B1 -> Y when !A1_N&A2_N&!B2: VOH 0.6630 V at or below output_threshold_pct_rise (0.9000 V), VOH 0.6630 V at or below output_threshold_pct_fall (0.9000 V), VOH 0.6630 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 0.6630 V at or below slew_upper_threshold_pct_fall (1.4400 V); B1 -> Y when A1_N&!A2_N&!B2: VOH 0.6630 V at or below output_threshold_pct_rise (0.9000 V), VOH 0.6630 V at or below output_threshold_pct_fall (0.9000 V), VOH 0.6630 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 0.6630 V at or below slew_upper_threshold_pct_fall (1.4400 V); B2 -> Y when !A1_N&!A2_N&!B1: VOH 0.6630 V at or below output_threshold_pct_rise (0.9000 V), VOH 0.6630 V at or below output_threshold_pct_fall (0.9000 V), VOH 0.6630 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 0.6630 V at or below slew_upper_threshold_pct_fall (1.4400 V); B2 -> Y when !A1_N&A2_N&!B1: VOH 0.6630 V at or below output_threshold_pct_rise (0.9000 V), VOH 0.6630 V at or below output_threshold_pct_fall (0.9000 V), VOH 0.6630 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 0.6630 V at or below slew_upper_threshold_pct_fall (1.4400 V); B2 -> Y when A1_N&!A2_N&!B1: VOH 0.6630 V at or below output_threshold_pct_rise (0.9000 V), VOH 0.6630 V at or below output_threshold_pct_fall (0.9000 V), VOH 0.6630 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 0.6630 V at or below slew_upper_threshold_pct_fall (1.4400 V)
- sky130_fd_sc_hd__mux2i_1__obd_p1_x9 (P1 on X9): the breakdown source on X9 (gate on pin A0) draws DC current from pin A0's driver; its delay depends on the driver's strength and fanout, which Liberty does not carry, so it is not written for path use (decided from the netlist: no in-path run)
- sky130_fd_sc_hd__mux2i_1__obd_p2_x9 (P2 on X9): A0 -> Y when !A1&!S: VOL 0.9866 V at or above output_threshold_pct_rise (0.9000 V), VOL 0.9866 V at or above output_threshold_pct_fall (0.9000 V), VOL 0.9866 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.9866 V at or above slew_lower_threshold_pct_fall (0.3600 V); A0 -> Y when A1&!S: VOL 0.9866 V at or above output_threshold_pct_rise (0.9000 V), VOL 0.9866 V at or above output_threshold_pct_fall (0.9000 V), VOL 0.9866 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.9866 V at or above slew_lower_threshold_pct_fall (0.3600 V); A1 -> Y when A0&S: VOL 0.9866 V at or above output_threshold_pct_rise (0.9000 V), VOL 0.9866 V at or above output_threshold_pct_fall (0.9000 V), VOL 0.9866 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.9866 V at or above slew_lower_threshold_pct_fall (0.3600 V); S -> Y when A0&!A1: VOL 0.9866 V at or above output_threshold_pct_rise (0.9000 V), VOL 0.9866 V at or above output_threshold_pct_fall (0.9000 V), VOL 0.9866 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.9866 V at or above slew_lower_threshold_pct_fall (0.3600 V)
- sky130_fd_sc_hd__mux2i_1__obd_p3_x9 (P3 on X9): A0 -> Y when !A1&!S: VOL 0.9158 V at or above output_threshold_pct_rise (0.9000 V), VOL 0.9158 V at or above output_threshold_pct_fall (0.9000 V), VOL 0.9158 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.9158 V at or above slew_lower_threshold_pct_fall (0.3600 V), VOH 1.1057 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.1057 V at or below slew_upper_threshold_pct_fall (1.4400 V); A0 -> Y when A1&!S: VOL 0.9158 V at or above output_threshold_pct_rise (0.9000 V), VOL 0.9158 V at or above output_threshold_pct_fall (0.9000 V), VOL 0.9158 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.9158 V at or above slew_lower_threshold_pct_fall (0.3600 V), VOH 1.1057 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.1057 V at or below slew_upper_threshold_pct_fall (1.4400 V); A1 -> Y when !A0&S: VOH 0.9158 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 0.9158 V at or below slew_upper_threshold_pct_fall (1.4400 V); A1 -> Y when A0&S: VOL 1.1057 V at or above output_threshold_pct_rise (0.9000 V), VOL 1.1057 V at or above output_threshold_pct_fall (0.9000 V), VOL 1.1057 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 1.1057 V at or above slew_lower_threshold_pct_fall (0.3600 V); S -> Y when !A0&A1: VOH 0.9158 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 0.9158 V at or below slew_upper_threshold_pct_fall (1.4400 V); S -> Y when A0&!A1: VOL 1.1057 V at or above output_threshold_pct_rise (0.9000 V), VOL 1.1057 V at or above output_threshold_pct_fall (0.9000 V), VOL 1.1057 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 1.1057 V at or above slew_lower_threshold_pct_fall (0.3600 V)
- sky130_fd_sc_hd__mux2i_1__obd_n1_x2 (N1 on X2): A0 -> Y when !A1&!S: VOH 1.1123 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.1123 V at or below slew_upper_threshold_pct_fall (1.4400 V); A0 -> Y when A1&!S: VOH 1.1123 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.1123 V at or below slew_upper_threshold_pct_fall (1.4400 V); A1 -> Y when !A0&S: VOH 1.1123 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.1123 V at or below slew_upper_threshold_pct_fall (1.4400 V); S -> Y when !A0&A1: VOH 1.1123 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.1123 V at or below slew_upper_threshold_pct_fall (1.4400 V)
- sky130_fd_sc_hd__mux2i_1__obd_n2_x2 (N2 on X2): A0 -> Y when !A1&!S: VOH 0.8580 V at or below output_threshold_pct_rise (0.9000 V), VOH 0.8580 V at or below output_threshold_pct_fall (0.9000 V), VOH 0.8580 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 0.8580 V at or below slew_upper_threshold_pct_fall (1.4400 V); A0 -> Y when A1&!S: VOH 0.8580 V at or below output_threshold_pct_rise (0.9000 V), VOH 0.8580 V at or below output_threshold_pct_fall (0.9000 V), VOH 0.8580 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 0.8580 V at or below slew_upper_threshold_pct_fall (1.4400 V); A1 -> Y when !A0&S: VOH 0.8580 V at or below output_threshold_pct_rise (0.9000 V), VOH 0.8580 V at or below output_threshold_pct_fall (0.9000 V), VOH 0.8580 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 0.8580 V at or below slew_upper_threshold_pct_fall (1.4400 V); S -> Y when !A0&A1: VOH 0.8580 V at or below output_threshold_pct_rise (0.9000 V), VOH 0.8580 V at or below output_threshold_pct_fall (0.9000 V), VOH 0.8580 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 0.8580 V at or below slew_upper_threshold_pct_fall (1.4400 V)
- sky130_fd_sc_hd__mux2i_1__obd_n3_x2 (N3 on X2): A0 -> Y when !A1&!S: VOH 0.6630 V at or below output_threshold_pct_rise (0.9000 V), VOH 0.6630 V at or below output_threshold_pct_fall (0.9000 V), VOH 0.6630 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 0.6630 V at or below slew_upper_threshold_pct_fall (1.4400 V); A0 -> Y when A1&!S: VOH 0.6630 V at or below output_threshold_pct_rise (0.9000 V), VOH 0.6630 V at or below output_threshold_pct_fall (0.9000 V), VOH 0.6630 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 0.6630 V at or below slew_upper_threshold_pct_fall (1.4400 V); A1 -> Y when !A0&S: VOH 0.6630 V at or below output_threshold_pct_rise (0.9000 V), VOH 0.6630 V at or below output_threshold_pct_fall (0.9000 V), VOH 0.6630 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 0.6630 V at or below slew_upper_threshold_pct_fall (1.4400 V); S -> Y when !A0&A1: VOH 0.6630 V at or below output_threshold_pct_rise (0.9000 V), VOH 0.6630 V at or below output_threshold_pct_fall (0.9000 V), VOH 0.6630 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 0.6630 V at or below slew_upper_threshold_pct_fall (1.4400 V)
- sky130_fd_sc_hd__xor2_1__obd_p1_x9 (P1 on X9): the breakdown source on X9 (gate on pin A) draws DC current from pin A's driver; its delay depends on the driver's strength and fanout, which Liberty does not carry, so it is not written for path use (decided from the netlist: no in-path run)
- sky130_fd_sc_hd__xor2_1__obd_p2_x9 (P2 on X9): A -> X when B: VOL 0.8462 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.8462 V at or above slew_lower_threshold_pct_fall (0.3600 V); B -> X when A: VOL 0.8462 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.8462 V at or above slew_lower_threshold_pct_fall (0.3600 V)
- sky130_fd_sc_hd__xor2_1__obd_p3_x9 (P3 on X9): A -> X when B: VOL 0.9085 V at or above output_threshold_pct_rise (0.9000 V), VOL 0.9085 V at or above output_threshold_pct_fall (0.9000 V), VOL 0.9085 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.9085 V at or above slew_lower_threshold_pct_fall (0.3600 V), VOH 1.4078 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.4078 V at or below slew_upper_threshold_pct_fall (1.4400 V); B -> X when !A: VOH 1.4078 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.4078 V at or below slew_upper_threshold_pct_fall (1.4400 V); B -> X when A: VOL 0.9085 V at or above output_threshold_pct_rise (0.9000 V), VOL 0.9085 V at or above output_threshold_pct_fall (0.9000 V), VOL 0.9085 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.9085 V at or above slew_lower_threshold_pct_fall (0.3600 V)
- sky130_fd_sc_hd__xor2_1__obd_n1_x4 (N1 on X4): A -> X when B: VOH 1.2445 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.2445 V at or below slew_upper_threshold_pct_fall (1.4400 V); B -> X when !A: VOH 1.2445 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.2445 V at or below slew_upper_threshold_pct_fall (1.4400 V)
- sky130_fd_sc_hd__xor2_1__obd_n2_x4 (N2 on X4): A -> X when B: VOH 0.9756 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 0.9756 V at or below slew_upper_threshold_pct_fall (1.4400 V); B -> X when !A: VOH 0.9756 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 0.9756 V at or below slew_upper_threshold_pct_fall (1.4400 V)
- sky130_fd_sc_hd__xor2_1__obd_n3_x4 (N3 on X4): A -> X when B: VOH 0.7842 V at or below output_threshold_pct_rise (0.9000 V), VOH 0.7842 V at or below output_threshold_pct_fall (0.9000 V), VOH 0.7842 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 0.7842 V at or below slew_upper_threshold_pct_fall (1.4400 V); B -> X when !A: VOH 0.7842 V at or below output_threshold_pct_rise (0.9000 V), VOH 0.7842 V at or below output_threshold_pct_fall (0.9000 V), VOH 0.7842 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 0.7842 V at or below slew_upper_threshold_pct_fall (1.4400 V)
- sky130_fd_sc_hd__fa_1__obd_p1_x24 (P1 on X24): in a path (sky130_fd_sc_hd__inv_2 -> cell -> sky130_fd_sc_hd__inv_2): worst +22.0 % at CIN -> SUM when !A&B (0.01 ns input fall, 0.0005 pF; calc 0.30490 ns, ngspice 0.24985 ns), bound 10 %; largest DC pin current -0.0 uA
- sky130_fd_sc_hd__fa_1__obd_p2_x24 (P2 on X24): A -> COUT when !B&CIN: VOL 0.5225 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.5225 V at or above slew_lower_threshold_pct_fall (0.3600 V); A -> COUT when B&!CIN: VOL 0.5225 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.5225 V at or above slew_lower_threshold_pct_fall (0.3600 V); B -> COUT when !A&CIN: VOL 0.5225 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.5225 V at or above slew_lower_threshold_pct_fall (0.3600 V); B -> COUT when A&!CIN: VOL 0.5225 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.5225 V at or above slew_lower_threshold_pct_fall (0.3600 V); CIN -> COUT when !A&B: VOL 0.5225 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.5225 V at or above slew_lower_threshold_pct_fall (0.3600 V); CIN -> COUT when A&!B: VOL 0.5225 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.5225 V at or above slew_lower_threshold_pct_fall (0.3600 V)
- sky130_fd_sc_hd__fa_1__obd_p3_x24 (P3 on X24): A -> COUT when !B&CIN: VOL 0.7006 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.7006 V at or above slew_lower_threshold_pct_fall (0.3600 V), VOH 1.2226 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.2226 V at or below slew_upper_threshold_pct_fall (1.4400 V); A -> COUT when B&!CIN: VOL 0.7006 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.7006 V at or above slew_lower_threshold_pct_fall (0.3600 V), VOH 1.2226 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.2226 V at or below slew_upper_threshold_pct_fall (1.4400 V); B -> COUT when !A&CIN: VOL 0.7006 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.7006 V at or above slew_lower_threshold_pct_fall (0.3600 V), VOH 1.2226 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.2226 V at or below slew_upper_threshold_pct_fall (1.4400 V); B -> COUT when A&!CIN: VOL 0.7006 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.7006 V at or above slew_lower_threshold_pct_fall (0.3600 V), VOH 1.2226 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.2226 V at or below slew_upper_threshold_pct_fall (1.4400 V); CIN -> COUT when !A&B: VOL 0.7006 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.7006 V at or above slew_lower_threshold_pct_fall (0.3600 V), VOH 1.2226 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.2226 V at or below slew_upper_threshold_pct_fall (1.4400 V); CIN -> COUT when A&!B: VOL 0.7006 V at or above slew_lower_threshold_pct_rise (0.3600 V), VOL 0.7006 V at or above slew_lower_threshold_pct_fall (0.3600 V), VOH 1.2226 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.2226 V at or below slew_upper_threshold_pct_fall (1.4400 V)
- sky130_fd_sc_hd__fa_1__obd_n1_x25 (N1 on X25): A -> COUT when !B&CIN: VOH 1.3859 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.3859 V at or below slew_upper_threshold_pct_fall (1.4400 V); A -> COUT when B&!CIN: VOH 1.3859 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.3859 V at or below slew_upper_threshold_pct_fall (1.4400 V); B -> COUT when !A&CIN: VOH 1.3859 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.3859 V at or below slew_upper_threshold_pct_fall (1.4400 V); B -> COUT when A&!CIN: VOH 1.3859 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.3859 V at or below slew_upper_threshold_pct_fall (1.4400 V); CIN -> COUT when !A&B: VOH 1.3859 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.3859 V at or below slew_upper_threshold_pct_fall (1.4400 V); CIN -> COUT when A&!B: VOH 1.3859 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.3859 V at or below slew_upper_threshold_pct_fall (1.4400 V)
- sky130_fd_sc_hd__fa_1__obd_n2_x25 (N2 on X25): A -> COUT when !B&CIN: VOH 1.1677 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.1677 V at or below slew_upper_threshold_pct_fall (1.4400 V); A -> COUT when B&!CIN: VOH 1.1677 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.1677 V at or below slew_upper_threshold_pct_fall (1.4400 V); B -> COUT when !A&CIN: VOH 1.1677 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.1677 V at or below slew_upper_threshold_pct_fall (1.4400 V); B -> COUT when A&!CIN: VOH 1.1677 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.1677 V at or below slew_upper_threshold_pct_fall (1.4400 V); CIN -> COUT when !A&B: VOH 1.1677 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.1677 V at or below slew_upper_threshold_pct_fall (1.4400 V); CIN -> COUT when A&!B: VOH 1.1677 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 1.1677 V at or below slew_upper_threshold_pct_fall (1.4400 V)
- sky130_fd_sc_hd__fa_1__obd_n3_x25 (N3 on X25): A -> COUT when !B&CIN: VOH 0.9889 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 0.9889 V at or below slew_upper_threshold_pct_fall (1.4400 V); A -> COUT when B&!CIN: VOH 0.9889 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 0.9889 V at or below slew_upper_threshold_pct_fall (1.4400 V); B -> COUT when !A&CIN: VOH 0.9889 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 0.9889 V at or below slew_upper_threshold_pct_fall (1.4400 V); B -> COUT when A&!CIN: VOH 0.9889 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 0.9889 V at or below slew_upper_threshold_pct_fall (1.4400 V); CIN -> COUT when !A&B: VOH 0.9889 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 0.9889 V at or below slew_upper_threshold_pct_fall (1.4400 V); CIN -> COUT when A&!B: VOH 0.9889 V at or below slew_upper_threshold_pct_rise (1.4400 V), VOH 0.9889 V at or below slew_upper_threshold_pct_fall (1.4400 V)

## Largest change against the fresh cell: where it is

- sky130_fd_sc_hd__inv_2__obd_p1_x0: cell_rise -150.9 ps, -12.2 % (A -> Y at 0.01 ns, 0.331431 pF); cell_fall -22.9 ps, -4.2 % (A -> Y at 0.01 ns, 0.331431 pF); rise_transition +28.0 ps, +1.6 % (A -> Y at 1.5 ns, 0.331431 pF); fall_transition +45.5 ps, +5.4 % (A -> Y at 1.5 ns, 0.331431 pF)
- sky130_fd_sc_hd__nor2_4__obd_p1_x1: cell_rise -67.5 ps, -6.8 % (A -> Y at 0.01 ns, 0.25178 pF); cell_fall -34.0 ps, -5.2 % (B -> Y at 1.5 ns, 0.25178 pF); rise_transition +18.4 ps, +1.4 % (A -> Y at 1.5 ns, 0.25178 pF); fall_transition +34.0 ps, +6.3 % (B -> Y at 1.5 ns, 0.25178 pF)
- sky130_fd_sc_hd__nor2_4__obd_p3_x1: cell_rise -364.9 ps, -23.3 % (A -> Y at 1.5 ns, 0.25178 pF); cell_fall -312.8 ps, -48.1 % (B -> Y at 1.5 ns, 0.25178 pF); rise_transition +1281.7 ps, +94.9 % (A -> Y at 1.5 ns, 0.25178 pF); fall_transition +626.3 ps, +539.6 % (B -> Y at 1.5 ns, 0.0005 pF)
- sky130_fd_sc_hd__nor2_4__obd_n1_x2: cell_rise +762.4 ps, +47.1 % (B -> Y at 1.5 ns, 0.25178 pF); cell_fall -126.0 ps, -19.4 % (B -> Y at 1.5 ns, 0.25178 pF); rise_transition +1233.7 ps, +92.8 % (B -> Y at 0.0349964 ns, 0.25178 pF); fall_transition +212.2 ps, +39.6 % (B -> Y at 1.5 ns, 0.25178 pF)
- sky130_fd_sc_hd__a21oi_2__obd_p1_x10: cell_rise -662.7 ps, -41.2 % (A2 -> Y at 1.5 ns, 0.128184 pF); cell_fall -62.9 ps, -9.6 % (B1 -> Y when !A1&A2 at 1.5 ns, 0.128184 pF); rise_transition +392.9 ps, +78.6 % (A2 -> Y at 1.5 ns, 0.0320344 pF); fall_transition +162.1 ps, +92.3 % (B1 -> Y at 1.5 ns, 0.0005 pF)
- sky130_fd_sc_hd__o2bb2ai_1__obd_p1_x9: cell_rise -875.6 ps, -48.9 % (B1 -> Y when !A1_N&!A2_N&!B2 at 1.5 ns, 0.0759987 pF); cell_fall -72.8 ps, -8.5 % (A1_N -> Y at 1.5 ns, 0.0759987 pF); rise_transition +465.3 ps, +56.1 % (B2 -> Y when !A1_N&!A2_N&!B1 at 1.5 ns, 0.0328978 pF); fall_transition +255.1 ps, +188.9 % (B2 -> Y at 1.5 ns, 0.0005 pF)
- sky130_fd_sc_hd__mux2i_1__obd_p1_x9: cell_rise -942.4 ps, -54.6 % (A1 -> Y when A0&S at 1.5 ns, 0.0686745 pF); cell_fall -154.1 ps, -17.5 % (A1 -> Y when !A0&S at 1.5 ns, 0.0686745 pF); rise_transition +852.9 ps, +108.2 % (A1 -> Y when A0&S at 1.5 ns, 0.0302337 pF); fall_transition +601.6 ps, +305.4 % (A1 -> Y at 1.5 ns, 0.0005 pF)
- sky130_fd_sc_hd__xor2_1__obd_p1_x9: cell_rise -258.0 ps, -14.4 % (B -> X at 1.5 ns, 0.0769143 pF); cell_fall +319.2 ps, +91.4 % (B -> X at 1.5 ns, 0.0143547 pF); rise_transition +90.6 ps, +11.5 % (B -> X at 1.5 ns, 0.0332277 pF); fall_transition +208.9 ps, +37.0 % (B -> X at 0.1859456 ns, 0.0769143 pF)
- sky130_fd_sc_hd__fa_1__obd_p1_x24: cell_rise -245.1 ps, -17.5 % (CIN -> COUT when A&!B at 1.5 ns, 0.156565 pF); cell_fall -224.2 ps, -30.2 % (B -> COUT at 1.5 ns, 0.0005 pF); rise_transition +78.0 ps, +112.8 % (CIN -> COUT when A&!B at 1.5 ns, 0.0033953 pF); fall_transition +153.3 ps, +22.6 % (B -> COUT when !A&CIN at 1.5 ns, 0.156565 pF)
