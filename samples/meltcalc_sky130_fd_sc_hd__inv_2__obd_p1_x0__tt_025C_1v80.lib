/*
 * sky130_fd_sc_hd__inv_2__obd_p1_x0 characterised by meltcalc 0.1.0 with ngspice-45 : Circuit level simulation program
 * corner tt_025C_1v80: sky130A tt models; grid, thresholds and units from the kit's tt Liberty
 * every table and capacitance value is from meltcalc's own ngspice runs
 * oxide breakdown scenario P1 (Table I of "A Model for Gate Oxide Breakdown in CMOS Inverters"): I = K*V(g,d)^p from the gate of X0 to its output-side channel terminal (drain)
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
    /* A: worst of its 1 arc state(s) from meltcalc's DC transfer: VIL the lowest, VIH the highest unity-gain input; vimin..vimax the swept range */
    input_voltage ("sky130_fd_sc_hd__inv_2__obd_p1_x0_A") {
        vil : 0.6959331;
        vih : 0.881687;
        vimin : 0.0;
        vimax : 1.8;
    }
    /* Y: worst of its 1 arc state(s) from meltcalc's DC transfer: VOL the highest, VOH the lowest output at the input rails; vomin..vomax the lowest and highest output on the curves */
    output_voltage ("sky130_fd_sc_hd__inv_2__obd_p1_x0_Y") {
        vol : 0.1219991;
        voh : 1.757033;
        vomin : 0.0273809;
        vomax : 1.783418;
    }
    lu_table_template ("del_1_13_13_d1961da7") {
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
            input_voltage : "sky130_fd_sc_hd__inv_2__obd_p1_x0_A";
            capacitance : 0.0040004;
            rise_capacitance : 0.0040007;
            fall_capacitance : 0.0040001;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            output_voltage : "sky130_fd_sc_hd__inv_2__obd_p1_x0_Y";
            max_transition : 1.497817;
            max_capacitance : 0.331431;
            function : "(!A)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_13_13_d1961da7") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2 ("0.0005, 0.0008592, 0.00147641, 0.002537, 0.00435958, 0.0074914, 0.012873, 0.0221207, 0.0380118, 0.0653186, 0.112242, 0.1928743, 0.331431");
                    values ("0.0148332, 0.0163725, 0.0189173, 0.02306, 0.0297418, 0.0405775, 0.0584947, 0.0886767, 0.1400807, 0.2280777, 0.3792827, 0.6390347, 1.0853167", \
                            "0.0171276, 0.0186121, 0.0211022, 0.0252296, 0.0319901, 0.043015, 0.061167, 0.091564, 0.143134, 0.231269, 0.382373, 0.642161, 1.088468", \
                            "0.02078, 0.0222003, 0.024618, 0.0286936, 0.0354832, 0.0466802, 0.0651262, 0.0958412, 0.1476782, 0.2360112, 0.3872482, 0.6468902, 1.0932412", \
                            "0.0256113, 0.0274783, 0.0301593, 0.0341463, 0.0409053, 0.0522193, 0.0709843, 0.1021413, 0.1544063, 0.2430773, 0.3945833, 0.6543413, 1.1004563", \
                            "0.0314496, 0.0337846, 0.0372896, 0.0423596, 0.0493016, 0.0606446, 0.0796836, 0.1113846, 0.1642996, 0.2535446, 0.4054876, 0.6655176, 1.1116026", \
                            "0.038891, 0.041853, 0.046283, 0.052657, 0.061524, 0.07352, 0.092714, 0.124959, 0.178758, 0.268943, 0.421662, 0.682292, 1.128826", \
                            "0.0483, 0.052079, 0.057724, 0.065823, 0.077031, 0.092147, 0.112426, 0.145068, 0.199857, 0.291425, 0.445489, 0.70717, 1.154478", \
                            "0.060304, 0.065093, 0.072274, 0.082594, 0.096857, 0.115994, 0.141229, 0.175223, 0.230852, 0.324129, 0.480306, 0.743898, 1.192665", \
                            "0.076003, 0.081966, 0.090977, 0.104031, 0.122163, 0.146495, 0.178425, 0.219927, 0.27698, 0.371881, 0.530888, 0.797651, 1.249111", \
                            "0.097095, 0.104373, 0.11547, 0.131728, 0.154569, 0.185449, 0.226014, 0.278469, 0.346085, 0.442478, 0.60446, 0.87577, 1.33192", \
                            "0.126149, 0.134882, 0.148309, 0.168201, 0.196538, 0.235373, 0.286818, 0.35341, 0.438744, 0.548284, 0.712584, 0.989124, 1.452414", \
                            "0.166979, 0.177339, 0.193369, 0.217329, 0.251899, 0.300029, 0.364729, 0.449189, 0.557429, 0.695419, 0.873859, 1.154889, 1.627079", \
                            "0.22533, 0.23749, 0.25643, 0.28496, 0.32654, 0.38524, 0.4655, 0.57184, 0.70915, 0.88404, 1.10647, 1.40091, 1.8815");
                }
                cell_fall ("del_1_13_13_d1961da7") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2 ("0.0005, 0.0008592, 0.00147641, 0.002537, 0.00435958, 0.0074914, 0.012873, 0.0221207, 0.0380118, 0.0653186, 0.112242, 0.1928743, 0.331431");
                    values ("0.0091964, 0.0098882, 0.0110274, 0.0128839, 0.0159032, 0.020889, 0.0292758, 0.0435527, 0.0679877, 0.1098827, 0.1819747, 0.3058777, 0.5187827", \
                            "0.0106906, 0.0115721, 0.0128733, 0.0147314, 0.0177753, 0.0227988, 0.0312212, 0.045527, 0.069988, 0.111932, 0.1839, 0.307805, 0.520709", \
                            "0.012236, 0.0133409, 0.0150041, 0.0174005, 0.0206771, 0.0257277, 0.0341862, 0.0485252, 0.0730152, 0.1149942, 0.1870252, 0.3107302, 0.5236362", \
                            "0.0138774, 0.0152646, 0.0173562, 0.0203794, 0.0245793, 0.0302323, 0.0387183, 0.0530913, 0.0776123, 0.1196203, 0.1916973, 0.3154353, 0.5280853", \
                            "0.0154906, 0.0172356, 0.0198676, 0.0236796, 0.0289846, 0.0361436, 0.0456536, 0.0600496, 0.0846006, 0.1266386, 0.1987526, 0.3225556, 0.5350486", \
                            "0.016825, 0.019029, 0.022349, 0.027159, 0.033861, 0.042904, 0.054874, 0.070671, 0.095238, 0.137296, 0.209445, 0.333301, 0.545974", \
                            "0.017448, 0.020236, 0.024435, 0.030514, 0.038986, 0.050422, 0.065523, 0.085278, 0.111451, 0.153515, 0.225679, 0.349572, 0.562338", \
                            "0.016638, 0.020168, 0.025489, 0.033181, 0.043897, 0.058369, 0.077463, 0.102329, 0.13465, 0.178209, 0.250353, 0.374261, 0.587088", \
                            "0.013247, 0.017715, 0.024441, 0.034181, 0.047743, 0.066059, 0.090226, 0.121635, 0.162216, 0.214786, 0.287913, 0.411774, 0.624596", \
                            "0.005503, 0.011132, 0.019615, 0.031906, 0.049047, 0.072217, 0.102807, 0.142551, 0.193737, 0.25957, 0.344782, 0.468844, 0.68161", \
                            "-0.009274, -0.002236, 0.00839, 0.023819, 0.045404, 0.074655, 0.113342, 0.163649, 0.228361, 0.311252, 0.417684, 0.555684, 0.768284", \
                            "-0.035199, -0.026487, -0.013281, 0.005973, 0.033014, 0.069786, 0.118591, 0.182189, 0.264069, 0.368789, 0.502549, 0.674299, 0.900149", \
                            "-0.07858, -0.06792, -0.05167, -0.02784, 0.00582, 0.05183, 0.11316, 0.19339, 0.29691, 0.42935, 0.59814, 0.8136, 1.09052");
                }
                rise_transition ("del_1_13_13_d1961da7") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2 ("0.0005, 0.0008592, 0.00147641, 0.002537, 0.00435958, 0.0074914, 0.012873, 0.0221207, 0.0380118, 0.0653186, 0.112242, 0.1928743, 0.331431");
                    values ("0.0087928, 0.0107057, 0.0139853, 0.0196209, 0.0293045, 0.0459357, 0.0745072, 0.1236013, 0.207955, 0.352906, 0.601972, 1.029964, 1.765426", \
                            "0.008792, 0.0107041, 0.0139831, 0.0196228, 0.0293043, 0.0459359, 0.0745089, 0.123601, 0.207956, 0.352904, 0.601976, 1.029969, 1.765418", \
                            "0.0096785, 0.0112345, 0.0141068, 0.0196227, 0.0293036, 0.0459356, 0.074508, 0.123599, 0.207955, 0.352908, 0.601987, 1.029982, 1.765412", \
                            "0.012287, 0.0135092, 0.015919, 0.020596, 0.029432, 0.045935, 0.074508, 0.123601, 0.207956, 0.352909, 0.601986, 1.029997, 1.765449", \
                            "0.015957, 0.017733, 0.019876, 0.023702, 0.031476, 0.046481, 0.074508, 0.123601, 0.207958, 0.352908, 0.601985, 1.029998, 1.765455", \
                            "0.020186, 0.022223, 0.025352, 0.03007, 0.036422, 0.049652, 0.075456, 0.123601, 0.207955, 0.352904, 0.601983, 1.030001, 1.765457", \
                            "0.026138, 0.028617, 0.032345, 0.037824, 0.045791, 0.057166, 0.080079, 0.124834, 0.207953, 0.35291, 0.601975, 1.03, 1.765455", \
                            "0.034001, 0.037148, 0.041819, 0.048517, 0.057944, 0.071258, 0.091103, 0.131232, 0.209234, 0.35291, 0.601985, 1.029994, 1.765458", \
                            "0.043977, 0.048041, 0.054063, 0.0626, 0.07431, 0.090229, 0.112307, 0.147007, 0.21767, 0.353923, 0.601979, 1.029988, 1.765481", \
                            "0.056707, 0.061854, 0.06958, 0.08061, 0.095641, 0.115548, 0.14201, 0.178367, 0.239761, 0.364449, 0.60243, 1.030005, 1.765484", \
                            "0.073434, 0.079742, 0.08938, 0.103418, 0.122819, 0.148424, 0.181543, 0.225072, 0.285085, 0.394681, 0.61463, 1.03, 1.76548", \
                            "0.096201, 0.103686, 0.11534, 0.13268, 0.15727, 0.1903, 0.23288, 0.28717, 0.35834, 0.45939, 0.65503, 1.04244, 1.76546", \
                            "0.12817, 0.13684, 0.15051, 0.17129, 0.20154, 0.24338, 0.29833, 0.36798, 0.45622, 0.57236, 0.74616, 1.09486, 1.77579");
                }
                fall_transition ("del_1_13_13_d1961da7") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2 ("0.0005, 0.0008592, 0.00147641, 0.002537, 0.00435958, 0.0074914, 0.012873, 0.0221207, 0.0380118, 0.0653186, 0.112242, 0.1928743, 0.331431");
                    values ("0.0037985, 0.0044789, 0.0057574, 0.0080895, 0.0121069, 0.0190148, 0.0308933, 0.0513043, 0.0863619, 0.146636, 0.250176, 0.428055, 0.733785", \
                            "0.0048328, 0.0053661, 0.0064122, 0.0084075, 0.0121428, 0.0190158, 0.0308909, 0.0513031, 0.0863751, 0.146642, 0.250189, 0.428095, 0.733754", \
                            "0.0060754, 0.0068692, 0.0081132, 0.0097784, 0.0130429, 0.019299, 0.0308905, 0.0513018, 0.086376, 0.14664, 0.250186, 0.428151, 0.733817", \
                            "0.0077716, 0.008704, 0.010129, 0.0123077, 0.0154066, 0.0208939, 0.031514, 0.051306, 0.086371, 0.146646, 0.250187, 0.428161, 0.733877", \
                            "0.010195, 0.011316, 0.013026, 0.01556, 0.019287, 0.024676, 0.034055, 0.052286, 0.086378, 0.146626, 0.250208, 0.428134, 0.733925", \
                            "0.013503, 0.014907, 0.017005, 0.020067, 0.024455, 0.030753, 0.039848, 0.056081, 0.087652, 0.146626, 0.250199, 0.428102, 0.733948", \
                            "0.017976, 0.019749, 0.022384, 0.026166, 0.031485, 0.038919, 0.049419, 0.064708, 0.093039, 0.14802, 0.250198, 0.428125, 0.733862", \
                            "0.024023, 0.026272, 0.029596, 0.034334, 0.04091, 0.04992, 0.062314, 0.079668, 0.105574, 0.155325, 0.251393, 0.428179, 0.733874", \
                            "0.032279, 0.035113, 0.039305, 0.045266, 0.053474, 0.064589, 0.079578, 0.100023, 0.128607, 0.173175, 0.260808, 0.428781, 0.733966", \
                            "0.043645, 0.047192, 0.052453, 0.059946, 0.07025, 0.084097, 0.102539, 0.127202, 0.160729, 0.207811, 0.285677, 0.440151, 0.73397", \
                            "0.059363, 0.06378, 0.070359, 0.079761, 0.092715, 0.110074, 0.133005, 0.16326, 0.203577, 0.258459, 0.336277, 0.474066, 0.74608", \
                            "0.081273, 0.086709, 0.094885, 0.106651, 0.122928, 0.144746, 0.173481, 0.21104, 0.26036, 0.3261, 0.41595, 0.54649, 0.79134", \
                            "0.11227, 0.11883, 0.12885, 0.14346, 0.16387, 0.19132, 0.22744, 0.27444, 0.33553, 0.41569, 0.52281, 0.67011, 0.89313");
                }
            }
        }
    }
}
