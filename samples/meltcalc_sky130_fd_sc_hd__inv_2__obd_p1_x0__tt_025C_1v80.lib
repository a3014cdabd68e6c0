/*
 * sky130_fd_sc_hd__inv_2__obd_p1_x0 characterised by meltcalc 0.1.0 with ngspice-45 : Circuit level simulation program
 * corner tt_025C_1v80: sky130A tt models; grid, thresholds and units from the kit's tt Liberty
 * every table and capacitance value is from meltcalc's own ngspice runs
 * oxide breakdown scenario P1 (Table I, seed 000_2b13ba3f65ec21e9): I = K*V(g,d)^p from gate to drain of X0
 * V(g,d) >= 0: K = 1.2e-5 A/V^p, p = 5; V(g,d) < 0: K = 1.2e-6, p = 5
 * Breakdown variants are named stress scenarios applied to sky130 devices, not a claim about sky130 silicon.
 */
library ("meltcalc_sky130_fd_sc_hd__inv_2__obd_p1_x0__tt_025C_1v80") {
    technology ("cmos");
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    nom_process : 1.0;
    nom_voltage : 1.8;
    nom_temperature : 25.0;
    default_max_transition : 1.5;
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        voltage : 1.8;
        temperature : 25.0;
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VSS", 0.0);
    voltage_map ("KAPWR", 1.8);
    voltage_map ("LOWLVPWR", 1.8);
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPWRIN", 1.8);
    lu_table_template ("del_1_13_13") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
        index_2 ("0.0005, 0.0008592, 0.00147641, 0.002537, 0.00435958, 0.0074914, 0.012873, 0.0221207, 0.0380118, 0.0653186, 0.112242, 0.1928743, 0.331431");
    }
    cell ("sky130_fd_sc_hd__inv_2__obd_p1_x0") {
        area : 3.7536;
        cell_footprint : "sky130_fd_sc_hd__inv";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0040004;
            rise_capacitance : 0.0040007;
            fall_capacitance : 0.0040001;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            max_capacitance : 0.331431;
            function : "(!A)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_13_13") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2 ("0.0005, 0.0008592, 0.00147641, 0.002537, 0.00435958, 0.0074914, 0.012873, 0.0221207, 0.0380118, 0.0653186, 0.112242, 0.1928743, 0.331431");
                    values ("0.01484, 0.01637, 0.01891, 0.02306, 0.02974, 0.04057, 0.0585, 0.0887, 0.14014, 0.22826, 0.37949, 0.63924, 1.0855", \
                            "0.01713, 0.01861, 0.0211, 0.02523, 0.03199, 0.04301, 0.06118, 0.09157, 0.14318, 0.2314, 0.38269, 0.64248, 1.0888", \
                            "0.02078, 0.0222, 0.02462, 0.0287, 0.03548, 0.04668, 0.06513, 0.09585, 0.14771, 0.2361, 0.38751, 0.64737, 1.0937", \
                            "0.02561, 0.02748, 0.03016, 0.03414, 0.04091, 0.05222, 0.07098, 0.10214, 0.15443, 0.24314, 0.39476, 0.65477, 1.1012", \
                            "0.03145, 0.03378, 0.03729, 0.04236, 0.0493, 0.06065, 0.07969, 0.11139, 0.16431, 0.25359, 0.40561, 0.66588, 1.1124", \
                            "0.03889, 0.04185, 0.04628, 0.05265, 0.06153, 0.07352, 0.09271, 0.12496, 0.17876, 0.26897, 0.42174, 0.68254, 1.1295", \
                            "0.0483, 0.05208, 0.05773, 0.06583, 0.07703, 0.09215, 0.11243, 0.14507, 0.19986, 0.29144, 0.44554, 0.70734, 1.1549", \
                            "0.06031, 0.0651, 0.07228, 0.0826, 0.09686, 0.116, 0.14124, 0.17523, 0.23085, 0.32414, 0.48034, 0.744, 1.193", \
                            "0.07601, 0.08197, 0.09098, 0.10404, 0.12217, 0.1465, 0.17843, 0.21993, 0.27698, 0.37189, 0.53091, 0.79772, 1.2494", \
                            "0.0971, 0.10437, 0.11548, 0.13173, 0.15457, 0.18546, 0.22602, 0.27848, 0.34609, 0.44248, 0.60447, 0.87581, 1.332", \
                            "0.12615, 0.13488, 0.14831, 0.1682, 0.19654, 0.23538, 0.28682, 0.35342, 0.43875, 0.54829, 0.71258, 0.9892, 1.4525", \
                            "0.16697, 0.17734, 0.19337, 0.21733, 0.25191, 0.30003, 0.36473, 0.44919, 0.55744, 0.69544, 0.8739, 1.1549, 1.6271", \
                            "0.2253, 0.23752, 0.25641, 0.28499, 0.32651, 0.3853, 0.4655, 0.5719, 0.7091, 0.884, 1.1064, 1.4009, 1.8815");
                }
                cell_fall ("del_1_13_13") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2 ("0.0005, 0.0008592, 0.00147641, 0.002537, 0.00435958, 0.0074914, 0.012873, 0.0221207, 0.0380118, 0.0653186, 0.112242, 0.1928743, 0.331431");
                    values ("0.0091958, 0.009888, 0.0110274, 0.0128839, 0.0159031, 0.0208887, 0.0292771, 0.0435617, 0.0680257, 0.1100117, 0.1821287, 0.3060347, 0.5189407", \
                            "0.0106904, 0.0115718, 0.0128733, 0.0147314, 0.0177753, 0.0227986, 0.0312218, 0.045532, 0.070013, 0.112009, 0.184133, 0.308043, 0.520951", \
                            "0.0122358, 0.0133407, 0.0150041, 0.0174005, 0.0206771, 0.025728, 0.0341872, 0.0485292, 0.0730312, 0.1150432, 0.1871762, 0.3110922, 0.5240032", \
                            "0.0138774, 0.0152646, 0.0173562, 0.0203794, 0.0245793, 0.0302323, 0.0387193, 0.0530923, 0.0776213, 0.1196523, 0.1917983, 0.3157213, 0.5286373", \
                            "0.0154906, 0.0172346, 0.0198676, 0.0236796, 0.0289846, 0.0361436, 0.0456546, 0.0600516, 0.0846056, 0.1266576, 0.1988186, 0.3227516, 0.5356746", \
                            "0.016825, 0.019029, 0.022349, 0.027159, 0.033861, 0.042904, 0.054875, 0.070672, 0.095241, 0.137309, 0.209485, 0.33343, 0.546359", \
                            "0.017448, 0.020236, 0.024436, 0.030515, 0.038986, 0.050422, 0.065524, 0.085281, 0.111451, 0.153521, 0.225702, 0.349653, 0.562589", \
                            "0.016639, 0.020169, 0.025486, 0.03318, 0.043899, 0.058371, 0.077465, 0.102333, 0.134653, 0.17821, 0.250369, 0.37431, 0.587243", \
                            "0.013251, 0.017718, 0.024443, 0.034177, 0.047742, 0.066062, 0.090229, 0.121639, 0.162222, 0.214796, 0.287919, 0.411805, 0.624708", \
                            "0.005509, 0.011138, 0.01962, 0.031904, 0.049045, 0.072218, 0.10281, 0.142555, 0.193741, 0.259582, 0.344795, 0.468862, 0.68167", \
                            "-0.009263, -0.002228, 0.008398, 0.023825, 0.045406, 0.074657, 0.113348, 0.163653, 0.228366, 0.311262, 0.417704, 0.555684, 0.768314", \
                            "-0.035177, -0.026468, -0.013266, 0.00598, 0.033012, 0.069788, 0.118596, 0.182199, 0.264079, 0.368789, 0.502559, 0.674329, 0.900169", \
                            "-0.07856, -0.0679, -0.05166, -0.02784, 0.00581, 0.05182, 0.11316, 0.19339, 0.29692, 0.42936, 0.59816, 0.81362, 1.09057");
                }
                rise_transition ("del_1_13_13") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2 ("0.0005, 0.0008592, 0.00147641, 0.002537, 0.00435958, 0.0074914, 0.012873, 0.0221207, 0.0380118, 0.0653186, 0.112242, 0.1928743, 0.331431");
                    values ("0.00879, 0.01071, 0.01398, 0.01962, 0.02931, 0.04594, 0.07451, 0.1236, 0.20794, 0.35289, 0.60196, 1.02997, 1.7655", \
                            "0.0088, 0.0107, 0.01399, 0.01962, 0.02931, 0.04594, 0.07451, 0.1236, 0.20795, 0.3529, 0.60197, 1.02997, 1.7655", \
                            "0.00968, 0.01123, 0.01411, 0.01962, 0.02931, 0.04593, 0.07451, 0.1236, 0.20795, 0.35289, 0.60197, 1.02997, 1.7654", \
                            "0.01229, 0.01351, 0.01591, 0.0206, 0.02943, 0.04593, 0.07451, 0.1236, 0.20795, 0.35289, 0.60197, 1.02997, 1.7655", \
                            "0.01596, 0.01773, 0.01988, 0.0237, 0.03148, 0.04648, 0.07451, 0.1236, 0.20795, 0.35289, 0.60197, 1.02998, 1.7654", \
                            "0.02018, 0.02223, 0.02535, 0.03007, 0.03642, 0.04965, 0.07546, 0.12359, 0.20794, 0.35289, 0.60197, 1.02997, 1.7655", \
                            "0.02614, 0.02861, 0.03234, 0.03782, 0.04579, 0.05716, 0.08007, 0.12483, 0.20795, 0.35289, 0.60197, 1.02998, 1.7654", \
                            "0.034, 0.03714, 0.04181, 0.04851, 0.05794, 0.07125, 0.09109, 0.13123, 0.20922, 0.3529, 0.60197, 1.02997, 1.7654", \
                            "0.04397, 0.04803, 0.05406, 0.0626, 0.0743, 0.09022, 0.1123, 0.147, 0.21766, 0.3539, 0.60196, 1.02997, 1.7655", \
                            "0.05669, 0.06184, 0.06957, 0.08061, 0.09564, 0.11554, 0.14201, 0.17836, 0.23974, 0.36443, 0.6024, 1.02997, 1.7654", \
                            "0.07341, 0.07972, 0.08937, 0.10341, 0.12282, 0.14841, 0.18153, 0.22505, 0.28505, 0.39465, 0.61459, 1.03, 1.7654", \
                            "0.09617, 0.10367, 0.11533, 0.13268, 0.15726, 0.1903, 0.23286, 0.28715, 0.35832, 0.45936, 0.655, 1.0424, 1.7655", \
                            "0.12811, 0.13684, 0.1505, 0.1713, 0.2015, 0.2434, 0.2983, 0.3679, 0.4562, 0.5723, 0.7461, 1.0947, 1.7756");
                }
                fall_transition ("del_1_13_13") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2 ("0.0005, 0.0008592, 0.00147641, 0.002537, 0.00435958, 0.0074914, 0.012873, 0.0221207, 0.0380118, 0.0653186, 0.112242, 0.1928743, 0.331431");
                    values ("0.0037986, 0.004479, 0.0057575, 0.0080895, 0.0121068, 0.0190147, 0.0308892, 0.0512929, 0.0863568, 0.146606, 0.250147, 0.428069, 0.733804", \
                            "0.0048331, 0.0053662, 0.0064122, 0.0084075, 0.0121428, 0.0190129, 0.0308877, 0.0512929, 0.0863571, 0.146605, 0.250147, 0.428069, 0.733804", \
                            "0.0060762, 0.0068696, 0.0081132, 0.0097784, 0.0130429, 0.0192962, 0.0308882, 0.0512922, 0.086357, 0.146606, 0.250147, 0.428069, 0.733804", \
                            "0.0077717, 0.008704, 0.010129, 0.0123077, 0.0154066, 0.0208943, 0.031505, 0.051293, 0.086357, 0.146606, 0.250148, 0.428069, 0.733802", \
                            "0.010195, 0.011315, 0.013026, 0.01556, 0.019287, 0.024675, 0.034049, 0.052268, 0.086357, 0.146606, 0.250147, 0.428069, 0.733802", \
                            "0.013503, 0.014907, 0.017005, 0.020067, 0.024455, 0.03075, 0.039841, 0.056064, 0.08762, 0.146605, 0.250147, 0.428069, 0.7338", \
                            "0.017975, 0.019749, 0.022383, 0.026165, 0.031484, 0.038916, 0.04941, 0.06469, 0.093009, 0.147963, 0.250147, 0.428069, 0.733803", \
                            "0.024022, 0.026271, 0.029596, 0.034333, 0.040906, 0.049914, 0.062305, 0.07965, 0.105553, 0.155267, 0.251294, 0.428069, 0.733806", \
                            "0.032273, 0.035107, 0.039303, 0.045262, 0.053473, 0.064585, 0.079572, 0.100006, 0.128571, 0.173125, 0.260697, 0.42868, 0.733807", \
                            "0.043634, 0.047183, 0.052445, 0.059939, 0.070244, 0.084095, 0.102533, 0.127189, 0.160698, 0.207752, 0.285594, 0.439971, 0.733849", \
                            "0.05934, 0.063764, 0.070348, 0.079753, 0.092705, 0.110064, 0.132996, 0.163245, 0.203555, 0.258405, 0.336155, 0.473915, 0.74596", \
                            "0.081242, 0.086684, 0.094863, 0.106634, 0.122912, 0.14474, 0.173471, 0.211017, 0.260335, 0.32607, 0.41587, 0.54629, 0.791", \
                            "0.11222, 0.11879, 0.12882, 0.14344, 0.16383, 0.1913, 0.22742, 0.27442, 0.33552, 0.41567, 0.52272, 0.66994, 0.89298");
                }
            }
        }
    }
}
