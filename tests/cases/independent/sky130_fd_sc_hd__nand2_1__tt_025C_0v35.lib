/* Written by WUDEL from its own ngspice runs at tt_025C_0v35; conventions (units, thresholds, derate) from sky130_fd_sc_hd__tt_025C_1v80.lib. */
/* load_model : gates -- each table point's load index (total_output_net_capacitance) was met by kit inv_1 receivers, each driving four inv_1, scaled to the index in units of inv_1 A's delay-equivalent capacitance; internal power holds the receivers' input charge (their Miller charge too): right for nets of gate pins. */
library ("sky130_fd_sc_hd__nand2_1__wudel_tt_025C_0v35") {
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
    cell ("sky130_fd_sc_hd__nand2_1") {
        leakage_power () {
            value : 7.35361e-06;
            when : "!A&!B";
        }
        leakage_power () {
            value : 1.00889e-05;
            when : "!A&B";
        }
        leakage_power () {
            value : 1.58724e-05;
            when : "A&!B";
        }
        leakage_power () {
            value : 7.88138e-06;
            when : "A&B";
        }
        area : 3.7536;
        cell_footprint : "sky130_fd_sc_hd__nand2";
        cell_leakage_power : 1.02990725e-05;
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
            capacitance : 0.001141265;
            direction : "input";
            driver_waveform_fall : "wudel_driver_fall";
            driver_waveform_rise : "wudel_driver_rise";
            fall_capacitance : 0.0011461;
            max_transition : 846716.8558;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00113643;
        }
        pin ("B") {
            capacitance : 0.001133735;
            direction : "input";
            driver_waveform_fall : "wudel_driver_fall";
            driver_waveform_rise : "wudel_driver_rise";
            fall_capacitance : 0.00114763;
            max_transition : 846716.8558;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00111984;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            max_capacitance : 0.054554038;
            max_transition : 846716.8558;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                fall_power ("power_outputs_13_13") {
                    index_1("5644.779038, 8570.140617, 13011.55437, 19754.67193, 29992.34802, 45535.64788, 69134.14903, 104962.3519, 159358.2086, 241944.3177, 367329.9317, 557695.6454, 846716.8558");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("-3.732941049e-05, -5.644764225e-05, -8.787685961e-05, -0.000139570763, -0.0002241224547, -0.0003624292373, -0.0005886594069, -0.0009584359791, -0.001562761005, -0.002550338592, -0.004164170446, -0.006801343513, -0.01111081851", \
                        "-3.788460151e-05, -5.690849799e-05, -8.827438815e-05, -0.0001398443936, -0.0002242643435, -0.0003625506877, -0.0005887677945, -0.0009585254059, -0.001562845019, -0.002550404558, -0.004164216127, -0.006801399038, -0.01111086133", \
                        "-3.861058492e-05, -5.751465084e-05, -8.874274133e-05, -0.0001401327785, -0.0002245147452, -0.0003627637961, -0.0005889191965, -0.0009586468073, -0.001562930945, -0.002550476406, -0.004164294613, -0.006801471699, -0.01111092946", \
                        "-3.944872659e-05, -5.823875608e-05, -8.932234378e-05, -0.0001406127011, -0.0002248751109, -0.0003630370589, -0.0005891475991, -0.0009588217879, -0.001563077077, -0.002550606169, -0.004164405029, -0.006801575446, -0.01111104115", \
                        "-4.034301256e-05, -5.909318171e-05, -9.008683344e-05, -0.0001412270396, -0.0002253795195, -0.0003634306218, -0.0005894400031, -0.0009590652489, -0.001563284548, -0.002550779463, -0.004164575498, -0.006801740598, -0.01111120568", \
                        "-4.123380585e-05, -5.997545975e-05, -9.093147624e-05, -0.000141992849, -0.0002260055813, -0.0003639073969, -0.0005898183627, -0.0009593790599, -0.001563553737, -0.002551032865, -0.004164817962, -0.006801956189, -0.01111141982", \
                        "-4.192012468e-05, -6.075962057e-05, -9.17549436e-05, -0.0001427912243, -0.0002267276763, -0.0003645237197, -0.0005903125616, -0.000959794623, -0.001563926565, -0.002551373333, -0.004165134674, -0.006802283641, -0.01111172176", \
                        "-4.227145177e-05, -6.124960094e-05, -9.239442743e-05, -0.00014351836, -0.0002274509893, -0.0003652012887, -0.0005909235885, -0.0009603323214, -0.001564406831, -0.00255182736, -0.004165568009, -0.00680273223, -0.01111216548", \
                        "-4.213117059e-05, -6.129598254e-05, -9.264231571e-05, -0.0001439657648, -0.0002280627693, -0.0003658697762, -0.000591564055, -0.0009609243497, -0.001564966562, -0.002552367925, -0.004166116216, -0.006803274205, -0.01111272837", \
                        "-4.116105906e-05, -6.058992732e-05, -9.22485323e-05, -0.0001439038385, -0.0002283190882, -0.0003663563897, -0.0005921994252, -0.0009616222003, -0.001565701307, -0.00255312657, -0.004166876702, -0.006804059959, -0.01111358013", \
                        "-3.861861056e-05, -5.838114493e-05, -9.050714316e-05, -0.0001426933908, -0.0002277064895, -0.0003662772229, -0.0005925306426, -0.0009622361535, -0.00156650522, -0.002554057296, -0.00416793562, -0.006805213979, -0.01111481795", \
                        "-3.357717186e-05, -5.372940105e-05, -8.640197895e-05, -0.0001393298844, -0.0002251710708, -0.0003646696553, -0.0005917556001, -0.0009621787831, -0.001566972692, -0.002554937593, -0.004169122391, -0.006806666534, -0.01111646179", \
                        "-2.356895727e-05, -4.431577776e-05, -7.77926833e-05, -0.0001317991753, -0.0002189490893, -0.000359900755, -0.0005885501617, -0.0009603889136, -0.001566386738, -0.002555341738, -0.00417027675, -0.006808433229, -0.01111869078");
                }
                rise_power ("power_outputs_13_13") {
                    index_1("5644.779038, 8570.140617, 13011.55437, 19754.67193, 29992.34802, 45535.64788, 69134.14903, 104962.3519, 159358.2086, 241944.3177, 367329.9317, 557695.6454, 846716.8558");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("0.0001866949994, 0.0002156429231, 0.000262544128, 0.0003385898913, 0.0004620415774, 0.0006629372188, 0.0009903709058, 0.001524862582, 0.002397554472, 0.003823596894, 0.006153548683, 0.009960475099, 0.01618218208", \
                        "0.0001851400772, 0.0002140443043, 0.0002609350968, 0.0003370546819, 0.0004607089639, 0.0006618450529, 0.0009895826915, 0.00152427947, 0.00239718713, 0.003823198105, 0.006153079598, 0.009960419013, 0.01618296582", \
                        "0.0001837534057, 0.000212594581, 0.0002594201038, 0.0003354858772, 0.0004591610539, 0.0006604542721, 0.0009884289937, 0.001523446925, 0.002396672502, 0.003822889283, 0.006153223953, 0.009960794292, 0.01618306105", \
                        "0.0001825047428, 0.0002113082069, 0.0002580866, 0.0003340998903, 0.0004577403476, 0.0006590413781, 0.0009871322464, 0.001522268521, 0.002395739153, 0.003822290481, 0.006152639506, 0.009960836653, 0.01618180715", \
                        "0.0001813548367, 0.000210101501, 0.000256822899, 0.0003327883749, 0.0004563738948, 0.0006577052523, 0.0009858196276, 0.001521054614, 0.002394723033, 0.003821483626, 0.00615205145, 0.009960049842, 0.01618252649", \
                        "0.0001803054077, 0.0002089733527, 0.0002556196138, 0.0003315043304, 0.0004550502183, 0.0006562755543, 0.0009844389209, 0.00151972311, 0.002393516201, 0.003820476519, 0.006151269491, 0.009959008163, 0.01618110009", \
                        "0.0001794888022, 0.0002080540792, 0.0002545587123, 0.0003303038427, 0.0004537071116, 0.0006548322019, 0.0009828637104, 0.001518202923, 0.00239200277, 0.003819075858, 0.006149877883, 0.009958403824, 0.01618172062", \
                        "0.0001791181023, 0.0002075532483, 0.0002538923463, 0.0003294524803, 0.0004526123854, 0.0006535537932, 0.0009813733357, 0.001516512994, 0.002390326593, 0.003817348959, 0.00614869879, 0.009956981041, 0.01618064909", \
                        "0.0001793435423, 0.000207609364, 0.0002537285202, 0.0003290319616, 0.0004519759715, 0.0006526472206, 0.0009802119269, 0.001515093886, 0.002388506011, 0.003815492888, 0.006146357202, 0.009954857999, 0.01617723016", \
                        "0.0001804314579, 0.0002084624581, 0.0002543305945, 0.0003293261281, 0.0004519147799, 0.0006522184721, 0.0009794712138, 0.001514018069, 0.002387194349, 0.003813780447, 0.006144552118, 0.009953264398, 0.01617602104", \
                        "0.0001835580103, 0.0002112593932, 0.0002566376421, 0.0003310330477, 0.0004530199767, 0.0006527196663, 0.0009793900468, 0.001513468103, 0.002386227309, 0.003812594153, 0.006143031536, 0.009950725509, 0.01617351984", \
                        "0.0001899594226, 0.0002171802047, 0.0002618780368, 0.0003354191435, 0.0004564730803, 0.000655144484, 0.0009808329132, 0.001514045005, 0.002386140608, 0.003811692936, 0.006141570095, 0.009948881261, 0.01616939775", \
                        "0.0002010609894, 0.0002276204759, 0.000271431254, 0.0003438685028, 0.0004635091586, 0.0006607576094, 0.0009848814251, 0.001516671056, 0.002387442313, 0.003811821743, 0.006140787486, 0.009947572974, 0.01610711834");
                }
                related_pin : "A";
            }
            internal_power () {
                fall_power ("power_outputs_13_13") {
                    index_1("5644.779038, 8570.140617, 13011.55437, 19754.67193, 29992.34802, 45535.64788, 69134.14903, 104962.3519, 159358.2086, 241944.3177, 367329.9317, 557695.6454, 846716.8558");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("-3.652002331e-05, -5.585649514e-05, -8.750839987e-05, -0.0001393958365, -0.0002240440174, -0.0003624813147, -0.0005888206213, -0.0009587352855, -0.00156322725, -0.002551016295, -0.004165224455, -0.006803009936, -0.01111347034", \
                        "-3.677232943e-05, -5.607319521e-05, -8.774313486e-05, -0.0001395244673, -0.0002241452873, -0.0003625863719, -0.0005889121197, -0.0009588163369, -0.00156329077, -0.002551099847, -0.004165295994, -0.006803092987, -0.01111354873", \
                        "-3.713928826e-05, -5.639479679e-05, -8.796260708e-05, -0.0001396821898, -0.0002243068802, -0.0003627452425, -0.0005890659337, -0.0009589352805, -0.0015634085, -0.002551216456, -0.004165407011, -0.006803198436, -0.01111366106", \
                        "-3.757654179e-05, -5.676722744e-05, -8.829421145e-05, -0.0001399658357, -0.0002245813559, -0.0003629793083, -0.0005892660356, -0.0009591305233, -0.001563580596, -0.002551391616, -0.004165587508, -0.006803371051, -0.01111383676", \
                        "-3.810780006e-05, -5.727614831e-05, -8.875792942e-05, -0.0001403581157, -0.0002249263879, -0.0003633041388, -0.0005895704258, -0.0009594123733, -0.001563842903, -0.002551646733, -0.004165834821, -0.006803617605, -0.01111407433", \
                        "-3.875852341e-05, -5.790454394e-05, -8.935252851e-05, -0.0001409182976, -0.0002254301271, -0.00036375984, -0.0005899940207, -0.0009597943336, -0.001564239524, -0.002552002141, -0.004166200221, -0.006803976494, -0.01111444036", \
                        "-3.941120392e-05, -5.857233599e-05, -9.002399257e-05, -0.0001415683865, -0.000226031083, -0.0003643456297, -0.0005905449264, -0.0009603372467, -0.001564762009, -0.002552548429, -0.004166731491, -0.00680450187, -0.01111496567", \
                        "-4.005030902e-05, -5.925378564e-05, -9.072054883e-05, -0.0001422799128, -0.0002267664996, -0.000365031538, -0.0005912256452, -0.0009610128553, -0.001565448833, -0.002553236172, -0.004167409781, -0.006805205334, -0.01111568527", \
                        "-4.05978802e-05, -5.986833303e-05, -9.140178281e-05, -0.0001430310838, -0.0002275766373, -0.0003658834568, -0.0005921025712, -0.0009619273887, -0.001566370929, -0.002554155881, -0.00416836834, -0.006806182604, -0.01111666158", \
                        "-4.097963926e-05, -6.033192403e-05, -9.199460028e-05, -0.0001437731378, -0.0002284496124, -0.0003668832586, -0.0005931978711, -0.0009631035467, -0.001567623943, -0.002555483796, -0.004169743856, -0.00680759979, -0.01111812478", \
                        "-4.081066381e-05, -6.034394976e-05, -9.222289258e-05, -0.0001442611742, -0.0002292194749, -0.0003679522657, -0.0005945397084, -0.0009646802111, -0.001569394047, -0.002557413251, -0.00417180813, -0.006809769955, -0.01112036104", \
                        "-3.91621321e-05, -5.897770108e-05, -9.124522867e-05, -0.0001437444602, -0.0002292441149, -0.0003685251113, -0.000595689545, -0.0009663467648, -0.001571510463, -0.002559895432, -0.004174610011, -0.006812797031, -0.01112359627", \
                        "-3.424577744e-05, -5.456710014e-05, -8.748199328e-05, -0.0001408096026, -0.0002272786264, -0.0003676592707, -0.0005959221388, -0.0009676562399, -0.001573805438, -0.002563034165, -0.004178430664, -0.006817197506, -0.01112841289");
                }
                rise_power ("power_outputs_13_13") {
                    index_1("5644.779038, 8570.140617, 13011.55437, 19754.67193, 29992.34802, 45535.64788, 69134.14903, 104962.3519, 159358.2086, 241944.3177, 367329.9317, 557695.6454, 846716.8558");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("0.000235019555, 0.0002641161651, 0.0003112500949, 0.0003876863167, 0.0005117071577, 0.0007131602714, 0.001041152827, 0.001576029444, 0.002449326284, 0.00387596783, 0.006207084554, 0.01001677798, 0.01624235454", \
                        "0.0002340789705, 0.000263152829, 0.0003102975536, 0.0003867643681, 0.0005108718059, 0.0007124480093, 0.001040600052, 0.001575609047, 0.002448990854, 0.003875764328, 0.006207087841, 0.01001668871, 0.01624222721", \
                        "0.0002334242762, 0.0002624055656, 0.0003094458973, 0.0003858466855, 0.0005099290912, 0.0007115801639, 0.001039844774, 0.001575017123, 0.002448573875, 0.003875453773, 0.006206824133, 0.01001644844, 0.0162420691", \
                        "0.0002330241527, 0.0002619067789, 0.0003088593997, 0.0003851574327, 0.0005091330529, 0.0007107286939, 0.001039050496, 0.001574341483, 0.002448046412, 0.003875060051, 0.006206535191, 0.01001629535, 0.01624193949", \
                        "0.0002326887856, 0.0002614782393, 0.0003082938182, 0.0003844506588, 0.0005082945904, 0.0007098382736, 0.001038138006, 0.001573505293, 0.002447353373, 0.003874509096, 0.006206177655, 0.01001598626, 0.01624167609", \
                        "0.0002324165694, 0.0002610903667, 0.0003077772098, 0.0003837709876, 0.0005074646292, 0.0007088804327, 0.001037134244, 0.001572541044, 0.002446483489, 0.003873792094, 0.006205614905, 0.01001557897, 0.0162413209", \
                        "0.0002323266239, 0.0002608578543, 0.0003073548915, 0.0003831444762, 0.0005066251526, 0.0007078599808, 0.001035992087, 0.0015713428, 0.002445365817, 0.003872799109, 0.006204739794, 0.01001491315, 0.01624074161", \
                        "0.0002325423547, 0.0002609316984, 0.0003072386426, 0.000382772481, 0.0005060014197, 0.0007069608689, 0.001034854785, 0.001570088261, 0.002444067476, 0.00387156666, 0.006203605342, 0.01001388562, 0.01623988971", \
                        "0.0002330173056, 0.0002612672544, 0.0003073920717, 0.000382728875, 0.0005056692364, 0.0007063491111, 0.001034008498, 0.001568992764, 0.002442797936, 0.003870166659, 0.00620215007, 0.01001253755, 0.01623856636", \
                        "0.0002340086977, 0.0002621366588, 0.0003080644474, 0.0003831331785, 0.000505813417, 0.0007062192888, 0.00103353613, 0.001568289782, 0.002441791496, 0.003868938789, 0.006200735849, 0.01001080094, 0.01623697303", \
                        "0.0002366946303, 0.0002646302638, 0.000310242561, 0.0003848599663, 0.0005071527827, 0.0007070525819, 0.001033916387, 0.001568305816, 0.002441328644, 0.003868075679, 0.006199442093, 0.01000930304, 0.01623494693", \
                        "0.0002422299357, 0.0002698864446, 0.0003150342262, 0.0003890948429, 0.0005106773597, 0.0007097944169, 0.00103580234, 0.001569380137, 0.00244166969, 0.003867715622, 0.00619848452, 0.01000781612, 0.01623135866", \
                        "0.0002519238618, 0.0002791594272, 0.0003237014399, 0.0003969632783, 0.0005175371775, 0.000715429874, 0.001040120271, 0.001572366026, 0.002443478934, 0.003868357266, 0.006198141131, 0.01000658673, 0.01616790949");
                }
                related_pin : "B";
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_13_13") {
                    index_1("5644.779038, 8570.140617, 13011.55437, 19754.67193, 29992.34802, 45535.64788, 69134.14903, 104962.3519, 159358.2086, 241944.3177, 367329.9317, 557695.6454, 846716.8558");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("8356.67, 9149.79, 10418.5, 12476.4, 15825.4, 21305.4, 30253.1, 44896.5, 68843.2, 108025, 172130, 276981, 448532", \
                        "10354.8, 11193.2, 12522.5, 14649, 18076.7, 23580.7, 32524.8, 47155.9, 71106.7, 110282, 174371, 279170, 450838", \
                        "13245.3, 14217.5, 15733.6, 18089.2, 21709, 27402.5, 36386.7, 50991.3, 74922.8, 114087, 178182, 283009, 454544", \
                        "17127.8, 18348, 20194, 22907.8, 26931.4, 33050.3, 42304.9, 56995.2, 80882.9, 120025, 184101, 288921, 460549", \
                        "22111.6, 23793.4, 26169.3, 29489.9, 34355.4, 41355.6, 51207.2, 66051.4, 89881.2, 128977, 193026, 297887, 469373", \
                        "28107.2, 30353, 33638.9, 38242.3, 44456.7, 52736, 63986.6, 79511.5, 103488, 142494, 206481, 311267, 482856", \
                        "35307.9, 38332.9, 42519, 48418, 56622.1, 67539.4, 81428.1, 98788.4, 123387, 162323, 226210, 330958, 502444", \
                        "43069.7, 47296.1, 53234.2, 61202.3, 71517.4, 85043.3, 102145, 123037, 149503, 188936, 252610, 357249, 528735", \
                        "51832, 57260, 65088.2, 75964.2, 90287.1, 108234, 129875, 155396, 185524, 226425, 290363, 394728, 566043", \
                        "60060.4, 67655, 78025.8, 91999.7, 110936, 135404, 165382, 198653, 235514, 280509, 345885, 450150, 621202", \
                        "68355.2, 79097.8, 94386.5, 115003, 141324, 174153, 214123, 260290, 309302, 363843, 434303, 540335, 710842", \
                        "73035.9, 87516.3, 107849, 136632, 175213, 223879, 281625, 345435, 413104, 482224, 563393, 674667, 846871", \
                        "64787.8, 86154.7, 116150, 156262, 208632, 275864, 357182, 449295, 544947, 643932, 748358, 875949, 1055360");
                }
                cell_rise ("del_1_13_13") {
                    index_1("5644.779038, 8570.140617, 13011.55437, 19754.67193, 29992.34802, 45535.64788, 69134.14903, 104962.3519, 159358.2086, 241944.3177, 367329.9317, 557695.6454, 846716.8558");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("17178, 19641.5, 23626.4, 30076.5, 40550, 57632.2, 85609, 131747, 208165, 335831, 551706, 926529, 1603830", \
                        "19031.8, 21487.5, 25469, 31921.9, 42413.8, 59518.6, 87525.6, 133691, 210128, 337754, 553587, 928679, 1605900", \
                        "22172.2, 24773.9, 28940, 35568.8, 46090.5, 63210.5, 91237.3, 137431, 213879, 341530, 557679, 933009, 1610210", \
                        "26661.1, 29335.9, 33664.3, 40665.6, 51955.9, 70113.2, 99144, 145523, 221969, 349673, 565866, 941183, 1617820", \
                        "33316.5, 35994.9, 40334, 47360.4, 58711.2, 77000, 106319, 153008, 229484, 357176, 573367, 948627, 1625780", \
                        "42070.2, 44796.9, 49147.2, 56189.7, 67592, 85976, 115472, 162414, 238903, 366661, 582793, 957845, 1635120", \
                        "52984.1, 55919.8, 60561.4, 67809.1, 79303.8, 97846.4, 127600, 174901, 251398, 379146, 595124, 970730, 1647950", \
                        "67245.8, 70749.7, 75991.5, 83771.9, 95981.9, 114967, 145180, 192999, 269521, 397162, 613383, 988471, 1666250", \
                        "88349.8, 92650.7, 98939.4, 108544, 122706, 143509, 176362, 227212, 303921, 431570, 647792, 1022690, 1700070", \
                        "123025, 129113, 137997, 150383, 167266, 191457, 225802, 278699, 356959, 484560, 700449, 1076010, 1753160", \
                        "177478, 187092, 200183, 217387, 241046, 272140, 315338, 376634, 458308, 585647, 801517, 1175600, 1853950", \
                        "246291, 260472, 280484, 307204, 340734, 384186, 443303, 517821, 605438, 733707, 949477, 1324540, 2001620", \
                        "337799, 357076, 384057, 421118, 469045, 527264, 598842, 691475, 798822, 934733, 1149870, 1524630, 2201210");
                }
                fall_transition ("del_1_13_13") {
                    index_1("5644.779038, 8570.140617, 13011.55437, 19754.67193, 29992.34802, 45535.64788, 69134.14903, 104962.3519, 159358.2086, 241944.3177, 367329.9317, 557695.6454, 846716.8558");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("4706.75, 5663.5, 7256.71, 9902.38, 14252.4, 21427.3, 33187.6, 52501.6, 84319, 136969, 224866, 373379, 630176", \
                        "5180.12, 6108.75, 7673.66, 10261.3, 14526, 21591.6, 33249.8, 52506.4, 84324.7, 136967, 224833, 373093, 630357", \
                        "6277.56, 7223.5, 8767.03, 11302.3, 15465.9, 22228.2, 33587.3, 52606.6, 84324.7, 136973, 224797, 373316, 630205", \
                        "8199.35, 9148.87, 10642.5, 13172.8, 17246.1, 23747.9, 34645.9, 53108.7, 84470.5, 137006, 224757, 373212, 630339", \
                        "11188, 12205.3, 13925.1, 16605.9, 20663, 26705.7, 36793.1, 54157.4, 84725.7, 137024, 224847, 373363, 630225", \
                        "15595.8, 16974.6, 19047.8, 21984.3, 26318.6, 32193.3, 41068.8, 56974.9, 85887.9, 137258, 224824, 373379, 630359", \
                        "21401, 23045, 25633.5, 29407.5, 34674.7, 41379.7, 49695.4, 63237, 89001.9, 138228, 224908, 373424, 630219", \
                        "30032.2, 32078.1, 34916.4, 39237.1, 45007.7, 52294.7, 61093.3, 73330.2, 96198.3, 141173, 225662, 373427, 630379", \
                        "40963.9, 43808.3, 47922.7, 53538.4, 60917.2, 69299.5, 78400.4, 88487.9, 107671, 147595, 227944, 373674, 630327", \
                        "56324, 59612.8, 64981.4, 72607.6, 82668.1, 94675.7, 105948, 115458, 129023, 162177, 234643, 375925, 630604", \
                        "81376.8, 86685.7, 93989.7, 103940, 116792, 131314, 145655, 157237, 168930, 192660, 253670, 384037, 632855", \
                        "114678, 123006, 134837, 150534, 170845, 192564, 211581, 223032, 228487, 243661, 289131, 404743, 641460", \
                        "167611, 179020, 195044, 217157, 244004, 274456, 302568, 323178, 331594, 337163, 368911, 459959, 671246");
                }
                rise_transition ("del_1_13_13") {
                    index_1("5644.779038, 8570.140617, 13011.55437, 19754.67193, 29992.34802, 45535.64788, 69134.14903, 104962.3519, 159358.2086, 241944.3177, 367329.9317, 557695.6454, 846716.8558");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("15170.2, 18680.4, 24506.9, 34271, 50967.7, 80517.9, 135909, 233456, 383833, 628074, 1010320, 1630000, 2636430", \
                        "15291.2, 18752.5, 24530.5, 34280.6, 50968, 80516.1, 135934, 233399, 383821, 628049, 1010350, 1629970, 2636360", \
                        "16151, 19676.4, 25396.4, 34962.3, 51391.8, 80653.3, 135941, 233430, 383743, 628033, 1010260, 1630240, 2636330", \
                        "16663, 20459.5, 26723.5, 37095.4, 54472.5, 84028.5, 138479, 234858, 384149, 628200, 1010300, 1630300, 2636240", \
                        "17067.5, 20733.3, 26915.8, 37339.7, 54895.6, 84878, 139236, 235500, 384548, 628217, 1010400, 1630160, 2636310", \
                        "18012.9, 21491.6, 27442.7, 37703.4, 55227.3, 85478.6, 139794, 235975, 384817, 628212, 1010380, 1629770, 2636510", \
                        "20246.7, 23456.4, 29125.2, 39002.6, 56263.4, 86429.6, 140699, 236621, 385211, 628245, 1010330, 1630180, 2636350", \
                        "23949.7, 27120.9, 32739.3, 42347.5, 59118.3, 88934.1, 142571, 237798, 385899, 628371, 1010380, 1629980, 2636320", \
                        "31315, 34896.6, 40788.8, 50427.5, 67790.4, 99306.4, 151578, 244296, 389796, 629016, 1010380, 1629680, 2636550", \
                        "46280.3, 49917.7, 55385.9, 65149, 81316.2, 110630, 162319, 250417, 393768, 631131, 1010370, 1630220, 2636320", \
                        "72649.8, 76911.6, 84257.9, 95178.1, 112545, 144928, 194316, 273181, 407740, 636114, 1010450, 1629990, 2636310", \
                        "111047, 118133, 128338, 143203, 169057, 205730, 247814, 314553, 432431, 645156, 1012750, 1630130, 2636160", \
                        "160698, 172435, 188590, 208230, 233806, 274546, 321833, 377060, 482090, 678070, 1022740, 1631200, 2636360");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_13_13") {
                    index_1("5644.779038, 8570.140617, 13011.55437, 19754.67193, 29992.34802, 45535.64788, 69134.14903, 104962.3519, 159358.2086, 241944.3177, 367329.9317, 557695.6454, 846716.8558");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("9867.82, 10639, 11894.5, 13944.2, 17295.1, 22769, 31716.5, 46352.9, 70297.5, 109471, 173561, 278369, 449959", \
                        "12344.2, 13163.6, 14488.2, 16629.8, 20068.7, 25573.6, 34525.1, 49172.1, 73113.7, 112281, 176379, 281221, 452690", \
                        "16048.7, 17016.7, 18531.9, 20867.5, 24529.3, 30256.8, 39261.1, 53913.4, 77868.5, 117052, 181127, 285986, 457508", \
                        "21126.3, 22298.8, 24059.9, 26760.5, 30877.4, 36991.7, 46350.3, 61115.4, 85091.8, 124270, 188393, 293228, 464787", \
                        "27871.4, 29351.1, 31624.7, 35031.2, 39976.4, 46895.6, 56638.9, 71624.1, 95636, 134844, 198942, 303804, 475314", \
                        "36468.4, 38633.5, 41779.6, 46179.2, 52220.6, 60478.5, 71405, 87020.8, 111205, 150437, 214583, 319474, 491040", \
                        "46382.4, 49272.2, 53559.6, 59669.9, 68001.2, 78741.8, 91787.6, 108777, 133651, 172974, 237163, 342088, 513633", \
                        "58528.1, 62458.6, 68013.6, 75835.3, 86402.6, 99994, 116650, 136463, 162732, 202671, 266956, 371910, 543590", \
                        "71832.7, 77386.2, 85356, 96324.9, 110646, 128339, 149329, 173407, 202589, 244055, 308667, 413666, 585290", \
                        "85846.9, 93102.5, 103764, 118786, 138828, 164187, 192794, 223780, 258564, 303341, 369831, 475094, 646831", \
                        "103586, 114467, 129856, 150707, 178140, 212620, 253479, 296794, 342613, 395663, 466590, 574169, 746258", \
                        "116811, 132272, 154829, 186151, 227350, 278406, 336159, 398557, 460384, 526281, 607208, 720239, 894557", \
                        "122374, 144429, 175648, 218811, 276587, 349051, 434441, 524766, 617453, 709873, 811925, 940258, 1123180");
                }
                cell_rise ("del_1_13_13") {
                    index_1("5644.779038, 8570.140617, 13011.55437, 19754.67193, 29992.34802, 45535.64788, 69134.14903, 104962.3519, 159358.2086, 241944.3177, 367329.9317, 557695.6454, 846716.8558");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("20343.3, 22848.6, 26893.2, 33429.9, 44024.7, 61248.7, 89398.5, 135724, 212378, 340254, 556536, 932216, 1610700", \
                        "22217.1, 24722.2, 28773.8, 35320.1, 45925, 63167.2, 91336.2, 137682, 214338, 342177, 558595, 934498, 1612600", \
                        "25592.3, 28215.3, 32400.5, 39033.9, 49645.7, 66899.3, 95085.7, 141447, 218117, 346015, 562235, 936887, 1616510", \
                        "30217.6, 32950.3, 37353.7, 44440, 55814.7, 74045.3, 103109, 149584, 226260, 354209, 570432, 946399, 1624580", \
                        "36884.5, 39628.8, 44053.5, 51175.9, 62627.2, 80998.1, 110366, 157111, 233783, 361675, 577968, 952721, 1632240", \
                        "45697.8, 48447.5, 52886.9, 60039.9, 71551.1, 90026.4, 119580, 166551, 243246, 371201, 587380, 963581, 1640860", \
                        "56940.1, 59864.8, 64477.2, 71709, 83317.7, 101961, 131772, 179051, 255755, 383740, 599981, 974933, 1654280", \
                        "72037.2, 75300.5, 80235.8, 88004.3, 100179, 119179, 149444, 197223, 273900, 401788, 618326, 992573, 1672000", \
                        "94313.4, 98246, 104376, 113694, 127398, 148171, 181017, 231594, 308371, 436261, 652428, 1028660, 1706800", \
                        "131935, 137391, 145406, 156688, 173030, 196572, 230647, 283401, 361444, 489274, 705552, 1080860, 1759410", \
                        "191983, 199795, 210821, 226736, 248985, 278716, 321370, 381819, 462786, 590307, 806499, 1182540, 1860690", \
                        "268745, 280732, 297929, 321375, 351807, 393915, 451344, 523691, 610190, 738576, 954453, 1329950, 2007930", \
                        "368859, 385109, 408844, 441831, 485329, 539346, 608851, 699343, 804162, 939733, 1154980, 1529100, 2208360");
                }
                fall_transition ("del_1_13_13") {
                    index_1("5644.779038, 8570.140617, 13011.55437, 19754.67193, 29992.34802, 45535.64788, 69134.14903, 104962.3519, 159358.2086, 241944.3177, 367329.9317, 557695.6454, 846716.8558");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("4613.89, 5598.96, 7215.71, 9874.28, 14245.7, 21426.9, 33183, 52499.4, 84325, 136986, 224869, 373251, 630358", \
                        "4919.63, 5916.34, 7549.89, 10203, 14508.8, 21580.2, 33234.5, 52502.6, 84315.9, 137008, 224820, 373413, 630218", \
                        "5744.77, 6769.87, 8441.24, 11097.1, 15303, 22121.2, 33532.9, 52558.7, 84326.2, 136995, 224836, 373421, 630272", \
                        "7021.2, 8132.78, 9888.78, 12597.8, 16744.5, 23462.2, 34422.5, 52999.4, 84415.2, 136990, 224818, 373392, 630317", \
                        "9229.12, 10488.2, 12426.9, 15336.5, 19571.9, 25758.7, 35928.2, 53646.6, 84608.8, 137007, 224802, 373332, 630159", \
                        "13098.6, 14610.1, 16737.1, 19767.8, 23986.8, 29770.8, 39225.2, 55571.8, 85327, 137110, 224854, 373419, 630324", \
                        "17573.1, 19621.2, 22601.8, 26757.6, 31843.8, 37614.2, 45631.3, 59724.9, 87296.5, 137725, 224783, 373411, 630260", \
                        "24484.6, 26776, 30073.4, 34592.9, 40400.3, 47337.8, 55302.7, 67801.8, 91869.7, 139554, 225271, 373426, 630357", \
                        "34145.5, 37514.7, 42112.3, 47839.5, 54457.5, 61580.5, 68823.3, 79481.7, 100274, 143800, 226801, 373505, 630311", \
                        "46988.9, 51241, 57351.2, 65671.2, 76008.4, 85395.7, 92731.6, 99857.2, 116055, 153789, 231520, 375248, 630337", \
                        "70547.6, 76027, 83624.6, 93659.5, 105533, 118626, 129229, 136905, 147017, 176925, 245179, 381092, 632216", \
                        "103374, 111852, 124092, 140189, 158058, 174838, 186748, 190513, 195769, 213842, 271864, 396710, 638694", \
                        "155793, 166325, 181253, 201691, 226865, 253227, 272662, 282061, 281653, 292249, 332510, 438918, 661794");
                }
                rise_transition ("del_1_13_13") {
                    index_1("5644.779038, 8570.140617, 13011.55437, 19754.67193, 29992.34802, 45535.64788, 69134.14903, 104962.3519, 159358.2086, 241944.3177, 367329.9317, 557695.6454, 846716.8558");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("17708.5, 21328.9, 27311, 37296.4, 54282.4, 84251.1, 140221, 237782, 388920, 633049, 1015730, 1636020, 2643480", \
                        "17752.6, 21352.3, 27315.2, 37294.2, 54281, 84252.1, 140219, 237870, 388939, 633089, 1015700, 1636360, 2643360", \
                        "18631.4, 22196.8, 28052, 37856, 54614.9, 84351.8, 140234, 237859, 388854, 632981, 1015740, 1635930, 2643340", \
                        "19416.9, 23317.3, 29710.8, 40251.6, 57808.2, 87556.9, 142630, 239174, 389213, 633124, 1015770, 1635850, 2643570", \
                        "19600.3, 23475.6, 29884.4, 40515.4, 58268.5, 88482.8, 143376, 239792, 389528, 633143, 1015770, 1635950, 2643340", \
                        "20186.2, 23940, 30251.1, 40803.4, 58638.8, 89085, 143932, 240208, 389817, 633145, 1015760, 1636180, 2643400", \
                        "21908.8, 25497.5, 31549.8, 41847.8, 59553.8, 90016.5, 144790, 240840, 390236, 633168, 1015760, 1635900, 2643490", \
                        "25150.8, 28764.6, 34819.7, 44884.3, 62143.4, 92439, 146546, 241998, 390852, 633280, 1015740, 1635980, 2643490", \
                        "32103.9, 36112.3, 42428.4, 52615.3, 70808.7, 102696, 155154, 248313, 394603, 633830, 1015770, 1636000, 2643350", \
                        "45402.2, 49381, 55825, 66444.5, 83167.3, 113316, 165216, 254068, 398493, 635883, 1015720, 1635920, 2643580", \
                        "70341.3, 75607.8, 83510.3, 94812.9, 113708, 146994, 196328, 276249, 411978, 640461, 1015820, 1636160, 2643440", \
                        "108215, 115808, 125886, 142765, 169349, 205658, 248092, 316225, 435608, 649367, 1017990, 1636530, 2643360", \
                        "157704, 168524, 184383, 204326, 231859, 273626, 321213, 377507, 484547, 680971, 1027730, 1637320, 2643560");
                }
            }
        }
    }
}
