/* Written by WUDEL from its own ngspice runs at tt_025C_0v35; conventions (units, thresholds, derate) from sky130_fd_sc_hd__tt_025C_1v80.lib. */
/* load_model : capacitor -- each table point's load index (total_output_net_capacitance) was met by a lumped capacitor of the index value; internal power holds no receiver's charge: right for nets that are mostly wire. */
library ("sky130_fd_sc_hd__inv_1__wudel_tt_025C_0v35") {
    define(def_sim_opt,library,string);
    define(default_arc_mode,library,string);
    define(default_constraint_arc_mode,library,string);
    define(driver_model,library,string);
    define(leakage_sim_opt,library,string);
    define(min_pulse_width_mode,library,string);
    define(simulator,library,string);
    define(switching_power_split_model,library,string);
    define(sim_opt,timing,string);
    define(violation_delay_degrade_pct,timing,string);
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
    power_lut_template ("power_outputs_13_15") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15");
    }
    lu_table_template ("del_1_13_15") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15");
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
        values("0, 63.32963856, 134.4004813, 348.3541887, 709.6378355, 1458.475811, 2249.478644, 3088.740473, 3982.849557, 4940.041221, 5972.009622, 7101.978375, 8430.912545, 9385.963024, 10470.39044, 11256.36972, 13852.14372", \
            "0, 96.26628018, 203.3400014, 525.7619917, 1070.537074, 2200.615143, 3395.237651, 4663.811075, 6016.842649, 7468.041812, 9037.82262, 10768.91449, 12843.94317, 14403.0166, 16406.49602, 18388.16041, 28603.59382", \
            "0, 144.4072625, 305.6153698, 790.3397474, 1608.280883, 3305.066217, 5100.056489, 7008.35246, 9047.555015, 11242.06538, 13632.38559, 16313.62044, 19691.09029, 22594.43631, 28476.13211, 33946.60723, 41748.89961", \
            "0, 220.6845881, 465.3783788, 1195.958409, 2423.328858, 4966.603691, 7657.735198, 10521.13273, 13586.20757, 16896.57643, 20534.17072, 24716.47379, 30407.65521, 36613.43387, 46351.96664, 49809.99209, 66347.23079", \
            "0, 343.1307162, 717.4005199, 1821.085926, 3657.891583, 7455.758872, 11474.70367, 15753.67486, 20341.43367, 25318.18075, 30855.0309, 37440.19696, 47583.92992, 60035.55988, 68003.56175, 72396.07547, 89368.38002", \
            "0, 546.3775879, 1127.806189, 2797.011129, 5533.877906, 11176.39404, 17145.92019, 23503.39734, 30330.37883, 37772.74459, 46194.94549, 56698.30033, 75900.67941, 90056.50917, 99413.73569, 107272.3322, 125568.563", \
            "0, 892.0638592, 1801.128936, 4320.309273, 8372.599361, 16703.19571, 25509.82615, 34880.49695, 44937.21687, 55948.00509, 68658.91501, 85813.14302, 118152.4581, 131740.4308, 145663.4275, 153761.0071, 179365.8401", \
            "0, 1512.077098, 2926.1492, 6669.340059, 12556.64024, 24617.25519, 37327.90329, 50779.58917, 65147.32176, 81046.13241, 100437.1211, 129534.6048, 170561.6967, 189180.646, 205720.4894, 217122.0707, 253419.9215", \
            "0, 2729.734159, 4994.535526, 10566.74506, 19116.12079, 36524.16231, 54683.47935, 73649.94366, 94214.73916, 117991.1627, 147103.3385, 195809.5381, 244236.379, 266928.2919, 290020.2864, 306110.3532, 357301.8481", \
            "0, 5406.180344, 9233.60005, 17819.29833, 30601.36038, 56281.4669, 82365.51218, 110348.2696, 141064.6125, 175290.4234, 221468.4221, 298156.795, 355016.1743, 385472.5567, 418749.5114, 441938.9955, 515688.814", \
            "0, 10817.77272, 17506.57872, 31425.57972, 51492.99844, 90268.85944, 130542.7968, 172492.9386, 217385.1943, 271543.1075, 355138.1717, 457500.7207, 533345.216, 578947.9822, 628793.7971, 663548.7691, 773948.0925", \
            "0, 21067.50804, 32452.63049, 54980.76595, 86256.72456, 145304.5308, 204626.3293, 265412.7405, 334518.5508, 423770.259, 574186.9858, 702913.4951, 799458.377, 867597.7421, 942103.6892, 993962.9369, 1158846.451", \
            "0, 40567.03806, 59966.92852, 97289.00291, 145963.4579, 238090.4724, 324706.041, 419598.7631, 531335.3427, 692794.7501, 913961.4889, 1084666.547, 1232497.107, 1337264.503, 1451876.619, 1531602.881, 1785029.55");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("5644.779038, 8570.140617, 13011.55437, 19754.67193, 29992.34802, 45535.64788, 69134.14903, 104962.3519, 159358.2086, 241944.3177, 367329.9317, 557695.6454, 846716.8558");
        index_2("0, 0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 0.99, 1");
        driver_waveform_name : "wudel_driver_fall";
        values("0, 196.3061838, 400.4399888, 949.9565821, 1728.936811, 3008.532988, 4092.438638, 5071.858737, 5992.1759, 6881.006677, 7759.459259, 8652.159871, 9635.713659, 10309.15293, 11067.02496, 11679.25048, 16793.3256", \
            "0, 401.5793211, 809.4286538, 1861.198236, 3265.680858, 5422.96298, 7154.083354, 8667.942847, 10059.78592, 11384.15173, 12680.65081, 13991.18278, 15431.39452, 16409.71539, 17478.6031, 18281.36365, 26464.72416", \
            "0, 889.4267586, 1746.94897, 3802.341899, 6317.100295, 9889.909482, 12610.69724, 14927.3274, 17025.52643, 19006.40874, 20940.18434, 22898.36341, 25065.0722, 26551.8841, 28196.81853, 29474.00055, 56272.31977", \
            "0, 1852.878751, 3511.328252, 7184.580864, 11348.40728, 16955.65084, 21108.97568, 24613.00283, 27780.7794, 30776.23004, 33712.67181, 36705.122, 40049.62515, 42381.97603, 45070.38048, 47363.7255, 145632.5093", \
            "0, 3613.686976, 6587.894299, 12705.83375, 19236.04949, 27755.42312, 34010.788, 39299.15933, 44104.03389, 48671.17249, 53163.07819, 57741.25095, 62823.98569, 66348.89784, 70454.60799, 74259.38653, 182809.4274", \
            "0, 6868.479291, 11992.09086, 21839.34433, 31884.58279, 44803.60338, 54333.88087, 62461.26472, 69883.70202, 76918.16873, 83704.65423, 90328.1521, 97258.62669, 101916.2736, 107548.8466, 114112.349, 225782.8831", \
            "0, 13391.81904, 22302.63364, 38424.8138, 54393.41115, 74972.50432, 90376.96088, 103579.06, 115383.8566, 125912.8117, 135310.4738, 144088.7856, 153521.581, 160050.3562, 168667.0547, 182394.146, 291817.3834", \
            "0, 27023.31822, 42844.91905, 70159.22992, 96938.5543, 132079.6677, 158548.9999, 179838.4628, 196940.0313, 211723.6583, 224911.3256, 237010.0204, 249823.6971, 259206.4604, 274514.0742, 301772.3865, 399329.9251", \
            "0, 57624.37927, 87304.24335, 137308.4817, 187051.8179, 253099.0369, 297112.523, 330204.107, 355740.5257, 376484.7425, 394818.8635, 412399.2673, 432159.8531, 448396.761, 483168.7145, 558646.3952, 600048.861", \
            "0, 119623.5641, 175732.7311, 270950.1421, 368233.5922, 483534.4286, 555058.1137, 601967.9381, 638181.3191, 669026.41, 697282.6807, 725378.4044, 759223.7172, 792657.6284, 841203.0253, 916760.4536, 957418.9795", \
            "0, 236652.3871, 343171.8403, 529761.0855, 707620.5409, 899645.8822, 998907.196, 1068445.177, 1124457.991, 1173432.913, 1219424.489, 1266837.659, 1330368.904, 1392648.746, 1499238.278, 1521373.101, 1577946.543", \
            "0, 416661.3812, 605912.675, 938572.956, 1232059.264, 1493617.192, 1635971.189, 1739678.709, 1824864.185, 1900564.702, 1973040.533, 2051119.755, 2167009.424, 2302605.513, 2363357.019, 2392856.932, 2481565.676", \
            "0, 690951.6704, 1017109.52, 1558253.973, 1990023.502, 2348796.132, 2556386.707, 2710589.394, 2838730.361, 2953885.628, 3066491.924, 3195255.081, 3375579.698, 3548729.064, 3617481.023, 3662399.103, 3800113.763");
    }
    library_features("report_delay_calculation");
    voltage_map("VSS", 0.0000000000);
    voltage_map("KAPWR", 0.3500000000);
    voltage_map("LOWLVPWR", 0.3500000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 0.3500000000);
    voltage_map("VPWR", 0.3500000000);
    voltage_map("VPWRIN", 0.3500000000);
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
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;
    switching_power_split_model : "true";
    cell ("sky130_fd_sc_hd__inv_1") {
        leakage_power () {
            value : 1.00903e-05;
            when : "!A";
        }
        leakage_power () {
            value : 3.94073e-06;
            when : "A";
        }
        area : 3.7536;
        cell_leakage_power : 7.015515e-06;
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
            capacitance : 0.00114263;
            direction : "input";
            driver_waveform_fall : "wudel_driver_fall";
            driver_waveform_rise : "wudel_driver_rise";
            fall_capacitance : 0.00114824;
            max_transition : 846716.8558;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00113702;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.1812843;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                fall_power ("power_outputs_13_15") {
                    index_1("5644.779038, 8570.140617, 13011.55437, 19754.67193, 29992.34802, 45535.64788, 69134.14903, 104962.3519, 159358.2086, 241944.3177, 367329.9317, 557695.6454, 846716.8558");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.08678335, 0.1109373, 0.1418139, 0.1812843");
                    values("-6.569234008e-05, -8.464251095e-05, -0.000115970204, -0.000167541734, -0.0002520969964, -0.0003904489457, -0.0006166771244, -0.0009864408124, -0.001590741014, -0.002578243491, -0.004191972466, -0.005349399963, -0.006829000962, -0.008720382079, -0.01113820584", \
                        "-6.636719568e-05, -8.516626688e-05, -0.0001163705408, -0.0001678399968, -0.0002522802804, -0.0003905972286, -0.0006167851139, -0.0009865290565, -0.001590801751, -0.002578310358, -0.004192012606, -0.005349460641, -0.006829034675, -0.008720424834, -0.01113825346", \
                        "-6.717744856e-05, -8.586478063e-05, -0.0001169246413, -0.0001682362662, -0.0002525742884, -0.000390807784, -0.000616942092, -0.0009866504029, -0.001590915277, -0.002578401783, -0.00419212563, -0.005349548493, -0.00682913058, -0.008720511523, -0.01113835872", \
                        "-6.811252367e-05, -8.669716272e-05, -0.000117623237, -0.0001687747789, -0.0002529876781, -0.0003911093779, -0.0006171690239, -0.00098683942, -0.001591083248, -0.002578548833, -0.004192256278, -0.005349692829, -0.006829263387, -0.008720637926, -0.01113846121", \
                        "-6.904884666e-05, -8.761714198e-05, -0.000118451972, -0.0001694557892, -0.0002535331508, -0.0003915233305, -0.0006174929666, -0.0009871097591, -0.001591299939, -0.002578750637, -0.00419244379, -0.005349878198, -0.006829451578, -0.008720822469, -0.01113864274", \
                        "-6.990037594e-05, -8.850260026e-05, -0.0001193279847, -0.0001702480342, -0.0002541907992, -0.0003920666053, -0.0006179266948, -0.0009874687604, -0.001591615207, -0.002579041444, -0.004192712169, -0.005350136755, -0.006829721547, -0.008721087645, -0.01113889276", \
                        "-7.049310206e-05, -8.927622577e-05, -0.000120186818, -0.0001711129148, -0.0002549720555, -0.000392720897, -0.0006184988369, -0.0009879536972, -0.001592040211, -0.002579435385, -0.004193090126, -0.005350506377, -0.006830085829, -0.00872144184, -0.01113926024", \
                        "-7.072995232e-05, -8.96720191e-05, -0.0001207724798, -0.0001718494506, -0.0002557499375, -0.000393445523, -0.0006191508533, -0.0009885321658, -0.001592586431, -0.002579940814, -0.004193595057, -0.005351001521, -0.006830556239, -0.008721935997, -0.01113975248", \
                        "-7.042584625e-05, -8.961747024e-05, -0.0001209618491, -0.0001722891457, -0.000256369621, -0.0003941685326, -0.0006198528399, -0.0009892163336, -0.001593228385, -0.002580593354, -0.004194222761, -0.005351629251, -0.006831201537, -0.008722588019, -0.01114038952", \
                        "-6.925836694e-05, -8.874478409e-05, -0.0001204666931, -0.0001721877862, -0.0002566493345, -0.0003947292552, -0.0006205640195, -0.0009900159307, -0.001594080242, -0.002581455238, -0.00419512158, -0.005352540839, -0.006832120869, -0.008723517685, -0.01114132076", \
                        "-6.640832821e-05, -8.629619104e-05, -0.0001185223325, -0.0001709127634, -0.0002559950117, -0.0003946804163, -0.0006210090792, -0.0009907782635, -0.001595072701, -0.002582596621, -0.004196360567, -0.005353839975, -0.006833473374, -0.008724909716, -0.01114276481", \
                        "-6.091423256e-05, -8.132526627e-05, -0.0001142123024, -0.0001673651713, -0.0002534070316, -0.0003930965474, -0.0006203715213, -0.0009909076601, -0.001595796352, -0.002583743581, -0.004197842984, -0.005355461757, -0.006835208403, -0.008726743046, -0.01114471471", \
                        "-5.032196601e-05, -7.139047382e-05, -0.0001052474157, -0.0001595887848, -0.0002470779748, -0.0003883202812, -0.0006172494954, -0.000989333132, -0.001595497437, -0.002584515148, -0.00419942834, -0.005357396422, -0.006837429486, -0.008729238416, -0.0111474163");
                }
                rise_power ("power_outputs_13_15") {
                    index_1("5644.779038, 8570.140617, 13011.55437, 19754.67193, 29992.34802, 45535.64788, 69134.14903, 104962.3519, 159358.2086, 241944.3177, 367329.9317, 557695.6454, 846716.8558");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.08678335, 0.1109373, 0.1418139, 0.1812843");
                    values("0.0001620242145, 0.0001824323169, 0.0002152965823, 0.0002683425953, 0.0003541718058, 0.0004935495407, 0.000720465511, 0.001090762534, 0.001695287255, 0.002682770787, 0.004296000746, 0.005453040814, 0.006932073653, 0.00882278781, 0.0112397337", \
                        "0.0001607504288, 0.0001811419854, 0.0002139555861, 0.0002669998931, 0.0003529205158, 0.0004924832239, 0.0007196924597, 0.001090134772, 0.001694916755, 0.002682500618, 0.004295824287, 0.005452923248, 0.006931970843, 0.008822686108, 0.01123966522", \
                        "0.000159572953, 0.0001799386721, 0.0002127477962, 0.00026577112, 0.0003517557593, 0.0004913233185, 0.0007186879384, 0.001089353906, 0.001694377375, 0.002682057622, 0.004295522648, 0.005452686351, 0.006931792084, 0.008822542312, 0.01123952216", \
                        "0.0001585425108, 0.0001788548419, 0.0002116094757, 0.0002646718059, 0.0003506329109, 0.0004902492556, 0.0007176812435, 0.001088409614, 0.001693449684, 0.002681450015, 0.004295114254, 0.0054523094, 0.006931488374, 0.008822307956, 0.01123932354", \
                        "0.000157550792, 0.0001777939772, 0.0002105201358, 0.0002635196113, 0.0003495098643, 0.0004891911002, 0.0007166048331, 0.001087478747, 0.001692629345, 0.002680729565, 0.004294541728, 0.005451824926, 0.006931109613, 0.008821999951, 0.01123905035", \
                        "0.0001566729755, 0.0001768427047, 0.0002094923109, 0.0002623994538, 0.0003483520981, 0.0004880059377, 0.0007154700402, 0.001086358107, 0.001691641689, 0.002679881936, 0.004293841701, 0.005451202908, 0.006930556715, 0.008821482644, 0.01123863737", \
                        "0.0001560611676, 0.0001760851865, 0.0002086116664, 0.0002613918718, 0.0003471689673, 0.0004867878698, 0.0007142212132, 0.001085125427, 0.001690443114, 0.002678778891, 0.004292902823, 0.005450333735, 0.006929793957, 0.008820789381, 0.01123801411", \
                        "0.0001559427689, 0.0001757909153, 0.0002081174414, 0.0002607347842, 0.0003463078589, 0.0004857567387, 0.0007130499501, 0.001083844713, 0.00168908036, 0.00267747857, 0.004291702402, 0.005449197918, 0.006928690988, 0.008819827777, 0.01123708744", \
                        "0.0001564456892, 0.0001761215853, 0.0002082209887, 0.0002605469015, 0.0003459197542, 0.0004851712248, 0.0007122693544, 0.001082869962, 0.00168798288, 0.002676168311, 0.004290291634, 0.005447796031, 0.006927289819, 0.008818494894, 0.01123579097", \
                        "0.0001579520131, 0.0001773552166, 0.0002091422021, 0.000261179651, 0.0003461865267, 0.0004851211336, 0.0007119342344, 0.001082273954, 0.001687157407, 0.002675123224, 0.004289099868, 0.005446533675, 0.006925992402, 0.008817093264, 0.01123442348", \
                        "0.0001617682058, 0.0001807339422, 0.0002119895745, 0.00026342107, 0.0003478495522, 0.0004861385969, 0.0007124197308, 0.001082390338, 0.001686893442, 0.002674533751, 0.004288230267, 0.00544552507, 0.006924877991, 0.00881587464, 0.01123292498", \
                        "0.0001689724948, 0.0001873639885, 0.0002179029694, 0.000268443229, 0.0003518757647, 0.0004891719435, 0.0007145954617, 0.001083680809, 0.001687483686, 0.002674569768, 0.004287814832, 0.00544493204, 0.0069240768, 0.008814897465, 0.0112295317", \
                        "0.0001809358078, 0.0001986124868, 0.0002281866979, 0.0002775380299, 0.0003595916714, 0.0004954091481, 0.0007192647978, 0.001087025476, 0.001689625846, 0.002675664431, 0.00428810733, 0.005444840423, 0.006923704323, 0.008811759065, 0.01113077373");
                }
                related_pin : "A";
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_13_15") {
                    index_1("5644.779038, 8570.140617, 13011.55437, 19754.67193, 29992.34802, 45535.64788, 69134.14903, 104962.3519, 159358.2086, 241944.3177, 367329.9317, 557695.6454, 846716.8558");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.08678335, 0.1109373, 0.1418139, 0.1812843");
                    values("5952.61, 6350.38, 6928.28, 7788.76, 9130.9, 11211.6, 14602.9, 20163.5, 29168.9, 44058.4, 68208.9, 85572.6, 107630, 136071, 172339", \
                        "7997.44, 8511.35, 9236.4, 10272, 11767.2, 14041.9, 17660, 23271.8, 32308.6, 47059.1, 71209.3, 88716.5, 110585, 139134, 175492", \
                        "10790.8, 11507.6, 12502.7, 13857.4, 15778.7, 18565.7, 22589.3, 28619.1, 37754, 52605.2, 76830.7, 94091.2, 116364, 144697, 180717", \
                        "14400.6, 15455.3, 16895.7, 18760.2, 21318, 24714.7, 29523.9, 36180.2, 45851, 60732.4, 84805.2, 102497, 124499, 152434, 189158", \
                        "18862.7, 20448.4, 22574, 25274.9, 28747, 33350.4, 39474.9, 47220.8, 57320.2, 72424.5, 96782.6, 114249, 135876, 164591, 200662", \
                        "24332.9, 26541.7, 29506.7, 33498.4, 38702.5, 45093.4, 52801.2, 62317.4, 73726.2, 89597.1, 113763, 131260, 153539, 181928, 217760", \
                        "30477.3, 33649.6, 37917.5, 43343.3, 50381.7, 59378, 70337.9, 82894.7, 96523.4, 113625, 138495, 155854, 178264, 206155, 242801", \
                        "37012.5, 41474.2, 47597, 55349.3, 65108.9, 76782.8, 90725.1, 107276, 124811, 144468, 170749, 188373, 210483, 238824, 275740", \
                        "44192.2, 50162.7, 58305, 69093.1, 82743, 99532, 118527, 139583, 162107, 185680, 214362, 232966, 255833, 284139, 320527", \
                        "49784.7, 58211.9, 69808, 84079.4, 102387, 125354, 152967, 182748, 212839, 242968, 276686, 296788, 320834, 350706, 386970", \
                        "54882.1, 66569.8, 82831.7, 104014, 131105, 163368, 200139, 243642, 286178, 328193, 371550, 395780, 423028, 454711, 493573", \
                        "54033.8, 70859.4, 93260.7, 122817, 161923, 210393, 267122, 326791, 389848, 448063, 505007, 535175, 567975, 604892, 646992", \
                        "38324.2, 61872.4, 95187.6, 137353, 192282, 258643, 340067, 429978, 519137, 607871, 692513, 734253, 777885, 824665, 876239");
                }
                cell_rise ("del_1_13_15") {
                    index_1("5644.779038, 8570.140617, 13011.55437, 19754.67193, 29992.34802, 45535.64788, 69134.14903, 104962.3519, 159358.2086, 241944.3177, 367329.9317, 557695.6454, 846716.8558");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.08678335, 0.1109373, 0.1418139, 0.1812843");
                    values("14814.7, 17299.1, 21334, 27822.9, 38239.2, 55345.3, 83024, 127976, 201667, 322756, 519171, 660061, 840395, 1070640, 1365440", \
                        "16689.3, 19172.4, 23218.5, 29684.2, 40190.5, 57214, 84987, 130263, 203694, 324599, 521147, 662050, 842375, 1072800, 1367310", \
                        "19705.9, 22354.1, 26607.6, 33315.9, 43793.9, 60815.8, 88670.9, 133776, 207740, 328092, 524746, 665926, 846181, 1076600, 1371230", \
                        "24158.8, 26846.7, 31229.5, 38234.9, 49637.7, 67572.9, 96323.5, 141835, 216265, 336525, 533000, 673979, 854336, 1084650, 1379400", \
                        "30803.4, 33520, 37917.1, 44996.6, 56399.9, 74664.4, 103525, 149259, 223620, 343458, 540563, 681435, 861793, 1092230, 1386950", \
                        "39424.4, 42290.9, 46700.5, 53768.1, 65285.6, 83455.3, 112867, 158676, 232733, 353528, 549722, 691102, 871317, 1101850, 1396460", \
                        "50025.9, 53221.9, 57977.6, 65380.8, 76873.7, 95562.5, 124947, 171214, 245235, 365892, 562326, 703464, 883909, 1114360, 1408970", \
                        "63776.4, 67531.2, 73107.8, 81143.4, 93498.1, 112420, 142385, 189368, 263319, 383934, 580753, 721782, 901877, 1132550, 1427150", \
                        "83751.8, 88617.4, 95457.9, 105334, 119800, 140743, 173501, 223241, 297522, 418646, 615012, 756184, 936396, 1166790, 1461620", \
                        "116608, 123544, 133109, 146254, 163793, 188206, 222545, 274474, 350630, 471652, 668080, 809156, 989358, 1219880, 1514570", \
                        "167098, 178126, 192671, 211698, 236021, 268072, 310999, 371608, 451763, 572590, 768901, 910139, 1090210, 1320860, 1615570", \
                        "231773, 247546, 269179, 297872, 333425, 377821, 436262, 511555, 598041, 720376, 917264, 1058080, 1238450, 1468940, 1763470", \
                        "316750, 339391, 369249, 408361, 458729, 517646, 590337, 682433, 789651, 920361, 1117710, 1258670, 1438900, 1669240, 1963840");
                }
                fall_transition ("del_1_13_15") {
                    index_1("5644.779038, 8570.140617, 13011.55437, 19754.67193, 29992.34802, 45535.64788, 69134.14903, 104962.3519, 159358.2086, 241944.3177, 367329.9317, 557695.6454, 846716.8558");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.08678335, 0.1109373, 0.1418139, 0.1812843");
                    values("2163.33, 2537.58, 3153.87, 4187.58, 5920.67, 8883.49, 13820.6, 22046.2, 35450.5, 57558.5, 93572.4, 119465, 152317, 194188, 249087", \
                        "2877.49, 3263.38, 3889.84, 4912.97, 6648.41, 9598.05, 14418.3, 22398.7, 35595.3, 57505, 93389.9, 119004, 152101, 194473, 249107", \
                        "4148.8, 4567.53, 5269.71, 6432.49, 8301.94, 11275.2, 15985.1, 23463.2, 36272.3, 57602.5, 93760.4, 119334, 152355, 194776, 247780", \
                        "6061, 6618.16, 7495.31, 8781.69, 10732.2, 13867.1, 18404.6, 25685.1, 37694.6, 58363.6, 93576.6, 119726, 152472, 194226, 248519", \
                        "9028.48, 9818.23, 10856.5, 12402.1, 14832.1, 18134.9, 22500.8, 28946, 39703.7, 59170.1, 94089.4, 119480, 152172, 195116, 248270", \
                        "12993.3, 14160.9, 15854.6, 18127.2, 20958, 24611.3, 28873.1, 34286.3, 43850.5, 61706.5, 94839.8, 119784, 152392, 194501, 248377", \
                        "18796.2, 20149.7, 22129.4, 25199.6, 29249.7, 34239.8, 39235.4, 44150.3, 51462.5, 66128.1, 96902.3, 121263, 153492, 194549, 247661", \
                        "26814.1, 28886.2, 31601.7, 35065.8, 39824, 45350.5, 51121.5, 56467.3, 62693.8, 75035.7, 101820, 124605, 155145, 195487, 249008", \
                        "37049.6, 39824.7, 43786, 49065.5, 55632.8, 62721.5, 69130.7, 73780.8, 78098, 87428.4, 110435, 130855, 159445, 198688, 251051", \
                        "52144.8, 55384.8, 60248.6, 67453.5, 76732.8, 87698.8, 97141.4, 102665, 104296, 108496, 126675, 144208, 170030, 206046, 255600", \
                        "74660.8, 80904.6, 88665, 98555.2, 110616, 124067, 137022, 144289, 147231, 147673, 158560, 171812, 193438, 224904, 269581", \
                        "105772, 114128, 126514, 143121, 163193, 184449, 202478, 211597, 208347, 203983, 205065, 214172, 230820, 257986, 298461", \
                        "153804, 167201, 184232, 206893, 234734, 263803, 291152, 309307, 311734, 300207, 295620, 297612, 307843, 326814, 358477");
                }
                rise_transition ("del_1_13_15") {
                    index_1("5644.779038, 8570.140617, 13011.55437, 19754.67193, 29992.34802, 45535.64788, 69134.14903, 104962.3519, 159358.2086, 241944.3177, 367329.9317, 557695.6454, 846716.8558");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.08678335, 0.1109373, 0.1418139, 0.1812843");
                    values("11821.8, 15195.7, 20807.8, 29797.3, 44596.8, 69078.6, 108285, 172833, 278471, 450839, 732388, 933780, 1192100, 1522110, 1943910", \
                        "11984.2, 15324.4, 20802.9, 29957.5, 44761.9, 68836.1, 108732, 173764, 278437, 451272, 731719, 934170, 1192130, 1522100, 1943800", \
                        "12742.1, 16164.6, 21704.9, 30541.7, 45069.3, 68922.2, 108262, 172844, 278699, 451399, 732041, 934312, 1192150, 1522100, 1943790", \
                        "13043.8, 16676.5, 22662.4, 32282.9, 47699.2, 72180.5, 110860, 174697, 279665, 451485, 731929, 933770, 1192050, 1522060, 1944050", \
                        "13629.3, 17075, 22958.6, 32472.5, 48000, 72702, 111550, 174922, 279557, 451532, 732645, 934037, 1192020, 1522070, 1943980", \
                        "14744.6, 17984.6, 23574.7, 32845.6, 48297.8, 73186.1, 112210, 175326, 279786, 451443, 732517, 934327, 1191890, 1522100, 1943820", \
                        "17108.2, 20173.1, 25331.5, 34234, 49303.1, 73928.5, 112987, 176097, 280366, 451687, 732422, 934062, 1192160, 1522060, 1943920", \
                        "20854.8, 23822.5, 28884.6, 37646.5, 52147.7, 76280.9, 114914, 177290, 280810, 451850, 732496, 934274, 1192340, 1522070, 1943750", \
                        "28100.3, 31125.5, 36452.6, 45360.6, 60026.5, 84894.8, 123870, 183944, 284955, 452235, 732338, 934279, 1192300, 1522110, 1943860", \
                        "42182.7, 45765.5, 50758.7, 59281.1, 73332.4, 95518.9, 132913, 190571, 288919, 454391, 732629, 934380, 1192310, 1522060, 1943850", \
                        "67215.6, 71334, 77361, 87084, 100933, 124439, 161989, 213698, 303222, 460165, 732885, 934421, 1192330, 1522080, 1943800", \
                        "100333, 107743, 117130, 129250, 147746, 175682, 211273, 255063, 329044, 468856, 734616, 934108, 1192060, 1522100, 1943880", \
                        "144511, 154560, 168520, 185065, 204980, 232097, 271137, 313052, 378226, 503654, 745338, 939501, 1193270, 1522130, 1943850");
                }
            }
        }
    }
}
