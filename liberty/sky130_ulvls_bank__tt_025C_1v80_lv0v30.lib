library ("sky130_ulvls_bank__tt_025C_1v80_lv0v30") {
    /* the sky130_ulvls bank macros, each characterised on its own R+C netlist (scripts/char/bank_char.py, scripts/char/bank_lib.py).
       Numbers rounded to 4 significant digits. Slews 20-80 %, delays 50-50 %. */
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_cell_leakage_power : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_inout_pin_cap : 0;
    default_fanout_load : 1;
    default_max_transition : 4e+05;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    voltage_map ("VPWR", 1.8);
    voltage_map ("VDDL", 0.3);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VNB", 0);
    operating_conditions ("tt_025C_1v80_lv0v30") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
        tree_type : balanced_tree;
    }
    default_operating_conditions : "tt_025C_1v80_lv0v30";
    lu_table_template ("ulvls_del_a") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
        index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
    }
    power_lut_template ("ulvls_pwr_a") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
        index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
    }
    lu_table_template ("ulvls_del_sleep") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.02, 0.1, 0.4, 1.2, 3");
        index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
    }
    power_lut_template ("ulvls_pwr_sleep") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.02, 0.1, 0.4, 1.2, 3");
        index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
    }
    type ("ulvls_bus8") {
        base_type : array;
        data_type : bit;
        bit_width : 8;
        bit_from : 7;
        bit_to : 0;
        downto : true;
    }
    type ("ulvls_bus32") {
        base_type : array;
        data_type : bit;
        bit_width : 32;
        bit_from : 31;
        bit_to : 0;
        downto : true;
    }
    cell ("sky130_ulvls__bank8") {
        /* 8 x sky130_ulvls__lsbuf_rwcm_1, characterised on the macro's own R+C netlist (bits [0, 7]) */
        area : 300.3;
        is_level_shifter : true;
        level_shifter_type : LH;
        input_voltage_range (0.27, 0.36);
        output_voltage_range (1.6, 1.8);
        dont_touch : true;
        dont_use : true;
        cell_leakage_power : 4.077;
        pg_pin ("VDDL") {
            pg_type : primary_power;
            voltage_name : "VDDL";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
            std_cell_main_rail : true;
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        bus ("A") {
            bus_type : "ulvls_bus8";
            direction : input;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            capacitance : 0.003863;
            rise_capacitance : 0.003981;
            fall_capacitance : 0.003745;
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
            max_transition : 4e+05;
        }
        bus ("X") {
            bus_type : "ulvls_bus8";
            direction : output;
            function : "A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            power_down_function : "(!VDDL+!VPWR+VGND)";
            max_capacitance : 0.05;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("ulvls_del_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("971, 971.2, 971.6, 972.8, 975.1", \
                            "1515, 1515, 1516, 1517, 1519", \
                            "6482, 6483, 6484, 6485, 6489", \
                            "2.267e+04, 2.267e+04, 2.267e+04, 2.268e+04, 2.268e+04", \
                            "1.004e+05, 1.004e+05, 1.004e+05, 1.004e+05, 1.004e+05");
                }
                cell_fall ("ulvls_del_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("3521, 3521, 3522, 3524, 3528", \
                            "3927, 3927, 3928, 3930, 3934", \
                            "7360, 7360, 7362, 7364, 7368", \
                            "9243, 9243, 9244, 9247, 9252", \
                            "-4.81e+04, -4.81e+04, -4.81e+04, -4.81e+04, -4.808e+04");
                }
                rise_transition ("ulvls_del_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("2.804, 2.913, 3.198, 3.953, 5.498", \
                            "2.775, 2.885, 3.168, 3.921, 5.45", \
                            "4.636, 4.789, 5.194, 6.245, 8.466", \
                            "8.345, 8.624, 9.323, 11.15, 15.04", \
                            "12.2, 12.63, 13.71, 16.54, 22.71");
                }
                fall_transition ("ulvls_del_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("6.821, 7.028, 7.535, 8.83, 11.39", \
                            "6.794, 6.998, 7.503, 8.796, 11.35", \
                            "6.747, 6.948, 7.449, 8.729, 11.27", \
                            "8.253, 8.509, 9.139, 10.75, 14.01", \
                            "11.78, 12.17, 13.13, 15.67, 21");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("ulvls_pwr_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("0.2853, 0.284, 0.281, 0.2744, 0.2644", \
                            "0.2769, 0.2756, 0.2726, 0.266, 0.2561", \
                            "0.758, 0.7573, 0.7555, 0.7508, 0.7409", \
                            "4.907, 4.908, 4.91, 4.914, 4.921", \
                            "24.03, 24.03, 24.04, 24.06, 24.09");
                }
                fall_power ("ulvls_pwr_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("1.192, 1.192, 1.192, 1.191, 1.187", \
                            "1.179, 1.179, 1.179, 1.178, 1.174", \
                            "1.154, 1.154, 1.154, 1.153, 1.149", \
                            "1.935, 1.935, 1.936, 1.938, 1.939", \
                            "7.623, 7.625, 7.629, 7.638, 7.655");
                }
            }
        }
    }
    cell ("sky130_ulvls__bank8_iso") {
        /* 8 x sky130_ulvls__lsbuf_rwcm_iso_1, characterised on the macro's own R+C netlist (bits [0, 7]) */
        area : 340.3;
        is_level_shifter : true;
        level_shifter_type : LH;
        input_voltage_range (0.27, 0.38);
        output_voltage_range (1.6, 1.8);
        is_isolation_cell : true;
        dont_touch : true;
        dont_use : true;
        cell_leakage_power : 2.075;
        pg_pin ("VDDL") {
            pg_type : primary_power;
            voltage_name : "VDDL";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
            std_cell_main_rail : true;
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        bus ("A") {
            bus_type : "ulvls_bus8";
            direction : input;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            capacitance : 0.004155;
            rise_capacitance : 0.004252;
            fall_capacitance : 0.004059;
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
            max_transition : 4e+05;
            isolation_cell_data_pin : true;
        }
        pin ("SLEEP") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.03157;
            rise_capacitance : 0.03275;
            fall_capacitance : 0.0304;
            isolation_cell_enable_pin : true;
            max_transition : 3;
        }
        bus ("X") {
            bus_type : "ulvls_bus8";
            direction : output;
            function : "(A&!SLEEP)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            power_down_function : "(!VPWR+VGND)";
            max_capacitance : 0.05;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("ulvls_del_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("1140, 1140, 1142, 1142, 1144", \
                            "1685, 1685, 1686, 1686, 1690", \
                            "6776, 6776, 6777, 6778, 6781", \
                            "2.33e+04, 2.33e+04, 2.33e+04, 2.331e+04, 2.332e+04", \
                            "1.015e+05, 1.015e+05, 1.015e+05, 1.015e+05, 1.015e+05");
                }
                cell_fall ("ulvls_del_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("4122, 4122, 4123, 4126, 4130", \
                            "4519, 4519, 4520, 4522, 4526", \
                            "7900, 7900, 7901, 7903, 7907", \
                            "9896, 9898, 9898, 9900, 9906", \
                            "-4.655e+04, -4.654e+04, -4.654e+04, -4.654e+04, -4.654e+04");
                }
                rise_transition ("ulvls_del_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("3.371, 3.478, 3.752, 4.513, 6.127", \
                            "3.348, 3.454, 3.727, 4.482, 6.092", \
                            "5.099, 5.24, 5.597, 6.574, 8.674", \
                            "10.03, 10.28, 10.93, 12.67, 16.45", \
                            "15.43, 15.85, 16.89, 19.69, 25.87");
                }
                fall_transition ("ulvls_del_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("8.339, 8.526, 9.007, 10.25, 12.78", \
                            "8.296, 8.486, 8.959, 10.21, 12.71", \
                            "8.184, 8.371, 8.84, 10.06, 12.55", \
                            "9.704, 9.927, 10.49, 11.97, 15", \
                            "14.21, 14.56, 15.46, 17.8, 22.76");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("ulvls_pwr_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("0.3354, 0.334, 0.3306, 0.3227, 0.3108", \
                            "0.3296, 0.3282, 0.3248, 0.317, 0.305", \
                            "0.7009, 0.6998, 0.6972, 0.6904, 0.6774", \
                            "4.239, 4.239, 4.24, 4.241, 4.242", \
                            "23.89, 23.89, 23.89, 23.91, 23.93");
                }
                fall_power ("ulvls_pwr_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("1.396, 1.395, 1.395, 1.392, 1.386", \
                            "1.379, 1.379, 1.378, 1.376, 1.369", \
                            "1.332, 1.332, 1.331, 1.329, 1.322", \
                            "1.99, 1.99, 1.99, 1.989, 1.985", \
                            "6.979, 6.98, 6.982, 6.987, 6.996");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("ulvls_del_sleep") {
                    index_1 ("0.02, 0.1, 0.4, 1.2, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("1230, 1230, 1230, 1232, 1234", \
                            "1222, 1222, 1222, 1224, 1226", \
                            "1215, 1215, 1216, 1217, 1219", \
                            "1213, 1213, 1214, 1214, 1217", \
                            "1213, 1214, 1214, 1215, 1218");
                }
                cell_fall ("ulvls_del_sleep") {
                    index_1 ("0.02, 0.1, 0.4, 1.2, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("0.7287, 0.7589, 0.8185, 0.9405, 1.171", \
                            "0.7568, 0.7868, 0.8464, 0.9684, 1.199", \
                            "0.8394, 0.8693, 0.9288, 1.05, 1.281", \
                            "0.9487, 0.9787, 1.038, 1.16, 1.391", \
                            "1.02, 1.05, 1.109, 1.232, 1.462");
                }
                rise_transition ("ulvls_del_sleep") {
                    index_1 ("0.02, 0.1, 0.4, 1.2, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("3.049, 3.148, 3.412, 4.136, 5.655", \
                            "3.053, 3.152, 3.416, 4.14, 5.659", \
                            "3.056, 3.155, 3.419, 4.143, 5.668", \
                            "3.057, 3.157, 3.42, 4.143, 5.667", \
                            "3.057, 3.156, 3.42, 4.146, 5.666");
                }
                fall_transition ("ulvls_del_sleep") {
                    index_1 ("0.02, 0.1, 0.4, 1.2, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("0.1021, 0.1204, 0.1588, 0.2518, 0.4711", \
                            "0.1021, 0.1203, 0.1589, 0.2517, 0.471", \
                            "0.1021, 0.1204, 0.1589, 0.2518, 0.471", \
                            "0.1023, 0.1205, 0.1588, 0.2517, 0.471", \
                            "0.1024, 0.1207, 0.1593, 0.2523, 0.4716");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("ulvls_pwr_sleep") {
                    index_1 ("0.02, 0.1, 0.4, 1.2, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("0.3348, 0.3333, 0.3299, 0.3223, 0.3111", \
                            "0.3338, 0.3323, 0.3289, 0.3212, 0.3101", \
                            "0.3338, 0.3323, 0.3289, 0.3212, 0.3101", \
                            "0.3354, 0.3339, 0.3305, 0.3229, 0.3117", \
                            "0.3406, 0.3391, 0.3357, 0.328, 0.3168");
                }
                fall_power ("ulvls_pwr_sleep") {
                    index_1 ("0.02, 0.1, 0.4, 1.2, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("0.06422, 0.06418, 0.06418, 0.06422, 0.06419", \
                            "0.06442, 0.06437, 0.06435, 0.06439, 0.06436", \
                            "0.06334, 0.06329, 0.06327, 0.06331, 0.06328", \
                            "0.0637, 0.06344, 0.06364, 0.06355, 0.06352", \
                            "0.06795, 0.06788, 0.0679, 0.06787, 0.06785");
                }
            }
        }
    }
    cell ("sky130_ulvls__bank32") {
        /* 32 x sky130_ulvls__lsbuf_rwcm_1, characterised on the macro's own R+C netlist (bits [0, 31]) */
        area : 1201;
        is_level_shifter : true;
        level_shifter_type : LH;
        input_voltage_range (0.27, 0.36);
        output_voltage_range (1.6, 1.8);
        dont_touch : true;
        dont_use : true;
        cell_leakage_power : 16.31;
        pg_pin ("VDDL") {
            pg_type : primary_power;
            voltage_name : "VDDL";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
            std_cell_main_rail : true;
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        bus ("A") {
            bus_type : "ulvls_bus32";
            direction : input;
            related_power_pin : "VDDL";
            related_ground_pin : "VGND";
            capacitance : 0.003863;
            rise_capacitance : 0.003981;
            fall_capacitance : 0.003745;
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
            max_transition : 4e+05;
        }
        bus ("X") {
            bus_type : "ulvls_bus32";
            direction : output;
            function : "A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            power_down_function : "(!VDDL+!VPWR+VGND)";
            max_capacitance : 0.05;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("ulvls_del_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("971, 971.2, 971.6, 972.8, 975.1", \
                            "1515, 1515, 1516, 1517, 1519", \
                            "6482, 6483, 6484, 6485, 6489", \
                            "2.267e+04, 2.267e+04, 2.267e+04, 2.268e+04, 2.268e+04", \
                            "1.004e+05, 1.004e+05, 1.004e+05, 1.004e+05, 1.004e+05");
                }
                cell_fall ("ulvls_del_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("3521, 3521, 3522, 3524, 3528", \
                            "3927, 3927, 3928, 3930, 3934", \
                            "7360, 7360, 7362, 7364, 7368", \
                            "9243, 9243, 9244, 9247, 9252", \
                            "-4.81e+04, -4.81e+04, -4.81e+04, -4.81e+04, -4.808e+04");
                }
                rise_transition ("ulvls_del_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("2.803, 2.913, 3.198, 3.958, 5.505", \
                            "2.775, 2.885, 3.168, 3.921, 5.45", \
                            "4.632, 4.793, 5.194, 6.248, 8.46", \
                            "8.345, 8.624, 9.323, 11.15, 15.03", \
                            "12.2, 12.63, 13.71, 16.54, 22.71");
                }
                fall_transition ("ulvls_del_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("6.822, 7.028, 7.533, 8.833, 11.39", \
                            "6.795, 6.999, 7.504, 8.796, 11.34", \
                            "6.747, 6.949, 7.448, 8.73, 11.27", \
                            "8.254, 8.509, 9.139, 10.76, 14.01", \
                            "11.78, 12.17, 13.13, 15.67, 21");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("ulvls_pwr_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("0.2853, 0.2841, 0.2811, 0.2744, 0.2644", \
                            "0.2769, 0.2756, 0.2726, 0.266, 0.2561", \
                            "0.758, 0.7573, 0.7556, 0.7509, 0.7409", \
                            "4.907, 4.908, 4.91, 4.914, 4.921", \
                            "24.03, 24.04, 24.04, 24.06, 24.09");
                }
                fall_power ("ulvls_pwr_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("1.192, 1.192, 1.192, 1.191, 1.187", \
                            "1.179, 1.179, 1.179, 1.178, 1.174", \
                            "1.154, 1.154, 1.154, 1.153, 1.149", \
                            "1.935, 1.935, 1.936, 1.938, 1.939", \
                            "7.624, 7.626, 7.629, 7.638, 7.655");
                }
            }
        }
    }
}
