/*
 * sky130_fd_sc_hd__nor2_4 characterised by meltcalc 0.1.0 with ngspice-45 : Circuit level simulation program
 * corner tt_025C_1v80: sky130A tt models; grid, thresholds and units from the kit's tt Liberty
 * every table and capacitance value is from meltcalc's own ngspice runs
 * fresh cell (no oxide breakdown)
 * Breakdown variants are named stress scenarios applied to sky130 devices, not a claim about sky130 silicon.
 */
library ("meltcalc_sky130_fd_sc_hd__nor2_4__tt_025C_1v80") {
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
    input_voltage ("sky130_fd_sc_hd__nor2_4_A") {
        vil : 0.6876864;
        vih : 0.8522373;
        vimin : 0.0;
        vimax : 1.8;
    }
    /* B: worst of its 1 arc state(s) from meltcalc's DC transfer: VIL the lowest, VIH the highest unity-gain input; vimin..vimax the swept range */
    input_voltage ("sky130_fd_sc_hd__nor2_4_B") {
        vil : 0.6841679;
        vih : 0.8623866;
        vimin : 0.0;
        vimax : 1.8;
    }
    /* Y: worst of its 2 arc state(s) from meltcalc's DC transfer: VOL the highest, VOH the lowest output at the input rails; vomin..vomax the lowest and highest output on the curves */
    output_voltage ("sky130_fd_sc_hd__nor2_4_Y") {
        vol : 0.0;
        voh : 1.8;
        vomin : 0.0;
        vomax : 1.8;
    }
    lu_table_template ("del_1_13_13_0c47ee49") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
        index_2 ("0.0005, 0.0008397, 0.0014103, 0.0023686, 0.0039779, 0.0066808, 0.0112201, 0.0188438, 0.0316474, 0.0531507, 0.0892646, 0.1499168, 0.25178");
    }
    cell ("sky130_fd_sc_hd__nor2_4") {
        area : 11.2608;
        cell_footprint : "sky130_fd_sc_hd__nor2";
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
            input_voltage : "sky130_fd_sc_hd__nor2_4_A";
            capacitance : 0.008099;
            rise_capacitance : 0.0080998;
            fall_capacitance : 0.0080981;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            input_voltage : "sky130_fd_sc_hd__nor2_4_B";
            capacitance : 0.0082245;
            rise_capacitance : 0.0082253;
            fall_capacitance : 0.0082237;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            output_voltage : "sky130_fd_sc_hd__nor2_4_Y";
            max_transition : 1.496449;
            max_capacitance : 0.25178;
            function : "(!A&!B)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_13_13_0c47ee49") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2 ("0.0005, 0.0008397, 0.0014103, 0.0023686, 0.0039779, 0.0066808, 0.0112201, 0.0188438, 0.0316474, 0.0531507, 0.0892646, 0.1499168, 0.25178");
                    values ("0.0396511, 0.041141, 0.0436117, 0.0476907, 0.0543997, 0.0653937, 0.0833937, 0.1130097, 0.1620617, 0.2438207, 0.3806427, 0.6100457, 0.9952767", \
                            "0.041616, 0.043077, 0.045504, 0.049524, 0.056169, 0.067126, 0.085152, 0.114871, 0.164076, 0.245999, 0.382964, 0.612523, 0.997698", \
                            "0.0449792, 0.0464142, 0.0488012, 0.0527612, 0.0593242, 0.0701902, 0.0881642, 0.1179172, 0.1672432, 0.2493302, 0.3864532, 0.6161432, 1.0014312", \
                            "0.0501713, 0.0515873, 0.0539433, 0.0578533, 0.0643383, 0.0751013, 0.0929653, 0.1226633, 0.1720383, 0.2542523, 0.3915493, 0.6214003, 1.0068663", \
                            "0.0577626, 0.0591726, 0.0615116, 0.0653876, 0.0718106, 0.0824786, 0.1002196, 0.1297936, 0.1791166, 0.2613986, 0.3988436, 0.6288706, 1.0145026", \
                            "0.068361, 0.069913, 0.072389, 0.076356, 0.082792, 0.093396, 0.111033, 0.140468, 0.189662, 0.271905, 0.409424, 0.639617, 1.025406", \
                            "0.081163, 0.082977, 0.085923, 0.090647, 0.098126, 0.109544, 0.127207, 0.15654, 0.205596, 0.287722, 0.425228, 0.655518, 1.041478", \
                            "0.098004, 0.100152, 0.103616, 0.109106, 0.117657, 0.130792, 0.150828, 0.180807, 0.229796, 0.311806, 0.449226, 0.679529, 1.065615", \
                            "0.119208, 0.121911, 0.126236, 0.133008, 0.143358, 0.158864, 0.18182, 0.215858, 0.266482, 0.348496, 0.485845, 0.716101, 1.102251", \
                            "0.145397, 0.148863, 0.154401, 0.163037, 0.176118, 0.195334, 0.22295, 0.262434, 0.319611, 0.404166, 0.541622, 0.77188, 1.15803", \
                            "0.178368, 0.182788, 0.18985, 0.20086, 0.217504, 0.241836, 0.276294, 0.324108, 0.390699, 0.485674, 0.626274, 0.856764, 1.242984", \
                            "0.222879, 0.228349, 0.237109, 0.250789, 0.271539, 0.301989, 0.345149, 0.404539, 0.485039, 0.595449, 0.751879, 0.985609, 1.372209", \
                            "0.28804, 0.29457, 0.30503, 0.32145, 0.34648, 0.38348, 0.4364, 0.50979, 0.60895, 0.74165, 0.92261, 1.17902, 1.56834");
                }
                cell_fall ("del_1_13_13_0c47ee49") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2 ("0.0005, 0.0008397, 0.0014103, 0.0023686, 0.0039779, 0.0066808, 0.0112201, 0.0188438, 0.0316474, 0.0531507, 0.0892646, 0.1499168, 0.25178");
                    values ("0.0126098, 0.0129792, 0.0135856, 0.0145709, 0.0161564, 0.018691, 0.0227431, 0.0292697, 0.0399114, 0.0574667, 0.0866627, 0.1354457, 0.2173797", \
                            "0.0146094, 0.0149607, 0.0155437, 0.016503, 0.0180645, 0.0205836, 0.0246309, 0.031161, 0.04181, 0.059374, 0.088588, 0.137405, 0.21921", \
                            "0.0176848, 0.018068, 0.0186793, 0.0196186, 0.0210983, 0.023551, 0.0275626, 0.0340852, 0.0447392, 0.0623132, 0.0915392, 0.1403832, 0.2221982", \
                            "0.0212603, 0.0217263, 0.0224763, 0.0236573, 0.0254693, 0.0281733, 0.0321303, 0.0385933, 0.0492383, 0.0668173, 0.0960533, 0.1449113, 0.2267703", \
                            "0.0253236, 0.0258986, 0.0268216, 0.0282786, 0.0305216, 0.0338706, 0.0387266, 0.0455716, 0.0561396, 0.0737056, 0.1029426, 0.1518116, 0.2336986", \
                            "0.029767, 0.030477, 0.031621, 0.03343, 0.036218, 0.04039, 0.046445, 0.054981, 0.066751, 0.084237, 0.113451, 0.162312, 0.244207", \
                            "0.034363, 0.035241, 0.036658, 0.038905, 0.042381, 0.047598, 0.055177, 0.065859, 0.08054, 0.100349, 0.129492, 0.178307, 0.260177", \
                            "0.03864, 0.03973, 0.04149, 0.044281, 0.048614, 0.055144, 0.064657, 0.078072, 0.096472, 0.121203, 0.154018, 0.2027, 0.28449", \
                            "0.041686, 0.043038, 0.045232, 0.048723, 0.054149, 0.062327, 0.07428, 0.091162, 0.114305, 0.145313, 0.186259, 0.239972, 0.321541", \
                            "0.041963, 0.043651, 0.046392, 0.050759, 0.057558, 0.067843, 0.082873, 0.104144, 0.133314, 0.17233, 0.223654, 0.290574, 0.378119", \
                            "0.036902, 0.039014, 0.042446, 0.047924, 0.056458, 0.06939, 0.088327, 0.115149, 0.151954, 0.201157, 0.265718, 0.349529, 0.457914", \
                            "0.022404, 0.025047, 0.029339, 0.036203, 0.046929, 0.063179, 0.08704, 0.120871, 0.167349, 0.229469, 0.310889, 0.416229, 0.551819", \
                            "-0.00799, -0.00469, 0.00069, 0.00929, 0.02271, 0.04313, 0.07313, 0.11576, 0.1744, 0.25289, 0.35567, 0.48847, 0.65878");
                }
                rise_transition ("del_1_13_13_0c47ee49") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2 ("0.0005, 0.0008397, 0.0014103, 0.0023686, 0.0039779, 0.0066808, 0.0112201, 0.0188438, 0.0316474, 0.0531507, 0.0892646, 0.1499168, 0.25178");
                    values ("0.0247355, 0.0264987, 0.0294649, 0.0344559, 0.0428398, 0.056929, 0.080551, 0.120195, 0.186729, 0.298367, 0.485837, 0.800672, 1.329459", \
                            "0.0247479, 0.0265107, 0.0294749, 0.0344633, 0.042844, 0.056925, 0.080551, 0.120197, 0.186716, 0.298368, 0.485841, 0.800687, 1.329455", \
                            "0.024764, 0.026526, 0.029488, 0.03447, 0.042851, 0.056926, 0.080551, 0.120196, 0.186721, 0.298366, 0.485834, 0.80068, 1.329471", \
                            "0.024808, 0.026563, 0.02952, 0.034493, 0.042863, 0.056932, 0.080554, 0.120198, 0.186722, 0.29838, 0.485832, 0.800678, 1.329478", \
                            "0.025124, 0.026835, 0.029734, 0.034639, 0.042943, 0.056961, 0.080561, 0.1202, 0.186723, 0.298386, 0.485831, 0.800674, 1.329471", \
                            "0.027652, 0.029196, 0.03183, 0.036334, 0.044049, 0.057368, 0.080646, 0.120207, 0.186724, 0.298387, 0.485826, 0.80068, 1.329478", \
                            "0.033081, 0.034593, 0.036978, 0.041035, 0.048158, 0.06069, 0.082534, 0.120497, 0.186728, 0.298387, 0.485821, 0.800671, 1.329487", \
                            "0.039593, 0.041257, 0.044036, 0.048651, 0.05625, 0.068037, 0.088252, 0.124319, 0.187673, 0.29837, 0.485812, 0.800677, 1.329512", \
                            "0.050132, 0.051881, 0.054788, 0.059586, 0.067431, 0.080143, 0.100689, 0.133675, 0.193595, 0.299915, 0.485798, 0.800677, 1.329506", \
                            "0.065902, 0.06782, 0.070991, 0.076179, 0.084562, 0.097956, 0.119209, 0.153093, 0.208253, 0.308601, 0.487664, 0.800684, 1.329509", \
                            "0.088268, 0.090433, 0.094013, 0.09985, 0.109203, 0.123919, 0.146737, 0.18222, 0.238208, 0.330636, 0.499855, 0.80252, 1.32951", \
                            "0.11861, 0.12101, 0.12505, 0.1317, 0.14246, 0.15935, 0.18516, 0.22402, 0.28324, 0.37611, 0.53193, 0.81869, 1.33075", \
                            "0.15721, 0.15989, 0.16444, 0.17207, 0.18464, 0.20467, 0.23524, 0.28036, 0.34633, 0.44516, 0.59978, 0.86418, 1.35102");
                }
                fall_transition ("del_1_13_13_0c47ee49") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2 ("0.0005, 0.0008397, 0.0014103, 0.0023686, 0.0039779, 0.0066808, 0.0112201, 0.0188438, 0.0316474, 0.0531507, 0.0892646, 0.1499168, 0.25178");
                    values ("0.0070073, 0.0074134, 0.0080787, 0.0091774, 0.010975, 0.0139247, 0.0187856, 0.0268537, 0.0403573, 0.0630435, 0.1011819, 0.165267, 0.272879", \
                            "0.0070066, 0.0073845, 0.0080064, 0.0090573, 0.0108195, 0.013835, 0.0187412, 0.0268395, 0.0403524, 0.0630417, 0.101179, 0.165263, 0.272883", \
                            "0.0080274, 0.0083422, 0.0088722, 0.0097875, 0.0113555, 0.0140572, 0.0187078, 0.0267948, 0.0403456, 0.063039, 0.101183, 0.165266, 0.272875", \
                            "0.0101144, 0.0104718, 0.0110551, 0.0119738, 0.0132933, 0.0155999, 0.019749, 0.027153, 0.040303, 0.06304, 0.101179, 0.165263, 0.272889", \
                            "0.012755, 0.013194, 0.013904, 0.015012, 0.016704, 0.019224, 0.022864, 0.029358, 0.041336, 0.063055, 0.101171, 0.16525, 0.272888", \
                            "0.01635, 0.016894, 0.017761, 0.019118, 0.021178, 0.024234, 0.028642, 0.034842, 0.045238, 0.06494, 0.101244, 0.165263, 0.272908", \
                            "0.021208, 0.021885, 0.022969, 0.024652, 0.027201, 0.030948, 0.036311, 0.043822, 0.054183, 0.071243, 0.104154, 0.165327, 0.272893", \
                            "0.027736, 0.028594, 0.029957, 0.032073, 0.035265, 0.039925, 0.046535, 0.055694, 0.068205, 0.085189, 0.113702, 0.169287, 0.272919", \
                            "0.036478, 0.037566, 0.039296, 0.041981, 0.046023, 0.051889, 0.060135, 0.071441, 0.086711, 0.107196, 0.134815, 0.183195, 0.277782", \
                            "0.048193, 0.049583, 0.051795, 0.055225, 0.060373, 0.067816, 0.078216, 0.092332, 0.111175, 0.136163, 0.169343, 0.214416, 0.297315", \
                            "0.063911, 0.065699, 0.068545, 0.072951, 0.079546, 0.089063, 0.102265, 0.120056, 0.143558, 0.174361, 0.214796, 0.268244, 0.342613", \
                            "0.085019, 0.087333, 0.091008, 0.096698, 0.105204, 0.117428, 0.134304, 0.156892, 0.186462, 0.224826, 0.27462, 0.33966, 0.42557", \
                            "0.1134, 0.11641, 0.12118, 0.12855, 0.13958, 0.15536, 0.17709, 0.20596, 0.24345, 0.29164, 0.35352, 0.4335, 0.53783");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!B";
                sdf_cond : "B == 1'b0";
                cell_rise ("del_1_13_13_0c47ee49") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2 ("0.0005, 0.0008397, 0.0014103, 0.0023686, 0.0039779, 0.0066808, 0.0112201, 0.0188438, 0.0316474, 0.0531507, 0.0892646, 0.1499168, 0.25178");
                    values ("0.0396511, 0.041141, 0.0436117, 0.0476907, 0.0543997, 0.0653937, 0.0833937, 0.1130097, 0.1620617, 0.2438207, 0.3806427, 0.6100457, 0.9952767", \
                            "0.041616, 0.043077, 0.045504, 0.049524, 0.056169, 0.067126, 0.085152, 0.114871, 0.164076, 0.245999, 0.382964, 0.612523, 0.997698", \
                            "0.0449792, 0.0464142, 0.0488012, 0.0527612, 0.0593242, 0.0701902, 0.0881642, 0.1179172, 0.1672432, 0.2493302, 0.3864532, 0.6161432, 1.0014312", \
                            "0.0501713, 0.0515873, 0.0539433, 0.0578533, 0.0643383, 0.0751013, 0.0929653, 0.1226633, 0.1720383, 0.2542523, 0.3915493, 0.6214003, 1.0068663", \
                            "0.0577626, 0.0591726, 0.0615116, 0.0653876, 0.0718106, 0.0824786, 0.1002196, 0.1297936, 0.1791166, 0.2613986, 0.3988436, 0.6288706, 1.0145026", \
                            "0.068361, 0.069913, 0.072389, 0.076356, 0.082792, 0.093396, 0.111033, 0.140468, 0.189662, 0.271905, 0.409424, 0.639617, 1.025406", \
                            "0.081163, 0.082977, 0.085923, 0.090647, 0.098126, 0.109544, 0.127207, 0.15654, 0.205596, 0.287722, 0.425228, 0.655518, 1.041478", \
                            "0.098004, 0.100152, 0.103616, 0.109106, 0.117657, 0.130792, 0.150828, 0.180807, 0.229796, 0.311806, 0.449226, 0.679529, 1.065615", \
                            "0.119208, 0.121911, 0.126236, 0.133008, 0.143358, 0.158864, 0.18182, 0.215858, 0.266482, 0.348496, 0.485845, 0.716101, 1.102251", \
                            "0.145397, 0.148863, 0.154401, 0.163037, 0.176118, 0.195334, 0.22295, 0.262434, 0.319611, 0.404166, 0.541622, 0.77188, 1.15803", \
                            "0.178368, 0.182788, 0.18985, 0.20086, 0.217504, 0.241836, 0.276294, 0.324108, 0.390699, 0.485674, 0.626274, 0.856764, 1.242984", \
                            "0.222879, 0.228349, 0.237109, 0.250789, 0.271539, 0.301989, 0.345149, 0.404539, 0.485039, 0.595449, 0.751879, 0.985609, 1.372209", \
                            "0.28804, 0.29457, 0.30503, 0.32145, 0.34648, 0.38348, 0.4364, 0.50979, 0.60895, 0.74165, 0.92261, 1.17902, 1.56834");
                }
                cell_fall ("del_1_13_13_0c47ee49") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2 ("0.0005, 0.0008397, 0.0014103, 0.0023686, 0.0039779, 0.0066808, 0.0112201, 0.0188438, 0.0316474, 0.0531507, 0.0892646, 0.1499168, 0.25178");
                    values ("0.0126098, 0.0129792, 0.0135856, 0.0145709, 0.0161564, 0.018691, 0.0227431, 0.0292697, 0.0399114, 0.0574667, 0.0866627, 0.1354457, 0.2173797", \
                            "0.0146094, 0.0149607, 0.0155437, 0.016503, 0.0180645, 0.0205836, 0.0246309, 0.031161, 0.04181, 0.059374, 0.088588, 0.137405, 0.21921", \
                            "0.0176848, 0.018068, 0.0186793, 0.0196186, 0.0210983, 0.023551, 0.0275626, 0.0340852, 0.0447392, 0.0623132, 0.0915392, 0.1403832, 0.2221982", \
                            "0.0212603, 0.0217263, 0.0224763, 0.0236573, 0.0254693, 0.0281733, 0.0321303, 0.0385933, 0.0492383, 0.0668173, 0.0960533, 0.1449113, 0.2267703", \
                            "0.0253236, 0.0258986, 0.0268216, 0.0282786, 0.0305216, 0.0338706, 0.0387266, 0.0455716, 0.0561396, 0.0737056, 0.1029426, 0.1518116, 0.2336986", \
                            "0.029767, 0.030477, 0.031621, 0.03343, 0.036218, 0.04039, 0.046445, 0.054981, 0.066751, 0.084237, 0.113451, 0.162312, 0.244207", \
                            "0.034363, 0.035241, 0.036658, 0.038905, 0.042381, 0.047598, 0.055177, 0.065859, 0.08054, 0.100349, 0.129492, 0.178307, 0.260177", \
                            "0.03864, 0.03973, 0.04149, 0.044281, 0.048614, 0.055144, 0.064657, 0.078072, 0.096472, 0.121203, 0.154018, 0.2027, 0.28449", \
                            "0.041686, 0.043038, 0.045232, 0.048723, 0.054149, 0.062327, 0.07428, 0.091162, 0.114305, 0.145313, 0.186259, 0.239972, 0.321541", \
                            "0.041963, 0.043651, 0.046392, 0.050759, 0.057558, 0.067843, 0.082873, 0.104144, 0.133314, 0.17233, 0.223654, 0.290574, 0.378119", \
                            "0.036902, 0.039014, 0.042446, 0.047924, 0.056458, 0.06939, 0.088327, 0.115149, 0.151954, 0.201157, 0.265718, 0.349529, 0.457914", \
                            "0.022404, 0.025047, 0.029339, 0.036203, 0.046929, 0.063179, 0.08704, 0.120871, 0.167349, 0.229469, 0.310889, 0.416229, 0.551819", \
                            "-0.00799, -0.00469, 0.00069, 0.00929, 0.02271, 0.04313, 0.07313, 0.11576, 0.1744, 0.25289, 0.35567, 0.48847, 0.65878");
                }
                rise_transition ("del_1_13_13_0c47ee49") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2 ("0.0005, 0.0008397, 0.0014103, 0.0023686, 0.0039779, 0.0066808, 0.0112201, 0.0188438, 0.0316474, 0.0531507, 0.0892646, 0.1499168, 0.25178");
                    values ("0.0247355, 0.0264987, 0.0294649, 0.0344559, 0.0428398, 0.056929, 0.080551, 0.120195, 0.186729, 0.298367, 0.485837, 0.800672, 1.329459", \
                            "0.0247479, 0.0265107, 0.0294749, 0.0344633, 0.042844, 0.056925, 0.080551, 0.120197, 0.186716, 0.298368, 0.485841, 0.800687, 1.329455", \
                            "0.024764, 0.026526, 0.029488, 0.03447, 0.042851, 0.056926, 0.080551, 0.120196, 0.186721, 0.298366, 0.485834, 0.80068, 1.329471", \
                            "0.024808, 0.026563, 0.02952, 0.034493, 0.042863, 0.056932, 0.080554, 0.120198, 0.186722, 0.29838, 0.485832, 0.800678, 1.329478", \
                            "0.025124, 0.026835, 0.029734, 0.034639, 0.042943, 0.056961, 0.080561, 0.1202, 0.186723, 0.298386, 0.485831, 0.800674, 1.329471", \
                            "0.027652, 0.029196, 0.03183, 0.036334, 0.044049, 0.057368, 0.080646, 0.120207, 0.186724, 0.298387, 0.485826, 0.80068, 1.329478", \
                            "0.033081, 0.034593, 0.036978, 0.041035, 0.048158, 0.06069, 0.082534, 0.120497, 0.186728, 0.298387, 0.485821, 0.800671, 1.329487", \
                            "0.039593, 0.041257, 0.044036, 0.048651, 0.05625, 0.068037, 0.088252, 0.124319, 0.187673, 0.29837, 0.485812, 0.800677, 1.329512", \
                            "0.050132, 0.051881, 0.054788, 0.059586, 0.067431, 0.080143, 0.100689, 0.133675, 0.193595, 0.299915, 0.485798, 0.800677, 1.329506", \
                            "0.065902, 0.06782, 0.070991, 0.076179, 0.084562, 0.097956, 0.119209, 0.153093, 0.208253, 0.308601, 0.487664, 0.800684, 1.329509", \
                            "0.088268, 0.090433, 0.094013, 0.09985, 0.109203, 0.123919, 0.146737, 0.18222, 0.238208, 0.330636, 0.499855, 0.80252, 1.32951", \
                            "0.11861, 0.12101, 0.12505, 0.1317, 0.14246, 0.15935, 0.18516, 0.22402, 0.28324, 0.37611, 0.53193, 0.81869, 1.33075", \
                            "0.15721, 0.15989, 0.16444, 0.17207, 0.18464, 0.20467, 0.23524, 0.28036, 0.34633, 0.44516, 0.59978, 0.86418, 1.35102");
                }
                fall_transition ("del_1_13_13_0c47ee49") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2 ("0.0005, 0.0008397, 0.0014103, 0.0023686, 0.0039779, 0.0066808, 0.0112201, 0.0188438, 0.0316474, 0.0531507, 0.0892646, 0.1499168, 0.25178");
                    values ("0.0070073, 0.0074134, 0.0080787, 0.0091774, 0.010975, 0.0139247, 0.0187856, 0.0268537, 0.0403573, 0.0630435, 0.1011819, 0.165267, 0.272879", \
                            "0.0070066, 0.0073845, 0.0080064, 0.0090573, 0.0108195, 0.013835, 0.0187412, 0.0268395, 0.0403524, 0.0630417, 0.101179, 0.165263, 0.272883", \
                            "0.0080274, 0.0083422, 0.0088722, 0.0097875, 0.0113555, 0.0140572, 0.0187078, 0.0267948, 0.0403456, 0.063039, 0.101183, 0.165266, 0.272875", \
                            "0.0101144, 0.0104718, 0.0110551, 0.0119738, 0.0132933, 0.0155999, 0.019749, 0.027153, 0.040303, 0.06304, 0.101179, 0.165263, 0.272889", \
                            "0.012755, 0.013194, 0.013904, 0.015012, 0.016704, 0.019224, 0.022864, 0.029358, 0.041336, 0.063055, 0.101171, 0.16525, 0.272888", \
                            "0.01635, 0.016894, 0.017761, 0.019118, 0.021178, 0.024234, 0.028642, 0.034842, 0.045238, 0.06494, 0.101244, 0.165263, 0.272908", \
                            "0.021208, 0.021885, 0.022969, 0.024652, 0.027201, 0.030948, 0.036311, 0.043822, 0.054183, 0.071243, 0.104154, 0.165327, 0.272893", \
                            "0.027736, 0.028594, 0.029957, 0.032073, 0.035265, 0.039925, 0.046535, 0.055694, 0.068205, 0.085189, 0.113702, 0.169287, 0.272919", \
                            "0.036478, 0.037566, 0.039296, 0.041981, 0.046023, 0.051889, 0.060135, 0.071441, 0.086711, 0.107196, 0.134815, 0.183195, 0.277782", \
                            "0.048193, 0.049583, 0.051795, 0.055225, 0.060373, 0.067816, 0.078216, 0.092332, 0.111175, 0.136163, 0.169343, 0.214416, 0.297315", \
                            "0.063911, 0.065699, 0.068545, 0.072951, 0.079546, 0.089063, 0.102265, 0.120056, 0.143558, 0.174361, 0.214796, 0.268244, 0.342613", \
                            "0.085019, 0.087333, 0.091008, 0.096698, 0.105204, 0.117428, 0.134304, 0.156892, 0.186462, 0.224826, 0.27462, 0.33966, 0.42557", \
                            "0.1134, 0.11641, 0.12118, 0.12855, 0.13958, 0.15536, 0.17709, 0.20596, 0.24345, 0.29164, 0.35352, 0.4335, 0.53783");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_13_13_0c47ee49") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2 ("0.0005, 0.0008397, 0.0014103, 0.0023686, 0.0039779, 0.0066808, 0.0112201, 0.0188438, 0.0316474, 0.0531507, 0.0892646, 0.1499168, 0.25178");
                    values ("0.0273477, 0.0289026, 0.0314768, 0.0357107, 0.0426317, 0.0538677, 0.0721167, 0.1019467, 0.1511627, 0.2330347, 0.3699267, 0.5993967, 0.9846367", \
                            "0.0287778, 0.0302837, 0.0327876, 0.0369303, 0.043756, 0.054934, 0.073216, 0.10318, 0.152589, 0.234656, 0.37171, 0.601302, 0.986478", \
                            "0.0315512, 0.0330062, 0.0354342, 0.0394752, 0.0461752, 0.0572262, 0.0754382, 0.1054452, 0.1550082, 0.2372782, 0.3745282, 0.6042862, 0.9895812", \
                            "0.0363143, 0.0377093, 0.0400533, 0.0439823, 0.0505433, 0.0614373, 0.0794993, 0.1094333, 0.1590563, 0.2414973, 0.3789573, 0.6089123, 0.9943863", \
                            "0.0441216, 0.0454516, 0.0476576, 0.0514236, 0.0578116, 0.0685306, 0.0864016, 0.1161656, 0.1657186, 0.2482386, 0.3858846, 0.6160526, 1.0017326", \
                            "0.053451, 0.055293, 0.058226, 0.062794, 0.069501, 0.079938, 0.097587, 0.127125, 0.176489, 0.258946, 0.396689, 0.627053, 1.012956", \
                            "0.065326, 0.067606, 0.071225, 0.07683, 0.085264, 0.097586, 0.11523, 0.144488, 0.193581, 0.275832, 0.41352, 0.643996, 1.030098", \
                            "0.080371, 0.083197, 0.087685, 0.09463, 0.105054, 0.120204, 0.141613, 0.171553, 0.220295, 0.302218, 0.439678, 0.670107, 1.056325", \
                            "0.09959, 0.103077, 0.108624, 0.117223, 0.13014, 0.148897, 0.175288, 0.211568, 0.261635, 0.343107, 0.480167, 0.710338, 1.096511", \
                            "0.124839, 0.129063, 0.135807, 0.146317, 0.162196, 0.185357, 0.218002, 0.262744, 0.323006, 0.40609, 0.542554, 0.77223, 1.1581", \
                            "0.159071, 0.164093, 0.172142, 0.184751, 0.203951, 0.232223, 0.272398, 0.327677, 0.401965, 0.500664, 0.638364, 0.867234, 1.252474", \
                            "0.206689, 0.212599, 0.222069, 0.236969, 0.259789, 0.293729, 0.342549, 0.410449, 0.502159, 0.623749, 0.783919, 1.012819, 1.396959", \
                            "0.27417, 0.28106, 0.29213, 0.30957, 0.3364, 0.37656, 0.43495, 0.51728, 0.62986, 0.77992, 0.97705, 1.2355, 1.61804");
                }
                cell_fall ("del_1_13_13_0c47ee49") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2 ("0.0005, 0.0008397, 0.0014103, 0.0023686, 0.0039779, 0.0066808, 0.0112201, 0.0188438, 0.0316474, 0.0531507, 0.0892646, 0.1499168, 0.25178");
                    values ("0.0100945, 0.0104386, 0.0110011, 0.0119187, 0.0133942, 0.0157586, 0.0195782, 0.0258416, 0.0362195, 0.0535377, 0.0825367, 0.1311517, 0.2129377", \
                            "0.0118497, 0.0122497, 0.0128612, 0.013774, 0.0152559, 0.0176439, 0.021497, 0.0277913, 0.038199, 0.055543, 0.084571, 0.133233, 0.21489", \
                            "0.0136901, 0.0141935, 0.0149892, 0.0162084, 0.0180135, 0.0205343, 0.0244099, 0.0307343, 0.0411722, 0.0585452, 0.0875972, 0.1362932, 0.2179892", \
                            "0.0156439, 0.0162785, 0.0172823, 0.0188239, 0.0211083, 0.0243643, 0.0288573, 0.0352163, 0.0456773, 0.0630753, 0.0921533, 0.1408773, 0.2226103", \
                            "0.0175686, 0.0183716, 0.0196406, 0.0215916, 0.0244846, 0.0286136, 0.0343006, 0.0419456, 0.0525476, 0.0699556, 0.0990506, 0.1477976, 0.2295676", \
                            "0.01923, 0.020243, 0.021847, 0.024313, 0.027976, 0.03321, 0.04042, 0.05008, 0.062829, 0.080454, 0.109541, 0.158295, 0.240083", \
                            "0.020234, 0.021512, 0.023535, 0.026648, 0.031274, 0.037897, 0.047034, 0.059264, 0.075325, 0.09627, 0.125542, 0.174264, 0.256049", \
                            "0.019895, 0.02151, 0.024064, 0.027993, 0.033833, 0.042198, 0.053755, 0.069236, 0.089526, 0.115828, 0.149882, 0.198614, 0.280333", \
                            "0.017053, 0.019097, 0.02233, 0.027299, 0.034677, 0.045241, 0.059841, 0.079418, 0.105069, 0.138218, 0.180862, 0.235829, 0.317344", \
                            "0.009824, 0.012417, 0.016513, 0.022804, 0.032138, 0.045492, 0.063939, 0.08868, 0.121105, 0.162953, 0.216569, 0.285241, 0.373874", \
                            "-0.004766, -0.001483, 0.003701, 0.011663, 0.023476, 0.040365, 0.063688, 0.09496, 0.135938, 0.188815, 0.256402, 0.342571, 0.452694", \
                            "-0.031289, -0.027156, -0.020622, -0.010584, 0.004324, 0.025661, 0.055138, 0.09467, 0.146479, 0.213309, 0.298649, 0.407119, 0.545059", \
                            "-0.07671, -0.07156, -0.0634, -0.05083, -0.03212, -0.00527, 0.03191, 0.08183, 0.14731, 0.23181, 0.33966, 0.47651, 0.64992");
                }
                rise_transition ("del_1_13_13_0c47ee49") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2 ("0.0005, 0.0008397, 0.0014103, 0.0023686, 0.0039779, 0.0066808, 0.0112201, 0.0188438, 0.0316474, 0.0531507, 0.0892646, 0.1499168, 0.25178");
                    values ("0.0245393, 0.0263314, 0.029338, 0.0343695, 0.042795, 0.0569128, 0.0805607, 0.120212, 0.186741, 0.298409, 0.485899, 0.800752, 1.329508", \
                            "0.0244658, 0.026268, 0.0292875, 0.0343351, 0.0427793, 0.0569065, 0.080559, 0.120212, 0.18674, 0.298409, 0.485899, 0.800748, 1.329507", \
                            "0.0243224, 0.0261424, 0.0291856, 0.0342653, 0.0427401, 0.056892, 0.080556, 0.120213, 0.186741, 0.298408, 0.485898, 0.800746, 1.329507", \
                            "0.024383, 0.02604, 0.02893, 0.03408, 0.042634, 0.056852, 0.080549, 0.120214, 0.186742, 0.298409, 0.485898, 0.800745, 1.329505", \
                            "0.02702, 0.028461, 0.030956, 0.035313, 0.042981, 0.056673, 0.080509, 0.120211, 0.186742, 0.298409, 0.485898, 0.800751, 1.329505", \
                            "0.032848, 0.033992, 0.036047, 0.039755, 0.046458, 0.058649, 0.080682, 0.120183, 0.186743, 0.29841, 0.485899, 0.800755, 1.329511", \
                            "0.038439, 0.040494, 0.043802, 0.048916, 0.054407, 0.064919, 0.084626, 0.120987, 0.18673, 0.298408, 0.4859, 0.800754, 1.329509", \
                            "0.045712, 0.047935, 0.051498, 0.057094, 0.065689, 0.077946, 0.09489, 0.127361, 0.188135, 0.298407, 0.485901, 0.80075, 1.329512", \
                            "0.056312, 0.058918, 0.063059, 0.069486, 0.079216, 0.093601, 0.114557, 0.143244, 0.197661, 0.300204, 0.485897, 0.800754, 1.329515", \
                            "0.070004, 0.07319, 0.078241, 0.086028, 0.097684, 0.114614, 0.138694, 0.172767, 0.221407, 0.313664, 0.487674, 0.800755, 1.329515", \
                            "0.087352, 0.091217, 0.097368, 0.106916, 0.12125, 0.141974, 0.170971, 0.2109, 0.266227, 0.348279, 0.505766, 0.80197, 1.32952", \
                            "0.11009, 0.11463, 0.12193, 0.13338, 0.15079, 0.17631, 0.21212, 0.26079, 0.32626, 0.41589, 0.55519, 0.825, 1.32985", \
                            "0.14124, 0.14643, 0.15483, 0.16815, 0.18871, 0.21943, 0.26344, 0.32379, 0.40405, 0.51047, 0.65514, 0.8942, 1.35702");
                }
                fall_transition ("del_1_13_13_0c47ee49") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2 ("0.0005, 0.0008397, 0.0014103, 0.0023686, 0.0039779, 0.0066808, 0.0112201, 0.0188438, 0.0316474, 0.0531507, 0.0892646, 0.1499168, 0.25178");
                    values ("0.0039832, 0.0043365, 0.0049343, 0.0059411, 0.0076328, 0.0104891, 0.0152823, 0.0233318, 0.0368557, 0.0595662, 0.0977097, 0.161769, 0.269329", \
                            "0.0047321, 0.0049933, 0.0054571, 0.0062907, 0.0077856, 0.0104878, 0.0152814, 0.0233328, 0.0368562, 0.0595622, 0.097702, 0.161772, 0.269347", \
                            "0.006146, 0.0064703, 0.0069902, 0.0077226, 0.0089405, 0.011255, 0.0155443, 0.0233328, 0.0368522, 0.059568, 0.097706, 0.161769, 0.269334", \
                            "0.0079012, 0.0082907, 0.0089088, 0.0098851, 0.0113782, 0.0135153, 0.0171462, 0.024103, 0.036893, 0.059562, 0.097712, 0.161773, 0.269347", \
                            "0.010384, 0.010862, 0.01162, 0.012798, 0.014584, 0.01722, 0.021036, 0.026907, 0.038354, 0.059692, 0.097707, 0.161766, 0.269337", \
                            "0.013827, 0.014425, 0.015369, 0.016823, 0.018997, 0.02217, 0.026705, 0.033103, 0.042866, 0.061994, 0.097868, 0.161764, 0.269365", \
                            "0.018502, 0.019267, 0.020466, 0.022295, 0.025002, 0.028892, 0.034373, 0.041996, 0.052518, 0.068876, 0.101158, 0.16189, 0.26936", \
                            "0.024833, 0.025809, 0.027339, 0.029663, 0.03308, 0.037935, 0.044674, 0.053905, 0.066485, 0.083592, 0.111278, 0.166239, 0.269371", \
                            "0.033447, 0.03469, 0.036636, 0.039588, 0.043914, 0.05003, 0.058436, 0.069791, 0.085046, 0.105549, 0.133165, 0.180622, 0.274558", \
                            "0.045262, 0.046834, 0.049296, 0.053033, 0.058501, 0.066223, 0.076781, 0.090924, 0.109687, 0.134571, 0.167733, 0.212618, 0.294558", \
                            "0.061572, 0.063556, 0.066663, 0.071383, 0.078286, 0.088025, 0.101312, 0.119039, 0.142361, 0.172955, 0.213222, 0.266625, 0.340595", \
                            "0.084265, 0.086749, 0.090653, 0.096587, 0.105301, 0.117589, 0.13434, 0.156615, 0.185793, 0.22375, 0.27321, 0.33805, 0.42395", \
                            "0.11607, 0.11914, 0.12399, 0.13143, 0.14239, 0.15791, 0.17908, 0.20715, 0.24377, 0.29118, 0.35248, 0.43205, 0.53623");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A";
                sdf_cond : "A == 1'b0";
                cell_rise ("del_1_13_13_0c47ee49") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2 ("0.0005, 0.0008397, 0.0014103, 0.0023686, 0.0039779, 0.0066808, 0.0112201, 0.0188438, 0.0316474, 0.0531507, 0.0892646, 0.1499168, 0.25178");
                    values ("0.0273477, 0.0289026, 0.0314768, 0.0357107, 0.0426317, 0.0538677, 0.0721167, 0.1019467, 0.1511627, 0.2330347, 0.3699267, 0.5993967, 0.9846367", \
                            "0.0287778, 0.0302837, 0.0327876, 0.0369303, 0.043756, 0.054934, 0.073216, 0.10318, 0.152589, 0.234656, 0.37171, 0.601302, 0.986478", \
                            "0.0315512, 0.0330062, 0.0354342, 0.0394752, 0.0461752, 0.0572262, 0.0754382, 0.1054452, 0.1550082, 0.2372782, 0.3745282, 0.6042862, 0.9895812", \
                            "0.0363143, 0.0377093, 0.0400533, 0.0439823, 0.0505433, 0.0614373, 0.0794993, 0.1094333, 0.1590563, 0.2414973, 0.3789573, 0.6089123, 0.9943863", \
                            "0.0441216, 0.0454516, 0.0476576, 0.0514236, 0.0578116, 0.0685306, 0.0864016, 0.1161656, 0.1657186, 0.2482386, 0.3858846, 0.6160526, 1.0017326", \
                            "0.053451, 0.055293, 0.058226, 0.062794, 0.069501, 0.079938, 0.097587, 0.127125, 0.176489, 0.258946, 0.396689, 0.627053, 1.012956", \
                            "0.065326, 0.067606, 0.071225, 0.07683, 0.085264, 0.097586, 0.11523, 0.144488, 0.193581, 0.275832, 0.41352, 0.643996, 1.030098", \
                            "0.080371, 0.083197, 0.087685, 0.09463, 0.105054, 0.120204, 0.141613, 0.171553, 0.220295, 0.302218, 0.439678, 0.670107, 1.056325", \
                            "0.09959, 0.103077, 0.108624, 0.117223, 0.13014, 0.148897, 0.175288, 0.211568, 0.261635, 0.343107, 0.480167, 0.710338, 1.096511", \
                            "0.124839, 0.129063, 0.135807, 0.146317, 0.162196, 0.185357, 0.218002, 0.262744, 0.323006, 0.40609, 0.542554, 0.77223, 1.1581", \
                            "0.159071, 0.164093, 0.172142, 0.184751, 0.203951, 0.232223, 0.272398, 0.327677, 0.401965, 0.500664, 0.638364, 0.867234, 1.252474", \
                            "0.206689, 0.212599, 0.222069, 0.236969, 0.259789, 0.293729, 0.342549, 0.410449, 0.502159, 0.623749, 0.783919, 1.012819, 1.396959", \
                            "0.27417, 0.28106, 0.29213, 0.30957, 0.3364, 0.37656, 0.43495, 0.51728, 0.62986, 0.77992, 0.97705, 1.2355, 1.61804");
                }
                cell_fall ("del_1_13_13_0c47ee49") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2 ("0.0005, 0.0008397, 0.0014103, 0.0023686, 0.0039779, 0.0066808, 0.0112201, 0.0188438, 0.0316474, 0.0531507, 0.0892646, 0.1499168, 0.25178");
                    values ("0.0100945, 0.0104386, 0.0110011, 0.0119187, 0.0133942, 0.0157586, 0.0195782, 0.0258416, 0.0362195, 0.0535377, 0.0825367, 0.1311517, 0.2129377", \
                            "0.0118497, 0.0122497, 0.0128612, 0.013774, 0.0152559, 0.0176439, 0.021497, 0.0277913, 0.038199, 0.055543, 0.084571, 0.133233, 0.21489", \
                            "0.0136901, 0.0141935, 0.0149892, 0.0162084, 0.0180135, 0.0205343, 0.0244099, 0.0307343, 0.0411722, 0.0585452, 0.0875972, 0.1362932, 0.2179892", \
                            "0.0156439, 0.0162785, 0.0172823, 0.0188239, 0.0211083, 0.0243643, 0.0288573, 0.0352163, 0.0456773, 0.0630753, 0.0921533, 0.1408773, 0.2226103", \
                            "0.0175686, 0.0183716, 0.0196406, 0.0215916, 0.0244846, 0.0286136, 0.0343006, 0.0419456, 0.0525476, 0.0699556, 0.0990506, 0.1477976, 0.2295676", \
                            "0.01923, 0.020243, 0.021847, 0.024313, 0.027976, 0.03321, 0.04042, 0.05008, 0.062829, 0.080454, 0.109541, 0.158295, 0.240083", \
                            "0.020234, 0.021512, 0.023535, 0.026648, 0.031274, 0.037897, 0.047034, 0.059264, 0.075325, 0.09627, 0.125542, 0.174264, 0.256049", \
                            "0.019895, 0.02151, 0.024064, 0.027993, 0.033833, 0.042198, 0.053755, 0.069236, 0.089526, 0.115828, 0.149882, 0.198614, 0.280333", \
                            "0.017053, 0.019097, 0.02233, 0.027299, 0.034677, 0.045241, 0.059841, 0.079418, 0.105069, 0.138218, 0.180862, 0.235829, 0.317344", \
                            "0.009824, 0.012417, 0.016513, 0.022804, 0.032138, 0.045492, 0.063939, 0.08868, 0.121105, 0.162953, 0.216569, 0.285241, 0.373874", \
                            "-0.004766, -0.001483, 0.003701, 0.011663, 0.023476, 0.040365, 0.063688, 0.09496, 0.135938, 0.188815, 0.256402, 0.342571, 0.452694", \
                            "-0.031289, -0.027156, -0.020622, -0.010584, 0.004324, 0.025661, 0.055138, 0.09467, 0.146479, 0.213309, 0.298649, 0.407119, 0.545059", \
                            "-0.07671, -0.07156, -0.0634, -0.05083, -0.03212, -0.00527, 0.03191, 0.08183, 0.14731, 0.23181, 0.33966, 0.47651, 0.64992");
                }
                rise_transition ("del_1_13_13_0c47ee49") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2 ("0.0005, 0.0008397, 0.0014103, 0.0023686, 0.0039779, 0.0066808, 0.0112201, 0.0188438, 0.0316474, 0.0531507, 0.0892646, 0.1499168, 0.25178");
                    values ("0.0245393, 0.0263314, 0.029338, 0.0343695, 0.042795, 0.0569128, 0.0805607, 0.120212, 0.186741, 0.298409, 0.485899, 0.800752, 1.329508", \
                            "0.0244658, 0.026268, 0.0292875, 0.0343351, 0.0427793, 0.0569065, 0.080559, 0.120212, 0.18674, 0.298409, 0.485899, 0.800748, 1.329507", \
                            "0.0243224, 0.0261424, 0.0291856, 0.0342653, 0.0427401, 0.056892, 0.080556, 0.120213, 0.186741, 0.298408, 0.485898, 0.800746, 1.329507", \
                            "0.024383, 0.02604, 0.02893, 0.03408, 0.042634, 0.056852, 0.080549, 0.120214, 0.186742, 0.298409, 0.485898, 0.800745, 1.329505", \
                            "0.02702, 0.028461, 0.030956, 0.035313, 0.042981, 0.056673, 0.080509, 0.120211, 0.186742, 0.298409, 0.485898, 0.800751, 1.329505", \
                            "0.032848, 0.033992, 0.036047, 0.039755, 0.046458, 0.058649, 0.080682, 0.120183, 0.186743, 0.29841, 0.485899, 0.800755, 1.329511", \
                            "0.038439, 0.040494, 0.043802, 0.048916, 0.054407, 0.064919, 0.084626, 0.120987, 0.18673, 0.298408, 0.4859, 0.800754, 1.329509", \
                            "0.045712, 0.047935, 0.051498, 0.057094, 0.065689, 0.077946, 0.09489, 0.127361, 0.188135, 0.298407, 0.485901, 0.80075, 1.329512", \
                            "0.056312, 0.058918, 0.063059, 0.069486, 0.079216, 0.093601, 0.114557, 0.143244, 0.197661, 0.300204, 0.485897, 0.800754, 1.329515", \
                            "0.070004, 0.07319, 0.078241, 0.086028, 0.097684, 0.114614, 0.138694, 0.172767, 0.221407, 0.313664, 0.487674, 0.800755, 1.329515", \
                            "0.087352, 0.091217, 0.097368, 0.106916, 0.12125, 0.141974, 0.170971, 0.2109, 0.266227, 0.348279, 0.505766, 0.80197, 1.32952", \
                            "0.11009, 0.11463, 0.12193, 0.13338, 0.15079, 0.17631, 0.21212, 0.26079, 0.32626, 0.41589, 0.55519, 0.825, 1.32985", \
                            "0.14124, 0.14643, 0.15483, 0.16815, 0.18871, 0.21943, 0.26344, 0.32379, 0.40405, 0.51047, 0.65514, 0.8942, 1.35702");
                }
                fall_transition ("del_1_13_13_0c47ee49") {
                    index_1 ("0.01, 0.0151824, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2 ("0.0005, 0.0008397, 0.0014103, 0.0023686, 0.0039779, 0.0066808, 0.0112201, 0.0188438, 0.0316474, 0.0531507, 0.0892646, 0.1499168, 0.25178");
                    values ("0.0039832, 0.0043365, 0.0049343, 0.0059411, 0.0076328, 0.0104891, 0.0152823, 0.0233318, 0.0368557, 0.0595662, 0.0977097, 0.161769, 0.269329", \
                            "0.0047321, 0.0049933, 0.0054571, 0.0062907, 0.0077856, 0.0104878, 0.0152814, 0.0233328, 0.0368562, 0.0595622, 0.097702, 0.161772, 0.269347", \
                            "0.006146, 0.0064703, 0.0069902, 0.0077226, 0.0089405, 0.011255, 0.0155443, 0.0233328, 0.0368522, 0.059568, 0.097706, 0.161769, 0.269334", \
                            "0.0079012, 0.0082907, 0.0089088, 0.0098851, 0.0113782, 0.0135153, 0.0171462, 0.024103, 0.036893, 0.059562, 0.097712, 0.161773, 0.269347", \
                            "0.010384, 0.010862, 0.01162, 0.012798, 0.014584, 0.01722, 0.021036, 0.026907, 0.038354, 0.059692, 0.097707, 0.161766, 0.269337", \
                            "0.013827, 0.014425, 0.015369, 0.016823, 0.018997, 0.02217, 0.026705, 0.033103, 0.042866, 0.061994, 0.097868, 0.161764, 0.269365", \
                            "0.018502, 0.019267, 0.020466, 0.022295, 0.025002, 0.028892, 0.034373, 0.041996, 0.052518, 0.068876, 0.101158, 0.16189, 0.26936", \
                            "0.024833, 0.025809, 0.027339, 0.029663, 0.03308, 0.037935, 0.044674, 0.053905, 0.066485, 0.083592, 0.111278, 0.166239, 0.269371", \
                            "0.033447, 0.03469, 0.036636, 0.039588, 0.043914, 0.05003, 0.058436, 0.069791, 0.085046, 0.105549, 0.133165, 0.180622, 0.274558", \
                            "0.045262, 0.046834, 0.049296, 0.053033, 0.058501, 0.066223, 0.076781, 0.090924, 0.109687, 0.134571, 0.167733, 0.212618, 0.294558", \
                            "0.061572, 0.063556, 0.066663, 0.071383, 0.078286, 0.088025, 0.101312, 0.119039, 0.142361, 0.172955, 0.213222, 0.266625, 0.340595", \
                            "0.084265, 0.086749, 0.090653, 0.096587, 0.105301, 0.117589, 0.13434, 0.156615, 0.185793, 0.22375, 0.27321, 0.33805, 0.42395", \
                            "0.11607, 0.11914, 0.12399, 0.13143, 0.14239, 0.15791, 0.17908, 0.20715, 0.24377, 0.29118, 0.35248, 0.43205, 0.53623");
                }
            }
        }
    }
}
