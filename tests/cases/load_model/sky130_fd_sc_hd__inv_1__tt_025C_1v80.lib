/* Written by WUDEL from its own ngspice runs at tt_025C_1v80; conventions (units, thresholds, derate) from sky130_fd_sc_hd__tt_025C_1v80.lib. */
/* load_model : capacitor -- each table point's load index (total_output_net_capacitance) was met by a lumped capacitor of the index value; internal power holds no receiver's charge: right for nets that are mostly wire. */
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
            value : 0.000225008;
            when : "!A";
        }
        leakage_power () {
            value : 0.00272783;
            when : "A";
        }
        area : 3.7536;
        cell_leakage_power : 0.001476419;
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
            max_capacitance : 0.1812843;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                fall_power ("power_outputs_13_15") {
                    index_1("0.01, 0.01518242, 0.0230506, 0.03499636, 0.0531329, 0.08066861, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.08678335, 0.1109373, 0.1418139, 0.1812843");
                    values("-0.00258315889, -0.00300676635, -0.003747694981, -0.005029081132, -0.007200223245, -0.01081508788, -0.01676881235, -0.02652970861, -0.04249992701, -0.06860927964, -0.1112819237, -0.1418901642, -0.1810182211, -0.2310373514, -0.294978975", \
                        "-0.00270154862, -0.003122466879, -0.003852156309, -0.005114100661, -0.007262602303, -0.01085694694, -0.01679621741, -0.02654686627, -0.04251043187, -0.0686155077, -0.111286071, -0.1418933467, -0.1810211533, -0.2310396051, -0.2949807913", \
                        "-0.002817540756, -0.003241983416, -0.003969034045, -0.005217168795, -0.007343848992, -0.01091462443, -0.01683478611, -0.02657196736, -0.04252603256, -0.068625064, -0.1112916277, -0.1418980394, -0.1810245374, -0.2310425896, -0.2949826742", \
                        "-0.00291889893, -0.003354303588, -0.004087690216, -0.005332025165, -0.007442134549, -0.01099035056, -0.01688786645, -0.0266069991, -0.0425492797, -0.06863965313, -0.1113012776, -0.1419054447, -0.1810301824, -0.2310470195, -0.2949862905", \
                        "-0.002995669153, -0.003446661811, -0.004195870437, -0.005447902184, -0.007552480166, -0.01108278256, -0.01695692546, -0.02665508991, -0.04258110751, -0.06866014274, -0.1113141496, -0.1419154601, -0.181038585, -0.2310537643, -0.2949916565", \
                        "-0.003042127496, -0.003510220152, -0.004279102776, -0.00554994452, -0.007664022898, -0.01118673465, -0.01704147176, -0.02671827923, -0.04262393342, -0.06868850745, -0.1113323155, -0.1419304166, -0.1810501665, -0.2310629302, -0.2949987506", \
                        "-0.00305449402, -0.003538678673, -0.004329395295, -0.005624735035, -0.007758577408, -0.01128837207, -0.0171355312, -0.02679223627, -0.04267746947, -0.0687253701, -0.1113561894, -0.1419490273, -0.1810653571, -0.2310750609, -0.29500873", \
                        "-0.003023012815, -0.003523667466, -0.004336794083, -0.005660087818, -0.007823792185, -0.01137574474, -0.01722837221, -0.02687652732, -0.04274331774, -0.06877224277, -0.1113875892, -0.1419754861, -0.1810860956, -0.2310912057, -0.2950212452", \
                        "-0.002926587921, -0.003445530569, -0.004282399182, -0.005638038911, -0.00783702327, -0.01142483182, -0.01730210107, -0.02695505503, -0.04281351687, -0.06882616091, -0.1114260058, -0.1420063121, -0.1811109167, -0.2311118869, -0.2950374305", \
                        "-0.002717825806, -0.00326047445, -0.004129563057, -0.005523506778, -0.007771649126, -0.01141302566, -0.01733885867, -0.02702283369, -0.04288906441, -0.06889297308, -0.1114767278, -0.1420492617, -0.1811463909, -0.2311409152, -0.2950613971", \
                        "-0.002289941943, -0.00286306998, -0.003774548579, -0.005222697488, -0.00753514302, -0.01124726673, -0.01724884371, -0.02700087968, -0.04291233551, -0.06893577069, -0.1115190754, -0.1420868141, -0.1811807681, -0.2311690034, -0.2950848053", \
                        "-0.001496442076, -0.002109503106, -0.003076065295, -0.004599932991, -0.007003253303, -0.01081885179, -0.01692960234, -0.02678875799, -0.04279500444, -0.06888529899, -0.1115058256, -0.1420830338, -0.1811808732, -0.2311715907, -0.2950885949", \
                        "9.859650082e-05, -0.0005669579195, -0.001609316296, -0.003237751373, -0.005782749121, -0.009772800507, -0.0160790508, -0.02613516777, -0.04231998083, -0.06855966946, -0.1112914602, -0.1419091018, -0.1810406353, -0.2310576903, -0.2949943163");
                }
                rise_power ("power_outputs_13_15") {
                    index_1("0.01, 0.01518242, 0.0230506, 0.03499636, 0.0531329, 0.08066861, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.08678335, 0.1109373, 0.1418139, 0.1812843");
                    values("0.005545421853, 0.006149679182, 0.007101452535, 0.00859832674, 0.01096196428, 0.01472931558, 0.02079511832, 0.03063185562, 0.0466522548, 0.07279473772, 0.11548707, 0.1461023696, 0.1852351701, 0.2352536775, 0.2990882288", \
                        "0.005472359814, 0.006059463144, 0.006995522497, 0.008485052715, 0.01085400025, 0.01463841555, 0.02072635829, 0.0305841556, 0.04662021478, 0.07277277769, 0.11547447, 0.1460915695, 0.1852279701, 0.2352482775, 0.2990828288", \
                        "0.005416379769, 0.005987445097, 0.00690559445, 0.008379104673, 0.01074124821, 0.01453239551, 0.02063797825, 0.03051791555, 0.04657395473, 0.07274145765, 0.1154528699, 0.1460771695, 0.1852153701, 0.2352374775, 0.2990720288", \
                        "0.005378903705, 0.005934795033, 0.006835430385, 0.008289734607, 0.01063530015, 0.01442133545, 0.02053483819, 0.03043403549, 0.04651167467, 0.07269915758, 0.1154240699, 0.1460537695, 0.18519557, 0.2352230774, 0.2990576287", \
                        "0.005359661613, 0.00590333094, 0.006786776291, 0.00822158651, 0.01054746005, 0.01431675534, 0.02042611808, 0.03033287538, 0.04642995455, 0.07264011747, 0.1153826697, 0.1460195694, 0.1851703699, 0.2351996774, 0.2990342286", \
                        "0.005364017479, 0.005895680804, 0.006763574152, 0.008179304358, 0.01048319989, 0.01423089518, 0.02032621792, 0.03023117521, 0.04633491438, 0.07256091729, 0.1153250696, 0.1459727692, 0.1851307698, 0.2351672772, 0.2989982285", \
                        "0.00539663328, 0.005917478602, 0.006770485942, 0.008167244134, 0.01044946766, 0.01417275495, 0.02024305768, 0.03012929497, 0.04623267414, 0.07247055705, 0.1152548694, 0.1459097691, 0.1850785696, 0.235122277, 0.2989496283", \
                        "0.005473114955, 0.005983142268, 0.006821947594, 0.008197807781, 0.0104540573, 0.01414971458, 0.02018833731, 0.03004811459, 0.04613457376, 0.07236849666, 0.1151648691, 0.1458287688, 0.1850065693, 0.2350592768, 0.298872228", \
                        "0.005595046443, 0.006094903746, 0.006918607061, 0.00827697124, 0.01050980275, 0.01417653401, 0.02018203672, 0.03001283399, 0.04606311313, 0.07227597603, 0.1150658687, 0.1457333683, 0.1849183689, 0.2349782763, 0.2987552276", \
                        "0.005802513654, 0.006287952952, 0.00709475426, 0.008430420417, 0.0106370619, 0.01426959314, 0.02024269581, 0.03002903305, 0.04604421217, 0.07222413505, 0.1149902679, 0.1456523676, 0.1848355681, 0.2348900756, 0.2985752268", \
                        "0.006198026382, 0.006660083665, 0.007437364955, 0.008738813093, 0.01090650255, 0.01449333176, 0.02041279439, 0.03014585159, 0.04610451067, 0.0722298939, 0.1149524668, 0.1456001664, 0.184765367, 0.2347910744, 0.2982206257", \
                        "0.006813120667, 0.007241625943, 0.007980189216, 0.009235791326, 0.01134922875, 0.01488050991, 0.02073391261, 0.03039370993, 0.04628036921, 0.07233861239, 0.1149956652, 0.1456145649, 0.1847563654, 0.2346920728, 0.2974052241", \
                        "0.007761124669, 0.008148067958, 0.008830291254, 0.0100207874, 0.01206301687, 0.01551338809, 0.02128111076, 0.03084964801, 0.0466383872, 0.07259169029, 0.1151666631, 0.1457369627, 0.1848103632, 0.2343158706, 0.2943632219");
                }
                related_pin : "A";
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_13_15") {
                    index_1("0.01, 0.01518242, 0.0230506, 0.03499636, 0.0531329, 0.08066861, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.08678335, 0.1109373, 0.1418139, 0.1812843");
                    values("0.0112979, 0.0127789, 0.0149926, 0.0182443, 0.0231863, 0.0307963, 0.0429653, 0.0627679, 0.0944688, 0.146469, 0.231413, 0.291985, 0.369444, 0.468418, 0.59517", \
                        "0.0125234, 0.0141874, 0.0165743, 0.0200857, 0.0252683, 0.0331902, 0.0455504, 0.0653674, 0.0975125, 0.149261, 0.233892, 0.29488, 0.37222, 0.471426, 0.598112", \
                        "0.0141304, 0.0159964, 0.0187338, 0.0226496, 0.0282736, 0.0366255, 0.0495214, 0.069723, 0.102105, 0.154094, 0.239152, 0.299803, 0.37707, 0.476351, 0.603001", \
                        "0.0161112, 0.0183199, 0.0214526, 0.0259498, 0.0323329, 0.0414308, 0.0549997, 0.0760458, 0.108989, 0.161344, 0.246152, 0.307042, 0.384473, 0.483536, 0.610237", \
                        "0.0182792, 0.0209372, 0.0247513, 0.0300297, 0.0373396, 0.047698, 0.0625499, 0.0847023, 0.118734, 0.171674, 0.256483, 0.317432, 0.394667, 0.493883, 0.620575", \
                        "0.020331, 0.0236468, 0.0283426, 0.0347033, 0.0434623, 0.0553791, 0.0723307, 0.0964345, 0.132513, 0.186633, 0.271734, 0.332618, 0.410154, 0.509306, 0.635952", \
                        "0.0218035, 0.0259705, 0.0317762, 0.0396826, 0.0502621, 0.064596, 0.0841469, 0.111958, 0.151209, 0.207647, 0.29381, 0.354478, 0.432094, 0.53135, 0.657793", \
                        "0.0224041, 0.027651, 0.0350823, 0.0450692, 0.0584539, 0.0761731, 0.0995725, 0.131013, 0.174718, 0.235291, 0.323734, 0.385266, 0.462958, 0.562153, 0.688839", \
                        "0.0204534, 0.0269214, 0.0360361, 0.048465, 0.0648455, 0.0863758, 0.114695, 0.152296, 0.202527, 0.268903, 0.36178, 0.424424, 0.503194, 0.602815, 0.729522", \
                        "0.0151454, 0.0233071, 0.0349697, 0.050463, 0.0711976, 0.0980321, 0.132569, 0.178319, 0.238165, 0.315882, 0.417916, 0.484235, 0.565488, 0.666658, 0.794683", \
                        "0.00311782, 0.0135464, 0.0283799, 0.0487917, 0.076172, 0.111869, 0.158119, 0.21809, 0.296687, 0.389827, 0.507788, 0.580653, 0.66799, 0.774298, 0.905456", \
                        "-0.0233281, -0.00991646, 0.00885912, 0.0345993, 0.069555, 0.116111, 0.175112, 0.252221, 0.348369, 0.470521, 0.614417, 0.700332, 0.799921, 0.916624, 1.05698", \
                        "-0.0759082, -0.0584525, -0.0347228, -0.00157893, 0.0433489, 0.104725, 0.186587, 0.293993, 0.42941, 0.580705, 0.756108, 0.857848, 0.973966, 1.10798, 1.26392");
                }
                cell_rise ("del_1_13_15") {
                    index_1("0.01, 0.01518242, 0.0230506, 0.03499636, 0.0531329, 0.08066861, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.08678335, 0.1109373, 0.1418139, 0.1812843");
                    values("0.0180552, 0.0208459, 0.0253062, 0.0322388, 0.0432308, 0.0605878, 0.0888183, 0.133739, 0.206704, 0.325968, 0.519657, 0.658543, 0.83624, 1.06337, 1.35372", \
                        "0.0202651, 0.0230452, 0.0273826, 0.0342737, 0.0453707, 0.0629556, 0.0910152, 0.136694, 0.209409, 0.328503, 0.522606, 0.661551, 0.839157, 1.06633, 1.35675", \
                        "0.0235831, 0.0264943, 0.0309165, 0.0378102, 0.0488034, 0.0665201, 0.0946202, 0.140574, 0.213669, 0.332794, 0.526514, 0.665807, 0.843431, 1.07061, 1.36097", \
                        "0.0282904, 0.0314703, 0.0361423, 0.0433567, 0.0544808, 0.07205, 0.100513, 0.146366, 0.220168, 0.33881, 0.533224, 0.672039, 0.849839, 1.07716, 1.36744", \
                        "0.034626, 0.038287, 0.0435372, 0.0512921, 0.063018, 0.0810839, 0.110113, 0.156795, 0.231764, 0.351411, 0.545674, 0.684481, 0.862499, 1.08959, 1.38005", \
                        "0.0427482, 0.0471616, 0.0535133, 0.0623725, 0.075218, 0.0944497, 0.125577, 0.174454, 0.250518, 0.370574, 0.56512, 0.704156, 0.881938, 1.10916, 1.39946", \
                        "0.0537727, 0.0592816, 0.0668841, 0.0775986, 0.0922297, 0.113114, 0.14442, 0.194071, 0.271776, 0.392631, 0.587016, 0.726374, 0.904164, 1.1315, 1.42196", \
                        "0.067232, 0.0741471, 0.0836552, 0.0963446, 0.113834, 0.137712, 0.171211, 0.221693, 0.301245, 0.423521, 0.61816, 0.757499, 0.935095, 1.16263, 1.45303", \
                        "0.0826912, 0.0913058, 0.10309, 0.119159, 0.140195, 0.168705, 0.2072, 0.263935, 0.349884, 0.47616, 0.6719, 0.811118, 0.989113, 1.21645, 1.50686", \
                        "0.103915, 0.114417, 0.129422, 0.149511, 0.176199, 0.211359, 0.260117, 0.329018, 0.424192, 0.55701, 0.755823, 0.895155, 1.07315, 1.30036, 1.59098", \
                        "0.135085, 0.14866, 0.167194, 0.192944, 0.227315, 0.271965, 0.329891, 0.40887, 0.519013, 0.668134, 0.876069, 1.01807, 1.19723, 1.42443, 1.71497", \
                        "0.174319, 0.190298, 0.213244, 0.245413, 0.288423, 0.34545, 0.420306, 0.518257, 0.645272, 0.813839, 1.0392, 1.18671, 1.36923, 1.59947, 1.8904", \
                        "0.226044, 0.244706, 0.271767, 0.309839, 0.362651, 0.432417, 0.52523, 0.649005, 0.812875, 1.01582, 1.26628, 1.42374, 1.61446, 1.84913, 2.1445");
                }
                fall_transition ("del_1_13_15") {
                    index_1("0.01, 0.01518242, 0.0230506, 0.03499636, 0.0531329, 0.08066861, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.08678335, 0.1109373, 0.1418139, 0.1812843");
                    values("0.00570241, 0.00708461, 0.00927628, 0.0128398, 0.0185256, 0.0278929, 0.0434764, 0.0688804, 0.110605, 0.178712, 0.29026, 0.36974, 0.472462, 0.603494, 0.770305", \
                        "0.00635586, 0.00777834, 0.0100399, 0.0135716, 0.0193184, 0.0286274, 0.0441074, 0.0694186, 0.110854, 0.178859, 0.290491, 0.37105, 0.472141, 0.60347, 0.76957", \
                        "0.00738474, 0.00890899, 0.0112123, 0.0149344, 0.0206714, 0.030075, 0.0454661, 0.0706023, 0.111837, 0.17937, 0.290259, 0.371107, 0.473091, 0.603414, 0.770331", \
                        "0.00906306, 0.0106468, 0.0131704, 0.016994, 0.0229338, 0.0323865, 0.0477819, 0.0726865, 0.113273, 0.180247, 0.290975, 0.36992, 0.472924, 0.603274, 0.769664", \
                        "0.0116046, 0.0134097, 0.0160632, 0.0201222, 0.0264732, 0.0361014, 0.0515493, 0.0762532, 0.116293, 0.18159, 0.291376, 0.371586, 0.473081, 0.60361, 0.770303", \
                        "0.0152115, 0.0172194, 0.020297, 0.0247553, 0.0313488, 0.0417414, 0.057463, 0.0826795, 0.121445, 0.185497, 0.293029, 0.371678, 0.473596, 0.603317, 0.770396", \
                        "0.0197775, 0.0224254, 0.0260014, 0.0311152, 0.0385973, 0.0498407, 0.0670708, 0.0927592, 0.130852, 0.192415, 0.296388, 0.373796, 0.474085, 0.604032, 0.769806", \
                        "0.0261558, 0.0294977, 0.0341888, 0.0406214, 0.0492304, 0.0616097, 0.0793718, 0.105477, 0.143921, 0.203286, 0.303817, 0.37855, 0.477412, 0.605623, 0.770577", \
                        "0.0342125, 0.0383361, 0.0438822, 0.05159, 0.0620773, 0.0762045, 0.0966826, 0.125017, 0.163468, 0.220578, 0.316797, 0.38855, 0.483948, 0.61033, 0.774278", \
                        "0.0459213, 0.0510547, 0.0581552, 0.0676149, 0.0805629, 0.0974558, 0.120237, 0.152031, 0.194555, 0.252547, 0.344264, 0.412351, 0.503633, 0.624098, 0.783671", \
                        "0.0628936, 0.0699441, 0.0796631, 0.0928648, 0.110311, 0.133393, 0.164126, 0.203484, 0.248217, 0.306264, 0.390897, 0.456281, 0.541323, 0.656535, 0.809867", \
                        "0.0877481, 0.0968388, 0.109117, 0.126548, 0.149535, 0.178943, 0.216145, 0.263825, 0.321295, 0.386296, 0.476818, 0.536639, 0.615918, 0.724023, 0.86694", \
                        "0.128379, 0.138854, 0.15448, 0.177802, 0.210298, 0.253879, 0.309668, 0.376605, 0.438608, 0.500821, 0.580875, 0.641983, 0.720798, 0.825404, 0.965322");
                }
                rise_transition ("del_1_13_15") {
                    index_1("0.01, 0.01518242, 0.0230506, 0.03499636, 0.0531329, 0.08066861, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.08678335, 0.1109373, 0.1418139, 0.1812843");
                    values("0.0117073, 0.0150354, 0.02063, 0.0298082, 0.0446842, 0.0686189, 0.107928, 0.170911, 0.274892, 0.444278, 0.720122, 0.917312, 1.17002, 1.4941, 1.90802", \
                        "0.0121414, 0.0153347, 0.0207507, 0.0297632, 0.0447484, 0.0688535, 0.108017, 0.170883, 0.274204, 0.44401, 0.720059, 0.91714, 1.17082, 1.49414, 1.90787", \
                        "0.0131231, 0.0162219, 0.0213942, 0.0302059, 0.0446509, 0.0690355, 0.108242, 0.171364, 0.275053, 0.443935, 0.718659, 0.917059, 1.17084, 1.49428, 1.90808", \
                        "0.0149572, 0.0180249, 0.0230076, 0.031345, 0.0456024, 0.069336, 0.108411, 0.172782, 0.27507, 0.444059, 0.719542, 0.9179, 1.17078, 1.49392, 1.90811", \
                        "0.0177616, 0.0209379, 0.0258164, 0.0340502, 0.0478115, 0.0715353, 0.110699, 0.175033, 0.277553, 0.446102, 0.719891, 0.917933, 1.16993, 1.49437, 1.90808", \
                        "0.0222037, 0.0254649, 0.0306638, 0.0386876, 0.05241, 0.0765731, 0.116772, 0.180568, 0.281924, 0.447314, 0.721087, 0.917498, 1.17028, 1.49388, 1.9081", \
                        "0.0282496, 0.0319762, 0.0376833, 0.0458923, 0.059012, 0.0815772, 0.120246, 0.183286, 0.284481, 0.451186, 0.720389, 0.918024, 1.17091, 1.49368, 1.90784", \
                        "0.0361383, 0.040361, 0.0466216, 0.0558522, 0.0698588, 0.0908804, 0.127261, 0.188744, 0.28931, 0.454111, 0.72369, 0.918585, 1.17098, 1.49414, 1.90809", \
                        "0.0455648, 0.0512685, 0.0589945, 0.0695477, 0.0847153, 0.1075, 0.146093, 0.20921, 0.306728, 0.46569, 0.728302, 0.921786, 1.17142, 1.49423, 1.90817", \
                        "0.0584081, 0.0654048, 0.0753246, 0.0888115, 0.106987, 0.135756, 0.179416, 0.24373, 0.337019, 0.485634, 0.738566, 0.927416, 1.17502, 1.49625, 1.90799", \
                        "0.0770782, 0.0860407, 0.0988094, 0.116126, 0.139836, 0.170228, 0.215081, 0.283887, 0.381715, 0.527349, 0.76896, 0.950195, 1.18943, 1.50429, 1.91263", \
                        "0.0988468, 0.110702, 0.127612, 0.15025, 0.180439, 0.221678, 0.274877, 0.346269, 0.445108, 0.587842, 0.818511, 0.991007, 1.22065, 1.52526, 1.92539", \
                        "0.125884, 0.140174, 0.16091, 0.189487, 0.227261, 0.278255, 0.349348, 0.442954, 0.55415, 0.690262, 0.902074, 1.05903, 1.27473, 1.56803, 1.95578");
                }
            }
        }
    }
}
