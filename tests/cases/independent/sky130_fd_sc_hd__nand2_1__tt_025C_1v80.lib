/* Written by WUDEL from its own ngspice runs at tt_025C_1v80; conventions (units, thresholds, derate) from sky130_fd_sc_hd__tt_025C_1v80.lib. */
/* load_model : gates -- each table point's load index (total_output_net_capacitance) was met by kit inv_1 receivers, each driving four inv_1, scaled to the index in units of inv_1 A's delay-equivalent capacitance; internal power holds the receivers' input charge (their Miller charge too): right for nets of gate pins. */
library ("sky130_fd_sc_hd__nand2_1__wudel_tt_025C_1v80") {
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
    cell ("sky130_fd_sc_hd__nand2_1") {
        leakage_power () {
            value : 6.20394e-05;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.000224959;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.000216833;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.00545566;
            when : "A&B";
        }
        area : 3.7536;
        cell_footprint : "sky130_fd_sc_hd__nand2";
        cell_leakage_power : 0.00148987285;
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
            capacitance : 0.001746385;
            direction : "input";
            driver_waveform_fall : "wudel_driver_fall";
            driver_waveform_rise : "wudel_driver_rise";
            fall_capacitance : 0.00161206;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00188071;
        }
        pin ("B") {
            capacitance : 0.00177049;
            direction : "input";
            driver_waveform_fall : "wudel_driver_fall";
            driver_waveform_rise : "wudel_driver_rise";
            fall_capacitance : 0.00162977;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.00191121;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            max_capacitance : 0.1120135;
            max_transition : 1.5;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                fall_power ("power_outputs_13_13") {
                    index_1("0.01, 0.01518242, 0.0230506, 0.03499636, 0.0531329, 0.08066861, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("-0.001937348203, -0.002379938616, -0.003138905322, -0.004434845026, -0.006614236065, -0.01023178719, -0.01618686467, -0.02594758098, -0.04191759014, -0.06802601222, -0.1106984531, -0.1804344157, -0.2943950363", \
                        "-0.0020571384, -0.002493245128, -0.003240016828, -0.004516624531, -0.00667430217, -0.0102743789, -0.01621498438, -0.02596495469, -0.04192832724, -0.06803271193, -0.1107024384, -0.1804371031, -0.2943966653", \
                        "-0.00217803927, -0.002614466321, -0.003355395207, -0.004617606513, -0.006754645334, -0.01033102147, -0.01625270716, -0.02599092527, -0.04194467143, -0.06804327631, -0.1107091022, -0.1804410396, -0.294399115", \
                        "-0.002290285811, -0.002733435861, -0.003476569686, -0.00473187261, -0.006852921977, -0.01040651012, -0.01630659042, -0.02602619114, -0.0419670223, -0.06805764597, -0.1107184156, -0.1804473198, -0.2944026879", \
                        "-0.002380887449, -0.002836210897, -0.003590398481, -0.004850584959, -0.006963760935, -0.0104994445, -0.01637631021, -0.02607618473, -0.04200014629, -0.06807983316, -0.1107326018, -0.1804563916, -0.2944083146", \
                        "-0.002441648922, -0.002910562367, -0.003681516825, -0.004957811552, -0.007076707862, -0.01060560904, -0.01646311398, -0.02613914392, -0.04204574268, -0.06810860316, -0.1107510146, -0.1804680194, -0.2944161714", \
                        "-0.002468140553, -0.002951306393, -0.003741697195, -0.005038365998, -0.007175719411, -0.01070896763, -0.01655815119, -0.02621472496, -0.04210074074, -0.068146548, -0.1107766187, -0.1804851966, -0.2944265284", \
                        "-0.002454777122, -0.002951329555, -0.003761556347, -0.00508319073, -0.007245929525, -0.01079951235, -0.01665422559, -0.02630153479, -0.04216796299, -0.06819544448, -0.1108087247, -0.1805053094, -0.294440748", \
                        "-0.002383407507, -0.002895524534, -0.003726033717, -0.005074671068, -0.007270274264, -0.01085555157, -0.01673219425, -0.02638467314, -0.04224096377, -0.06825260885, -0.1108500419, -0.1805327858, -0.29445894", \
                        "-0.002212974634, -0.002744781852, -0.003601475622, -0.004984531297, -0.007223365222, -0.01085678357, -0.01677778018, -0.02645975219, -0.04232342474, -0.06832426449, -0.1109042591, -0.1805733083, -0.2944841067", \
                        "-0.001845788042, -0.002403592646, -0.003296932596, -0.004726129235, -0.007021402669, -0.01071866121, -0.01670803827, -0.02645233371, -0.04235838384, -0.06837768633, -0.1109556188, -0.1806141451, -0.2945148293", \
                        "-0.001139866612, -0.001735046402, -0.002680058931, -0.004176739337, -0.006552001126, -0.01034159664, -0.01642883243, -0.02627083773, -0.04226476064, -0.06834545943, -0.110958419, -0.1806283375, -0.2945290756", \
                        "0.0003230800898, -0.000324470682, -0.001345306385, -0.002948111152, -0.005460372676, -0.009412461114, -0.01567327568, -0.02568650904, -0.04184133005, -0.06806005172, -0.1107769324, -0.180514185, -0.2944573418");
                }
                rise_power ("power_outputs_13_13") {
                    index_1("0.01, 0.01518242, 0.0230506, 0.03499636, 0.0531329, 0.08066861, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("0.006127469764, 0.006830853084, 0.0079381464, 0.009673610572, 0.01240632008, 0.01676043534, 0.02377681801, 0.03516641519, 0.05372319415, 0.0840099967, 0.1334744684, 0.2143051674, 0.3463274241", \
                        "0.006015599705, 0.006704781027, 0.007802858356, 0.009541526527, 0.01229346004, 0.01667547529, 0.02371903796, 0.03513023514, 0.0537033941, 0.08400099665, 0.1334726683, 0.2143051673, 0.346329224", \
                        "0.005919857627, 0.006591056949, 0.007671458283, 0.009399848455, 0.01215745196, 0.01656081522, 0.02363371789, 0.03507245506, 0.05366595402, 0.08397939657, 0.1334600682, 0.2142979672, 0.3463310239", \
                        "0.005847371514, 0.006499922835, 0.007557554169, 0.00926510034, 0.01201172385, 0.0164225751, 0.02351851777, 0.03498767494, 0.0536078139, 0.08394501645, 0.1334420681, 0.2142853671, 0.3463310238", \
                        "0.005801165346, 0.006437426665, 0.007471585993, 0.009152294162, 0.01187585967, 0.01627677492, 0.02338225758, 0.03487553475, 0.0535275337, 0.08388543625, 0.1334006679, 0.214265567, 0.3463184237", \
                        "0.005783057098, 0.006404306413, 0.007418539723, 0.00907273389, 0.01176672539, 0.01614159463, 0.02323843729, 0.03474197444, 0.05341935339, 0.08380767593, 0.1333466676, 0.2142331667, 0.3462932234", \
                        "0.005797834729, 0.00640673603, 0.00740307733, 0.009032881488, 0.01169531898, 0.01603755421, 0.02310721686, 0.03460463401, 0.05329173295, 0.08370669549, 0.1332746672, 0.2141773663, 0.346262623", \
                        "0.005857648123, 0.006454525408, 0.007433730712, 0.009038640862, 0.01166954233, 0.01597311356, 0.02300371619, 0.03446873334, 0.05314989226, 0.0835810548, 0.1331792666, 0.2141089657, 0.3461924224", \
                        "0.005963703184, 0.006550482469, 0.00751438776, 0.009099371891, 0.01170132934, 0.01596915253, 0.02295529514, 0.03437729225, 0.05302389114, 0.08344605365, 0.1330532656, 0.2140063647, 0.3461024214", \
                        "0.006150955775, 0.006724739044, 0.00767253431, 0.009234658414, 0.01180743783, 0.01603863098, 0.02298085352, 0.03435443056, 0.0529540494, 0.08333805189, 0.1329380641, 0.2138983632, 0.3459584199", \
                        "0.006512339474, 0.007066880725, 0.007987981968, 0.009518102043, 0.01205169541, 0.0162333885, 0.02312161098, 0.03443128795, 0.05296718671, 0.08329268949, 0.1328498617, 0.2137975608, 0.3457064175", \
                        "0.007080254397, 0.00760772363, 0.008494156844, 0.009980500872, 0.01246481018, 0.0165894252, 0.02340942769, 0.03464476473, 0.05310200363, 0.08334956631, 0.1328426584, 0.2137399575, 0.3451502142", \
                        "0.007959802548, 0.008452099789, 0.009291517014, 0.01071950505, 0.01313512638, 0.0171837814, 0.0239181038, 0.03505876069, 0.0534130394, 0.0835569219, 0.1329524539, 0.2137651529, 0.3428534095");
                }
                related_pin : "A";
            }
            internal_power () {
                fall_power ("power_outputs_13_13") {
                    index_1("0.01, 0.01518242, 0.0230506, 0.03499636, 0.0531329, 0.08066861, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("-0.001830197849, -0.002287728261, -0.003067529961, -0.00438402745, -0.006580741705, -0.01021079203, -0.01617342951, -0.02593929742, -0.04191178158, -0.06802222505, -0.1106958881, -0.1804329757, -0.2943939113", \
                        "-0.001933411782, -0.002382982564, -0.003149530862, -0.004449018353, -0.006628445404, -0.01024364753, -0.01619451301, -0.02595295412, -0.04192038567, -0.06802800135, -0.110699346, -0.1804350169, -0.2943951587", \
                        "-0.002043680052, -0.002490269924, -0.003247829024, -0.004531642114, -0.006692196156, -0.01028902208, -0.01622612837, -0.02597289108, -0.04193350783, -0.06803568571, -0.1107042314, -0.1804383072, -0.2943968902", \
                        "-0.002151386992, -0.002600010844, -0.003355627671, -0.00462985397, -0.006773226983, -0.01035025472, -0.016269028, -0.02600180832, -0.04195195446, -0.06804725456, -0.1107117394, -0.1804424598, -0.2943997611", \
                        "-0.002245667828, -0.002701970479, -0.003462839636, -0.004736482743, -0.006869187121, -0.01042836606, -0.01632633675, -0.02604162827, -0.04197808182, -0.06806434589, -0.11072261, -0.1804492114, -0.2944038128", \
                        "-0.002322677897, -0.002788862545, -0.003560562161, -0.0048418229, -0.006973440018, -0.01052086677, -0.01640042167, -0.0260953642, -0.04201446396, -0.06808869684, -0.1107375019, -0.1804586667, -0.2944097311", \
                        "-0.002378183721, -0.002853694166, -0.003637581575, -0.004931831046, -0.007073256133, -0.01061902691, -0.01648593863, -0.02616227817, -0.04206337974, -0.068121166, -0.1107592917, -0.1804731204, -0.294418936", \
                        "-0.00241179848, -0.00289671212, -0.00369302312, -0.005002989765, -0.007159434006, -0.01071502019, -0.01658004915, -0.02624201931, -0.04212427848, -0.06816499179, -0.1107883863, -0.1804921839, -0.2944311216", \
                        "-0.002416916255, -0.002911447289, -0.003720714682, -0.005047325282, -0.007223025911, -0.01079609015, -0.01666981675, -0.02632904557, -0.04219568796, -0.06821901507, -0.1108258118, -0.1805169045, -0.2944468711", \
                        "-0.00236357877, -0.002870284995, -0.003696880975, -0.005044987724, -0.00724744, -0.01084927009, -0.01674828139, -0.02642066469, -0.04228521377, -0.06829279448, -0.1108809277, -0.1805547, -0.2944720252", \
                        "-0.002166051162, -0.002693093773, -0.003545577333, -0.004925680786, -0.00716594804, -0.01080917388, -0.0167508616, -0.02646113689, -0.04234820948, -0.06835948747, -0.1109382166, -0.1805975961, -0.2945017471", \
                        "-0.001696219519, -0.002253887315, -0.003150092852, -0.004585279871, -0.006888259078, -0.01060010362, -0.01661102428, -0.02638457355, -0.04232661665, -0.06837410846, -0.1109682096, -0.180628624, -0.2945261474", \
                        "-0.0005273334012, -0.001137276778, -0.002106257367, -0.003642211042, -0.006070563601, -0.009926262246, -0.01608413648, -0.02599580491, -0.04205518998, -0.06819828476, -0.1108616659, -0.1805658725, -0.2944894832");
                }
                rise_power ("power_outputs_13_13") {
                    index_1("0.01, 0.01518242, 0.0230506, 0.03499636, 0.0531329, 0.08066861, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("0.008620649717, 0.009247317026, 0.01026027234, 0.01189054452, 0.01452798004, 0.0188100953, 0.02577985797, 0.03714317515, 0.05568861413, 0.08597379669, 0.1354508684, 0.2162725674, 0.3482930241", \
                        "0.008530937662, 0.00915530098, 0.0101741783, 0.01181399048, 0.01446335999, 0.01875915525, 0.02574043792, 0.0371132951, 0.05566593408, 0.08595687664, 0.1354364683, 0.2162563673, 0.348269624", \
                        "0.008440541584, 0.009063122906, 0.01008381822, 0.0117290664, 0.01438847992, 0.01869705518, 0.02569291785, 0.03707711503, 0.055639474, 0.08593689656, 0.1354238682, 0.2162437673, 0.348266024", \
                        "0.008360477468, 0.008980556789, 0.009997328109, 0.01164248629, 0.0143065798, 0.01862415506, 0.02563297773, 0.03703319491, 0.05560779388, 0.08591619644, 0.1354076681, 0.2162311672, 0.3482534239", \
                        "0.008298035294, 0.008914190614, 0.00992541793, 0.01156485211, 0.01422629962, 0.01854747487, 0.02556511754, 0.03697811471, 0.05556675367, 0.08588559624, 0.1353842679, 0.216218567, 0.3482606237", \
                        "0.008260343036, 0.008874302344, 0.009876979656, 0.01150636983, 0.01415861934, 0.01847367458, 0.02549293724, 0.0369134944, 0.05551635336, 0.08584689592, 0.1353572676, 0.2161987667, 0.3482318234", \
                        "0.008259262641, 0.008866183943, 0.009859249252, 0.01147693942, 0.01411595892, 0.01841733416, 0.02542813682, 0.03684851397, 0.05545839292, 0.08580135548, 0.1353212672, 0.2161717663, 0.348203023", \
                        "0.008302570012, 0.008901967315, 0.009883404623, 0.01148563278, 0.01410677827, 0.0183883535, 0.02537989615, 0.0367869533, 0.05539395224, 0.08574825479, 0.1352744666, 0.2161393657, 0.3481688224", \
                        "0.008391975056, 0.008985018351, 0.009955565651, 0.0115447798, 0.01414619727, 0.01840473247, 0.02536999509, 0.0367545522, 0.05534373111, 0.08569425365, 0.1352222657, 0.2160853648, 0.3481058215", \
                        "0.008556277608, 0.009141634888, 0.01010140017, 0.0116736943, 0.01425527574, 0.0184869909, 0.02542111346, 0.03677057051, 0.05533076938, 0.08565735188, 0.1351736641, 0.2160457632, 0.3480104199", \
                        "0.008876387261, 0.009450746532, 0.0103939878, 0.0119445559, 0.0144946733, 0.01868786841, 0.02557645092, 0.0368756879, 0.0553883667, 0.08566274949, 0.1351484617, 0.2160169608, 0.3478178175", \
                        "0.009377738139, 0.009938723393, 0.01086196663, 0.0123848867, 0.01489715004, 0.01904318511, 0.02587038763, 0.03710320469, 0.05553686361, 0.0857498663, 0.1351898584, 0.2160187575, 0.3473282142", \
                        "0.01014206827, 0.01068611553, 0.01158347479, 0.01306989086, 0.01553272621, 0.01961432128, 0.02636844371, 0.03751450062, 0.05586139935, 0.08598062187, 0.1353248539, 0.2160709529, 0.3450206095");
                }
                related_pin : "B";
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_13_13") {
                    index_1("0.01, 0.01518242, 0.0230506, 0.03499636, 0.0531329, 0.08066861, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("0.0176631, 0.0197569, 0.0229939, 0.0279552, 0.0357494, 0.0482488, 0.0684902, 0.101274, 0.154728, 0.242164, 0.385268, 0.619574, 1.00298", \
                        "0.0190282, 0.0212641, 0.0246437, 0.0298556, 0.0378889, 0.0505571, 0.0709292, 0.103891, 0.157369, 0.244822, 0.387943, 0.622267, 1.00566", \
                        "0.0210251, 0.023421, 0.0270873, 0.0326403, 0.0410645, 0.054193, 0.0749188, 0.108192, 0.161815, 0.249263, 0.39238, 0.626717, 1.01011", \
                        "0.0235258, 0.026279, 0.0304229, 0.0364714, 0.0455527, 0.0592721, 0.0807422, 0.114498, 0.168418, 0.255879, 0.399003, 0.633311, 1.01668", \
                        "0.0266666, 0.0298149, 0.0344582, 0.0414112, 0.0514993, 0.066317, 0.0887419, 0.123482, 0.177902, 0.265419, 0.408546, 0.642856, 1.02627", \
                        "0.0300173, 0.0337863, 0.0393566, 0.0473043, 0.0588101, 0.0754895, 0.0996846, 0.136276, 0.191721, 0.279591, 0.422701, 0.657004, 1.04031", \
                        "0.0332167, 0.0378264, 0.0444667, 0.054035, 0.0675593, 0.0865738, 0.114207, 0.153672, 0.211211, 0.299958, 0.443103, 0.677382, 1.06069", \
                        "0.0360295, 0.0418207, 0.0502442, 0.0621034, 0.0784283, 0.100957, 0.131838, 0.175598, 0.23702, 0.327899, 0.471862, 0.70608, 1.08933", \
                        "0.0364304, 0.0434625, 0.0536102, 0.0680056, 0.0878261, 0.114628, 0.151499, 0.201318, 0.268294, 0.363372, 0.509223, 0.743817, 1.12702", \
                        "0.0343531, 0.0431609, 0.0558604, 0.0735959, 0.097973, 0.130876, 0.174581, 0.233618, 0.311804, 0.41574, 0.567321, 0.804502, 1.18779", \
                        "0.0266377, 0.0379535, 0.0543939, 0.0775807, 0.109333, 0.152055, 0.2098, 0.286031, 0.379815, 0.499436, 0.663473, 0.908246, 1.29492", \
                        "0.00603076, 0.0200179, 0.0405931, 0.0699099, 0.110426, 0.164965, 0.236877, 0.330734, 0.451224, 0.59709, 0.786154, 1.04986, 1.44717", \
                        "-0.0376438, -0.0200221, 0.00543279, 0.0423164, 0.095094, 0.168078, 0.26626, 0.395457, 0.548214, 0.725919, 0.947155, 1.24338, 1.66632");
                }
                cell_rise ("del_1_13_13") {
                    index_1("0.01, 0.01518242, 0.0230506, 0.03499636, 0.0531329, 0.08066861, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("0.0204926, 0.0232946, 0.0277113, 0.0346676, 0.0456502, 0.0632672, 0.0918839, 0.138733, 0.216523, 0.345064, 0.55863, 0.921296, 1.5519", \
                        "0.0226145, 0.0253679, 0.0297431, 0.0366927, 0.0477676, 0.0655093, 0.0942946, 0.141416, 0.219502, 0.348048, 0.561703, 0.924214, 1.5549", \
                        "0.0259379, 0.0287619, 0.0331633, 0.0400956, 0.0511748, 0.0690182, 0.0979642, 0.1453, 0.223655, 0.35228, 0.566014, 0.928487, 1.55925", \
                        "0.0307817, 0.0337516, 0.0383713, 0.0455305, 0.0567584, 0.0746622, 0.103751, 0.151313, 0.229978, 0.35872, 0.572525, 0.935125, 1.56586", \
                        "0.0374583, 0.0407673, 0.0458663, 0.0534695, 0.0652484, 0.0836008, 0.113404, 0.162105, 0.242159, 0.371181, 0.584847, 0.947533, 1.57844", \
                        "0.0460768, 0.0501727, 0.0561736, 0.0647147, 0.0774456, 0.0970535, 0.128775, 0.179763, 0.261022, 0.390475, 0.604342, 0.966943, 1.59788", \
                        "0.0579047, 0.0628272, 0.0700118, 0.0803276, 0.0946863, 0.115695, 0.147719, 0.199553, 0.282421, 0.412542, 0.626375, 0.989399, 1.62031", \
                        "0.0723804, 0.078597, 0.0874034, 0.0995652, 0.116798, 0.140532, 0.174593, 0.227152, 0.311612, 0.443523, 0.657439, 1.02046, 1.6514", \
                        "0.0890733, 0.0968256, 0.107899, 0.123182, 0.143743, 0.172234, 0.211166, 0.270578, 0.36168, 0.496468, 0.71127, 1.07416, 1.70525", \
                        "0.111755, 0.12149, 0.13538, 0.154754, 0.18106, 0.215935, 0.266096, 0.337729, 0.437213, 0.577941, 0.795264, 1.15814, 1.78911", \
                        "0.144859, 0.157251, 0.175102, 0.19999, 0.233667, 0.27861, 0.337216, 0.419781, 0.535264, 0.691425, 0.916695, 1.28237, 1.91306", \
                        "0.185374, 0.200605, 0.222802, 0.254195, 0.297248, 0.354797, 0.431893, 0.532184, 0.665167, 0.841376, 1.08351, 1.45661, 2.0882", \
                        "0.238026, 0.256148, 0.282905, 0.321171, 0.374271, 0.44574, 0.540735, 0.669959, 0.84044, 1.0502, 1.31578, 1.70569, 2.34508");
                }
                fall_transition ("del_1_13_13") {
                    index_1("0.01, 0.01518242, 0.0230506, 0.03499636, 0.0531329, 0.08066861, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("0.0115505, 0.0139927, 0.0179535, 0.024485, 0.0352224, 0.0530361, 0.082498, 0.132071, 0.216586, 0.363765, 0.607189, 1.15599, 1.85345", \
                        "0.012048, 0.0145365, 0.0186098, 0.0251287, 0.0357832, 0.0535306, 0.0829062, 0.132263, 0.216736, 0.363785, 0.607232, 1.15604, 1.85332", \
                        "0.0131071, 0.0157082, 0.019685, 0.0262857, 0.0370162, 0.054686, 0.0840298, 0.13313, 0.217285, 0.363947, 0.607253, 1.15606, 1.85338", \
                        "0.0148092, 0.0174199, 0.0216147, 0.0283496, 0.0390244, 0.0567539, 0.085917, 0.134558, 0.218092, 0.364262, 0.60722, 1.15607, 1.85337", \
                        "0.0172613, 0.0201624, 0.0247032, 0.0315483, 0.0425631, 0.0602099, 0.0891951, 0.137078, 0.219587, 0.364862, 0.60736, 1.15605, 1.85337", \
                        "0.0213033, 0.0244087, 0.0290298, 0.0364723, 0.0479629, 0.0659366, 0.0951975, 0.14206, 0.223054, 0.366431, 0.607756, 1.15612, 1.85342", \
                        "0.0267437, 0.0302817, 0.0357019, 0.0435984, 0.0559108, 0.0752869, 0.104741, 0.151199, 0.229451, 0.3698, 0.608833, 1.15624, 1.85339", \
                        "0.0347261, 0.0391397, 0.0453941, 0.0545828, 0.0678794, 0.0874676, 0.117827, 0.164215, 0.240854, 0.377378, 0.612228, 1.15723, 1.85337", \
                        "0.0440624, 0.0493577, 0.057072, 0.0677587, 0.0830378, 0.105518, 0.137627, 0.184199, 0.258434, 0.390379, 0.61956, 1.15999, 1.85402", \
                        "0.0577294, 0.0643235, 0.0737358, 0.0869274, 0.104825, 0.12993, 0.165975, 0.216656, 0.291531, 0.419038, 0.639239, 1.16973, 1.85738", \
                        "0.0781661, 0.0870926, 0.099837, 0.117499, 0.141927, 0.175541, 0.220064, 0.273873, 0.34921, 0.469056, 0.680728, 1.19567, 1.8701", \
                        "0.10623, 0.11771, 0.134104, 0.157328, 0.188479, 0.229878, 0.284105, 0.353081, 0.436764, 0.55974, 0.767893, 1.25626, 1.90808", \
                        "0.148977, 0.164231, 0.186561, 0.219446, 0.264604, 0.326543, 0.404428, 0.481207, 0.568001, 0.682278, 0.900853, 1.3586, 1.98872");
                }
                rise_transition ("del_1_13_13") {
                    index_1("0.01, 0.01518242, 0.0230506, 0.03499636, 0.0531329, 0.08066861, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("0.0141022, 0.0173116, 0.0226458, 0.03155, 0.0464581, 0.0718711, 0.115982, 0.191371, 0.333103, 0.531703, 0.852184, 1.37604, 2.23261", \
                        "0.0143982, 0.0175077, 0.0227672, 0.0315829, 0.0465063, 0.0720367, 0.116321, 0.191825, 0.333469, 0.531957, 0.852176, 1.37653, 2.23253", \
                        "0.01531, 0.0182469, 0.0233085, 0.0318905, 0.0466432, 0.0721155, 0.11654, 0.192188, 0.333808, 0.532164, 0.852158, 1.37641, 2.23252", \
                        "0.0170134, 0.0199084, 0.0247964, 0.0330846, 0.0474213, 0.0725536, 0.116833, 0.192608, 0.334149, 0.532429, 0.852148, 1.37624, 2.23251", \
                        "0.0200032, 0.0228444, 0.0275902, 0.0356204, 0.0496887, 0.0748187, 0.1195, 0.195809, 0.336698, 0.53403, 0.852492, 1.37617, 2.23261", \
                        "0.0245331, 0.0274582, 0.0323571, 0.0403065, 0.0544466, 0.0802196, 0.125777, 0.201524, 0.340645, 0.535806, 0.852985, 1.37645, 2.23252", \
                        "0.0309623, 0.0343902, 0.0396233, 0.0476237, 0.0610417, 0.0852243, 0.129534, 0.204836, 0.343789, 0.538171, 0.85399, 1.37624, 2.23242", \
                        "0.0393669, 0.0431528, 0.0488884, 0.0580409, 0.0719472, 0.0949014, 0.137072, 0.210679, 0.348077, 0.541734, 0.856012, 1.37727, 2.23253", \
                        "0.0501672, 0.0549801, 0.0619264, 0.0721255, 0.0880904, 0.112755, 0.157669, 0.232333, 0.366222, 0.553556, 0.860917, 1.3777, 2.23259", \
                        "0.0643825, 0.0708421, 0.0801865, 0.0932858, 0.1122, 0.144369, 0.194558, 0.269264, 0.396748, 0.573345, 0.871288, 1.38143, 2.23287", \
                        "0.0853745, 0.0938045, 0.106161, 0.123695, 0.147443, 0.181013, 0.234365, 0.322782, 0.444503, 0.617024, 0.902069, 1.3952, 2.23702", \
                        "0.110638, 0.121746, 0.138231, 0.161463, 0.19453, 0.239059, 0.298826, 0.395454, 0.512062, 0.677299, 0.9515, 1.42581, 2.24989", \
                        "0.141412, 0.155767, 0.176897, 0.206669, 0.247547, 0.30566, 0.397263, 0.504904, 0.626836, 0.786261, 1.03694, 1.4819, 2.2803");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_13_13") {
                    index_1("0.01, 0.01518242, 0.0230506, 0.03499636, 0.0531329, 0.08066861, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("0.0208551, 0.0228012, 0.0258416, 0.0306294, 0.0382643, 0.0506142, 0.0707012, 0.103422, 0.156872, 0.244309, 0.387404, 0.621711, 1.00514", \
                        "0.0222617, 0.0242729, 0.0274047, 0.032326, 0.0400929, 0.0525355, 0.0726889, 0.10549, 0.158972, 0.246414, 0.389536, 0.623863, 1.00725", \
                        "0.0242902, 0.0263955, 0.0296791, 0.0347733, 0.0427413, 0.055407, 0.0757323, 0.108696, 0.162262, 0.249724, 0.392856, 0.627168, 1.01061", \
                        "0.0270342, 0.0293229, 0.0328551, 0.0382193, 0.0465243, 0.0594991, 0.0801914, 0.113402, 0.167137, 0.254648, 0.397806, 0.632133, 1.01556", \
                        "0.0306268, 0.0331345, 0.0369721, 0.0428423, 0.0517377, 0.0652897, 0.0865239, 0.120226, 0.174263, 0.261876, 0.405067, 0.639445, 1.02287", \
                        "0.034803, 0.0377764, 0.0422421, 0.0487842, 0.0585034, 0.073162, 0.095362, 0.130064, 0.184776, 0.272673, 0.415942, 0.650322, 1.03383", \
                        "0.0391828, 0.0427781, 0.0480822, 0.0558795, 0.06712, 0.0832683, 0.107468, 0.143969, 0.200015, 0.288538, 0.432016, 0.66652, 1.04999", \
                        "0.0436839, 0.0483149, 0.0551125, 0.0648081, 0.0783418, 0.0973242, 0.123902, 0.162949, 0.221371, 0.311317, 0.455431, 0.690064, 1.07364", \
                        "0.0458867, 0.0515938, 0.0599752, 0.0719431, 0.0885423, 0.111103, 0.142451, 0.186042, 0.248102, 0.340678, 0.486118, 0.721316, 1.10508", \
                        "0.0460941, 0.0534999, 0.0642222, 0.0792774, 0.100077, 0.128188, 0.165527, 0.216269, 0.285971, 0.38436, 0.533492, 0.770395, 1.15468", \
                        "0.0410329, 0.0510163, 0.0655262, 0.0859586, 0.113822, 0.151097, 0.20122, 0.267397, 0.351147, 0.459772, 0.616505, 0.858183, 1.24478", \
                        "0.0223724, 0.0353569, 0.0543493, 0.0811954, 0.117962, 0.166894, 0.23066, 0.313098, 0.418933, 0.549876, 0.722824, 0.975981, 1.36935", \
                        "-0.0188604, -0.00218105, 0.0220694, 0.0573898, 0.10715, 0.174902, 0.264633, 0.380902, 0.519182, 0.676979, 0.873805, 1.14727, 1.55519");
                }
                cell_rise ("del_1_13_13") {
                    index_1("0.01, 0.01518242, 0.0230506, 0.03499636, 0.0531329, 0.08066861, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("0.0292848, 0.0318581, 0.0359841, 0.0426325, 0.0533437, 0.0707586, 0.0992248, 0.146042, 0.223748, 0.352243, 0.565921, 0.928586, 1.55941", \
                        "0.0314464, 0.0340301, 0.0381915, 0.0448756, 0.0556492, 0.0731513, 0.101739, 0.148778, 0.226682, 0.355175, 0.568857, 0.931638, 1.56233", \
                        "0.0350153, 0.0376162, 0.0417773, 0.0484778, 0.0593082, 0.0768844, 0.10558, 0.152774, 0.230943, 0.35943, 0.573157, 0.935863, 1.56662", \
                        "0.0404658, 0.0431841, 0.0474291, 0.0542547, 0.0651424, 0.0827854, 0.111593, 0.158966, 0.237336, 0.365914, 0.579641, 0.942388, 1.57316", \
                        "0.0482988, 0.0511446, 0.0556772, 0.0628545, 0.0740998, 0.0921899, 0.121703, 0.170138, 0.249751, 0.378503, 0.592155, 0.955037, 1.58587", \
                        "0.059079, 0.0622911, 0.0673492, 0.0751461, 0.0871307, 0.10652, 0.137839, 0.188316, 0.2689, 0.397924, 0.611704, 0.974424, 1.60533", \
                        "0.0737856, 0.0776568, 0.083546, 0.0922751, 0.105499, 0.125453, 0.157189, 0.208575, 0.290706, 0.420273, 0.634107, 0.996883, 1.6277", \
                        "0.0920581, 0.0966117, 0.103616, 0.114111, 0.129407, 0.151536, 0.184407, 0.236632, 0.320417, 0.451545, 0.665261, 1.02816, 1.65899", \
                        "0.11406, 0.119727, 0.12825, 0.140702, 0.159015, 0.185215, 0.222607, 0.281293, 0.371142, 0.504894, 0.719357, 1.08211, 1.71296", \
                        "0.143367, 0.150568, 0.161444, 0.177371, 0.200019, 0.232406, 0.280709, 0.350043, 0.447452, 0.586807, 0.803553, 1.16617, 1.79706", \
                        "0.185626, 0.194822, 0.208694, 0.229081, 0.25826, 0.298662, 0.35398, 0.434334, 0.547258, 0.70114, 0.925476, 1.29085, 1.92129", \
                        "0.236219, 0.247814, 0.265413, 0.291425, 0.328568, 0.381072, 0.45315, 0.549156, 0.678839, 0.852293, 1.0928, 1.46538, 2.09674", \
                        "0.299278, 0.313422, 0.335017, 0.367127, 0.413418, 0.477916, 0.567839, 0.692036, 0.857835, 1.06264, 1.32577, 1.71486, 2.35375");
                }
                fall_transition ("del_1_13_13") {
                    index_1("0.01, 0.01518242, 0.0230506, 0.03499636, 0.0531329, 0.08066861, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("0.0111467, 0.0135734, 0.0175476, 0.0240993, 0.0348748, 0.0526838, 0.0821892, 0.131873, 0.216603, 0.363768, 0.607178, 1.15602, 1.85327", \
                        "0.01148, 0.0139181, 0.0178838, 0.024413, 0.0351293, 0.0529073, 0.0824066, 0.132023, 0.216685, 0.363767, 0.607202, 1.15604, 1.85343", \
                        "0.0121389, 0.0145308, 0.0184705, 0.0250225, 0.0357218, 0.0534298, 0.0828648, 0.132161, 0.216718, 0.363851, 0.607212, 1.15603, 1.85338", \
                        "0.0132468, 0.0156589, 0.0196442, 0.0261499, 0.0367699, 0.0544322, 0.0837112, 0.133071, 0.217076, 0.363982, 0.607232, 1.15603, 1.85338", \
                        "0.0151034, 0.0175898, 0.0216204, 0.0280441, 0.0387445, 0.0562465, 0.0854369, 0.134004, 0.217927, 0.364294, 0.607269, 1.1561, 1.85337", \
                        "0.018213, 0.0207, 0.0248003, 0.0314379, 0.0421037, 0.0594628, 0.0884559, 0.136766, 0.21945, 0.365079, 0.607466, 1.15611, 1.85339", \
                        "0.0228365, 0.0256295, 0.0299957, 0.0367624, 0.0476513, 0.0655451, 0.0941452, 0.141659, 0.222935, 0.366819, 0.608091, 1.15619, 1.85346", \
                        "0.0300938, 0.0332809, 0.0381666, 0.0456312, 0.0568679, 0.074393, 0.102901, 0.14935, 0.22899, 0.370754, 0.60979, 1.15667, 1.85344", \
                        "0.0387483, 0.0425221, 0.048189, 0.0565294, 0.069116, 0.0882066, 0.117487, 0.163369, 0.240127, 0.377914, 0.613429, 1.15806, 1.85374", \
                        "0.0519464, 0.0564065, 0.0631025, 0.0729598, 0.0872678, 0.107801, 0.139096, 0.186413, 0.262103, 0.395246, 0.624039, 1.16279, 1.85536", \
                        "0.073631, 0.0796414, 0.0884162, 0.101198, 0.119621, 0.145939, 0.183358, 0.232732, 0.305995, 0.429034, 0.647873, 1.17578, 1.86142", \
                        "0.103093, 0.110614, 0.12209, 0.138588, 0.161788, 0.193382, 0.23601, 0.294771, 0.372867, 0.494562, 0.704685, 1.20931, 1.88042", \
                        "0.148577, 0.158593, 0.174061, 0.197707, 0.232171, 0.279718, 0.341513, 0.405352, 0.480488, 0.587495, 0.793871, 1.27127, 1.92211");
                }
                rise_transition ("del_1_13_13") {
                    index_1("0.01, 0.01518242, 0.0230506, 0.03499636, 0.0531329, 0.08066861, 0.1224745, 0.1859459, 0.2823108, 0.4286161, 0.6507428, 0.9879849, 1.5");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("0.0207228, 0.0240129, 0.0294155, 0.0383507, 0.0533592, 0.0789144, 0.123057, 0.19846, 0.340207, 0.538783, 0.859276, 1.38375, 2.23999", \
                        "0.0207995, 0.0240648, 0.0294541, 0.038404, 0.0534348, 0.0790826, 0.123419, 0.198903, 0.340576, 0.539001, 0.859315, 1.38373, 2.24001", \
                        "0.0212305, 0.0244313, 0.0297095, 0.0385515, 0.0534874, 0.0792016, 0.123657, 0.199229, 0.340882, 0.539241, 0.859274, 1.38382, 2.23984", \
                        "0.0224496, 0.0255852, 0.0307195, 0.0393625, 0.0540914, 0.0795318, 0.123949, 0.199644, 0.341241, 0.539483, 0.859517, 1.38398, 2.23995", \
                        "0.0247629, 0.0278752, 0.0329808, 0.041498, 0.0560799, 0.0817765, 0.126664, 0.202806, 0.343772, 0.54106, 0.859684, 1.38359, 2.23998", \
                        "0.0287954, 0.032035, 0.0370805, 0.045721, 0.0607013, 0.0871672, 0.132912, 0.208397, 0.347548, 0.54276, 0.86028, 1.38383, 2.23995", \
                        "0.0349275, 0.0381908, 0.0435278, 0.0521359, 0.0661632, 0.0913316, 0.136384, 0.21158, 0.350647, 0.545085, 0.861068, 1.38356, 2.2399", \
                        "0.0428499, 0.0467714, 0.0527552, 0.0617773, 0.0761967, 0.100073, 0.143216, 0.217157, 0.354825, 0.548581, 0.862937, 1.38409, 2.23991", \
                        "0.0540402, 0.0586753, 0.0652875, 0.0759541, 0.0917744, 0.117579, 0.163588, 0.237995, 0.372505, 0.560088, 0.867752, 1.3851, 2.23999", \
                        "0.0700176, 0.0755905, 0.084341, 0.0965769, 0.116876, 0.149634, 0.199586, 0.274332, 0.401879, 0.579359, 0.877943, 1.38831, 2.24032", \
                        "0.0922, 0.0999801, 0.111314, 0.127699, 0.150514, 0.185113, 0.239075, 0.326474, 0.449342, 0.622016, 0.908159, 1.40221, 2.24438", \
                        "0.119498, 0.129774, 0.144927, 0.167209, 0.199278, 0.243213, 0.302031, 0.39872, 0.515286, 0.681587, 0.957029, 1.43326, 2.25711", \
                        "0.151235, 0.164823, 0.184016, 0.212882, 0.253321, 0.311053, 0.401787, 0.508522, 0.629455, 0.789598, 1.04137, 1.48817, 2.28714");
                }
            }
        }
    }
}
