library ("sky130_ulvls_bank__ss_025C_1v60_lv0v27") {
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
    nom_voltage : 1.6;
    voltage_map ("VPWR", 1.6);
    voltage_map ("VDDL", 0.27);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.6);
    voltage_map ("VNB", 0);
    operating_conditions ("ss_025C_1v60_lv0v27") {
        process : 1;
        temperature : 25;
        voltage : 1.6;
        tree_type : balanced_tree;
    }
    default_operating_conditions : "ss_025C_1v60_lv0v27";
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
        cell_leakage_power : 0.1895;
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
            capacitance : 0.003652;
            rise_capacitance : 0.003691;
            fall_capacitance : 0.003613;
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
                    values ("1.113e+04, 1.113e+04, 1.114e+04, 1.114e+04, 1.116e+04", \
                            "1.162e+04, 1.162e+04, 1.163e+04, 1.164e+04, 1.166e+04", \
                            "1.678e+04, 1.678e+04, 1.678e+04, 1.68e+04, 1.682e+04", \
                            "4.675e+04, 4.675e+04, 4.677e+04, 4.678e+04, 4.68e+04", \
                            "1.773e+05, 1.773e+05, 1.773e+05, 1.774e+05, 1.774e+05");
                }
                cell_fall ("ulvls_del_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("3.44e+04, 3.44e+04, 3.44e+04, 3.442e+04, 3.446e+04", \
                            "3.476e+04, 3.476e+04, 3.476e+04, 3.478e+04, 3.482e+04", \
                            "3.866e+04, 3.866e+04, 3.868e+04, 3.869e+04, 3.873e+04", \
                            "5.918e+04, 5.918e+04, 5.919e+04, 5.921e+04, 5.925e+04", \
                            "8.946e+04, 8.946e+04, 8.947e+04, 8.95e+04, 8.954e+04");
                }
                rise_transition ("ulvls_del_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("25.54, 26.52, 28.9, 34.62, 43.93", \
                            "25.43, 26.4, 28.79, 34.48, 43.75", \
                            "25, 25.97, 28.34, 33.92, 43.01", \
                            "29.55, 30.66, 33.38, 39.84, 50.93", \
                            "56.03, 58.04, 62.99, 75.44, 99.97");
                }
                fall_transition ("ulvls_del_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("50.66, 52.33, 56.5, 66.84, 86.2", \
                            "50.66, 52.32, 56.48, 66.81, 86.14", \
                            "50.45, 52.06, 56.23, 66.49, 85.72", \
                            "49.7, 51.35, 55.41, 65.44, 84.28", \
                            "54.7, 56.57, 61.15, 72.61, 94.53");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("ulvls_pwr_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("0.2167, 0.2156, 0.2133, 0.2087, 0.2029", \
                            "0.2125, 0.2114, 0.2091, 0.2045, 0.1988", \
                            "0.1967, 0.1956, 0.1933, 0.1888, 0.1833", \
                            "0.257, 0.256, 0.2538, 0.2492, 0.243", \
                            "2.665, 2.664, 2.664, 2.661, 2.655");
                }
                fall_power ("ulvls_pwr_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("0.5957, 0.5959, 0.5962, 0.5968, 0.5974", \
                            "0.5947, 0.5948, 0.5951, 0.5957, 0.5963", \
                            "0.5855, 0.5856, 0.5859, 0.5865, 0.587", \
                            "0.5578, 0.5579, 0.5581, 0.5585, 0.5587", \
                            "0.7597, 0.76, 0.7607, 0.7623, 0.7647");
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
        cell_leakage_power : 0.1018;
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
            capacitance : 0.003966;
            rise_capacitance : 0.003995;
            fall_capacitance : 0.003938;
            input_signal_level : "VDDL";
            level_shifter_data_pin : true;
            max_transition : 4e+05;
            isolation_cell_data_pin : true;
        }
        pin ("SLEEP") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.02845;
            rise_capacitance : 0.03017;
            fall_capacitance : 0.02673;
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
                    values ("1.29e+04, 1.29e+04, 1.29e+04, 1.292e+04, 1.294e+04", \
                            "1.34e+04, 1.34e+04, 1.34e+04, 1.341e+04, 1.343e+04", \
                            "1.856e+04, 1.856e+04, 1.856e+04, 1.858e+04, 1.86e+04", \
                            "4.864e+04, 4.866e+04, 4.866e+04, 4.866e+04, 4.87e+04", \
                            "1.836e+05, 1.836e+05, 1.836e+05, 1.836e+05, 1.837e+05");
                }
                cell_fall ("ulvls_del_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("4.182e+04, 4.183e+04, 4.184e+04, 4.186e+04, 4.19e+04", \
                            "4.217e+04, 4.217e+04, 4.218e+04, 4.22e+04, 4.224e+04", \
                            "4.596e+04, 4.596e+04, 4.596e+04, 4.598e+04, 4.602e+04", \
                            "6.6e+04, 6.6e+04, 6.6e+04, 6.602e+04, 6.606e+04", \
                            "9.626e+04, 9.626e+04, 9.628e+04, 9.63e+04, 9.634e+04");
                }
                rise_transition ("ulvls_del_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("30.48, 31.41, 33.77, 39.59, 49.64", \
                            "30.38, 31.31, 33.66, 39.45, 49.47", \
                            "29.96, 30.88, 33.2, 38.94, 48.81", \
                            "33.07, 34.07, 36.55, 42.79, 53.74", \
                            "67.91, 69.83, 74.64, 87.07, 112.2");
                }
                fall_transition ("ulvls_del_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("61.76, 63.39, 67.47, 77.94, 98.19", \
                            "61.75, 63.39, 67.47, 77.89, 98.16", \
                            "61.48, 63.05, 67.16, 77.51, 97.63", \
                            "60.6, 62.2, 66.15, 76.34, 96.05", \
                            "64.83, 66.58, 70.98, 82.06, 103.8");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("ulvls_pwr_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("0.2261, 0.225, 0.2224, 0.2172, 0.2104", \
                            "0.2234, 0.2222, 0.2196, 0.2145, 0.2077", \
                            "0.2126, 0.2115, 0.2089, 0.2038, 0.1972", \
                            "0.2491, 0.248, 0.2455, 0.2403, 0.2332", \
                            "1.789, 1.789, 1.788, 1.786, 1.78");
                }
                fall_power ("ulvls_pwr_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("0.7032, 0.7032, 0.7032, 0.7033, 0.703", \
                            "0.7019, 0.7019, 0.702, 0.7021, 0.7017", \
                            "0.6912, 0.6912, 0.6912, 0.6912, 0.6909", \
                            "0.661, 0.661, 0.6609, 0.6608, 0.6601", \
                            "0.8094, 0.8095, 0.8098, 0.8104, 0.8112");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("ulvls_del_sleep") {
                    index_1 ("0.02, 0.1, 0.4, 1.2, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("1.469e+04, 1.47e+04, 1.47e+04, 1.471e+04, 1.473e+04", \
                            "1.463e+04, 1.464e+04, 1.464e+04, 1.465e+04, 1.467e+04", \
                            "1.455e+04, 1.456e+04, 1.456e+04, 1.457e+04, 1.459e+04", \
                            "1.452e+04, 1.452e+04, 1.452e+04, 1.453e+04, 1.455e+04", \
                            "1.45e+04, 1.45e+04, 1.45e+04, 1.452e+04, 1.453e+04");
                }
                cell_fall ("ulvls_del_sleep") {
                    index_1 ("0.02, 0.1, 0.4, 1.2, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("1.381, 1.43, 1.525, 1.714, 2.066", \
                            "1.416, 1.465, 1.559, 1.748, 2.1", \
                            "1.538, 1.588, 1.681, 1.871, 2.222", \
                            "1.799, 1.849, 1.942, 2.132, 2.483", \
                            "2.196, 2.244, 2.339, 2.527, 2.879");
                }
                rise_transition ("ulvls_del_sleep") {
                    index_1 ("0.02, 0.1, 0.4, 1.2, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("25.91, 26.74, 28.83, 33.93, 42.34", \
                            "25.91, 26.75, 28.83, 33.93, 42.35", \
                            "25.91, 26.75, 28.83, 33.93, 42.35", \
                            "25.91, 26.75, 28.84, 33.94, 42.37", \
                            "25.91, 26.75, 28.84, 33.97, 42.37");
                }
                fall_transition ("ulvls_del_sleep") {
                    index_1 ("0.02, 0.1, 0.4, 1.2, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("0.1727, 0.1983, 0.2543, 0.3922, 0.7166", \
                            "0.1727, 0.1983, 0.2543, 0.3921, 0.7167", \
                            "0.1727, 0.1983, 0.2543, 0.3921, 0.7166", \
                            "0.1727, 0.1983, 0.2543, 0.3921, 0.7166", \
                            "0.1728, 0.1985, 0.2545, 0.3921, 0.7164");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("ulvls_pwr_sleep") {
                    index_1 ("0.02, 0.1, 0.4, 1.2, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("0.1917, 0.1906, 0.1881, 0.1834, 0.1776", \
                            "0.1908, 0.1897, 0.1872, 0.1825, 0.1767", \
                            "0.1905, 0.1894, 0.1869, 0.1821, 0.1764", \
                            "0.1907, 0.1895, 0.187, 0.1823, 0.1765", \
                            "0.1907, 0.1895, 0.187, 0.1823, 0.1765");
                }
                fall_power ("ulvls_pwr_sleep") {
                    index_1 ("0.02, 0.1, 0.4, 1.2, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("0.05075, 0.05078, 0.05085, 0.05096, 0.05103", \
                            "0.0504, 0.05043, 0.0505, 0.05062, 0.05068", \
                            "0.04953, 0.04956, 0.04963, 0.04974, 0.0498", \
                            "0.04855, 0.04863, 0.04871, 0.04884, 0.04891", \
                            "0.04818, 0.04823, 0.04832, 0.04843, 0.0485");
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
        cell_leakage_power : 0.7582;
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
            capacitance : 0.003652;
            rise_capacitance : 0.003691;
            fall_capacitance : 0.003613;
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
                    values ("1.113e+04, 1.113e+04, 1.114e+04, 1.114e+04, 1.116e+04", \
                            "1.162e+04, 1.162e+04, 1.163e+04, 1.164e+04, 1.166e+04", \
                            "1.678e+04, 1.678e+04, 1.678e+04, 1.68e+04, 1.682e+04", \
                            "4.675e+04, 4.675e+04, 4.677e+04, 4.678e+04, 4.68e+04", \
                            "1.773e+05, 1.773e+05, 1.773e+05, 1.774e+05, 1.774e+05");
                }
                cell_fall ("ulvls_del_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("3.44e+04, 3.44e+04, 3.44e+04, 3.442e+04, 3.446e+04", \
                            "3.476e+04, 3.476e+04, 3.476e+04, 3.478e+04, 3.482e+04", \
                            "3.866e+04, 3.866e+04, 3.868e+04, 3.869e+04, 3.873e+04", \
                            "5.918e+04, 5.918e+04, 5.919e+04, 5.921e+04, 5.925e+04", \
                            "8.946e+04, 8.946e+04, 8.947e+04, 8.949e+04, 8.954e+04");
                }
                rise_transition ("ulvls_del_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("25.54, 26.52, 28.92, 34.62, 43.94", \
                            "25.44, 26.4, 28.81, 34.48, 43.75", \
                            "25, 25.97, 28.34, 33.92, 43.01", \
                            "29.55, 30.66, 33.38, 39.84, 50.92", \
                            "56.03, 58.04, 62.98, 75.44, 99.97");
                }
                fall_transition ("ulvls_del_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("50.68, 52.36, 56.53, 66.84, 86.2", \
                            "50.65, 52.33, 56.51, 66.78, 86.14", \
                            "50.39, 52.06, 56.25, 66.45, 85.72", \
                            "49.69, 51.34, 55.38, 65.44, 84.28", \
                            "54.7, 56.54, 61.15, 72.61, 94.56");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("ulvls_pwr_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("0.2168, 0.2157, 0.2134, 0.2088, 0.2031", \
                            "0.2126, 0.2116, 0.2092, 0.2047, 0.1989", \
                            "0.1968, 0.1958, 0.1934, 0.1889, 0.1834", \
                            "0.2572, 0.2562, 0.254, 0.2494, 0.2432", \
                            "2.666, 2.665, 2.664, 2.662, 2.656");
                }
                fall_power ("ulvls_pwr_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("0.5959, 0.596, 0.5963, 0.5969, 0.5975", \
                            "0.5948, 0.5949, 0.5952, 0.5958, 0.5964", \
                            "0.5856, 0.5858, 0.586, 0.5866, 0.5871", \
                            "0.558, 0.5581, 0.5583, 0.5587, 0.5588", \
                            "0.7603, 0.7606, 0.7613, 0.7629, 0.7654");
                }
            }
        }
    }
}
