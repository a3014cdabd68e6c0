/*
 * sky130_fd_sc_hd__inv_2 characterised by meltcalc 0.1.0 with ngspice-45 : Circuit level simulation program
 * corner tt_025C_1v80: sky130A tt models; grid, thresholds and units from the kit's tt Liberty
 * every table and capacitance value is from meltcalc's own ngspice runs
 * fresh cell (no oxide breakdown)
 * Breakdown variants are named stress scenarios applied to sky130 devices, not a claim about sky130 silicon.
 */
library ("meltcalc_sky130_fd_sc_hd__inv_2__tt_025C_1v80") {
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
    cell ("sky130_fd_sc_hd__inv_2") {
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
            capacitance : 0.0041123;
            rise_capacitance : 0.0041125;
            fall_capacitance : 0.0041121;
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
                    values ("0.01501, 0.01661, 0.01928, 0.02373, 0.03105, 0.04317, 0.06347, 0.09785, 0.15655, 0.25717, 0.42991, 0.72664, 1.2364", \
                            "0.01729, 0.01882, 0.0214, 0.02576, 0.03303, 0.04517, 0.06556, 0.10003, 0.15882, 0.2595, 0.43228, 0.72903, 1.2389", \
                            "0.02093, 0.02239, 0.02489, 0.02913, 0.03631, 0.04842, 0.06883, 0.1034, 0.16228, 0.26304, 0.43587, 0.73265, 1.2425", \
                            "0.02583, 0.02772, 0.0304, 0.03452, 0.04158, 0.05359, 0.07397, 0.1086, 0.16758, 0.26843, 0.44132, 0.73817, 1.248", \
                            "0.03175, 0.0341, 0.03765, 0.04278, 0.04989, 0.06176, 0.08205, 0.11666, 0.1757, 0.27665, 0.44964, 0.74654, 1.2564", \
                            "0.03931, 0.04229, 0.04676, 0.0532, 0.0622, 0.07448, 0.09461, 0.12913, 0.18818, 0.2892, 0.46227, 0.75926, 1.2692", \
                            "0.04893, 0.05272, 0.05841, 0.06657, 0.0779, 0.09323, 0.11406, 0.1484, 0.20734, 0.30837, 0.48153, 0.7786, 1.2886", \
                            "0.06122, 0.06603, 0.07327, 0.08365, 0.09803, 0.11737, 0.14297, 0.17802, 0.23678, 0.33771, 0.51089, 0.80803, 1.3182", \
                            "0.07722, 0.08323, 0.09232, 0.10548, 0.12375, 0.14829, 0.18058, 0.22272, 0.28187, 0.38258, 0.55566, 0.85281, 1.3631", \
                            "0.09861, 0.10599, 0.11723, 0.13366, 0.1567, 0.18785, 0.22879, 0.28187, 0.35062, 0.45115, 0.62396, 0.92101, 1.4312", \
                            "0.12797, 0.13687, 0.15053, 0.1707, 0.19937, 0.23859, 0.2905, 0.35774, 0.44416, 0.55583, 0.72818, 1.0249, 1.535", \
                            "0.16909, 0.17971, 0.19608, 0.22048, 0.25559, 0.3043, 0.36965, 0.45488, 0.56425, 0.70413, 0.8871, 1.1832, 1.6929", \
                            "0.2276, 0.24012, 0.25961, 0.28879, 0.33121, 0.3908, 0.472, 0.5795, 0.718, 0.8948, 1.1205, 1.4245, 1.9333");
                }
                cell_fall ("del_1_13_13") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2 ("0.0005, 0.0008592, 0.00147641, 0.002537, 0.00435958, 0.0074914, 0.012873, 0.0221207, 0.0380118, 0.0653186, 0.112242, 0.1928743, 0.331431");
                    values ("0.0092818, 0.0099935, 0.011173, 0.0131011, 0.0162517, 0.0214623, 0.0302304, 0.0451597, 0.0707237, 0.1145957, 0.1899517, 0.3194217, 0.5418877", \
                            "0.0107903, 0.011684, 0.0129952, 0.014918, 0.018087, 0.0233315, 0.032134, 0.047089, 0.072671, 0.116554, 0.191916, 0.32139, 0.543858", \
                            "0.0123466, 0.0134657, 0.0151536, 0.017595, 0.0209467, 0.0262091, 0.0350432, 0.0500282, 0.0756312, 0.1195292, 0.1949002, 0.3243792, 0.5468512", \
                            "0.0140016, 0.0154018, 0.0175201, 0.0205921, 0.0248753, 0.0306553, 0.0395003, 0.0545103, 0.0801363, 0.1240503, 0.1994323, 0.3289183, 0.5513943", \
                            "0.0156316, 0.0173906, 0.0200486, 0.0239096, 0.0293046, 0.0366186, 0.0463526, 0.0613606, 0.0869996, 0.1309276, 0.2063206, 0.3358136, 0.5582936", \
                            "0.017, 0.019215, 0.022561, 0.027417, 0.034207, 0.043416, 0.055655, 0.071856, 0.097472, 0.141398, 0.216794, 0.346291, 0.568774", \
                            "0.017675, 0.020474, 0.024698, 0.030821, 0.039376, 0.050975, 0.066368, 0.086572, 0.113486, 0.157358, 0.232732, 0.362219, 0.584698", \
                            "0.016945, 0.020486, 0.025828, 0.033564, 0.044363, 0.058988, 0.078371, 0.103737, 0.13679, 0.181733, 0.257011, 0.386448, 0.608901", \
                            "0.013677, 0.018155, 0.024902, 0.034679, 0.048324, 0.066789, 0.091232, 0.123146, 0.16456, 0.21832, 0.294054, 0.423341, 0.645709", \
                            "0.006094, 0.011738, 0.020246, 0.032577, 0.0498, 0.073123, 0.103979, 0.144203, 0.196244, 0.263471, 0.350596, 0.479589, 0.70173", \
                            "-0.008523, -0.001454, 0.009221, 0.02472, 0.046405, 0.075817, 0.114772, 0.16553, 0.231069, 0.31543, 0.424184, 0.565504, 0.787094", \
                            "-0.034283, -0.025517, -0.012234, 0.00712, 0.034297, 0.071275, 0.120376, 0.184439, 0.267109, 0.373259, 0.509529, 0.685109, 0.917399", \
                            "-0.07753, -0.06678, -0.05041, -0.02642, 0.00744, 0.05372, 0.11541, 0.19616, 0.30048, 0.4343, 0.6056, 0.8253, 1.10849");
                }
                rise_transition ("del_1_13_13") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2 ("0.0005, 0.0008592, 0.00147641, 0.002537, 0.00435958, 0.0074914, 0.012873, 0.0221207, 0.0380118, 0.0653186, 0.112242, 0.1928743, 0.331431");
                    values ("0.00866, 0.01055, 0.0138, 0.01936, 0.02893, 0.04537, 0.07359, 0.12209, 0.20543, 0.34863, 0.5947, 1.01754, 1.7441", \
                            "0.00867, 0.01055, 0.0138, 0.01936, 0.02893, 0.04536, 0.07359, 0.12209, 0.20543, 0.34863, 0.5947, 1.01755, 1.7442", \
                            "0.00945, 0.01099, 0.01383, 0.01936, 0.02893, 0.04536, 0.07359, 0.12209, 0.20543, 0.34863, 0.5947, 1.01755, 1.7441", \
                            "0.01196, 0.01316, 0.01554, 0.02017, 0.02895, 0.04537, 0.07359, 0.12208, 0.20543, 0.34863, 0.59471, 1.01755, 1.7441", \
                            "0.01555, 0.01727, 0.01935, 0.02311, 0.03078, 0.04566, 0.07359, 0.12209, 0.20543, 0.34863, 0.5947, 1.01755, 1.7441", \
                            "0.01967, 0.02166, 0.02472, 0.02926, 0.03547, 0.04852, 0.07413, 0.12209, 0.20543, 0.34863, 0.5947, 1.01755, 1.7442", \
                            "0.02538, 0.02783, 0.03149, 0.03684, 0.04457, 0.05563, 0.07824, 0.12271, 0.20542, 0.34863, 0.5947, 1.01754, 1.7441", \
                            "0.03288, 0.03599, 0.04059, 0.04718, 0.05641, 0.06933, 0.08865, 0.12829, 0.20591, 0.34863, 0.5947, 1.01755, 1.7442", \
                            "0.04243, 0.04643, 0.05237, 0.06078, 0.07228, 0.08784, 0.10923, 0.14312, 0.21299, 0.34877, 0.5947, 1.01754, 1.7442", \
                            "0.05457, 0.05966, 0.06729, 0.07816, 0.09292, 0.11244, 0.13828, 0.17339, 0.23356, 0.35701, 0.59471, 1.01757, 1.7441", \
                            "0.07044, 0.0767, 0.08624, 0.10009, 0.11917, 0.14431, 0.17673, 0.21916, 0.27712, 0.38484, 0.60292, 1.0175, 1.7442", \
                            "0.092, 0.09942, 0.11095, 0.1281, 0.15232, 0.18478, 0.22653, 0.27964, 0.34889, 0.44666, 0.6393, 1.0242, 1.7442", \
                            "0.1222, 0.13082, 0.1443, 0.1649, 0.1947, 0.2359, 0.2899, 0.3581, 0.4444, 0.5571, 0.7258, 1.07, 1.7478");
                }
                fall_transition ("del_1_13_13") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2 ("0.0005, 0.0008592, 0.00147641, 0.002537, 0.00435958, 0.0074914, 0.012873, 0.0221207, 0.0380118, 0.0653186, 0.112242, 0.1928743, 0.331431");
                    values ("0.0035801, 0.004237, 0.0054818, 0.007721, 0.0115653, 0.0181805, 0.0295442, 0.0490774, 0.0826403, 0.140313, 0.239418, 0.409717, 0.702357", \
                            "0.0045828, 0.0050885, 0.0060721, 0.0079758, 0.011566, 0.0181807, 0.029545, 0.049077, 0.0826394, 0.140313, 0.239418, 0.409717, 0.702356", \
                            "0.0058823, 0.0066129, 0.0077467, 0.0092898, 0.0123799, 0.0183584, 0.0295451, 0.0490775, 0.08264, 0.140313, 0.239418, 0.409717, 0.702356", \
                            "0.0076067, 0.0085037, 0.0098527, 0.0118642, 0.0146833, 0.0198203, 0.029965, 0.049077, 0.082639, 0.140313, 0.239418, 0.409717, 0.702355", \
                            "0.010026, 0.011116, 0.012772, 0.015194, 0.01867, 0.023527, 0.032291, 0.049724, 0.08264, 0.140313, 0.239418, 0.409717, 0.702361", \
                            "0.013301, 0.014681, 0.016735, 0.019706, 0.023906, 0.02978, 0.037955, 0.053155, 0.083411, 0.140313, 0.239418, 0.409717, 0.702355", \
                            "0.01771, 0.019459, 0.022054, 0.02576, 0.030924, 0.038032, 0.047792, 0.061524, 0.088182, 0.141012, 0.239418, 0.409717, 0.702353", \
                            "0.023645, 0.025875, 0.029161, 0.03383, 0.04027, 0.049009, 0.060824, 0.076864, 0.100223, 0.147275, 0.239818, 0.409718, 0.702357", \
                            "0.031703, 0.034523, 0.038689, 0.044589, 0.05268, 0.063556, 0.078065, 0.097479, 0.123691, 0.164187, 0.247471, 0.409754, 0.702355", \
                            "0.042756, 0.0463, 0.051543, 0.058987, 0.069188, 0.082824, 0.100846, 0.124655, 0.15635, 0.199072, 0.270655, 0.418132, 0.702352", \
                            "0.058054, 0.062466, 0.069026, 0.078382, 0.091233, 0.108396, 0.130956, 0.160477, 0.199291, 0.250864, 0.320701, 0.449056, 0.70992", \
                            "0.079387, 0.084824, 0.09298, 0.104697, 0.120865, 0.142494, 0.170862, 0.207755, 0.255789, 0.31883, 0.40264, 0.51952, 0.74975", \
                            "0.10957, 0.11613, 0.12614, 0.1407, 0.16098, 0.18822, 0.22398, 0.27033, 0.33027, 0.40812, 0.51034, 0.6465, 0.84747");
                }
            }
        }
    }
}
