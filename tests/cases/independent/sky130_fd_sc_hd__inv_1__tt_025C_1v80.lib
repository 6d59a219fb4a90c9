/* Written by WUDEL from its own ngspice runs at tt_025C_1v80; conventions (units, thresholds, derate) from sky130_fd_sc_hd__tt_025C_1v80.lib. */
/* load_model : gates -- each table point's load index (total_output_net_capacitance) was met by kit inv_1 receivers, each driving four inv_1, scaled to the index in units of inv_1 A's delay-equivalent capacitance; internal power holds the receivers' input charge (their Miller charge too): right for nets of gate pins. */
library ("sky130_fd_sc_hd__inv_1__wudel_tt_025C_1v80") {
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
    default_max_transition : 1.5000000000;
    default_output_pin_cap : 0.0000000000;
    default_arc_mode : "worst_edges";
    default_constraint_arc_mode : "worst";
    default_leakage_power_density : 0.0000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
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
        index_1("0.01, 0.01518242, 0.0230506, 0.03499636, 0.0531329, 0.08066861, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5");
        index_2("0, 0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 0.99, 1");
        driver_waveform_name : "wudel_driver_rise";
        values("0, 0.0001580418445, 0.0003303144702, 0.0008270889935, 0.001612387594, 0.003089482551, 0.00451406392, 0.005945961114, 0.007416942847, 0.008949958761, 0.01065314275, 0.01308951262, 0.01794331138, 0.02322734074, 0.03088500426, 0.03754380726, 0.09837618769", \
            "0, 0.0002502629679, 0.0005202308936, 0.001295225888, 0.002508631189, 0.004775201473, 0.006968753386, 0.009199914761, 0.011513997, 0.01392200287, 0.01652625812, 0.01995762147, 0.0263212226, 0.03338409967, 0.04477426551, 0.05926241083, 0.1245858466", \
            "0, 0.0004023218703, 0.000832579978, 0.002050259486, 0.003922387911, 0.007376268099, 0.01071730191, 0.01414254495, 0.01773059918, 0.0214901759, 0.02546943759, 0.0304268681, 0.03943094771, 0.04989011478, 0.07095043309, 0.1015140786, 0.1532792256", \
            "0, 0.0006660972883, 0.001364420233, 0.003292638864, 0.006178190387, 0.01141029172, 0.01645917866, 0.02166598135, 0.02718008228, 0.0330278844, 0.03905036764, 0.04640705329, 0.06002314601, 0.07665800972, 0.1140488063, 0.1389478943, 0.1902941067", \
            "0, 0.001130012761, 0.002280025747, 0.005337060268, 0.009751110114, 0.01760219877, 0.02515928411, 0.03299237256, 0.04139746748, 0.05040756922, 0.05943867121, 0.07073479877, 0.0920260392, 0.1198763537, 0.1629138397, 0.1823630593, 0.2387676963", \
            "0, 0.001968036839, 0.003873072498, 0.00869616278, 0.01538428797, 0.02706750666, 0.03829571684, 0.04998393563, 0.06270817381, 0.07646143125, 0.08992868334, 0.1077360167, 0.1415656499, 0.1863574883, 0.2205971293, 0.2426225415, 0.3122828455", \
            "0, 0.003505042928, 0.006663081606, 0.01415717339, 0.02412129542, 0.04125850531, 0.05770770677, 0.07485591679, 0.09372314787, 0.113986396, 0.1348116511, 0.1637330053, 0.2211817089, 0.2607461935, 0.3005136805, 0.3292280322, 0.4231791829", \
            "0, 0.006502119932, 0.011809912, 0.02349242903, 0.03833294798, 0.06350042184, 0.08755119915, 0.1124678642, 0.1406639544, 0.1717871432, 0.2061439747, 0.2494463218, 0.322229657, 0.365921156, 0.4195962406, 0.4594688762, 0.5907533759", \
            "0, 0.01175801307, 0.02046127265, 0.03844130484, 0.06028956302, 0.0967126197, 0.1309869938, 0.1672218665, 0.2112260488, 0.256502713, 0.308187589, 0.3790244154, 0.4541576111, 0.5126897948, 0.5871001251, 0.6425098489, 0.8250383404", \
            "0, 0.02179790337, 0.03639683866, 0.06520771094, 0.09918456033, 0.1545653148, 0.2077170792, 0.2656068226, 0.3324925261, 0.4024782159, 0.4814578658, 0.5831774148, 0.677206998, 0.7632266167, 0.8729161305, 0.9546157683, 1.223784575", \
            "0, 0.04020760552, 0.06482797629, 0.1118586846, 0.1662995044, 0.2549608396, 0.3426421601, 0.4291334626, 0.5325150195, 0.6539568484, 0.8031090946, 0.9057006396, 1.048042783, 1.179744767, 1.347687296, 1.47277918, 1.884855385", \
            "0, 0.07170086094, 0.1125628568, 0.1895500948, 0.2759308951, 0.424948768, 0.5546598725, 0.6858399703, 0.8524457896, 1.053228187, 1.263803872, 1.412941663, 1.632661081, 1.83592178, 2.095064181, 2.288031933, 2.923746256", \
            "0, 0.1241557939, 0.1909889128, 0.3149446974, 0.4590614229, 0.6864820358, 0.8786710046, 1.080950444, 1.356593308, 1.746051482, 1.958021374, 2.186482036, 2.52320775, 2.834382271, 3.23122079, 3.526734581, 4.500290014");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.01, 0.01518242, 0.0230506, 0.03499636, 0.0531329, 0.08066861, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5");
        index_2("0, 0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 0.99, 1");
        driver_waveform_name : "wudel_driver_fall";
        values("0, 0.0003304, 0.0007071, 0.0015809, 0.0027654, 0.0047839, 0.0065656, 0.0082499, 0.0099077, 0.0115367, 0.0131242, 0.0147839, 0.0171849, 0.0195275, 0.023113, 0.0274735, 0.1716092", \
            "0, 0.0005322699869, 0.001092286281, 0.002448661515, 0.004304669892, 0.00740237542, 0.01009246973, 0.01264103791, 0.01517782888, 0.01767819035, 0.02009461425, 0.02258479542, 0.02604070777, 0.02927385121, 0.03393882387, 0.0389365526, 0.2151375802", \
            "0, 0.0009064556099, 0.001815912066, 0.004024234787, 0.00699837346, 0.01179602634, 0.0158793778, 0.01974246715, 0.02360855734, 0.02742563371, 0.03110067003, 0.03484672637, 0.03992915956, 0.04465349176, 0.05150442365, 0.05917258598, 0.2517899018", \
            "0, 0.001577449602, 0.003102851374, 0.006784234391, 0.01155661999, 0.01897243477, 0.02518013936, 0.03104252661, 0.03692593319, 0.04274427997, 0.04833541796, 0.05396859459, 0.06157058045, 0.06873116069, 0.07976730238, 0.09567992533, 0.2926999774", \
            "0, 0.002771060223, 0.005391791681, 0.01151017239, 0.01907070704, 0.03048166245, 0.039928322, 0.04883780676, 0.05778337043, 0.06663071931, 0.07511928354, 0.08361486311, 0.09510900043, 0.1063125021, 0.1263673615, 0.2589763733, 0.3451127509", \
            "0, 0.004952754968, 0.009434772861, 0.0194254161, 0.03126395274, 0.048798408, 0.06321998915, 0.07677621533, 0.09035948386, 0.1037494497, 0.1165504934, 0.1294667175, 0.1474178252, 0.1659538487, 0.2902604866, 0.331395896, 0.4173825329", \
            "0, 0.008804938101, 0.01631547334, 0.03223213066, 0.05054168408, 0.0774012932, 0.09934317096, 0.1198027325, 0.1400553896, 0.1604269917, 0.1803428042, 0.1998757932, 0.2271582073, 0.2562138033, 0.3947059141, 0.4297447499, 0.5215763861", \
            "0, 0.01597804619, 0.02860329253, 0.05412076927, 0.08300404509, 0.1250895328, 0.1588845154, 0.1900186569, 0.2222267342, 0.2535308655, 0.2823611445, 0.3110344329, 0.3536068915, 0.3934775114, 0.5419326494, 0.5793424163, 0.6875359577", \
            "0, 0.02918715917, 0.05034895347, 0.0916599632, 0.1381633248, 0.2047416394, 0.2575061303, 0.3081701975, 0.3556028436, 0.4007423849, 0.442821108, 0.4870574571, 0.5520270859, 0.6949622764, 0.7676592167, 0.8137320566, 0.9581223902", \
            "0, 0.05294857687, 0.0880049863, 0.1553880847, 0.2308903516, 0.335599627, 0.4220507724, 0.4946133404, 0.5622964081, 0.6289495813, 0.6926930525, 0.764215727, 0.9256791895, 1.026578855, 1.11683961, 1.181103028, 1.390891541", \
            "0, 0.09679970632, 0.1559034212, 0.2696413263, 0.3925082607, 0.5691794734, 0.6946461313, 0.8002648998, 0.9013741479, 1.003943241, 1.106942288, 1.219920274, 1.454725304, 1.565443531, 1.69841939, 1.796049008, 2.115805005", \
            "0, 0.1619227646, 0.2558059636, 0.4368514166, 0.6271981773, 0.8895250576, 1.063489515, 1.213780644, 1.359971197, 1.512092584, 1.676225659, 1.877513958, 2.141181027, 2.297693031, 2.491980346, 2.634890437, 3.102096121", \
            "0, 0.2583082779, 0.4042873048, 0.6788154746, 0.9798734675, 1.333021113, 1.574319505, 1.786128092, 1.994456704, 2.217605216, 2.469413537, 2.833021113, 3.091599389, 3.315787895, 3.594736035, 3.799714669, 4.469370204");
    }
    library_features("report_delay_calculation");
    voltage_map("VSS", 0.0000000000);
    voltage_map("KAPWR", 1.8000000000);
    voltage_map("LOWLVPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VPWRIN", 1.8000000000);
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    min_pulse_width_mode : "max";
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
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
            value : 0.000225032;
            when : "!A";
        }
        leakage_power () {
            value : 0.00272786;
            when : "A";
        }
        area : 3.7536;
        cell_footprint : "sky130_fd_sc_hd__inv";
        cell_leakage_power : 0.001476446;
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
            capacitance : 0.001767175;
            direction : "input";
            driver_waveform_fall : "wudel_driver_fall";
            driver_waveform_rise : "wudel_driver_rise";
            fall_capacitance : 0.00162919;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00190516;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.11272803;
            max_transition : 1.5;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                fall_power ("power_outputs_13_13") {
                    index_1("0.01, 0.01518242, 0.0230506, 0.03499636, 0.0531329, 0.08066861, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("-0.00258531709, -0.00301086135, -0.003754050781, -0.005036754538, -0.007206037335, -0.01081862281, -0.01677180925, -0.02653167241, -0.04250120871, -0.06861022853, -0.1112822485, -0.1810186962, -0.2949791312", \
                        "-0.00270387062, -0.00312662128, -0.00385822591, -0.005121340261, -0.007269249793, -0.01086205327, -0.01680005491, -0.02654957527, -0.04251254517, -0.06861686339, -0.1112868043, -0.181021461, -0.2949807152", \
                        "-0.002819610757, -0.003246105416, -0.003974830045, -0.005224251795, -0.007350798885, -0.01092055876, -0.0168393472, -0.02657499137, -0.04252821967, -0.06862663209, -0.1112929712, -0.1810250017, -0.2949832801", \
                        "-0.00292059093, -0.003357759588, -0.004092964217, -0.005338767966, -0.007449723427, -0.01099680508, -0.01689286853, -0.0266111031, -0.04255160721, -0.06864164063, -0.1113023764, -0.1810307906, -0.2949864517", \
                        "-0.002997235153, -0.003449595811, -0.004199830437, -0.005453608184, -0.007559808031, -0.01108996067, -0.01696375453, -0.02665979151, -0.04258453842, -0.06866247943, -0.1113153599, -0.1810395388, -0.2949920064", \
                        "-0.003042991496, -0.003512254152, -0.004282648776, -0.00555476852, -0.00766985492, -0.01119332775, -0.01704828822, -0.02672346321, -0.04262762713, -0.06869143454, -0.1113338121, -0.1810515613, -0.2949999479", \
                        "-0.00305508802, -0.003539812673, -0.004331375295, -0.005628299035, -0.007763131408, -0.01129470953, -0.01714181843, -0.02679779284, -0.04268203077, -0.06872871479, -0.1113584329, -0.1810666458, -0.295009396", \
                        "-0.003023246815, -0.003523613466, -0.004337982083, -0.005661941818, -0.007827122184, -0.0113804261, -0.01723510581, -0.02688201906, -0.04274826421, -0.06877611485, -0.111390812, -0.1810874581, -0.2950230398", \
                        "-0.002926155921, -0.003445278569, -0.004282939182, -0.005638560911, -0.007839327736, -0.0114281449, -0.01730662064, -0.02696100393, -0.04281872432, -0.06883036058, -0.1114289711, -0.181113793, -0.2950396301", \
                        "-0.002717375806, -0.00325896245, -0.004127871057, -0.005522480777, -0.007771973126, -0.01141392619, -0.01734046198, -0.02702659734, -0.04289432401, -0.06889758493, -0.1114801215, -0.181149627, -0.2950633051", \
                        "-0.002289949142, -0.00286264698, -0.003773072578, -0.005220294487, -0.007532326018, -0.01124568273, -0.0172480522, -0.02700263449, -0.04291540447, -0.0689388507, -0.1115221127, -0.1811828165, -0.2950868447", \
                        "-0.001497867675, -0.002110793705, -0.003077739294, -0.004598438989, -0.0070005353, -0.01081522838, -0.01692561893, -0.02678637153, -0.04279431315, -0.06888613258, -0.1115069542, -0.1811827416, -0.2950900061", \
                        "9.26115025e-05, -0.0005744351181, -0.001616989693, -0.00324568217, -0.005787926817, -0.009774721101, -0.01607532299, -0.02612697956, -0.04231153162, -0.06855260804, -0.1112868486, -0.1810396093, -0.2949936629");
                }
                rise_power ("power_outputs_13_13") {
                    index_1("0.01, 0.01518242, 0.0230506, 0.03499636, 0.0531329, 0.08066861, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("0.005668145853, 0.006351243182, 0.007434092517, 0.009147434706, 0.01186671625, 0.01621737555, 0.0232362783, 0.03462821561, 0.05318913478, 0.08347503768, 0.1329434699, 0.2137777699, 0.3458162283", \
                        "0.005596721815, 0.006263619144, 0.007330880492, 0.009036194681, 0.01176010222, 0.01612647553, 0.02316643827, 0.03457889558, 0.05315403475, 0.08345559766, 0.1329326699, 0.2137777699, 0.3458108283", \
                        "0.005542433769, 0.006193473098, 0.007243472451, 0.00893255064, 0.01164891618, 0.01602117549, 0.02307823823, 0.03451229554, 0.05310849471, 0.08342661761, 0.1329146699, 0.2137615698, 0.3458018283", \
                        "0.005506019705, 0.006142335033, 0.007174820386, 0.008845124576, 0.01154572212, 0.01591137542, 0.02297509817, 0.03442751547, 0.05304603465, 0.08338197755, 0.1328804698, 0.2137309698, 0.3457802282", \
                        "0.005488127613, 0.00611214894, 0.00712830829, 0.008779154476, 0.01145989801, 0.01580931532, 0.02286709806, 0.03432851536, 0.05296485453, 0.08332113743, 0.1328390697, 0.2137165697, 0.3457784281", \
                        "0.005492897479, 0.006105704804, 0.007106168136, 0.008738258324, 0.01139783386, 0.01572597516, 0.0227666579, 0.03422249519, 0.05286909436, 0.08324319726, 0.1327814695, 0.2136697696, 0.345735228", \
                        "0.00552617928, 0.006128474597, 0.007114627918, 0.008728232101, 0.01136546963, 0.01567017492, 0.02268835766, 0.03412763495, 0.05276811411, 0.08315427701, 0.1327076693, 0.2136121694, 0.3456974278", \
                        "0.005603038945, 0.006195074245, 0.007165855571, 0.008759857753, 0.01137232727, 0.01564893456, 0.02263723729, 0.03404861458, 0.05267451373, 0.08305311663, 0.132621269, 0.2135383691, 0.3456344275", \
                        "0.00572434042, 0.006305935719, 0.007263559041, 0.008839957213, 0.01142881072, 0.01567521399, 0.0226325567, 0.03401207397, 0.05260377311, 0.08296275599, 0.1325294686, 0.2134537687, 0.3455354271", \
                        "0.005932311639, 0.006499830935, 0.007439706236, 0.00899329839, 0.01155570987, 0.01577061312, 0.02268979579, 0.03403187302, 0.05258397214, 0.08291271501, 0.1324592678, 0.2133907679, 0.3454094263", \
                        "0.006327644363, 0.006871331644, 0.007782514931, 0.009302303071, 0.01182572653, 0.01599507173, 0.02286421437, 0.03414761156, 0.05264535063, 0.08292027384, 0.1324376667, 0.2133151668, 0.3452024252", \
                        "0.006942684651, 0.007453917924, 0.008324169195, 0.009797877304, 0.01226933472, 0.01638080988, 0.02318479259, 0.0343981699, 0.05282192916, 0.08302431232, 0.1324628651, 0.2133169652, 0.3446768236", \
                        "0.007889176664, 0.008357965952, 0.009173713246, 0.01058179339, 0.01298033285, 0.01701314807, 0.02373325073, 0.03485428796, 0.05318120714, 0.08328819021, 0.1326248629, 0.213376363, 0.3424718214");
                }
                related_pin : "A";
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_13_13") {
                    index_1("0.01, 0.01518242, 0.0230506, 0.03499636, 0.0531329, 0.08066861, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("0.0112369, 0.0126965, 0.0148903, 0.0181289, 0.0230668, 0.0306953, 0.0429056, 0.0627535, 0.0949167, 0.147341, 0.233101, 0.373493, 0.60338", \
                        "0.0124627, 0.0141067, 0.0164704, 0.0199708, 0.0251515, 0.0330927, 0.0455117, 0.0654647, 0.0978244, 0.150279, 0.236038, 0.376436, 0.606314", \
                        "0.0140694, 0.0159173, 0.018645, 0.022533, 0.028161, 0.0365317, 0.0494976, 0.0698584, 0.102552, 0.15518, 0.240934, 0.381322, 0.611203", \
                        "0.0160631, 0.0182625, 0.0213601, 0.0258465, 0.0322351, 0.0413543, 0.054996, 0.0761999, 0.109474, 0.162444, 0.248188, 0.388561, 0.61844", \
                        "0.0182199, 0.0208674, 0.0246711, 0.0299321, 0.0372622, 0.0477032, 0.0625774, 0.0848956, 0.119243, 0.172774, 0.258596, 0.398955, 0.628793", \
                        "0.0203026, 0.0236359, 0.0282664, 0.0346592, 0.0434149, 0.0553814, 0.0724265, 0.0966922, 0.133092, 0.18779, 0.274, 0.414317, 0.644156", \
                        "0.0217702, 0.0259333, 0.031759, 0.0396579, 0.0502529, 0.0646927, 0.0843133, 0.112369, 0.151904, 0.208848, 0.296026, 0.436377, 0.666174", \
                        "0.0224794, 0.0277463, 0.0350974, 0.0451718, 0.0586391, 0.0763223, 0.0999048, 0.131484, 0.175578, 0.236618, 0.326092, 0.46737, 0.697069", \
                        "0.0205575, 0.0271133, 0.0362395, 0.0485628, 0.0650512, 0.0867816, 0.115146, 0.153242, 0.203684, 0.270424, 0.364307, 0.507591, 0.73774", \
                        "0.0153397, 0.0236322, 0.0352087, 0.0508693, 0.071527, 0.098579, 0.133761, 0.179297, 0.239612, 0.317911, 0.42081, 0.570169, 0.803121", \
                        "0.00332654, 0.0138697, 0.0288694, 0.04947, 0.0769532, 0.112785, 0.159315, 0.220411, 0.298708, 0.392257, 0.511015, 0.673126, 0.914132", \
                        "-0.02267, -0.00923957, 0.00952854, 0.0356493, 0.0710439, 0.117691, 0.177896, 0.254689, 0.352343, 0.474147, 0.618823, 0.805965, 1.06648", \
                        "-0.0748662, -0.0575277, -0.0332049, -7.67535e-05, 0.0453104, 0.107727, 0.190664, 0.298238, 0.434038, 0.585637, 0.762045, 0.981802, 1.27479");
                }
                cell_rise ("del_1_13_13") {
                    index_1("0.01, 0.01518242, 0.0230506, 0.03499636, 0.0531329, 0.08066861, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("0.0178995, 0.0206116, 0.0249266, 0.0317785, 0.0427044, 0.0602854, 0.0889008, 0.135762, 0.213589, 0.342169, 0.555753, 0.918149, 1.54901", \
                        "0.0201162, 0.0228322, 0.0270867, 0.0338895, 0.0448353, 0.0624978, 0.0912684, 0.138373, 0.21646, 0.345059, 0.558567, 0.92136, 1.55197", \
                        "0.0234351, 0.0262743, 0.0306314, 0.0374515, 0.0483525, 0.0660594, 0.0949179, 0.142219, 0.220599, 0.349306, 0.562913, 0.925586, 1.55626", \
                        "0.028137, 0.0312602, 0.0358707, 0.0430182, 0.0540799, 0.0718062, 0.100749, 0.148225, 0.226896, 0.355686, 0.569337, 0.932053, 1.56277", \
                        "0.0344713, 0.0380782, 0.0432623, 0.0509683, 0.0626633, 0.080858, 0.110456, 0.159015, 0.239039, 0.368099, 0.581958, 0.944461, 1.57542", \
                        "0.0425869, 0.0469568, 0.0532777, 0.0620724, 0.074935, 0.0943444, 0.125863, 0.1767, 0.257976, 0.387369, 0.601206, 0.963997, 1.59478", \
                        "0.0536106, 0.0590874, 0.0666527, 0.077353, 0.0920299, 0.113127, 0.145005, 0.196633, 0.279459, 0.40959, 0.623415, 0.986227, 1.61715", \
                        "0.067126, 0.0739851, 0.0834693, 0.096188, 0.113825, 0.1379, 0.172093, 0.22444, 0.308758, 0.440646, 0.65457, 1.01728, 1.64829", \
                        "0.0826643, 0.0911887, 0.103069, 0.119159, 0.140368, 0.169287, 0.208507, 0.267839, 0.358914, 0.49371, 0.708386, 1.07116, 1.70212", \
                        "0.103972, 0.11461, 0.129518, 0.149791, 0.176975, 0.212499, 0.262898, 0.334839, 0.434543, 0.575364, 0.792599, 1.15524, 1.78607", \
                        "0.135488, 0.148881, 0.167874, 0.193933, 0.228686, 0.274558, 0.333832, 0.416745, 0.532474, 0.688908, 0.914245, 1.27951, 1.9102", \
                        "0.174688, 0.190965, 0.214347, 0.24698, 0.291294, 0.349887, 0.427798, 0.528864, 0.662243, 0.838789, 1.08098, 1.45402, 2.0854", \
                        "0.226674, 0.245745, 0.273626, 0.313167, 0.367581, 0.440206, 0.536064, 0.666085, 0.837127, 1.04763, 1.31345, 1.7033, 2.3425");
                }
                fall_transition ("del_1_13_13") {
                    index_1("0.01, 0.01518242, 0.0230506, 0.03499636, 0.0531329, 0.08066861, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("0.00590269, 0.00738169, 0.00976178, 0.0135955, 0.019764, 0.0300089, 0.047019, 0.075301, 0.122464, 0.202684, 0.342473, 0.572564, 1.0972", \
                        "0.00655475, 0.00811425, 0.0105513, 0.0143816, 0.0205919, 0.0307776, 0.0476549, 0.0757434, 0.122706, 0.203077, 0.34251, 0.572578, 1.09718", \
                        "0.00763171, 0.00929091, 0.0117833, 0.0157935, 0.0220421, 0.0322715, 0.0491254, 0.077133, 0.123947, 0.20362, 0.342717, 0.572572, 1.09711", \
                        "0.00934227, 0.0111028, 0.0138553, 0.0179635, 0.0244472, 0.0347337, 0.0516036, 0.0794492, 0.125678, 0.204541, 0.343104, 0.572634, 1.0972", \
                        "0.0119922, 0.0139794, 0.016822, 0.0213123, 0.0281596, 0.0386877, 0.0556568, 0.0832517, 0.128746, 0.20635, 0.343876, 0.572711, 1.09726", \
                        "0.0156695, 0.0179357, 0.0213027, 0.0261106, 0.0334599, 0.0447489, 0.0621275, 0.0901002, 0.134548, 0.210351, 0.34564, 0.573185, 1.09725", \
                        "0.0204247, 0.0233016, 0.0272234, 0.03292, 0.041096, 0.0533188, 0.0723728, 0.100736, 0.144391, 0.217444, 0.349403, 0.574506, 1.09746", \
                        "0.0269298, 0.030699, 0.0358804, 0.0429012, 0.0524744, 0.0659569, 0.0854752, 0.114776, 0.158512, 0.229679, 0.357569, 0.578189, 1.09857", \
                        "0.0353121, 0.0398554, 0.0460537, 0.0545792, 0.0660295, 0.0818265, 0.104461, 0.135756, 0.179813, 0.248459, 0.371382, 0.586014, 1.10156", \
                        "0.0473473, 0.0532175, 0.0610681, 0.0715736, 0.0857723, 0.104465, 0.13007, 0.165857, 0.213957, 0.283535, 0.401583, 0.606227, 1.11203", \
                        "0.0649678, 0.0729335, 0.0839603, 0.0986114, 0.117903, 0.143736, 0.178447, 0.22248, 0.273228, 0.342678, 0.453897, 0.647841, 1.13961", \
                        "0.0908538, 0.100953, 0.115078, 0.134559, 0.160303, 0.193546, 0.23643, 0.29074, 0.356027, 0.434661, 0.548682, 0.732171, 1.20406", \
                        "0.132348, 0.144637, 0.163144, 0.189862, 0.22717, 0.277338, 0.343432, 0.41723, 0.486767, 0.565208, 0.670431, 0.863207, 1.31302");
                }
                rise_transition ("del_1_13_13") {
                    index_1("0.01, 0.01518242, 0.0230506, 0.03499636, 0.0531329, 0.08066861, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("0.0114272, 0.0146112, 0.0199073, 0.0287351, 0.0436101, 0.068988, 0.113044, 0.188575, 0.330451, 0.529143, 0.849643, 1.3738, 2.22986", \
                        "0.0118519, 0.0149354, 0.0200704, 0.0288113, 0.0436536, 0.0691013, 0.113349, 0.188998, 0.330786, 0.529387, 0.849519, 1.37357, 2.23004", \
                        "0.0128565, 0.01584, 0.0207323, 0.0292502, 0.0438403, 0.0692065, 0.113576, 0.189348, 0.331129, 0.52962, 0.849432, 1.37382, 2.22991", \
                        "0.0146533, 0.0175674, 0.0223495, 0.0305761, 0.0447502, 0.0696967, 0.113883, 0.189782, 0.331482, 0.529865, 0.849539, 1.37343, 2.22989", \
                        "0.0174367, 0.020553, 0.0252458, 0.0333137, 0.047085, 0.0719485, 0.116549, 0.19301, 0.334083, 0.531512, 0.850118, 1.37387, 2.22996", \
                        "0.0218234, 0.0250362, 0.0299215, 0.03794, 0.0517723, 0.0773399, 0.122881, 0.198807, 0.338139, 0.533355, 0.850368, 1.37383, 2.22981", \
                        "0.0278838, 0.0315026, 0.0370494, 0.0451919, 0.0586688, 0.0825228, 0.126687, 0.202114, 0.341309, 0.53576, 0.851346, 1.37443, 2.22993", \
                        "0.035612, 0.0397889, 0.0460085, 0.0553573, 0.0695079, 0.0924919, 0.134379, 0.208097, 0.345654, 0.539341, 0.853545, 1.37411, 2.22991", \
                        "0.0452179, 0.0507382, 0.058388, 0.0692253, 0.0852893, 0.109947, 0.15488, 0.229695, 0.363889, 0.551316, 0.85849, 1.37525, 2.22996", \
                        "0.0580342, 0.0650613, 0.0753073, 0.089319, 0.108637, 0.141012, 0.191874, 0.266681, 0.394751, 0.571458, 0.868962, 1.37878, 2.23027", \
                        "0.0768324, 0.0861107, 0.0995278, 0.118091, 0.143209, 0.177004, 0.2312, 0.319975, 0.442439, 0.615009, 0.899888, 1.39272, 2.23453", \
                        "0.0991295, 0.111441, 0.129462, 0.154178, 0.188412, 0.23462, 0.294941, 0.392656, 0.509821, 0.675555, 0.949625, 1.42359, 2.24735", \
                        "0.127546, 0.142703, 0.164954, 0.197073, 0.239722, 0.298782, 0.392172, 0.502214, 0.624546, 0.784892, 1.03517, 1.48025, 2.27846");
                }
                /* wudel mc LVF sky130_fd_sc_hd__inv_1 begin */
                /* LVF withheld: no independent Monte Carlo check of these sigmas and moments has passed yet (UNMET.md, LVF) */
                /* wudel mc LVF sky130_fd_sc_hd__inv_1 end */
            }
        }
    }
}
