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
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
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
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1("5644.719256, 13011.41657, 29992.03037, 69133.41685, 159356.5209, 367326.0414, 846707.8883");
                    index_2("0.0005, 0.001335165, 0.003565333, 0.009520618, 0.0254232, 0.06788835, 0.1812843");
                    values("4829.94, 5539.42, 7596.74, 12996.4, 27512.7, 66549.5, 170311", \
                        "9252.12, 10533.6, 12588, 18024.9, 32637.3, 71482.5, 175479", \
                        "17309, 19912.6, 23601.7, 29319.2, 43910.9, 82986.9, 186904", \
                        "29702.2, 35798.4, 44431.4, 54788.7, 69751, 108619, 212389", \
                        "44508.2, 58466.5, 78421.8, 102408, 128489, 167677, 271441", \
                        "51559.8, 81871.9, 126704, 181628, 241685, 304025, 407787", \
                        "19283.7, 78831.3, 173242, 295320, 432330, 575605, 722272");
                }
                cell_rise ("del_1_7_7") {
                    index_1("5644.719256, 13011.41657, 29992.03037, 69133.41685, 159356.5209, 367326.0414, 846707.8883");
                    index_2("0.0005, 0.001335165, 0.003565333, 0.009520618, 0.0254232, 0.06788835, 0.1812843");
                    values("13960, 20441.2, 37361.9, 81994.8, 200794, 517853, 1364400", \
                        "18917, 25379.6, 42314.6, 87025.2, 205888, 522970, 1369550", \
                        "30209.5, 36626.3, 53538.5, 98293.8, 217261, 534407, 1381020", \
                        "56205.6, 62721, 79560.4, 124290, 243301, 560549, 1407210", \
                        "107521, 120560, 139944, 184569, 303537, 620821, 1467540", \
                        "200110, 228548, 270369, 323669, 442421, 759614, 1606360", \
                        "366934, 423608, 512377, 626236, 763375, 1080150, 1926720");
                }
                fall_transition ("del_1_7_7") {
                    index_1("5644.719256, 13011.41657, 29992.03037, 69133.41685, 159356.5209, 367326.0414, 846707.8883");
                    index_2("0.0005, 0.001335165, 0.003565333, 0.009520618, 0.0254232, 0.06788835, 0.1812843");
                    values("2193.59, 3182.92, 5796.65, 13797.9, 35419.4, 93232.5, 247607", \
                        "3065.5, 3825.24, 6168.81, 13790.1, 35419.4, 93231.9, 247611", \
                        "7121.89, 7604.48, 8264.6, 14284, 35420.9, 93231.5, 247611", \
                        "16614.4, 17512.2, 18508.4, 20137.1, 35993.3, 93233, 247608", \
                        "39126.5, 41238.1, 43211.9, 44628.4, 48876.9, 93892.7, 247610", \
                        "86884.3, 93633.5, 99676.4, 103365, 105218, 119452, 247860", \
                        "176061, 198032, 221052, 235956, 242405, 244782, 295525");
                }
                rise_transition ("del_1_7_7") {
                    index_1("5644.719256, 13011.41657, 29992.03037, 69133.41685, 159356.5209, 367326.0414, 846707.8883");
                    index_2("0.0005, 0.001335165, 0.003565333, 0.009520618, 0.0254232, 0.06788835, 0.1812843");
                    values("11809.7, 20701.7, 44547.3, 108199, 278170, 732039, 1944010", \
                        "11817.5, 20702.1, 44545.5, 108198, 278170, 732038, 1944010", \
                        "11845.1, 20713.6, 44544.8, 108198, 278170, 732038, 1944010", \
                        "15877.3, 22057.1, 44541.5, 108203, 278167, 732039, 1944010", \
                        "35098, 37046.1, 49757.3, 108199, 278170, 732039, 1944010", \
                        "78856, 84396.3, 89613.5, 120726, 278171, 732038, 1944010", \
                        "163504, 181370, 199837, 212372, 301863, 732038, 1944010");
                }
            }
        }
    }
}
