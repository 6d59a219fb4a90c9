/* Written by WUDEL from its own ngspice runs at tt_025C_0v35; conventions (units, thresholds, derate) from sky130_fd_sc_hdll__tt_025C_1v80.lib.gz. */
/* load_model : gates -- each table point's load index (total_output_net_capacitance) was met by kit inv_1 receivers, each driving four inv_1, scaled to the index in units of inv_1 A's delay-equivalent capacitance; internal power holds the receivers' input charge (their Miller charge too): right for nets of gate pins. */
/* pin_capacitance : delay_equivalent -- rise_capacitance and fall_capacitance are each input pin's delay-equivalent capacitance (the capacitor that gives a kit inv_1 driver, with the declared input edge, the delay four real pins give it, per pin), not its charge; capacitance is their mean. OpenSTA takes rise_capacitance and fall_capacitance for delay and for switching power, not capacitance. */
library ("sky130_fd_sc_hdll__inv_1__wudel_tt_025C_0v35") {
    define(def_sim_opt,library,string);
    define(default_arc_mode,library,string);
    define(default_constraint_arc_mode,library,string);
    define(driver_model,library,string);
    define(leakage_sim_opt,library,string);
    define(min_pulse_width_mode,library,string);
    define(simulator,library,string);
    define(snps_predriver_ratio,library,string);
    define(switching_power_split_model,library,string);
    define(sim_opt,timing,string);
    define(violation_delay_degrade_pct,timing,float);
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 846716.8557654123;
    default_output_pin_cap : 0.0000000000;
    default_arc_mode : "worst_edges";
    default_constraint_arc_mode : "worst";
    default_leakage_power_density : 0.0000000000;
    default_operating_conditions : "tt_025C_0v35";
    operating_conditions ("tt_025C_0v35") {
        voltage : 0.3500000000;
        process : 1.0000000000;
        temperature : 25.0000000000;
        tree_type : "balanced_tree";
    }
    power_lut_template ("power_outputs_13_13") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    }
    lu_table_template ("del_1_13_13") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("5644.779038, 8570.140617, 13011.55437, 19754.67193, 29992.34802, 45535.64788, 69134.14903, 104962.3519, 159358.2086, 241944.3177, 367329.9317, 557695.6454, 846716.8558");
        index_2("0, 0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 0.99, 1");
        driver_waveform_name : "wudel_driver_rise";
        values("0, 47.49722892, 100.8621259, 261.3274064, 532.2283766, 1093.856858, 1687.108983, 2316.61712, 2987.198933, 3705.09268, 4479.068981, 5326.545546, 6323.184409, 7039.595798, 7852.731063, 8442.153762, 10389.04603", \
            "0, 72.11228783, 153.1331158, 396.8520183, 808.145249, 1660.926973, 2561.533491, 3517.279183, 4535.384656, 5625.321095, 6800.404423, 8087.078937, 9600.217918, 10687.90378, 11922.43989, 12817.32619, 15773.17979", \
            "0, 108.9906008, 230.5030996, 596.4430488, 1214.523937, 2497.066825, 3853.138298, 5293.857803, 6831.346535, 8482.133401, 10271.46255, 12253.52875, 14661.23931, 16531.20948, 19201.17867, 22767.91612, 32401.96397", \
            "0, 164.6211549, 348.044726, 898.3154393, 1826.534721, 3751.482089, 5788.043801, 7953.822117, 10269.31967, 12763.94025, 15487.89029, 18563.98559, 22518.09372, 26132.85824, 34131.08606, 38434.23905, 46853.12093", \
            "0, 252.852436, 531.6204956, 1362.121176, 2754.160388, 5636.49805, 8686.636873, 11932.89393, 15409.38979, 19169.05636, 23313.45488, 28125.15568, 34889.43363, 42913.97135, 52335.5513, 55924.9152, 72554.84081", \
            "0, 395.3799948, 824.718393, 2079.47639, 4159.954503, 8458.146755, 13006.46919, 17849.59866, 23044.83369, 28689.44157, 35000.19513, 42600.06578, 54907.23228, 68549.69529, 76490.35204, 81439.86446, 99021.10158", \
            "0, 635.9903318, 1305.580153, 3203.651299, 6300.104227, 12678.10727, 19425.0047, 26608.8955, 34325.77819, 42747.65016, 52337.50437, 64513.31928, 87787.96546, 101591.7556, 112500.5898, 120199.4727, 140297.1672", \
            "0, 1052.036937, 2096.073592, 4944.173588, 9499.333518, 18853.66195, 28735.00888, 39240.37772, 50503.77317, 62855.20683, 77242.71197, 97545.42479, 132946.6677, 147418.1758, 162267.6972, 171240.0122, 199808.0152", \
            "0, 1804.795224, 3433.391466, 7670.130833, 14282.0723, 27807.584, 42033.90972, 57034.71459, 73039.95321, 91008.26749, 113250.1537, 147273.4803, 190501.9594, 210687.1953, 228931.2561, 241636.4968, 282058.7333", \
            "0, 3368.208427, 5994.133955, 12336.46244, 21955.21169, 41492.0178, 61742.17374, 82843.36101, 106213.3001, 132781.8399, 165792.4774, 222875.4292, 273482.3617, 297494.8144, 323212.3229, 341137.8563, 398145.9812", \
            "0, 6609.328372, 11250.81782, 21202.46036, 35866.87631, 65105.34826, 94577.75208, 126869.3864, 161206.1675, 200352.106, 255277.9039, 340534.5251, 402374.8671, 436841.1642, 474522.2675, 500798.9411, 584290.5313", \
            "0, 13284.10059, 21145.20128, 37114.31159, 59897.9086, 103256.917, 149004.0447, 195159.0219, 245748.3637, 307858.4564, 407674.6424, 521402.6975, 598264.3496, 649345.51, 705184.9154, 744100.5626, 867744.9604", \
            "0, 26049.54416, 39527.91527, 65906.44334, 101994.9814, 170533.296, 236629.1543, 306423.5893, 386566.0637, 493216.6658, 666940.1088, 805472.2426, 915602.0989, 993561.3164, 1078798.057, 1138184.637, 1326792.11");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("5644.779038, 8570.140617, 13011.55437, 19754.67193, 29992.34802, 45535.64788, 69134.14903, 104962.3519, 159358.2086, 241944.3177, 367329.9317, 557695.6454, 846716.8558");
        index_2("0, 0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 0.99, 1");
        driver_waveform_name : "wudel_driver_fall";
        values("0, 147.0974825, 300.2635606, 712.4003635, 1296.568662, 2256.330262, 3069.19227, 3803.7562, 4493.992997, 5160.615041, 5819.453451, 6489.04383, 7226.708021, 7731.852649, 8300.057902, 8759.094396, 12594.90861", \
            "0, 223.4300719, 455.9736071, 1081.697986, 1968.608213, 3425.760856, 4659.884018, 5775.131567, 6823.079694, 7835.174856, 8835.452561, 9852.05438, 10972.00888, 11739.04202, 12601.2157, 13298.84631, 19122.24918", \
            "0, 516.9893082, 1033.978616, 2339.704176, 4036.397274, 6575.835954, 8575.681421, 10306.58043, 11888.05362, 13387.31261, 14852.06565, 16332.22134, 17960.4026, 19068.69405, 20278.60306, 21186.25986, 33567.99876", \
            "0, 1128.198284, 2190.184931, 4673.921454, 7636.842195, 11766.76804, 14877.51476, 17514.57823, 19898.89728, 22149.39281, 24348.37929, 26579.27138, 29055.70662, 30763.90684, 32676.14292, 34194.00969, 70370.16774", \
            "0, 2295.908294, 4299.802814, 8633.407222, 13445.4342, 19846.83614, 24568.05883, 28549.24662, 32152.41657, 35565.57756, 38916.73563, 42335.89691, 46163.07743, 48840.2037, 51960.35087, 54716.48088, 157664.3367", \
            "0, 4420.056417, 7953.101513, 15059.19221, 22525.28751, 32203.41104, 39309.50174, 45332.57862, 50815.64861, 56031.71518, 61155.78059, 66346.84684, 72030.91939, 75914.96897, 80426.02655, 84772.08202, 194609.484", \
            "0, 8418.190138, 14490.60595, 25927.50568, 37469.3953, 52296.96883, 63274.91271, 72665.00935, 81233.18506, 89282.4107, 96892.67856, 104134.9818, 111642.2596, 116753.7678, 123244.1434, 131280.3703, 242955.6268", \
            "0, 16597.01057, 27215.73774, 46107.47326, 64716.24269, 88800.35581, 106919.184, 122357.3335, 135793.7229, 147385.3334, 157653.1027, 167500.9222, 177852.6814, 185041.8197, 195009.6249, 213276.4353, 318872.7778", \
            "0, 34018.76369, 53136.06893, 85796.88198, 117873.7162, 160283.175, 191753.0313, 215845.1558, 235241.4509, 251972.8428, 266385.319, 279763.8328, 294190.3086, 305073.913, 324780.1969, 353521.1524, 448475.7015", \
            "0, 72940.36, 109228.6089, 170313.4615, 231623.2288, 311549.9413, 362671.5693, 400484.2406, 428618.5794, 451877.7656, 472708.8718, 492941.205, 516129.418, 536166.8251, 577121.3058, 652822.6196, 691887.8162", \
            "0, 150599.3942, 219843.3675, 338389.8094, 459154.4176, 596822.6722, 676082.8807, 728853.046, 770327.457, 806034.036, 839031.6331, 872209.1627, 913403.6789, 956387.5226, 1057289.597, 1081000.684, 1124784.227", \
            "0, 284863.5372, 412879.5388, 639082.3771, 847258.0243, 1062476.946, 1173164.098, 1251917.084, 1315825.322, 1372041.825, 1425155.696, 1480604.024, 1557850.587, 1626288.069, 1735408.941, 1758893.173, 1823739.184", \
            "0, 489876.8109, 714555.2791, 1102658.924, 1439616.818, 1726595.217, 1886551.533, 2003934.57, 2100743.677, 2187116.301, 2270319.103, 2361426.521, 2496751.938, 2645643.787, 2704106.041, 2737688.195, 2839720.529");
    }
    library_features("report_delay_calculation");
    voltage_map("VPWR", 0.3500000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 0.3500000000);
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    min_pulse_width_mode : "max";
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 0.3500000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    simulation : "true";
    slew_derate_from_library : 0.7500000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;
    snps_predriver_ratio : "0.5000000000";
    switching_power_split_model : "true";
    cell ("sky130_fd_sc_hdll__inv_1") {
        leakage_power () {
            value : 1.00891e-05;
            when : "!A";
        }
        leakage_power () {
            value : 3.73642e-06;
            when : "A";
        }
        area : 3.7536;
        cell_leakage_power : 6.91276e-06;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.001249725;
            direction : "input";
            driver_waveform_fall : "wudel_driver_fall";
            driver_waveform_rise : "wudel_driver_rise";
            fall_capacitance : 0.00125787;
            max_transition : 846716.8558;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00124158;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.1812843;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                fall_power ("power_outputs_13_13") {
                    index_1("5644.779038, 8570.140617, 13011.55437, 19754.67193, 29992.34802, 45535.64788, 69134.14903, 104962.3519, 159358.2086, 241944.3177, 367329.9317, 557695.6454, 846716.8558");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("-7.8065473e-05, -9.723458304e-05, -0.0001288267643, -0.0001805745874, -0.0002652102331, -0.0004036702677, -0.0006299916473, -0.0009997126048, -0.001604012726, -0.002591545905, -0.004205276286, -0.006842291381, -0.01115150486", \
                        "-7.844175603e-05, -9.752153924e-05, -0.0001289809795, -0.0001807003313, -0.0002653276998, -0.0004037714185, -0.0006300294061, -0.0009997684357, -0.00160406361, -0.002591588853, -0.00420530919, -0.006842333929, -0.0111515387", \
                        "-7.891445811e-05, -9.786111283e-05, -0.0001292512607, -0.0001808744368, -0.0002654561039, -0.0004038618534, -0.0006300597764, -0.0009998245917, -0.001604133331, -0.002591666515, -0.004205376009, -0.006842400681, -0.0111516081", \
                        "-7.948372793e-05, -9.839338427e-05, -0.0001296421071, -0.0001811361346, -0.0002656572205, -0.0004039921404, -0.0006302073453, -0.0009999233115, -0.001604240202, -0.002591750316, -0.004205477331, -0.006842497615, -0.01115170239", \
                        "-8.025046416e-05, -9.899739216e-05, -0.0001301229993, -0.0001815156517, -0.0002659183927, -0.0004041936565, -0.0006303976166, -0.001000096379, -0.00160438598, -0.002591908208, -0.004205641881, -0.006842641683, -0.01115184361", \
                        "-8.106564622e-05, -9.973166465e-05, -0.0001307480579, -0.0001820246015, -0.0002662998126, -0.0004044806711, -0.0006306197358, -0.00100034481, -0.001604556249, -0.002592085659, -0.004205818519, -0.00684286402, -0.01115204194", \
                        "-8.192374492e-05, -0.0001005706804, -0.0001314990013, -0.0001826358817, -0.0002668273563, -0.0004049311856, -0.0006309741225, -0.001000635322, -0.001604882104, -0.002592409315, -0.004206134581, -0.006843148199, -0.01115236825", \
                        "-8.262758085e-05, -0.0001013554779, -0.0001323046409, -0.0001833617482, -0.0002674283424, -0.0004054465817, -0.0006314282341, -0.001001045244, -0.001605269089, -0.002592749002, -0.004206500335, -0.006843502349, -0.01115275549", \
                        "-8.315200187e-05, -0.0001019762832, -0.0001330075558, -0.0001840966522, -0.0002681361593, -0.000406027281, -0.0006319847688, -0.001001571951, -0.001605775259, -0.002593246892, -0.004206953974, -0.006844018674, -0.01115328283", \
                        "-8.330003301e-05, -0.0001023293894, -0.0001335442353, -0.0001847558026, -0.0002688530912, -0.0004067651027, -0.0006326483214, -0.001002200029, -0.001606399955, -0.002593902323, -0.004207635296, -0.006844667389, -0.01115398222", \
                        "-8.286744275e-05, -0.0001021841805, -0.000133679106, -0.0001852304919, -0.0002695090388, -0.0004075496752, -0.0006335063382, -0.00100309071, -0.001607313322, -0.002594836997, -0.004208634119, -0.006845705972, -0.01115504086", \
                        "-8.136366394e-05, -0.0001010042383, -0.0001329704402, -0.0001849483097, -0.0002697271553, -0.0004081390576, -0.0006343462707, -0.001004113016, -0.001608488269, -0.002596113103, -0.004210043879, -0.006847202952, -0.01115661067", \
                        "-7.789573795e-05, -9.796244264e-05, -0.0001305031825, -0.0001832266818, -0.000268704268, -0.0004079351025, -0.0006347759226, -0.001005072314, -0.001609835757, -0.002597778175, -0.004211945783, -0.006849383737, -0.01115896507");
                }
                rise_power ("power_outputs_13_13") {
                    index_1("5644.779038, 8570.140617, 13011.55437, 19754.67193, 29992.34802, 45535.64788, 69134.14903, 104962.3519, 159358.2086, 241944.3177, 367329.9317, 557695.6454, 846716.8558");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("0.0001896751977, 0.0002187051905, 0.0002657171723, 0.0003417242435, 0.0004651185966, 0.0006659810443, 0.0009932726723, 0.001527690551, 0.002400653612, 0.003826916702, 0.006158196581, 0.009967603815, 0.01619307668", \
                        "0.0001884761002, 0.0002175361159, 0.0002645444683, 0.0003406662841, 0.0004641925556, 0.0006651781545, 0.0009927466011, 0.00152732373, 0.002400380248, 0.00382690871, 0.006158011536, 0.00996755877, 0.01619303195", \
                        "0.0001871698647, 0.000216174085, 0.0002631117294, 0.0003392236144, 0.0004628403352, 0.0006640010235, 0.0009917558599, 0.001526587589, 0.002399921949, 0.003826412957, 0.00615784806, 0.00996753612, 0.01619276373", \
                        "0.0001859451407, 0.0002149745761, 0.0002619096075, 0.0003380547574, 0.0004616887001, 0.0006627978095, 0.0009907635901, 0.001525837529, 0.002399359705, 0.003826446429, 0.006157603185, 0.009967160772, 0.01619252915", \
                        "0.0001848316852, 0.000213836525, 0.0002607584837, 0.000336840797, 0.0004604833835, 0.0006617311863, 0.0009896270215, 0.001524841474, 0.002398615044, 0.003825804194, 0.006157220797, 0.009966979047, 0.01619245223", \
                        "0.0001837295684, 0.0002126938299, 0.0002595775192, 0.0003356796412, 0.0004593564876, 0.0006604913119, 0.0009885643439, 0.001523798335, 0.002397673212, 0.00382488472, 0.006156577334, 0.009966378142, 0.01619199298", \
                        "0.0001827062315, 0.0002115793204, 0.0002584340797, 0.0003344894155, 0.000458100087, 0.0006592982838, 0.0009873719812, 0.001522645758, 0.002396615589, 0.003823960984, 0.006155891075, 0.009965831883, 0.01619151602", \
                        "0.0001819562408, 0.0002106623153, 0.0002574177903, 0.0003333509581, 0.0004569128985, 0.0006580655423, 0.0009860661156, 0.001521337093, 0.002395386004, 0.003822897692, 0.006154898136, 0.009965706704, 0.01619083014", \
                        "0.0001814815825, 0.000210088858, 0.0002567370897, 0.0003324791747, 0.0004558686266, 0.0006569406001, 0.0009848340394, 0.00151999099, 0.002394007845, 0.003821501322, 0.006153562451, 0.009963811845, 0.01618963662", \
                        "0.0001814711666, 0.0002098923046, 0.0002563494144, 0.0003319267213, 0.0004551645992, 0.0006560936629, 0.0009838990435, 0.001519007795, 0.002392733456, 0.003820034768, 0.006152144363, 0.009962427486, 0.01618758726", \
                        "0.0001821439774, 0.0002103366698, 0.0002565422294, 0.0003318490527, 0.0004548084312, 0.00065560033, 0.0009831565215, 0.001518072612, 0.00239171256, 0.003818648071, 0.006150470366, 0.00996078868, 0.01618468934", \
                        "0.0001842556233, 0.0002120454293, 0.0002578907784, 0.000332743071, 0.0004552658969, 0.0006555690615, 0.0009828933483, 0.001517644356, 0.002390751862, 0.003817798933, 0.006149422392, 0.009959670325, 0.01617621857", \
                        "0.0001889986729, 0.0002162802013, 0.000261544951, 0.0003356217456, 0.0004573984903, 0.0006570999878, 0.0009836830321, 0.001517752868, 0.002390497639, 0.003817093836, 0.00614846118, 0.009958405736, 0.01613876379");
                }
                related_pin : "A";
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_13_13") {
                    index_1("5644.779038, 8570.140617, 13011.55437, 19754.67193, 29992.34802, 45535.64788, 69134.14903, 104962.3519, 159358.2086, 241944.3177, 367329.9317, 557695.6454, 846716.8558");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("4914.92, 5261.98, 5788.8, 6615.73, 7898.59, 9971.35, 13356.7, 18894, 27937.4, 42758.5, 66968.7, 106584, 171463", \
                        "6513.85, 6934.52, 7540.55, 8425.86, 9784.91, 11888.2, 15273.6, 20814.7, 29863.2, 44681.8, 68889, 108529, 173319", \
                        "8802.88, 9365.91, 10148.5, 11273.2, 12867.5, 15259.1, 18943.7, 24682.3, 33743.6, 48543.5, 72783.3, 112373, 177243", \
                        "11866.8, 12656.1, 13752.3, 15250.7, 17280.6, 20273.9, 24576.6, 30759.6, 39999.5, 54802.4, 79033.8, 118663, 183502", \
                        "15770.5, 16980.8, 18567.3, 20611.2, 23421.9, 27201.4, 32269.2, 39195.1, 48951.6, 63951.1, 88168.2, 127804, 192641", \
                        "20559.4, 22294.4, 24675.8, 27790.1, 31655.4, 36575.2, 43154.3, 51431.1, 61821.2, 77136.9, 101348, 140982, 205854", \
                        "26360.9, 28822.9, 32058.9, 36459.4, 42257.7, 49498.8, 58121.3, 68264.4, 80322.9, 96491.2, 120924, 160555, 225339", \
                        "32612.2, 36224.1, 41014, 47029, 54630.4, 64438, 76380.4, 90039.6, 104634, 122346, 147697, 187351, 252215", \
                        "39481, 44370.2, 51084.9, 59866.4, 70679, 83567.1, 98921.8, 116407, 135276, 156136, 183025, 223415, 288221", \
                        "46169.7, 52981.2, 61821, 73484, 88683.4, 107333, 128893, 152124, 176361, 201426, 231321, 273596, 338751", \
                        "51332.3, 61012.7, 73986.5, 90357.5, 110562, 136037, 166459, 200145, 233377, 266716, 302907, 348842, 416623", \
                        "54432.7, 67598.4, 85757.6, 110085, 140608, 176963, 219370, 266883, 315241, 360256, 406512, 460714, 533055", \
                        "47818.1, 67470.6, 93628.1, 127057, 170966, 225802, 290302, 359005, 428891, 495113, 558702, 627644, 711870");
                }
                cell_rise ("del_1_13_13") {
                    index_1("5644.779038, 8570.140617, 13011.55437, 19754.67193, 29992.34802, 45535.64788, 69134.14903, 104962.3519, 159358.2086, 241944.3177, 367329.9317, 557695.6454, 846716.8558");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("26647.7, 32043.9, 40737.2, 54802.9, 77661.4, 115093, 176734, 279072, 450676, 743782, 1259540, 2212150, 3842750", \
                        "28027.2, 33420.3, 42120.7, 56199.3, 79092.4, 116563, 178259, 280622, 452222, 744899, 1261140, 2213750, 3844400", \
                        "30141.1, 35517.8, 44197.4, 58271.9, 81173.6, 118679, 180426, 282900, 454489, 747685, 1263400, 2216140, 3846700", \
                        "34071.3, 39667, 48526.1, 62608.2, 85507.4, 122999, 184798, 287263, 459126, 752276, 1266430, 2220670, 3851350", \
                        "39351.7, 45188.2, 54548.7, 69549.4, 93512.6, 131556, 193327, 295852, 467697, 760633, 1276630, 2229400, 3860050", \
                        "46638.8, 52488.3, 61889.7, 76978.5, 101119, 139480, 201273, 303827, 475712, 768531, 1283400, 2237360, 3868270", \
                        "56122.3, 61984.9, 71426.2, 86599, 110886, 149528, 211394, 313939, 485848, 778864, 1293720, 2247680, 3878480", \
                        "68581, 74675.3, 84238.5, 99570.2, 124106, 163116, 225084, 327633, 499547, 792828, 1308760, 2261580, 3892270", \
                        "86721, 93285.2, 103533, 119445, 144408, 183974, 246184, 348668, 520540, 813765, 1329650, 2282600, 3913500", \
                        "114683, 122796, 135064, 152946, 180335, 223205, 286974, 389357, 561168, 854405, 1370380, 2323130, 3954030", \
                        "163242, 174180, 189410, 211753, 245393, 294028, 360026, 462193, 633869, 927080, 1442910, 2395690, 4026730", \
                        "235615, 250368, 271191, 299516, 337196, 391101, 464130, 567636, 739114, 1031690, 1547980, 2500700, 4131360", \
                        "329740, 352214, 382170, 420911, 474569, 545608, 628310, 735991, 907094, 1199300, 1713840, 2668390, 4299020");
                }
                fall_transition ("del_1_13_13") {
                    index_1("5644.779038, 8570.140617, 13011.55437, 19754.67193, 29992.34802, 45535.64788, 69134.14903, 104962.3519, 159358.2086, 241944.3177, 367329.9317, 557695.6454, 846716.8558");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("2502.386667, 3016.653333, 3858.44, 5249.973333, 7617.08, 11583.34667, 18166.8, 29029.06667, 46859.73333, 76174.53333, 124602.6667, 205032, 340449.3333", \
                        "3070.266667, 3553.746667, 4345.333333, 5697.346667, 7931.226667, 11765.94667, 18242.66667, 29028.66667, 46868.26667, 76198.26667, 124609.7333, 205188, 340448", \
                        "4195.573333, 4746.053333, 5607.693333, 6986.293333, 9280.946667, 13149.58667, 19402.53333, 29813.2, 47215.06667, 76219.86667, 124644.6667, 205144, 340670.6667", \
                        "6093.786667, 6740.186667, 7663.92, 9226.506667, 11851.93333, 15830.53333, 21995.86667, 31665.33333, 48152.8, 76529.86667, 124659.4667, 205198.6667, 340584", \
                        "9005.946667, 9764.76, 11010.18667, 12867.14667, 15537.2, 19675.6, 25580.26667, 34780.66667, 50309.46667, 77568.8, 125002.9333, 205250.6667, 340448", \
                        "13224.78667, 14416.53333, 16078.53333, 18258.26667, 21510.4, 25998, 31743.46667, 39976.53333, 53748.13333, 79052.8, 125478.6667, 205254.6667, 340529.3333", \
                        "18979.46667, 20618.93333, 23041.46667, 26468.8, 30872.8, 36154.4, 41741.86667, 48458.13333, 60235.6, 83018.4, 127041.8667, 205609.3333, 340696", \
                        "27550.93333, 29526.66667, 32293.86667, 36507.46667, 42139.73333, 49066.8, 56268.8, 62629.2, 71640.93333, 90276.66667, 130786.5333, 207028, 340794.6667", \
                        "39017.06667, 42029.2, 46119.06667, 51363.46667, 58046.13333, 65537.86667, 73201.2, 80265.06667, 88131.06667, 103623.4667, 138518.6667, 210398.6667, 341996", \
                        "53967.73333, 57583.06667, 63262.26667, 71161.6, 81134, 92142, 101334.1333, 107301.3333, 111233.6, 122047.2, 151838.6667, 217789.3333, 345098.6667", \
                        "77435.6, 82438.53333, 89206.93333, 99413.86667, 112428.9333, 128204.8, 142532, 150534.6667, 153217.3333, 157118.6667, 179181.3333, 236109.3333, 354281.3333", \
                        "110320.8, 119016.5333, 130958, 146134.6667, 164626.6667, 184736, 203709.3333, 213964, 215182.6667, 213305.3333, 223585.3333, 270022.6667, 376417.3333", \
                        "161657.3333, 173032, 190373.3333, 214102.6667, 243532, 276366.6667, 303469.3333, 317733.3333, 313190.6667, 303541.3333, 303624, 335002.6667, 426969.3333");
                }
                rise_transition ("del_1_13_13") {
                    index_1("5644.779038, 8570.140617, 13011.55437, 19754.67193, 29992.34802, 45535.64788, 69134.14903, 104962.3519, 159358.2086, 241944.3177, 367329.9317, 557695.6454, 846716.8558");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("32454.53333, 42204.26667, 58609.06667, 86823.46667, 137313.3333, 232070.6667, 386990.6667, 640230.6667, 1031973.333, 1664720, 2694093.333, 4370093.333, 7101653.333", \
                        "32448.13333, 42205.2, 58601.06667, 86830.93333, 137330.6667, 232074.6667, 386993.3333, 640290.6667, 1031941.333, 1664786.667, 2693840, 4369960, 7101626.667", \
                        "32520.53333, 42214.93333, 58612.53333, 86834.26667, 137301.3333, 232092, 387021.3333, 640281.3333, 1032000, 1664840, 2694666.667, 4370280, 7101586.667", \
                        "34008.53333, 43530, 59596.93333, 87395.2, 137466.6667, 232102.6667, 387018.6667, 640285.3333, 1032072, 1664826.667, 2693853.333, 4370053.333, 7101493.333", \
                        "35404.8, 45782.8, 62965.86667, 91727.6, 141256, 234620, 387965.3333, 640304, 1032018.667, 1664760, 2695133.333, 4370293.333, 7101640", \
                        "35587.86667, 46038, 63362.53333, 92404.8, 142158.6667, 235354.6667, 388477.3333, 640377.3333, 1032013.333, 1664960, 2693893.333, 4370106.667, 7101720", \
                        "36247.46667, 46530.4, 63811.2, 93084.8, 143068, 236060, 388965.3333, 640524, 1032096, 1664933.333, 2693946.667, 4370200, 7101600", \
                        "38523.46667, 48464.26667, 65520.4, 94606.8, 144609.3333, 237221.3333, 389708, 640761.3333, 1032061.333, 1664946.667, 2694000, 4370706.667, 7101653.333", \
                        "43620.8, 53556.13333, 69927.2, 98300.13333, 148021.3333, 239221.3333, 390980, 641254.6667, 1032045.333, 1664893.333, 2694920, 4370080, 7101626.667", \
                        "55024.8, 65254.13333, 81878.8, 111943.6, 163128, 250102.6667, 398306.6667, 644042.6667, 1032053.333, 1664946.667, 2693826.667, 4370226.667, 7101706.667", \
                        "76639.2, 87587.33333, 107638.8, 140886.6667, 191320, 271993.3333, 410866.6667, 647841.3333, 1032084, 1664933.333, 2694146.667, 4370066.667, 7101760", \
                        "115289.0667, 127097.3333, 143724, 174337.3333, 225846.6667, 301034.6667, 430812, 660729.3333, 1034772, 1665000, 2694386.667, 4369906.667, 7102013.333", \
                        "172668, 189104, 215809.3333, 256740, 308916, 371232, 479142.6667, 684305.3333, 1041721.333, 1665266.667, 2694093.333, 4370493.333, 7101653.333");
                }
            }
        }
    }
}
