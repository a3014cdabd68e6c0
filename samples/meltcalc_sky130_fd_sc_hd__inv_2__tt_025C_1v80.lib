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
    /* A: worst of its 1 arc state(s) from meltcalc's DC transfer: VIL the lowest, VIH the highest unity-gain input; vimin..vimax the swept range */
    input_voltage ("sky130_fd_sc_hd__inv_2_A") {
        vil : 0.6959161;
        vih : 0.8757581;
        vimin : 0.0;
        vimax : 1.8;
    }
    /* Y: worst of its 1 arc state(s) from meltcalc's DC transfer: VOL the highest, VOH the lowest output at the input rails; vomin..vomax the lowest and highest output on the curves */
    output_voltage ("sky130_fd_sc_hd__inv_2_Y") {
        vol : 0.0;
        voh : 1.8;
        vomin : 0.0;
        vomax : 1.8;
    }
    lu_table_template ("del_1_13_13_d1961da7") {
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
            input_voltage : "sky130_fd_sc_hd__inv_2_A";
            capacitance : 0.0041122;
            rise_capacitance : 0.0041125;
            fall_capacitance : 0.004112;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            output_voltage : "sky130_fd_sc_hd__inv_2_Y";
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
                    values ("0.0150061, 0.0166072, 0.019286, 0.0237246, 0.0310473, 0.0431707, 0.0634637, 0.0978367, 0.1565097, 0.2570357, 0.4297057, 0.7264277, 1.2362567", \
                            "0.0172837, 0.0188156, 0.0214049, 0.0257565, 0.033031, 0.045177, 0.065552, 0.100026, 0.158793, 0.25941, 0.432004, 0.728703, 1.238538", \
                            "0.0209279, 0.0223879, 0.0248838, 0.0291274, 0.0363062, 0.0484132, 0.0688282, 0.1033952, 0.1622652, 0.2629802, 0.4356882, 0.7321602, 1.2420112", \
                            "0.0258303, 0.0277173, 0.0304063, 0.0345263, 0.0415793, 0.0535883, 0.0739783, 0.1086003, 0.1675693, 0.2683913, 0.4412123, 0.7378043, 1.2473063", \
                            "0.0317466, 0.0341026, 0.0376446, 0.0427826, 0.0498896, 0.0617556, 0.0820476, 0.1166586, 0.1756976, 0.2766226, 0.4495596, 0.7463066, 1.2557926", \
                            "0.03931, 0.042292, 0.046759, 0.0532, 0.062193, 0.074483, 0.094618, 0.129134, 0.188174, 0.28918, 0.462226, 0.759101, 1.268806", \
                            "0.048926, 0.052724, 0.058405, 0.06657, 0.077896, 0.093228, 0.114053, 0.148396, 0.207345, 0.308364, 0.4815, 0.778504, 1.288368", \
                            "0.061216, 0.066033, 0.073255, 0.083644, 0.098022, 0.117358, 0.142964, 0.178018, 0.236775, 0.337702, 0.510862, 0.807955, 1.317985", \
                            "0.07721, 0.083231, 0.092318, 0.105474, 0.123744, 0.148286, 0.180568, 0.22272, 0.281867, 0.382575, 0.55564, 0.852761, 1.362901", \
                            "0.098609, 0.105989, 0.117225, 0.133652, 0.156703, 0.187844, 0.228784, 0.281858, 0.350624, 0.451153, 0.62396, 0.92098, 1.43114", \
                            "0.127974, 0.136874, 0.150526, 0.170701, 0.199371, 0.238585, 0.290491, 0.357734, 0.444144, 0.555824, 0.728184, 1.024884, 1.534924", \
                            "0.169099, 0.179709, 0.196079, 0.220489, 0.255579, 0.304299, 0.369649, 0.454879, 0.564239, 0.704119, 0.887119, 1.183219, 1.692859", \
                            "0.22764, 0.24017, 0.25963, 0.28882, 0.3312, 0.3908, 0.47204, 0.57945, 0.71806, 0.89484, 1.12057, 1.42449, 1.93331");
                }
                cell_fall ("del_1_13_13_d1961da7") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2 ("0.0005, 0.0008592, 0.00147641, 0.002537, 0.00435958, 0.0074914, 0.012873, 0.0221207, 0.0380118, 0.0653186, 0.112242, 0.1928743, 0.331431");
                    values ("0.0092824, 0.0099938, 0.011173, 0.0131011, 0.0162518, 0.0214624, 0.0302293, 0.0451507, 0.0706897, 0.1144797, 0.1897947, 0.3192627, 0.5417277", \
                            "0.0107908, 0.0116841, 0.0129952, 0.014918, 0.0180871, 0.0233316, 0.032133, 0.047084, 0.072649, 0.116482, 0.191689, 0.321147, 0.543614", \
                            "0.0123469, 0.0134664, 0.0151539, 0.017595, 0.0209467, 0.0262092, 0.0350422, 0.0500252, 0.0756182, 0.1194832, 0.1947622, 0.3240112, 0.5464802", \
                            "0.0140019, 0.015402, 0.0175201, 0.0205922, 0.0248753, 0.0306553, 0.0395003, 0.0545093, 0.0801293, 0.1240213, 0.1993413, 0.3286543, 0.5508343", \
                            "0.0156316, 0.0173916, 0.0200486, 0.0239096, 0.0293046, 0.0366186, 0.0463526, 0.0613596, 0.0869946, 0.1309106, 0.2062606, 0.3356346, 0.5577396", \
                            "0.017, 0.019215, 0.022561, 0.027417, 0.034207, 0.043416, 0.055654, 0.071855, 0.097469, 0.141386, 0.216755, 0.346175, 0.568417", \
                            "0.017674, 0.020473, 0.024697, 0.03082, 0.039376, 0.050974, 0.066366, 0.086569, 0.113485, 0.157352, 0.232709, 0.362146, 0.58447", \
                            "0.016944, 0.020486, 0.025826, 0.033566, 0.044362, 0.058987, 0.078369, 0.103734, 0.136787, 0.18173, 0.256997, 0.3864, 0.60875", \
                            "0.013674, 0.018152, 0.0249, 0.034685, 0.048325, 0.066787, 0.091229, 0.123142, 0.164553, 0.218314, 0.294047, 0.423307, 0.645603", \
                            "0.006089, 0.011734, 0.020242, 0.032579, 0.049806, 0.073123, 0.103977, 0.144199, 0.196238, 0.263458, 0.350577, 0.479572, 0.70166", \
                            "-0.008527, -0.001457, 0.009218, 0.024714, 0.046409, 0.075817, 0.114768, 0.165525, 0.231064, 0.315421, 0.424164, 0.565494, 0.787064", \
                            "-0.034306, -0.025536, -0.012248, 0.007107, 0.034301, 0.071274, 0.120371, 0.184429, 0.267099, 0.373249, 0.509509, 0.685089, 0.917379", \
                            "-0.07755, -0.0668, -0.05043, -0.02643, 0.00744, 0.05372, 0.11541, 0.19615, 0.30047, 0.43429, 0.60558, 0.82527, 1.10843");
                }
                rise_transition ("del_1_13_13_d1961da7") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2 ("0.0005, 0.0008592, 0.00147641, 0.002537, 0.00435958, 0.0074914, 0.012873, 0.0221207, 0.0380118, 0.0653186, 0.112242, 0.1928743, 0.331431");
                    values ("0.0086647, 0.0105526, 0.0137957, 0.0193644, 0.0289305, 0.0453618, 0.0735903, 0.122093, 0.205433, 0.348632, 0.594708, 1.017552, 1.744161", \
                            "0.0086635, 0.0105524, 0.013794, 0.0193639, 0.0289314, 0.0453625, 0.0735915, 0.122093, 0.20543, 0.348634, 0.594714, 1.017559, 1.744164", \
                            "0.009449, 0.0109885, 0.0138314, 0.0193635, 0.0289301, 0.0453621, 0.073591, 0.122092, 0.20543, 0.348633, 0.594715, 1.017566, 1.744161", \
                            "0.0119573, 0.01316, 0.015541, 0.020163, 0.028943, 0.045361, 0.073591, 0.122093, 0.205432, 0.348634, 0.594714, 1.017559, 1.74418", \
                            "0.01555, 0.017268, 0.019346, 0.023108, 0.030778, 0.045664, 0.07359, 0.122093, 0.20543, 0.348638, 0.594714, 1.017572, 1.744187", \
                            "0.019669, 0.021665, 0.024714, 0.02926, 0.03547, 0.048519, 0.07413, 0.122092, 0.205433, 0.348636, 0.594716, 1.017567, 1.744176", \
                            "0.025382, 0.027828, 0.031494, 0.036847, 0.044568, 0.055636, 0.078249, 0.122717, 0.205433, 0.348639, 0.594717, 1.017572, 1.744193", \
                            "0.032884, 0.035993, 0.040602, 0.04719, 0.056416, 0.069328, 0.08866, 0.128296, 0.205912, 0.348633, 0.594716, 1.017563, 1.744198", \
                            "0.042432, 0.046444, 0.052385, 0.060788, 0.072285, 0.087851, 0.109238, 0.143122, 0.213004, 0.348786, 0.594715, 1.017572, 1.744196", \
                            "0.054584, 0.059674, 0.067298, 0.07816, 0.092928, 0.112448, 0.138286, 0.1734, 0.233578, 0.357033, 0.594724, 1.017559, 1.7442", \
                            "0.070473, 0.076723, 0.086251, 0.100094, 0.119178, 0.144307, 0.17674, 0.219166, 0.277139, 0.384849, 0.60296, 1.01758, 1.74418", \
                            "0.092024, 0.099439, 0.11097, 0.12809, 0.15232, 0.18479, 0.22654, 0.27966, 0.34891, 0.44669, 0.6394, 1.02421, 1.74421", \
                            "0.12227, 0.13082, 0.14432, 0.16486, 0.19472, 0.23591, 0.28987, 0.35812, 0.44435, 0.55713, 0.72589, 1.07001, 1.74779");
                }
                fall_transition ("del_1_13_13_d1961da7") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2 ("0.0005, 0.0008592, 0.00147641, 0.002537, 0.00435958, 0.0074914, 0.012873, 0.0221207, 0.0380118, 0.0653186, 0.112242, 0.1928743, 0.331431");
                    values ("0.0035799, 0.0042369, 0.0054818, 0.007721, 0.0115653, 0.0181805, 0.0295499, 0.0490854, 0.0826518, 0.140324, 0.23943, 0.409725, 0.702361", \
                            "0.0045823, 0.0050883, 0.0060721, 0.0079758, 0.011566, 0.0181808, 0.0295493, 0.049081, 0.0826533, 0.140328, 0.239454, 0.40973, 0.702367", \
                            "0.0058816, 0.0066123, 0.0077465, 0.0092898, 0.01238, 0.0183584, 0.0295479, 0.0490835, 0.082654, 0.14032, 0.239441, 0.409736, 0.702389", \
                            "0.0076065, 0.0085035, 0.0098527, 0.0118641, 0.0146833, 0.019822, 0.02997, 0.049083, 0.082652, 0.140331, 0.239445, 0.409768, 0.702426", \
                            "0.010026, 0.011116, 0.012772, 0.015194, 0.01867, 0.023527, 0.032293, 0.049737, 0.082652, 0.140337, 0.239446, 0.409739, 0.702401", \
                            "0.013301, 0.014681, 0.016735, 0.019706, 0.023906, 0.029781, 0.03796, 0.053163, 0.083431, 0.140337, 0.239451, 0.409785, 0.702388", \
                            "0.017711, 0.01946, 0.022055, 0.02576, 0.030924, 0.038035, 0.047798, 0.06153, 0.088206, 0.141056, 0.239435, 0.409786, 0.702464", \
                            "0.023646, 0.025875, 0.029162, 0.033832, 0.04027, 0.049013, 0.06083, 0.076872, 0.100243, 0.147301, 0.239875, 0.409742, 0.702444", \
                            "0.031707, 0.034529, 0.038691, 0.044593, 0.052682, 0.063558, 0.078072, 0.097489, 0.123718, 0.164213, 0.247509, 0.409847, 0.702477", \
                            "0.042765, 0.046305, 0.051549, 0.058992, 0.069193, 0.082826, 0.100848, 0.124664, 0.156373, 0.199117, 0.270735, 0.418219, 0.702476", \
                            "0.058061, 0.062473, 0.069032, 0.07839, 0.091248, 0.108406, 0.130963, 0.160486, 0.1993, 0.25089, 0.320787, 0.449187, 0.71009", \
                            "0.079412, 0.084843, 0.092997, 0.104708, 0.120889, 0.14251, 0.170877, 0.207758, 0.255801, 0.31885, 0.40269, 0.51961, 0.74989", \
                            "0.10962, 0.11617, 0.12616, 0.14072, 0.161, 0.18825, 0.22401, 0.27035, 0.33028, 0.40815, 0.51038, 0.64662, 0.84762");
                }
            }
        }
    }
}
