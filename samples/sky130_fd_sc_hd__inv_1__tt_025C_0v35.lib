/* Written by WUDEL from its own ngspice runs at tt_025C_0v35; conventions (units, thresholds, derate) from sky130_fd_sc_hd__tt_025C_1v80.lib. */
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
    default_max_transition : 846707.8883427775;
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
    lu_table_template ("wudel_lvf_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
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
            capacitance : 0.00129327381;
            direction : "input";
            fall_capacitance : 0.001152990476;
            max_transition : 846707.8883;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.001433557143;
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
                    index_1("5644.719256, 8570.049852, 13011.41657, 19754.46272, 29992.03037, 45535.16562, 69133.41685, 104961.2402, 159356.5209, 241941.7553, 367326.0414, 557689.7389, 846707.8883");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("-6.563522856e-05, -8.452852005e-05, -0.0001158296451, -0.0001672687467, -0.0002517623514, -0.0003900038331, -0.0006158328238, -0.0009853851345, -0.00158913782, -0.002575904814, -0.004187594629, -0.006824631489, -0.01113069639", \
                        "-6.644133928e-05, -8.523332876e-05, -0.0001163027812, -0.0001676895113, -0.0002519776462, -0.0003904246161, -0.0006163127085, -0.0009857096507, -0.001589549863, -0.002576534334, -0.004189565233, -0.006825448448, -0.01113318323", \
                        "-6.735015943e-05, -8.603611946e-05, -0.0001170520528, -0.0001681685429, -0.0002525167925, -0.0003905794006, -0.0006166102463, -0.0009860872833, -0.001590022089, -0.002577118556, -0.004190404642, -0.006826363835, -0.01113445183", \
                        "-6.830634698e-05, -8.683617736e-05, -0.0001178473662, -0.0001688607306, -0.0002529598747, -0.0003910031448, -0.0006169045884, -0.0009864144521, -0.001590460681, -0.00257761043, -0.004190963444, -0.00682738944, -0.0111361254", \
                        "-6.938094279e-05, -8.798439207e-05, -0.0001187733656, -0.0001697184793, -0.0002536788406, -0.0003915348787, -0.0006173646881, -0.0009868254814, -0.001590868741, -0.002578101247, -0.004191466308, -0.006828035043, -0.01113655423", \
                        "-7.014787357e-05, -8.8912268e-05, -0.0001196491055, -0.0001704658269, -0.0002544021517, -0.000392178074, -0.00061792691, -0.0009874114675, -0.00159129985, -0.002578545319, -0.004191956154, -0.006828626963, -0.01113745228", \
                        "-7.069502654e-05, -8.955409229e-05, -0.0001205168993, -0.0001715031147, -0.0002553359118, -0.0003930292787, -0.0006186300997, -0.0009879142264, -0.001591830492, -0.00257907507, -0.004192513296, -0.00682926645, -0.01113810984", \
                        "-7.071737167e-05, -8.979480592e-05, -0.0001210535642, -0.0001722794307, -0.0002562366092, -0.000393871235, -0.0006194775227, -0.0009887000339, -0.001592549912, -0.002579742801, -0.004193195757, -0.006829963474, -0.0111388639", \
                        "-6.979536138e-05, -8.924816244e-05, -0.0001208905684, -0.0001724984947, -0.0002567986705, -0.0003947200813, -0.0006203607981, -0.0009896150483, -0.001593459862, -0.002580609972, -0.004194067005, -0.006830852358, -0.01113980689", \
                        "-6.758053047e-05, -8.73867374e-05, -0.0001195251655, -0.0001716992251, -0.0002566129842, -0.0003950377806, -0.0006210699903, -0.0009905138847, -0.001594497808, -0.002581718615, -0.004195197113, -0.006832016919, -0.01114103991", \
                        "-6.31639249e-05, -8.34461089e-05, -0.0001161788695, -0.0001691383571, -0.000254925342, -0.0003942320009, -0.0006210675334, -0.0009911232323, -0.001595483742, -0.002582978588, -0.004196634682, -0.006833558583, -0.01114267988", \
                        "-5.518267165e-05, -7.606281445e-05, -0.0001096334562, -0.0001635943743, -0.0002505929856, -0.000391235187, -0.0006194057193, -0.0009906517145, -0.00159598354, -0.002584143338, -0.004198294184, -0.006835544798, -0.01114486751", \
                        "-4.159908998e-05, -6.320449273e-05, -9.778691162e-05, -0.0001530925773, -0.0002417291834, -0.0003842928619, -0.0006145203975, -0.000987786894, -0.001594902733, -0.002584522832, -0.004199782519, -0.006837880816, -0.01114771085");
                }
                rise_power ("power_outputs_13_13") {
                    index_1("5644.719256, 8570.049852, 13011.41657, 19754.46272, 29992.03037, 45535.16562, 69133.41685, 104961.2402, 159356.5209, 241941.7553, 367326.0414, 557689.7389, 846707.8883");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("0.0001624103662, 0.0001829244049, 0.000215858893, 0.000268938795, 0.0003548152347, 0.0004938427921, 0.0007210880862, 0.001090193453, 0.001695222475, 0.002681977722, 0.004294796759, 0.006932144201, 0.01123613279", \
                        "0.0001610934277, 0.0001815677298, 0.0002145599678, 0.0002677312012, 0.0003537316426, 0.0004932663667, 0.0007203593859, 0.001090696565, 0.001694903198, 0.002682319852, 0.00429377761, 0.006931959979, 0.01123670969", \
                        "0.0001598049396, 0.0001801997194, 0.0002132200436, 0.0002663355522, 0.0003524359157, 0.0004922824658, 0.0007195762807, 0.001090093374, 0.001694608383, 0.002682010871, 0.004295253666, 0.006925177738, 0.01123682502", \
                        "0.0001585924385, 0.000178987287, 0.0002118699293, 0.0002650750342, 0.0003512204048, 0.0004910874239, 0.0007185948796, 0.001089308246, 0.001693939001, 0.002681373382, 0.004294791319, 0.006930876418, 0.01123685218", \
                        "0.0001573964066, 0.0001777955552, 0.0002106242578, 0.0002637559487, 0.0003498600599, 0.0004897504976, 0.0007173283679, 0.00108833483, 0.0016933438, 0.002680872854, 0.004294221098, 0.006929712912, 0.01123331132", \
                        "0.0001565893717, 0.0001767879519, 0.0002094831525, 0.0002625038693, 0.0003485291685, 0.0004884060072, 0.0007161124497, 0.001087200355, 0.00169249641, 0.002680491192, 0.004293804854, 0.006930731644, 0.01122956975", \
                        "0.0001559135682, 0.0001760298717, 0.0002085799543, 0.0002614388258, 0.0003472798039, 0.0004871190017, 0.00071476866, 0.001085891676, 0.001691359539, 0.00267955374, 0.00429311271, 0.006928920471, 0.01123311401", \
                        "0.0001558634351, 0.0001757270482, 0.0002080530104, 0.0002606739596, 0.0003463703939, 0.0004859479699, 0.0007134924566, 0.001084555818, 0.001690079817, 0.002678449898, 0.004292463314, 0.006928551395, 0.01123190588", \
                        "0.0001566246918, 0.0001761631291, 0.0002081482329, 0.0002604503433, 0.000345815847, 0.0004851306955, 0.0007123949976, 0.001083300693, 0.001688719483, 0.002677201441, 0.004291426542, 0.006928003682, 0.01123037897", \
                        "0.0001586414152, 0.000177849386, 0.0002095139537, 0.0002611692062, 0.0003460711899, 0.0004848928634, 0.0007117508581, 0.001082302783, 0.001687472815, 0.002675863533, 0.004290158406, 0.006927158357, 0.01122680183", \
                        "0.0001628327781, 0.0001815541867, 0.0002125050595, 0.0002637444109, 0.0003476875306, 0.0004858044257, 0.0007119578116, 0.001081903782, 0.001686597469, 0.002674641324, 0.004288760835, 0.006925795312, 0.01121994878", \
                        "0.0001704490254, 0.0001885756417, 0.0002187622104, 0.0002688995435, 0.0003520686419, 0.0004887555126, 0.0007138579582, 0.001082788644, 0.001686575166, 0.002673880067, 0.004287614048, 0.006924368021, 0.01119969056", \
                        "0.0001835745777, 0.0002009247408, 0.0002300707037, 0.0002789060509, 0.0003604004955, 0.0004959984203, 0.000718746387, 0.001086074717, 0.001688347811, 0.002674381258, 0.004287064502, 0.006923117725, 0.01111009934");
                }
                related_pin : "A";
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_13_13") {
                    index_1("5644.719256, 8570.049852, 13011.41657, 19754.46272, 29992.03037, 45535.16562, 69133.41685, 104961.2402, 159356.5209, 241941.7553, 367326.0414, 557689.7389, 846707.8883");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("5073.56, 5372.42, 5854.88, 6639.89, 7920.91, 10010.1, 13387, 18866.7, 27800.7, 42505.7, 65908.6, 105110, 170139", \
                        "6977.1, 7290.64, 7774, 8556.7, 9834.24, 11920.8, 15334.3, 20827.8, 29823.1, 44531.6, 68450.6, 107013, 170328", \
                        "9586.36, 10067.8, 10676.6, 11470.7, 12744.7, 14827.8, 18238, 23811.3, 32804.7, 47518.3, 71392, 110329, 174223", \
                        "13029.7, 13773.3, 14706.6, 15828.6, 17172.7, 19253.6, 22655.4, 28224.3, 37294.6, 52101.3, 75965, 114852, 178345", \
                        "17455.7, 18606.5, 20046.3, 21766.4, 23725.9, 25959.8, 29354.7, 34910.2, 43998.6, 58830.7, 82883.4, 122136, 186081", \
                        "22990.1, 24751.5, 26977.1, 29622.8, 32619.6, 35908.1, 39546, 45084.6, 54161.3, 69029.6, 93405.7, 132416, 196290", \
                        "29608, 32312.4, 35716.4, 39759.7, 44338, 49343.4, 54684.8, 60561.5, 69624.8, 84450.7, 108762, 148300, 212233", \
                        "37020.1, 41126.2, 46298.2, 52463.1, 59466.6, 67101, 75220.9, 83684.7, 93113.5, 107912, 132154, 171903, 236591", \
                        "44466.7, 50614.7, 58418.2, 67764.6, 78398.8, 90027.8, 102369, 115237, 128458, 143568, 167756, 207402, 272379", \
                        "50267, 59393.4, 71033.3, 85065.1, 101123, 118759, 137506, 157041, 177095, 197526, 221892, 261432, 326239", \
                        "51568.7, 64800.6, 81892.5, 102696, 126718, 153290, 181656, 211277, 241727, 272714, 304070, 343605, 408251", \
                        "43687.5, 62343, 86818.2, 117094, 152578, 192231, 234950, 279730, 325848, 372837, 420384, 468460, 532968", \
                        "19358.3, 44862.4, 78917, 121938, 173343, 231757, 295415, 362748, 432473, 503616, 575717, 648457, 722525");
                }
                cell_rise ("del_1_13_13") {
                    index_1("5644.719256, 8570.049852, 13011.41657, 19754.46272, 29992.03037, 45535.16562, 69133.41685, 104961.2402, 159356.5209, 241941.7553, 367326.0414, 557689.7389, 846707.8883");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("14395.8, 16892.3, 20905.2, 27374.8, 37833.9, 54812.7, 82442.7, 127498, 201080, 321409, 517317, 838580, 1364200", \
                        "16235.1, 18725.2, 22738.3, 29212.6, 39693.2, 56696.6, 84359.2, 129469, 203069, 323383, 519896, 840334, 1364510", \
                        "19095.1, 21575.6, 25583.1, 32057.4, 42546.2, 59568.8, 87258.1, 132404, 206065, 326352, 522871, 843586, 1368180", \
                        "23506.9, 25979.4, 29971.3, 36438.2, 46923.4, 63957.9, 91674.6, 136846, 210547, 330898, 527440, 848322, 1372670", \
                        "30279.1, 32727.8, 36714.1, 43169.4, 53644.3, 70683.9, 98411.5, 143614, 217350, 337729, 534321, 855482, 1380260", \
                        "40624.9, 43072.8, 47036, 53474, 63936.8, 80965.7, 108700, 153919, 227669, 348085, 544745, 865902, 1390630", \
                        "56283.9, 58826.4, 62769.1, 69185.8, 79624.1, 96626.1, 124356, 169593, 243393, 363796, 560506, 881821, 1406620", \
                        "78038.6, 81862.7, 86686.6, 93116.2, 103529, 120508, 148210, 193422, 267244, 387790, 584410, 905777, 1430730", \
                        "107496, 113251, 120529, 129237, 139905, 156847, 184519, 229704, 303492, 424018, 620912, 942126, 1467210", \
                        "147101, 155634, 166508, 179589, 194563, 212127, 239749, 284890, 358636, 479123, 675980, 997651, 1522440", \
                        "200115, 212565, 228554, 247993, 270388, 295143, 323723, 368790, 442480, 562908, 759706, 1081300, 1606900", \
                        "271169, 288832, 311894, 340290, 373414, 410361, 450171, 496330, 569912, 690266, 886978, 1208490, 1733940", \
                        "367003, 391357, 423687, 464265, 512487, 567005, 626332, 689101, 763589, 883788, 1080380, 1401770, 1927070");
                }
                fall_transition ("del_1_13_13") {
                    index_1("5644.719256, 8570.049852, 13011.41657, 19754.46272, 29992.03037, 45535.16562, 69133.41685, 104961.2402, 159356.5209, 241941.7553, 367326.0414, 557689.7389, 846707.8883");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("1573.93, 1958.87, 2636.38, 3788.33, 5671.35, 8748.71, 13779.3, 21995.7, 35426.1, 57365.6, 93222.4, 151825, 247579", \
                        "1929.21, 2222.67, 2782.25, 3820.46, 5672.19, 8749.44, 13777.4, 21996.7, 35424.2, 57371.7, 93228.1, 151822, 247584", \
                        "2833.81, 2983.8, 3355.06, 4168.08, 5771.72, 8749.95, 13778.7, 21992.9, 35426.6, 57362.5, 93230.8, 151827, 247580", \
                        "4412.28, 4575.66, 4766.31, 5231.04, 6430.09, 8963.49, 13779.1, 21995.9, 35426.7, 57372.2, 93228.4, 151825, 247577", \
                        "6887.73, 7108.43, 7366.75, 7632.41, 8210.89, 10045.8, 14119, 21994.4, 35426.1, 57368.4, 93219.8, 151827, 247571", \
                        "10714.1, 11029.6, 11358.3, 11708.4, 12066, 12869.2, 15798.3, 22481.5, 35423.8, 57364, 93227.6, 151825, 247581", \
                        "16647.1, 17052.4, 17521.9, 18005.5, 18483.9, 18900.9, 20114.6, 24949, 36036.1, 57372.3, 93224.4, 151826, 247583", \
                        "25684.9, 26290.1, 26961.1, 27643.5, 28289.5, 28853.7, 29325.7, 31368.6, 39520.3, 58056, 93231.9, 151827, 247581", \
                        "39178, 40199.4, 41266.5, 42296, 43231.7, 44014.2, 44660.5, 45169.6, 48903.4, 62874.7, 93908.1, 151825, 247577", \
                        "58924.8, 60704.2, 62574.9, 64331.5, 65837, 67045.5, 67992.7, 68690.7, 69256.1, 76336.1, 100355, 152400, 247581", \
                        "86865.3, 90137.4, 93620.3, 96899.8, 99666.4, 101782, 103337, 104416, 105196, 106058, 119440, 160760, 247954", \
                        "125086, 131039, 137581, 143947, 149431, 153625, 156532, 158491, 159766, 160595, 162531, 187509, 258368", \
                        "175941, 186152, 197899, 210020, 220929, 229640, 235872, 239860, 242310, 243740, 244653, 249632, 295481");
                }
                rise_transition ("del_1_13_13") {
                    index_1("5644.719256, 8570.049852, 13011.41657, 19754.46272, 29992.03037, 45535.16562, 69133.41685, 104961.2402, 159356.5209, 241941.7553, 367326.0414, 557689.7389, 846707.8883");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("11792.2, 15181, 20718.6, 29767.5, 44554.5, 68718.3, 108204, 172730, 278171, 450475, 732038, 1192140, 1944010", \
                        "11792, 15180.8, 20718.4, 29767.5, 44554.5, 68718.2, 108205, 172730, 278171, 450474, 732038, 1192150, 1944010", \
                        "11791.6, 15180.6, 20718.3, 29767.3, 44554.5, 68718.2, 108205, 172729, 278171, 450474, 732038, 1192140, 1944010", \
                        "11790.8, 15179.7, 20717.8, 29766.9, 44554.2, 68718.1, 108204, 172730, 278171, 450475, 732038, 1192140, 1944010", \
                        "11788.6, 15179.1, 20716.4, 29766.9, 44553.9, 68717.9, 108205, 172730, 278171, 450474, 732038, 1192140, 1944010", \
                        "12634.6, 15517.6, 20729.8, 29765.9, 44552.4, 68717.9, 108204, 172730, 278171, 450474, 732038, 1192140, 1944010", \
                        "15718.2, 17783.1, 21964.3, 29980.4, 44552.3, 68717.7, 108204, 172729, 278171, 450475, 732038, 1192150, 1944010", \
                        "22969.3, 23835.6, 26456.8, 32596.1, 45172.8, 68715.9, 108204, 172729, 278170, 450473, 732037, 1192140, 1944010", \
                        "35127.4, 36031.4, 37067, 40412.3, 49754.3, 69850.2, 108202, 172729, 278170, 450474, 732038, 1192140, 1944010", \
                        "53070.8, 54567.1, 56196.1, 57783.1, 62369.3, 77120.6, 109899, 172726, 278169, 450473, 732038, 1192150, 1944010", \
                        "78850.2, 81514.8, 84384.2, 87154.2, 89598.3, 96583.1, 120705, 174851, 278166, 450471, 732038, 1192140, 1944010", \
                        "114730, 119551, 124828, 129987, 134521, 138184, 149812, 190376, 280513, 450468, 732035, 1192140, 1944010", \
                        "163414, 171763, 181287, 190988, 199761, 206892, 212279, 232893, 301855, 452619, 732030, 1192140, 1944010");
                }
                /* wudel mc LVF sky130_fd_sc_hd__inv_1 begin */
                ocv_mean_shift_cell_fall (wudel_lvf_3_3) {
                  index_1 ("5644.72, 69133.4, 846708");
                  index_2 ("0.0005, 0.00952062, 0.181284");
                  values ("415.857, 4583.91, 79705.6", \
                          "-791.222, 1887.43, 79533.1", \
                          "-758.784, -3721.24, 54401.6");
                }
                ocv_mean_shift_cell_rise (wudel_lvf_3_3) {
                  index_1 ("5644.72, 69133.4, 846708");
                  index_2 ("0.0005, 0.00952062, 0.181284");
                  values ("709.748, 5523.69, 93002.9", \
                          "205.98, 5214.4, 91009.2", \
                          "2340.91, 2417.56, 89990.1");
                }
                ocv_mean_shift_fall_transition (wudel_lvf_3_3) {
                  index_1 ("5644.72, 69133.4, 846708");
                  index_2 ("0.0005, 0.00952062, 0.181284");
                  values ("1235.96, 5877.02, 109210", \
                          "591.395, 5422.86, 107932", \
                          "-3415.51, -12117, 145451");
                }
                ocv_mean_shift_rise_transition (wudel_lvf_3_3) {
                  index_1 ("5644.72, 69133.4, 846708");
                  index_2 ("0.0005, 0.00952062, 0.181284");
                  values ("816.513, 7743.65, 134354", \
                          "881.04, 8232.34, 132693", \
                          "-3113.44, 5052.47, 137947");
                }
                ocv_sigma_cell_fall (wudel_lvf_3_3) {
                  sigma_type : early;
                  index_1 ("5644.72, 69133.4, 846708");
                  index_2 ("0.0005, 0.00952062, 0.181284");
                  values ("1194.1, 3139.53, 54386.9", \
                          "10424.8, 10404.1, 52810.7", \
                          "94355.4, 119144, 141390");
                }
                ocv_sigma_cell_fall (wudel_lvf_3_3) {
                  sigma_type : late;
                  index_1 ("5644.72, 69133.4, 846708");
                  index_2 ("0.0005, 0.00952062, 0.181284");
                  values ("3822.3, 27318.6, 471500", \
                          "11367.9, 27967.3, 472208", \
                          "123262, 137126, 478224");
                }
                ocv_sigma_cell_rise (wudel_lvf_3_3) {
                  sigma_type : early;
                  index_1 ("5644.72, 69133.4, 846708");
                  index_2 ("0.0005, 0.00952062, 0.181284");
                  values ("2189.8, 15732.8, 271287", \
                          "3853.13, 15697.8, 274963", \
                          "41580.7, 40450.9, 273244");
                }
                ocv_sigma_cell_rise (wudel_lvf_3_3) {
                  sigma_type : late;
                  index_1 ("5644.72, 69133.4, 846708");
                  index_2 ("0.0005, 0.00952062, 0.181284");
                  values ("7121.57, 51806.8, 897958", \
                          "6959.37, 51565.3, 895629", \
                          "51550.8, 65148.3, 893091");
                }
                ocv_sigma_fall_transition (wudel_lvf_3_3) {
                  sigma_type : early;
                  index_1 ("5644.72, 69133.4, 846708");
                  index_2 ("0.0005, 0.00952062, 0.181284");
                  values ("281.552, 4255.81, 90623.8", \
                          "545.948, 2336.41, 82578.3", \
                          "18632.4, 10907.5, 40794.4");
                }
                ocv_sigma_fall_transition (wudel_lvf_3_3) {
                  sigma_type : late;
                  index_1 ("5644.72, 69133.4, 846708");
                  index_2 ("0.0005, 0.00952062, 0.181284");
                  values ("3762.53, 38847.6, 690373", \
                          "796.089, 30926.7, 693582", \
                          "12793.8, 7156.13, 620838");
                }
                ocv_sigma_rise_transition (wudel_lvf_3_3) {
                  sigma_type : early;
                  index_1 ("5644.72, 69133.4, 846708");
                  index_2 ("0.0005, 0.00952062, 0.181284");
                  values ("2346.47, 21159.6, 384479", \
                          "605.461, 21148.8, 392822", \
                          "13490.7, 5136.84, 380434");
                }
                ocv_sigma_rise_transition (wudel_lvf_3_3) {
                  sigma_type : late;
                  index_1 ("5644.72, 69133.4, 846708");
                  index_2 ("0.0005, 0.00952062, 0.181284");
                  values ("7754.47, 71414, 1.28502e+06", \
                          "5216.51, 71133, 1.28028e+06", \
                          "9598.8, 32463.4, 1.28282e+06");
                }
                ocv_skewness_cell_fall (wudel_lvf_3_3) {
                  index_1 ("5644.72, 69133.4, 846708");
                  index_2 ("0.0005, 0.00952062, 0.181284");
                  values ("4.98402, 5.65419, 5.66102", \
                          "0.400019, 4.09713, 5.66903", \
                          "0.508102, 0.334783, 4.96373");
                }
                ocv_skewness_cell_rise (wudel_lvf_3_3) {
                  index_1 ("5644.72, 69133.4, 846708");
                  index_2 ("0.0005, 0.00952062, 0.181284");
                  values ("2.12985, 2.14423, 2.14483", \
                          "1.39042, 2.14571, 2.14733", \
                          "0.466931, 0.975534, 2.15452");
                }
                ocv_skewness_fall_transition (wudel_lvf_3_3) {
                  index_1 ("5644.72, 69133.4, 846708");
                  index_2 ("0.0005, 0.00952062, 0.181284");
                  values ("6.71882, 5.57218, 5.62643", \
                          "4.78148, 7.57662, 5.61975", \
                          "-0.361138, 0.720904, 6.57789");
                }
                ocv_skewness_rise_transition (wudel_lvf_3_3) {
                  index_1 ("5644.72, 69133.4, 846708");
                  index_2 ("0.0005, 0.00952062, 0.181284");
                  values ("2.18288, 2.1708, 2.17048", \
                          "4.12132, 2.19038, 2.16468", \
                          "-0.414093, 5.41972, 2.1844");
                }
                ocv_std_dev_cell_fall (wudel_lvf_3_3) {
                  index_1 ("5644.72, 69133.4, 846708");
                  index_2 ("0.0005, 0.00952062, 0.181284");
                  values ("2938.13, 20209.5, 349314", \
                          "11224.8, 22854.7, 349162", \
                          "112688, 132135, 367445");
                }
                ocv_std_dev_cell_rise (wudel_lvf_3_3) {
                  index_1 ("5644.72, 69133.4, 846708");
                  index_2 ("0.0005, 0.00952062, 0.181284");
                  values ("5331.31, 39815.4, 689123", \
                          "5833.14, 39425.6, 688719", \
                          "51278.1, 59017.4, 686438");
                }
                ocv_std_dev_fall_transition (wudel_lvf_3_3) {
                  index_1 ("5644.72, 69133.4, 846708");
                  index_2 ("0.0005, 0.00952062, 0.181284");
                  values ("2851.31, 29030.6, 520199", \
                          "1207.21, 24259.8, 520719", \
                          "17230.2, 12079.5, 473945");
                }
                ocv_std_dev_rise_transition (wudel_lvf_3_3) {
                  index_1 ("5644.72, 69133.4, 846708");
                  index_2 ("0.0005, 0.00952062, 0.181284");
                  values ("5939.17, 54724.9, 983242", \
                          "3750.97, 54453, 984085", \
                          "13454.1, 24099.5, 979958");
                }
                /* wudel mc LVF sky130_fd_sc_hd__inv_1 end */
            }
        }
    }
}
