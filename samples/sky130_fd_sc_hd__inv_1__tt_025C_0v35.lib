/* Written by WUDEL from its own ngspice runs at tt_025C_0v35; conventions (units, thresholds, derate) from sky130_fd_sc_hd__tt_025C_1v80.lib. */
/* load_model : gates -- each table point's load index (total_output_net_capacitance) was met by kit inv_1 receivers, each driving four inv_1, scaled to the index in units of inv_1 A's delay-equivalent capacitance; internal power holds the receivers' input charge (their Miller charge too): right for nets of gate pins. */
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
            value : 1.00891e-05;
            when : "!A";
        }
        leakage_power () {
            value : 3.94073e-06;
            when : "A";
        }
        area : 3.7536;
        cell_footprint : "sky130_fd_sc_hd__inv";
        cell_leakage_power : 7.014915e-06;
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
            max_capacitance : 0.05507048;
            max_transition : 846716.8558;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                fall_power ("power_outputs_13_13") {
                    index_1("5644.779038, 8570.140617, 13011.55437, 19754.67193, 29992.34802, 45535.64788, 69134.14903, 104962.3519, 159358.2086, 241944.3177, 367329.9317, 557695.6454, 846716.8558");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("-6.567860454e-05, -8.462800503e-05, -0.000115957519, -0.000167545531, -0.0002520903178, -0.0003905127614, -0.0006167032249, -0.0009864357649, -0.001590734275, -0.002578252793, -0.004191971642, -0.00682898868, -0.0111382148", \
                        "-6.633847579e-05, -8.515153637e-05, -0.0001163594935, -0.0001678252747, -0.0002522923661, -0.0003906483037, -0.000616796373, -0.0009865251899, -0.001590809007, -0.002578327736, -0.004192040742, -0.006829056871, -0.01113827323", \
                        "-6.713477205e-05, -8.582963414e-05, -0.0001168958707, -0.0001682259484, -0.0002526004501, -0.0003908204923, -0.0006169452559, -0.0009866441813, -0.001590907973, -0.002578401467, -0.004192120934, -0.0068291322, -0.01113834377", \
                        "-6.805167201e-05, -8.66452409e-05, -0.0001175772319, -0.0001687533888, -0.0002529594543, -0.0003910869927, -0.000617162406, -0.000986837114, -0.001591070069, -0.002578534879, -0.004192261055, -0.006829249156, -0.01113846493", \
                        "-6.899919615e-05, -8.755675342e-05, -0.0001183933861, -0.0001694124457, -0.0002534799852, -0.0003914877189, -0.0006174783622, -0.0009871062356, -0.001591301587, -0.002578751998, -0.004192430114, -0.006829446424, -0.01113864602", \
                        "-6.984143565e-05, -8.845278029e-05, -0.0001192759873, -0.0001702124521, -0.0002541519497, -0.0003920387759, -0.0006179065586, -0.0009874437896, -0.001591599828, -0.002579027279, -0.004192707389, -0.006829706677, -0.01113889957", \
                        "-7.046228053e-05, -8.92193897e-05, -0.0001201140426, -0.000171069029, -0.0002549211011, -0.000392677416, -0.000618465261, -0.0009879247084, -0.001592033179, -0.002579430795, -0.004193081536, -0.006830061537, -0.01113926426", \
                        "-7.070631662e-05, -8.963191015e-05, -0.0001207202023, -0.0001717993745, -0.0002556897819, -0.0003934121879, -0.0006191028475, -0.0009884981213, -0.001592561725, -0.002579937291, -0.004193580202, -0.006830550628, -0.01113974214", \
                        "-7.041272133e-05, -8.958141063e-05, -0.0001209273401, -0.0001722441119, -0.0002563236983, -0.0003941200946, -0.0006198349194, -0.0009891868345, -0.001593222552, -0.002580556155, -0.004194204831, -0.006831191694, -0.0111404004", \
                        "-6.923584503e-05, -8.872441154e-05, -0.0001204525509, -0.0001721635306, -0.0002566136241, -0.0003946834701, -0.0006205426796, -0.0009899906466, -0.001594053821, -0.00258143382, -0.004195109011, -0.006832130362, -0.01114133642", \
                        "-6.640320983e-05, -8.630225977e-05, -0.0001185522264, -0.0001708867816, -0.0002559959335, -0.0003946599989, -0.0006209985208, -0.000990761264, -0.001595038869, -0.002582577891, -0.004196360826, -0.006833483664, -0.01114277246", \
                        "-6.094057498e-05, -8.134011259e-05, -0.0001142662786, -0.0001674111773, -0.0002534708871, -0.0003931367691, -0.0006203979246, -0.000990933832, -0.001595790628, -0.002583740251, -0.004197853753, -0.006835212896, -0.01114471438", \
                        "-5.036759819e-05, -7.146788375e-05, -0.0001053407227, -0.000159716393, -0.0002472284467, -0.0003884788826, -0.0006173871904, -0.0009894209958, -0.001595569059, -0.002584554635, -0.004199465328, -0.006837465409, -0.01114746648");
                }
                rise_power ("power_outputs_13_13") {
                    index_1("5644.779038, 8570.140617, 13011.55437, 19754.67193, 29992.34802, 45535.64788, 69134.14903, 104962.3519, 159358.2086, 241944.3177, 367329.9317, 557695.6454, 846716.8558");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("0.0001756484194, 0.0002046801326, 0.0002516507926, 0.0003277214682, 0.0004512701337, 0.0006523161926, 0.0009798849246, 0.001514661228, 0.002387655584, 0.003814160627, 0.006144938333, 0.009953902932, 0.01617917533", \
                        "0.000174373616, 0.000203379974, 0.0002503378936, 0.0003264476305, 0.0004500728594, 0.0006512142584, 0.0009791434205, 0.001514012371, 0.002387137314, 0.003813798483, 0.006144593753, 0.00995366714, 0.01617819554", \
                        "0.0001732119692, 0.0002021879997, 0.000249076234, 0.0003251783696, 0.0004488574451, 0.0006502153773, 0.0009781488883, 0.001513159038, 0.00238662655, 0.003813540013, 0.00614481341, 0.009953734984, 0.01617830262", \
                        "0.0001721377714, 0.0002010705039, 0.0002479670145, 0.000324013501, 0.00044767149, 0.0006489666878, 0.0009770524519, 0.001512140936, 0.002385809736, 0.003812948927, 0.00614472751, 0.009953887992, 0.01617799724", \
                        "0.0001711545358, 0.0002000365136, 0.0002468822306, 0.0003229228293, 0.0004465614723, 0.0006478235055, 0.0009759629955, 0.001511171784, 0.002384957218, 0.003812182284, 0.006143877033, 0.009953615125, 0.01617853139", \
                        "0.0001702755742, 0.0001990804443, 0.0002458348648, 0.0003218148552, 0.0004454274054, 0.0006467518079, 0.0009748070112, 0.001510063497, 0.002383996992, 0.003811334511, 0.006143194785, 0.009952463975, 0.01617811789", \
                        "0.0001696878739, 0.0001983391443, 0.0002449652049, 0.0003208018835, 0.0004443024479, 0.0006455445219, 0.0009736056016, 0.001508945813, 0.002382891154, 0.003810396916, 0.006142159665, 0.009951842242, 0.01617693258", \
                        "0.0001695703344, 0.0001980693489, 0.0002444925809, 0.000320141175, 0.0004434269599, 0.0006444734907, 0.0009723995343, 0.001507678274, 0.002381718158, 0.003809215049, 0.006141127443, 0.009950951427, 0.01617639362", \
                        "0.0001700813391, 0.0001984011287, 0.0002446032781, 0.0003199833246, 0.0004430345049, 0.0006438198095, 0.0009715156125, 0.00150663118, 0.002380398555, 0.003807836671, 0.006139788186, 0.009949547184, 0.01617421467", \
                        "0.0001715914036, 0.0001996402131, 0.0002455616408, 0.000320585155, 0.0004433087864, 0.0006438120874, 0.0009712629832, 0.001506092569, 0.00237966869, 0.003806771149, 0.006138560476, 0.009947934671, 0.01617372744", \
                        "0.0001753985893, 0.0002030748951, 0.0002484015019, 0.0003228293559, 0.0004449474237, 0.0006448293256, 0.000971749807, 0.001506146605, 0.002379390446, 0.003806232979, 0.006137584251, 0.009946851043, 0.01617135109", \
                        "0.0001826083559, 0.0002096946227, 0.0002543400955, 0.0003278423133, 0.0004489882147, 0.0006478604916, 0.0009738598168, 0.001507447162, 0.002379934393, 0.003806059118, 0.006136955821, 0.009945835621, 0.01616935579", \
                        "0.0001945163058, 0.000220870797, 0.0002645271542, 0.0003368602794, 0.000456638654, 0.0006540389897, 0.0009785066845, 0.001510735679, 0.002382070474, 0.00380719335, 0.006137176444, 0.009945774185, 0.01610992808");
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
                    values("5950.54, 6348.33, 6923.67, 7783.38, 9121.35, 11203.3, 14587, 20123.5, 29164.1, 43967.6, 68197.9, 107792, 172645", \
                        "7999.34, 8507.24, 9231.46, 10267.8, 11758.1, 14030.4, 17635.7, 23273.4, 32324, 47128.9, 71360.9, 110970, 175769", \
                        "10789.9, 11505.5, 12507.8, 13853.2, 15768.4, 18559, 22577.8, 28620, 37772.1, 52561.1, 76789.4, 116411, 181244", \
                        "14412, 15486, 16892.6, 18758.8, 21320.3, 24711.6, 29523.3, 36189.3, 45858.1, 60798.9, 85014, 124615, 189470", \
                        "18865.7, 20454.1, 22594.3, 25352, 28750.6, 33357.4, 39488.6, 47239.3, 57349.1, 72510.4, 96718.3, 136312, 201179", \
                        "24343.7, 26545.2, 29509.5, 33544.2, 38764.5, 45132.1, 52869.6, 62358.5, 73776, 89653.1, 113929, 153560, 218389", \
                        "30485.9, 33744.2, 38000.4, 43356.9, 50426.3, 59513.6, 70513.8, 82959.2, 96638.4, 113724, 138684, 178306, 243148", \
                        "37023.2, 41495.7, 47624.6, 55518.7, 65160, 76914.9, 91085.7, 107379, 124912, 144594, 170919, 210910, 275727", \
                        "44219.1, 50325.1, 58360.6, 69154.1, 82982.9, 99678.6, 118867, 139905, 162318, 185896, 214590, 256212, 321107", \
                        "49863.9, 58473.3, 69889.4, 84185.2, 102578, 125794, 153414, 183320, 213105, 243224, 276975, 321311, 387821", \
                        "54938.2, 66685.4, 83125.6, 104769, 131607, 163694, 201508, 244040, 286893, 328566, 371955, 423572, 494392", \
                        "54465.8, 71193, 93438.1, 123206, 162536, 211263, 267917, 328430, 390635, 448698, 505508, 568689, 648019", \
                        "38571.8, 62545.8, 95630.6, 138852, 192838, 260610, 341181, 431061, 521147, 609500, 693484, 779352, 877624");
                }
                cell_rise ("del_1_13_13") {
                    index_1("5644.779038, 8570.140617, 13011.55437, 19754.67193, 29992.34802, 45535.64788, 69134.14903, 104962.3519, 159358.2086, 241944.3177, 367329.9317, 557695.6454, 846716.8558");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("14788.4, 17263.3, 21255.1, 27710.3, 38192.4, 55286.7, 83266.9, 129422, 205837, 333456, 549635, 923496, 1602050", \
                        "16671, 19141.5, 23127.5, 29583.1, 40071.3, 57171, 85187.5, 131348, 207792, 335426, 551541, 926620, 1603710", \
                        "19665.7, 22309.6, 26522.4, 33215.1, 43779.6, 60896.9, 88912, 135097, 211553, 339192, 555230, 930691, 1608470", \
                        "24116.4, 26814.3, 31166.5, 38186.7, 49502.1, 67701.4, 96795.9, 143193, 219666, 347419, 563712, 939133, 1616360", \
                        "30785.1, 33482.6, 37844.2, 44890.3, 56268.3, 74592.3, 103965, 150722, 227171, 354963, 570942, 946745, 1624300", \
                        "39402.7, 42255, 46664.4, 53731.5, 65160.7, 83585.6, 113125, 160141, 236620, 364410, 580620, 955754, 1633740", \
                        "50009, 53198.4, 57944.7, 65337.1, 76870.6, 95460.9, 125272, 172670, 249166, 376825, 592971, 968536, 1645940", \
                        "63761.8, 67515.5, 73092.9, 81125.3, 93450.3, 112563, 142847, 190789, 267292, 395067, 611108, 986894, 1664600", \
                        "83788.4, 88715.7, 95448.5, 105343, 119888, 140909, 173878, 224965, 301794, 429475, 645662, 1020990, 1697930", \
                        "116694, 123573, 133196, 146439, 163940, 188618, 223271, 276363, 354911, 482448, 698710, 1074070, 1751870", \
                        "167267, 178492, 193336, 211944, 236598, 268689, 312304, 374116, 456280, 583630, 799501, 1174470, 1852640", \
                        "231981, 247943, 270112, 299135, 334843, 379354, 439495, 515143, 603348, 731774, 947715, 1322360, 2000550", \
                        "318012, 340420, 370273, 410099, 460769, 521476, 594366, 688177, 796727, 932986, 1148340, 1522650, 2199820");
                }
                fall_transition ("del_1_13_13") {
                    index_1("5644.779038, 8570.140617, 13011.55437, 19754.67193, 29992.34802, 45535.64788, 69134.14903, 104962.3519, 159358.2086, 241944.3177, 367329.9317, 557695.6454, 846716.8558");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("2151.95, 2512.72, 3123.6, 4138.28, 5842.62, 8761.29, 13641.3, 21763.1, 35127.2, 57105.4, 93423.2, 153782, 255228", \
                        "2852.08, 3235.7, 3847.36, 4846.01, 6564.18, 9471.01, 14220.7, 22141.1, 35276.1, 57116.9, 93422.4, 153780, 255274", \
                        "4100.31, 4525.36, 5198.47, 6359.08, 8198.6, 11118.7, 15785.1, 23171.7, 35842, 57264.2, 93441.2, 153751, 255235", \
                        "6015.64, 6561.37, 7420.69, 8656.01, 10561.8, 13684.6, 18140.2, 25349.6, 37259.7, 57972.8, 93628.3, 153842, 255236", \
                        "8942.41, 9709.09, 10736.7, 12270.9, 14606.5, 17880.2, 22243.2, 28582, 39223.5, 58771.6, 93880.1, 153842, 255168", \
                        "12907.3, 14011, 15651.3, 17859.6, 20706.9, 24274.8, 28447, 33808.4, 43367.7, 61098.2, 94781.8, 153995, 255335", \
                        "18686.5, 19927.6, 21915, 24880.5, 28865.8, 33841.2, 38741.4, 43495.7, 50686.6, 65563.9, 96909.8, 154734, 255379", \
                        "26583.1, 28598.5, 31259.3, 34719.7, 39351.7, 44703.3, 50531.1, 55832.6, 61934.6, 74264.2, 101623, 156626, 255912", \
                        "36808.5, 39522.4, 43420.3, 48600.9, 55076.3, 62139, 68376.8, 73027.5, 77312, 86767.4, 110145, 161089, 257684", \
                        "51804.2, 55015.3, 59780.5, 66855.7, 76150.2, 86926.2, 96339.1, 101568, 102893, 107509, 126112, 171310, 262529", \
                        "74301.4, 80167.2, 88110.2, 97884.4, 109997, 123317, 135849, 143266, 145599, 146322, 157798, 194692, 276475", \
                        "105336, 113668, 126132, 142200, 162744, 184152, 201285, 210088, 206769, 202418, 204306, 231851, 305495", \
                        "153811, 167357, 184063, 207023, 234988, 265130, 291831, 309173, 310899, 299110, 295293, 309297, 365119");
                }
                rise_transition ("del_1_13_13") {
                    index_1("5644.779038, 8570.140617, 13011.55437, 19754.67193, 29992.34802, 45535.64788, 69134.14903, 104962.3519, 159358.2086, 241944.3177, 367329.9317, 557695.6454, 846716.8558");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("11900.7, 15375.8, 21174.6, 30896.2, 47517.9, 76953.1, 132261, 230178, 380230, 625196, 1007670, 1627500, 2634670", \
                        "12059.5, 15493.6, 21225.9, 30902.5, 47520.7, 76959.7, 132264, 230147, 380244, 625269, 1007700, 1627420, 2634540", \
                        "12776.1, 16358.1, 22144.9, 31658.3, 47995.3, 77128.7, 132288, 230202, 380243, 625178, 1007690, 1627650, 2634440", \
                        "13139.7, 16892.4, 23158.6, 33557.6, 50947.8, 80560.4, 134884, 231706, 380662, 625338, 1007730, 1627890, 2634730", \
                        "13724.9, 17284.3, 23387.3, 33755.6, 51331.7, 81383.2, 135670, 232307, 381037, 625343, 1007690, 1627750, 2634510", \
                        "14853.7, 18215.3, 24047.8, 34168.8, 51653.3, 81937.3, 136240, 232745, 381328, 625338, 1007720, 1627630, 2634510", \
                        "17228.2, 20381.5, 25868.7, 35566.8, 52714.3, 82898.1, 137149, 233445, 381743, 625381, 1007670, 1627580, 2634630", \
                        "21022.7, 24115.2, 29531.4, 39022.4, 55657.2, 85416.1, 139080, 234628, 382433, 625518, 1007680, 1627690, 2634360", \
                        "28325.8, 31568.1, 37384, 47114.9, 64227.6, 95707.5, 148345, 241216, 386378, 626193, 1007710, 1627620, 2634340", \
                        "42732.4, 46652.8, 52108.7, 61904.1, 78190.3, 106996, 159372, 247391, 390377, 628387, 1007690, 1627430, 2634580", \
                        "68241.4, 72913.7, 80314.5, 92017.7, 109149, 141507, 191685, 270546, 404440, 633332, 1007820, 1627610, 2634430", \
                        "103309, 112167, 123543, 138571, 164906, 202889, 245376, 312279, 429395, 642492, 1010110, 1627710, 2634360", \
                        "150218, 163564, 181651, 203691, 230209, 271413, 320486, 375541, 479321, 674678, 1020160, 1628830, 2634470");
                }
                /* wudel mc LVF sky130_fd_sc_hd__inv_1 begin */
                /* LVF withheld: no independent Monte Carlo check of these sigmas and moments has passed yet (UNMET.md, LVF) */
                /* wudel mc LVF sky130_fd_sc_hd__inv_1 end */
            }
        }
    }
}
