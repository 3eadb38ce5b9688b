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
            capacitance : 0.003892;
            rise_capacitance : 0.004007;
            fall_capacitance : 0.003777;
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
                    values ("974.3, 974.5, 974.9, 976.1, 978.4", \
                            "1518, 1518, 1519, 1520, 1522", \
                            "6487, 6488, 6488, 6489, 6493", \
                            "2.268e+04, 2.268e+04, 2.269e+04, 2.269e+04, 2.27e+04", \
                            "1.005e+05, 1.005e+05, 1.005e+05, 1.005e+05, 1.005e+05");
                }
                cell_fall ("ulvls_del_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("3527, 3527, 3528, 3531, 3535", \
                            "3933, 3934, 3934, 3937, 3941", \
                            "7370, 7370, 7372, 7374, 7378", \
                            "9272, 9272, 9273, 9276, 9282", \
                            "-4.804e+04, -4.804e+04, -4.804e+04, -4.802e+04, -4.802e+04");
                }
                rise_transition ("ulvls_del_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("2.826, 2.937, 3.223, 3.986, 5.532", \
                            "2.797, 2.907, 3.192, 3.948, 5.496", \
                            "4.67, 4.83, 5.236, 6.295, 8.527", \
                            "8.415, 8.696, 9.402, 11.24, 15.15", \
                            "12.3, 12.73, 13.81, 16.66, 22.87");
                }
                fall_transition ("ulvls_del_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("6.85, 7.057, 7.568, 8.868, 11.44", \
                            "6.824, 7.027, 7.532, 8.826, 11.39", \
                            "6.767, 6.969, 7.469, 8.753, 11.29", \
                            "8.279, 8.529, 9.165, 10.78, 14.04", \
                            "11.87, 12.25, 13.24, 15.8, 21.17");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("ulvls_pwr_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("0.2865, 0.2852, 0.2822, 0.2756, 0.2656", \
                            "0.2781, 0.2769, 0.2739, 0.2672, 0.2573", \
                            "0.7603, 0.7596, 0.7578, 0.7532, 0.7433", \
                            "4.897, 4.898, 4.9, 4.904, 4.911", \
                            "24.02, 24.03, 24.03, 24.05, 24.08");
                }
                fall_power ("ulvls_pwr_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("1.199, 1.199, 1.199, 1.198, 1.194", \
                            "1.185, 1.185, 1.185, 1.184, 1.181", \
                            "1.158, 1.158, 1.158, 1.157, 1.153", \
                            "1.941, 1.941, 1.942, 1.944, 1.945", \
                            "7.754, 7.755, 7.76, 7.769, 7.786");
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
            capacitance : 0.004182;
            rise_capacitance : 0.004279;
            fall_capacitance : 0.004085;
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
            fall_capacitance : 0.03039;
            isolation_cell_enable_pin : true;
            max_transition : 3;
        }
        bus ("X") {
            bus_type : "ulvls_bus8";
            direction : output;
            function : "(A&!SLEEP)";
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
                    values ("1144, 1144, 1144, 1145, 1148", \
                            "1688, 1688, 1689, 1690, 1692", \
                            "6780, 6781, 6781, 6782, 6786", \
                            "2.332e+04, 2.332e+04, 2.332e+04, 2.332e+04, 2.332e+04", \
                            "1.015e+05, 1.015e+05, 1.015e+05, 1.015e+05, 1.015e+05");
                }
                cell_fall ("ulvls_del_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("4129, 4129, 4130, 4132, 4136", \
                            "4525, 4526, 4526, 4528, 4533", \
                            "7910, 7910, 7911, 7914, 7918", \
                            "9927, 9927, 9928, 9930, 9935", \
                            "-4.648e+04, -4.648e+04, -4.648e+04, -4.648e+04, -4.646e+04");
                }
                rise_transition ("ulvls_del_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("3.392, 3.497, 3.772, 4.534, 6.153", \
                            "3.368, 3.473, 3.747, 4.504, 6.118", \
                            "5.127, 5.269, 5.625, 6.604, 8.711", \
                            "10.09, 10.35, 11, 12.74, 16.55", \
                            "15.52, 15.94, 16.97, 19.79, 26.01");
                }
                fall_transition ("ulvls_del_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("8.376, 8.567, 9.041, 10.29, 12.83", \
                            "8.33, 8.52, 8.997, 10.24, 12.76", \
                            "8.215, 8.396, 8.869, 10.1, 12.58", \
                            "9.73, 9.955, 10.52, 12.01, 15.04", \
                            "14.31, 14.66, 15.56, 17.91, 22.9");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("ulvls_pwr_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("0.3366, 0.3351, 0.3317, 0.3239, 0.3119", \
                            "0.3308, 0.3294, 0.326, 0.3182, 0.3062", \
                            "0.7028, 0.7018, 0.6991, 0.6924, 0.6794", \
                            "4.244, 4.244, 4.245, 4.246, 4.247", \
                            "23.91, 23.91, 23.91, 23.93, 23.95");
                }
                fall_power ("ulvls_pwr_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("1.404, 1.404, 1.403, 1.401, 1.394", \
                            "1.387, 1.386, 1.386, 1.384, 1.377", \
                            "1.338, 1.337, 1.337, 1.334, 1.327", \
                            "1.996, 1.996, 1.996, 1.995, 1.992", \
                            "7.067, 7.068, 7.07, 7.075, 7.084");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("ulvls_del_sleep") {
                    index_1 ("0.02, 0.1, 0.4, 1.2, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("1233, 1233, 1234, 1234, 1237", \
                            "1225, 1225, 1226, 1226, 1229", \
                            "1218, 1218, 1219, 1220, 1222", \
                            "1216, 1216, 1217, 1218, 1220", \
                            "1217, 1217, 1217, 1218, 1220");
                }
                cell_fall ("ulvls_del_sleep") {
                    index_1 ("0.02, 0.1, 0.4, 1.2, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("0.7288, 0.7589, 0.8186, 0.9405, 1.171", \
                            "0.7568, 0.7869, 0.8465, 0.9685, 1.199", \
                            "0.8395, 0.8695, 0.929, 1.051, 1.281", \
                            "0.949, 0.9789, 1.038, 1.16, 1.391", \
                            "1.02, 1.05, 1.11, 1.232, 1.462");
                }
                rise_transition ("ulvls_del_sleep") {
                    index_1 ("0.02, 0.1, 0.4, 1.2, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("3.067, 3.166, 3.43, 4.155, 5.682", \
                            "3.071, 3.17, 3.434, 4.16, 5.688", \
                            "3.074, 3.173, 3.437, 4.164, 5.688", \
                            "3.075, 3.174, 3.438, 4.165, 5.692", \
                            "3.075, 3.175, 3.438, 4.165, 5.692");
                }
                fall_transition ("ulvls_del_sleep") {
                    index_1 ("0.02, 0.1, 0.4, 1.2, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("0.1021, 0.1205, 0.1588, 0.2517, 0.471", \
                            "0.1021, 0.1204, 0.1589, 0.2517, 0.471", \
                            "0.1021, 0.1204, 0.1588, 0.2518, 0.471", \
                            "0.1023, 0.1205, 0.1588, 0.2517, 0.471", \
                            "0.1024, 0.1207, 0.1593, 0.2523, 0.4715");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("ulvls_pwr_sleep") {
                    index_1 ("0.02, 0.1, 0.4, 1.2, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("0.3362, 0.3347, 0.3313, 0.3237, 0.3125", \
                            "0.3352, 0.3337, 0.3303, 0.3227, 0.3115", \
                            "0.3352, 0.3337, 0.3303, 0.3226, 0.3114", \
                            "0.3368, 0.3354, 0.3319, 0.3243, 0.3131", \
                            "0.342, 0.3405, 0.3371, 0.3294, 0.3182");
                }
                fall_power ("ulvls_pwr_sleep") {
                    index_1 ("0.02, 0.1, 0.4, 1.2, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("0.06453, 0.06449, 0.06448, 0.06453, 0.0645", \
                            "0.06468, 0.06464, 0.06462, 0.06465, 0.06462", \
                            "0.06355, 0.06351, 0.06349, 0.06352, 0.06349", \
                            "0.06406, 0.06407, 0.06404, 0.06369, 0.06367", \
                            "0.06813, 0.0681, 0.06808, 0.06809, 0.0681");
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
            capacitance : 0.003891;
            rise_capacitance : 0.004007;
            fall_capacitance : 0.003775;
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
                    values ("974.3, 974.5, 974.9, 976.1, 978.4", \
                            "1518, 1518, 1519, 1520, 1522", \
                            "6487, 6488, 6488, 6489, 6493", \
                            "2.268e+04, 2.268e+04, 2.269e+04, 2.269e+04, 2.27e+04", \
                            "1.005e+05, 1.005e+05, 1.005e+05, 1.005e+05, 1.005e+05");
                }
                cell_fall ("ulvls_del_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("3527, 3527, 3528, 3531, 3535", \
                            "3933, 3934, 3934, 3937, 3941", \
                            "7370, 7370, 7372, 7374, 7378", \
                            "9272, 9272, 9273, 9276, 9282", \
                            "-4.804e+04, -4.804e+04, -4.804e+04, -4.802e+04, -4.802e+04");
                }
                rise_transition ("ulvls_del_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("2.826, 2.937, 3.223, 3.984, 5.532", \
                            "2.797, 2.907, 3.192, 3.948, 5.487", \
                            "4.673, 4.831, 5.234, 6.294, 8.526", \
                            "8.415, 8.697, 9.402, 11.24, 15.15", \
                            "12.3, 12.73, 13.81, 16.66, 22.88");
                }
                fall_transition ("ulvls_del_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("6.849, 7.059, 7.569, 8.87, 11.44", \
                            "6.822, 7.027, 7.533, 8.827, 11.39", \
                            "6.768, 6.969, 7.471, 8.754, 11.29", \
                            "8.28, 8.534, 9.163, 10.78, 14.05", \
                            "11.87, 12.25, 13.24, 15.79, 21.17");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("ulvls_pwr_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("0.2865, 0.2853, 0.2823, 0.2756, 0.2656", \
                            "0.2782, 0.2769, 0.2739, 0.2673, 0.2574", \
                            "0.7603, 0.7596, 0.7578, 0.7532, 0.7433", \
                            "4.897, 4.898, 4.9, 4.904, 4.911", \
                            "24.02, 24.03, 24.03, 24.05, 24.08");
                }
                fall_power ("ulvls_pwr_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("1.199, 1.199, 1.199, 1.198, 1.194", \
                            "1.185, 1.185, 1.185, 1.184, 1.181", \
                            "1.158, 1.158, 1.158, 1.157, 1.153", \
                            "1.941, 1.941, 1.942, 1.944, 1.945", \
                            "7.754, 7.756, 7.76, 7.769, 7.786");
                }
            }
        }
    }
}
