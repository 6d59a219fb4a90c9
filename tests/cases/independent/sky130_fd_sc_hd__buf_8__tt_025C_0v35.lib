/* Written by WUDEL from its own ngspice runs at tt_025C_0v35; conventions (units, thresholds, derate) from sky130_fd_sc_hd__tt_025C_1v80.lib. */
/* load_model : gates -- each table point's load index (total_output_net_capacitance) was met by kit inv_1 receivers, each driving four inv_1, scaled to the index in units of inv_1 A's delay-equivalent capacitance; internal power holds the receivers' input charge (their Miller charge too): right for nets of gate pins. */
library ("sky130_fd_sc_hd__buf_8__wudel_tt_025C_0v35") {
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
    cell ("sky130_fd_sc_hd__buf_8") {
        leakage_power () {
            value : 6.17642e-05;
            when : "!A";
        }
        leakage_power () {
            value : 9.24669e-05;
            when : "A";
        }
        area : 15.0144;
        cell_footprint : "sky130_fd_sc_hd__buf";
        cell_leakage_power : 7.711555e-05;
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
            capacitance : 0.00344188;
            direction : "input";
            driver_waveform_fall : "wudel_driver_fall";
            driver_waveform_rise : "wudel_driver_rise";
            fall_capacitance : 0.00343027;
            max_transition : 846716.8558;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00345349;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            max_capacitance : 0.45200983;
            max_transition : 846716.8558;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                fall_power ("power_outputs_13_13") {
                    index_1("5644.779038, 8570.140617, 13011.55437, 19754.67193, 29992.34802, 45535.64788, 69134.14903, 104962.3519, 159358.2086, 241944.3177, 367329.9317, 557695.6454, 846716.8558");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("0.001412359538, 0.00139447426, 0.001365124062, 0.001316819167, 0.001237115186, 0.001105215534, 0.000886877205, 0.0005255211324, -7.118876763e-05, -0.001052989981, -0.002663122845, -0.005298139328, -0.009606353349", \
                        "0.001408594894, 0.001390708217, 0.001361340952, 0.001312993564, 0.001233137316, 0.001101207315, 0.0008828252736, 0.0005214901238, -7.521026772e-05, -0.001056875871, -0.002666799964, -0.005301812917, -0.00961000925", \
                        "0.00140443209, 0.001386538416, 0.001357071206, 0.001308609948, 0.001228682528, 0.001096591212, 0.0008780301353, 0.0005165911068, -7.994516718e-05, -0.001061319306, -0.002670977358, -0.005305666253, -0.009613709373", \
                        "0.001400751828, 0.001382812114, 0.00135324777, 0.001304716886, 0.001224614147, 0.001092334879, 0.0008736274981, 0.0005119626329, -8.462818098e-05, -0.001065748972, -0.002675052463, -0.0053094193, -0.009617241093", \
                        "0.001397399958, 0.001379337106, 0.001349760298, 0.001301157553, 0.001220933035, 0.001088427699, 0.0008693326047, 0.0005073814251, -8.945776362e-05, -0.001070517587, -0.002679427091, -0.005313420003, -0.009620888926", \
                        "0.001393764121, 0.00137575447, 0.001346094367, 0.001297318393, 0.001216995744, 0.001084209677, 0.000864724872, 0.0005023178119, -9.468068929e-05, -0.001075754799, -0.002684377286, -0.005317862383, -0.009625004939", \
                        "0.001389976527, 0.001371879568, 0.001342086942, 0.001293133335, 0.001212469063, 0.001079312818, 0.0008594168308, 0.0004967090885, -0.0001005587302, -0.001081572726, -0.002689950002, -0.005323030496, -0.009629563062", \
                        "0.001386933597, 0.001368714746, 0.001338701375, 0.001289490295, 0.001208463932, 0.001074818246, 0.0008545480216, 0.0004914247236, -0.0001060945421, -0.001087141872, -0.002695425763, -0.005328007151, -0.009634098404", \
                        "0.001385621453, 0.0013672011, 0.001336785319, 0.001287131665, 0.001205414707, 0.001071137868, 0.0008502080351, 0.0004863500282, -0.0001114842728, -0.001092766557, -0.002700679327, -0.00533287559, -0.00963838345", \
                        "0.001387956422, 0.001369187726, 0.001338377387, 0.001288067832, 0.001205454656, 0.001070181815, 0.0008477964573, 0.0004829505083, -0.0001157830398, -0.001097367195, -0.002705534621, -0.005337234551, -0.009642112775", \
                        "0.00140019483, 0.001380955956, 0.001349428218, 0.001298013457, 0.001214089743, 0.001076934062, 0.0008527421154, 0.0004859373828, -0.0001145003418, -0.001097543929, -0.002706461817, -0.005338599344, -0.009643369996", \
                        "0.001428951726, 0.001409045745, 0.001376725048, 0.00132388372, 0.001238089808, 0.001098624017, 0.0008716372146, 0.0005019560584, -0.0001013509813, -0.00108675756, -0.002697620378, -0.005331274043, -0.009636869711", \
                        "0.001477679091, 0.001457123742, 0.001423699917, 0.001369468538, 0.001281609386, 0.001139445508, 0.0009092869895, 0.0005357580727, -7.136381974e-05, -0.001060521182, -0.002674562914, -0.005310911103, -0.009618384026");
                }
                rise_power ("power_outputs_13_13") {
                    index_1("5644.779038, 8570.140617, 13011.55437, 19754.67193, 29992.34802, 45535.64788, 69134.14903, 104962.3519, 159358.2086, 241944.3177, 367329.9317, 557695.6454, 846716.8558");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("0.0009797296371, 0.001010343451, 0.001059783962, 0.001139733593, 0.001268704699, 0.001476722316, 0.001812519575, 0.002355998544, 0.003237790698, 0.004673216422, 0.007010805687, 0.01082147082, 0.01704617881", \
                        "0.0009756134877, 0.001006028743, 0.001055320302, 0.001135076657, 0.001263691192, 0.001471423117, 0.00180695581, 0.002350281659, 0.003232018964, 0.004667209986, 0.007006392557, 0.01081808521, 0.01704406788", \
                        "0.0009689750105, 0.0009991955889, 0.001048374955, 0.001127903844, 0.001256392526, 0.001463921871, 0.001799335732, 0.002342645288, 0.003224695253, 0.004659614891, 0.006999466165, 0.01081279786, 0.01704022449", \
                        "0.0009616241856, 0.0009917582448, 0.001040635177, 0.00111995294, 0.001248159225, 0.001455522414, 0.001790674341, 0.002333797844, 0.003216149397, 0.004651348529, 0.006991481874, 0.01080724959, 0.01703547919", \
                        "0.0009532818983, 0.0009832951359, 0.001031974552, 0.001111041609, 0.001238899306, 0.001445922779, 0.001781051755, 0.002324216374, 0.003206477415, 0.004641967341, 0.006982410712, 0.01079922979, 0.01702876848", \
                        "0.0009439674687, 0.0009738142479, 0.001022328369, 0.001101104677, 0.001228822428, 0.001435551423, 0.001770483234, 0.002313891081, 0.003196086756, 0.004632179646, 0.00697241424, 0.01078970185, 0.01702079932", \
                        "0.0009363391395, 0.0009660226981, 0.001014346306, 0.001092905908, 0.001220281068, 0.001426668379, 0.001761290132, 0.00230422909, 0.003186593094, 0.004622593853, 0.006962646843, 0.01078034136, 0.01701212654", \
                        "0.0009301293848, 0.0009595558729, 0.001007554959, 0.001085561934, 0.001212434123, 0.001418250107, 0.001752296553, 0.002294821326, 0.003176960386, 0.004612667056, 0.006952708935, 0.01077024609, 0.01700247862", \
                        "0.0009250470547, 0.0009542586944, 0.001001921291, 0.001079484241, 0.001205709564, 0.001410892225, 0.00174430847, 0.002286397371, 0.003168115374, 0.004603881483, 0.006944112454, 0.01076170316, 0.01699379354", \
                        "0.0009241473548, 0.0009530483634, 0.001000245522, 0.001077247362, 0.001202765139, 0.00140711061, 0.001739729017, 0.002280810996, 0.003161772437, 0.004596746057, 0.006936864486, 0.01075408313, 0.01698606185", \
                        "0.0009295554787, 0.0009579947183, 0.0010046614, 0.001080813321, 0.001204977049, 0.001407955256, 0.001738918009, 0.002278521804, 0.003158080027, 0.004592052789, 0.006931215357, 0.01074849135, 0.01698026976", \
                        "0.0009483744866, 0.0009762242422, 0.001021883914, 0.001096705385, 0.001219321254, 0.001420278157, 0.001748775672, 0.002285882377, 0.003163116479, 0.00459530478, 0.006933087416, 0.01074936055, 0.01698109549", \
                        "0.0009880097761, 0.001015279441, 0.00106010743, 0.001133425897, 0.001253578128, 0.001452188902, 0.001777647769, 0.002311357242, 0.003185243108, 0.004614422177, 0.006949240599, 0.01076294817, 0.01699301338");
                }
                related_pin : "A";
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("del_1_13_13") {
                    index_1("5644.779038, 8570.140617, 13011.55437, 19754.67193, 29992.34802, 45535.64788, 69134.14903, 104962.3519, 159358.2086, 241944.3177, 367329.9317, 557695.6454, 846716.8558");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("55688.2, 56089.3, 56706.6, 57622.1, 58933.3, 60716.4, 63024.6, 65885.5, 69318.7, 73406, 78384.1, 84841.6, 93925.3", \
                        "57560.9, 57965.3, 58579.2, 59496.7, 60803.1, 62586.9, 64900.6, 67762, 71193.3, 75275.4, 80260, 86717.2, 95796.1", \
                        "61252.4, 61656.7, 62271.6, 63188.3, 64500.7, 66280.7, 68593.7, 71456.8, 74892.5, 78979.4, 83964, 90427.9, 99504.3", \
                        "67569.3, 67994.5, 68639.5, 69609.6, 70983.9, 72858.3, 75283.9, 78276.3, 81854.6, 86088.4, 91195.1, 97753.5, 106888", \
                        "74395.9, 74823.8, 75476.4, 76450.8, 77835.1, 79721.2, 82160.7, 85179, 88780, 93044.4, 98184.9, 104772, 113931", \
                        "83335.1, 83768.3, 84425.4, 85399.8, 86791.7, 88683.5, 91137.6, 94169.8, 97790.9, 102076, 107238, 113847, 123026", \
                        "95124.7, 95553, 96216.7, 97202.4, 98603.1, 100515, 102993, 106049, 109707, 114025, 119219, 125856, 135057", \
                        "111975, 112417, 113094, 114101, 115536, 117492, 120019, 123138, 126859, 131250, 136507, 143196, 152427", \
                        "139246, 139733, 140474, 141579, 143150, 145284, 148044, 151448, 155478, 160205, 165786, 172752, 182213", \
                        "184873, 185440, 186311, 187582, 189401, 191841, 194967, 198763, 203193, 208216, 214064, 221219, 230804", \
                        "259899, 260618, 261760, 263420, 265764, 268928, 272896, 277676, 283226, 289511, 296570, 304837, 315300", \
                        "359673, 360688, 362235, 364531, 367824, 372243, 377864, 384673, 392476, 401166, 410693, 421256, 433621", \
                        "485587, 487004, 489254, 492478, 497144, 503256, 510948, 520187, 530488, 541755, 553587, 566296, 580522");
                }
                cell_rise ("del_1_13_13") {
                    index_1("5644.779038, 8570.140617, 13011.55437, 19754.67193, 29992.34802, 45535.64788, 69134.14903, 104962.3519, 159358.2086, 241944.3177, 367329.9317, 557695.6454, 846716.8558");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("21136.3, 21475.2, 22020.1, 22894.2, 24294.8, 26534.9, 30124.7, 35906.3, 45275, 60535, 85478.6, 126500, 194397", \
                        "24072.1, 24408.5, 24949.6, 25822, 27215.5, 29450, 33038.3, 38815.4, 48182.4, 63443.3, 88406.7, 129439, 197342", \
                        "28838.2, 29172.5, 29712.8, 30582.8, 31974.5, 34201.1, 37776.3, 43547.5, 52910.1, 68159.3, 93134.8, 134184, 202113", \
                        "35500.3, 35833.4, 36371.7, 37237.1, 38624, 40846.3, 44417.8, 50181.5, 59529.6, 74771.4, 99730, 140806, 208724", \
                        "45034.5, 45370.5, 45912.6, 46779.4, 48165.5, 50381.7, 53932.8, 59674.7, 68998, 84223.7, 109177, 150237, 218197", \
                        "57893.2, 58237.2, 58791.5, 59673.6, 61077.3, 63308.4, 66872.1, 72591.3, 81878.6, 97059.4, 121960, 163014, 230953", \
                        "74482.8, 74854.4, 75443.2, 76376.3, 77836.4, 80120.6, 83713.9, 89432.9, 98677.4, 113772, 138579, 179558, 247428", \
                        "93857.9, 94262.8, 94903.7, 95905, 97455.9, 99844.9, 103541, 109344, 118634, 133691, 158367, 199222, 266989", \
                        "119468, 119935, 120668, 121798, 123521, 126100, 129984, 135933, 145302, 160391, 184998, 225669, 293290", \
                        "149567, 150161, 151088, 152496, 154591, 157634, 162028, 168437, 178112, 193316, 217887, 258356, 325614", \
                        "191389, 192154, 193328, 195104, 197687, 201356, 206476, 213622, 223960, 239638, 264511, 305008, 371924", \
                        "244237, 245316, 246989, 249484, 253080, 258053, 264702, 273478, 285308, 302081, 327550, 368295, 435210", \
                        "297828, 299288, 301550, 304903, 309749, 316439, 325230, 336470, 350864, 370002, 397277, 439069, 506318");
                }
                fall_transition ("del_1_13_13") {
                    index_1("5644.779038, 8570.140617, 13011.55437, 19754.67193, 29992.34802, 45535.64788, 69134.14903, 104962.3519, 159358.2086, 241944.3177, 367329.9317, 557695.6454, 846716.8558");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("14324.3, 14441.1, 14624.2, 14908.4, 15291.5, 15860.8, 16619.9, 17576.1, 18938.4, 20903.5, 24176.8, 29988.3, 40370.5", \
                        "14342.5, 14446.8, 14641.4, 14914.6, 15314.5, 15867.6, 16605.2, 17582.6, 18934.5, 20892.8, 24143.2, 29977.5, 40392.5", \
                        "14362.1, 14470.1, 14647.6, 14923.3, 15318.6, 15891.2, 16629.9, 17598.1, 18944.8, 20893.2, 24128.6, 29954.1, 40371.6", \
                        "15189.9, 15307.1, 15499.1, 15771.7, 16159.8, 16718.9, 17450.2, 18420.7, 19724.7, 21635.2, 24797.6, 30429.7, 40718.1", \
                        "15308.1, 15416.4, 15608.1, 15885.8, 16264.5, 16837.4, 17602.4, 18563.6, 19868.6, 21761.3, 24940.3, 30600.6, 40821", \
                        "15391, 15500.4, 15691.9, 15977.4, 16374.5, 16950.3, 17707.7, 18668.3, 19986.7, 21875.4, 25054.7, 30669.3, 40932.6", \
                        "15544.5, 15676.2, 15860.8, 16148.4, 16538.5, 17126.6, 17859.3, 18847.4, 20158.4, 22058.8, 25190.8, 30807.7, 41049", \
                        "16032.5, 16148.8, 16329.7, 16580.7, 16985.2, 17534.8, 18280.2, 19249.4, 20541, 22388.7, 25516.8, 31048.4, 41245.5", \
                        "17727.6, 17859.5, 18047.4, 18333.9, 18710.6, 19284.6, 20048.9, 20994.2, 22283, 24106.8, 27038.3, 32530.2, 42455.1", \
                        "20985.4, 21104.3, 21241.6, 21488.9, 21764.4, 22249.4, 22796.4, 23457.2, 24393, 25865.7, 28475.7, 33467.4, 43136.5", \
                        "28248.3, 28237.7, 28449, 28594.1, 28838.8, 29068.2, 29515.4, 29994.1, 30842.5, 32026.4, 34394.3, 38907, 47544.1", \
                        "40278.7, 40350.8, 40530.1, 40721.4, 41032, 41539.9, 42100.4, 42707.9, 43497.1, 44526.3, 46275.9, 49615.7, 56854.3", \
                        "58196.5, 58374.8, 58561.2, 58691.9, 58846.2, 58881.4, 58863, 58357.2, 57910.6, 57606.7, 58008.4, 60042, 65691.5");
                }
                rise_transition ("del_1_13_13") {
                    index_1("5644.779038, 8570.140617, 13011.55437, 19754.67193, 29992.34802, 45535.64788, 69134.14903, 104962.3519, 159358.2086, 241944.3177, 367329.9317, 557695.6454, 846716.8558");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("8225.72, 8649.63, 9345.02, 10487, 12367, 15469.2, 20612.7, 29233, 43869.4, 69535.9, 117005, 204793, 337872", \
                        "8240.42, 8663.29, 9356.28, 10495.1, 12372, 15473.2, 20616.4, 29230.7, 43874.5, 69518, 117004, 204775, 337785", \
                        "8318.64, 8736.29, 9422.61, 10551.3, 12414.9, 15501.9, 20631.2, 29232.4, 43877.6, 69530.6, 117045, 204810, 337831", \
                        "8469.8, 8882.26, 9559.87, 10677.3, 12526, 15592.4, 20698.3, 29272.9, 43898, 69535.7, 117053, 204817, 337789", \
                        "8806.01, 9205.48, 9862.11, 10947.7, 12750.8, 15762.4, 20814.5, 29344.5, 43921.8, 69554, 117040, 204833, 337819", \
                        "9413.43, 9799.68, 10437.4, 11493, 13249.4, 16186.2, 21141.6, 29562.1, 44049.9, 69611.5, 117076, 204838, 337918", \
                        "10777.7, 11141.9, 11734.3, 12724.6, 14379.2, 17167.9, 21938.2, 30136.2, 44409.1, 69795, 117133, 204867, 337955", \
                        "12423.2, 12778.8, 13348.4, 14301.1, 15887.8, 18593, 23225.5, 31219.2, 45206.1, 70295.4, 117366, 204946, 337977", \
                        "15220.3, 15525.3, 16041, 16928.6, 18403.5, 20904.3, 25275.1, 32953.6, 46578.8, 71241.6, 117931, 205200, 338052", \
                        "20525.9, 20824.5, 21318.5, 22101.5, 23425.5, 25715.6, 29758.7, 36872.6, 49761.1, 73596.7, 119396, 205964, 338365", \
                        "27306.9, 27551.8, 27965.6, 28770.8, 30012.3, 32165.3, 35999.4, 42643.7, 54977.7, 78046, 122791, 208059, 339478", \
                        "40477.6, 40819.1, 41353.4, 42144.6, 43336.6, 45212, 48389.5, 54179.7, 65185.5, 86651.7, 129592, 212546, 342203", \
                        "56630.2, 57159.4, 57810.3, 58878.8, 60442.3, 62629, 65959.2, 71488.2, 81821.9, 101914, 142671, 222089, 348686");
                }
            }
        }
    }
}
