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
            capacitance : 0.003679;
            rise_capacitance : 0.003718;
            fall_capacitance : 0.003641;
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
                    values ("1.117e+04, 1.117e+04, 1.118e+04, 1.118e+04, 1.12e+04", \
                            "1.166e+04, 1.166e+04, 1.167e+04, 1.168e+04, 1.169e+04", \
                            "1.682e+04, 1.683e+04, 1.683e+04, 1.684e+04, 1.686e+04", \
                            "4.679e+04, 4.68e+04, 4.68e+04, 4.681e+04, 4.683e+04", \
                            "1.774e+05, 1.774e+05, 1.774e+05, 1.775e+05, 1.775e+05");
                }
                cell_fall ("ulvls_del_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("3.445e+04, 3.445e+04, 3.446e+04, 3.449e+04, 3.452e+04", \
                            "3.482e+04, 3.482e+04, 3.483e+04, 3.484e+04, 3.488e+04", \
                            "3.872e+04, 3.872e+04, 3.873e+04, 3.875e+04, 3.878e+04", \
                            "5.925e+04, 5.925e+04, 5.926e+04, 5.928e+04, 5.932e+04", \
                            "8.97e+04, 8.97e+04, 8.971e+04, 8.973e+04, 8.977e+04");
                }
                rise_transition ("ulvls_del_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("25.81, 26.8, 29.21, 34.98, 44.42", \
                            "25.71, 26.7, 29.1, 34.84, 44.23", \
                            "25.27, 26.25, 28.64, 34.27, 43.49", \
                            "29.85, 30.97, 33.7, 40.23, 51.45", \
                            "56.68, 58.71, 63.72, 76.33, 101.2");
                }
                fall_transition ("ulvls_del_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("50.91, 52.59, 56.79, 67.1, 86.62", \
                            "50.9, 52.56, 56.77, 67.08, 86.56", \
                            "50.63, 52.31, 56.49, 66.72, 86.08", \
                            "49.86, 51.54, 55.59, 65.7, 84.58", \
                            "54.86, 56.72, 61.28, 72.8, 94.76");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("ulvls_pwr_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("0.2158, 0.2148, 0.2124, 0.2078, 0.2021", \
                            "0.2118, 0.2107, 0.2084, 0.2038, 0.1981", \
                            "0.1963, 0.1952, 0.1929, 0.1884, 0.1828", \
                            "0.2569, 0.2559, 0.2537, 0.2492, 0.243", \
                            "2.632, 2.631, 2.631, 2.628, 2.622");
                }
                fall_power ("ulvls_pwr_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("0.6004, 0.6006, 0.6009, 0.6015, 0.6022", \
                            "0.5993, 0.5995, 0.5998, 0.6004, 0.6011", \
                            "0.5898, 0.5899, 0.5902, 0.5908, 0.5913", \
                            "0.5608, 0.5609, 0.5611, 0.5615, 0.5617", \
                            "0.7621, 0.7623, 0.7631, 0.7647, 0.7672");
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
        cell_leakage_power : 0.1017;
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
            capacitance : 0.003993;
            rise_capacitance : 0.004021;
            fall_capacitance : 0.003964;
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
            power_down_function : "(!VDDL+!VPWR+VGND)";
            max_capacitance : 0.05;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("ulvls_del_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("1.294e+04, 1.294e+04, 1.294e+04, 1.296e+04, 1.298e+04", \
                            "1.344e+04, 1.344e+04, 1.344e+04, 1.344e+04, 1.347e+04", \
                            "1.861e+04, 1.861e+04, 1.861e+04, 1.862e+04, 1.865e+04", \
                            "4.868e+04, 4.868e+04, 4.87e+04, 4.87e+04, 4.873e+04", \
                            "1.837e+05, 1.837e+05, 1.837e+05, 1.837e+05, 1.838e+05");
                }
                cell_fall ("ulvls_del_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("4.188e+04, 4.188e+04, 4.19e+04, 4.191e+04, 4.196e+04", \
                            "4.222e+04, 4.223e+04, 4.224e+04, 4.225e+04, 4.23e+04", \
                            "4.601e+04, 4.601e+04, 4.602e+04, 4.604e+04, 4.607e+04", \
                            "6.606e+04, 6.607e+04, 6.608e+04, 6.61e+04, 6.614e+04", \
                            "9.65e+04, 9.651e+04, 9.652e+04, 9.654e+04, 9.658e+04");
                }
                rise_transition ("ulvls_del_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("30.71, 31.66, 34.02, 39.88, 50.02", \
                            "30.61, 31.55, 33.91, 39.76, 49.84", \
                            "30.18, 31.12, 33.46, 39.21, 49.17", \
                            "33.29, 34.3, 36.78, 43.05, 54.09", \
                            "68.47, 70.42, 75.25, 87.78, 113.1");
                }
                fall_transition ("ulvls_del_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("62.06, 63.74, 67.79, 78.3, 98.7", \
                            "62.01, 63.7, 67.78, 78.22, 98.61", \
                            "61.75, 63.37, 67.45, 77.84, 98.03", \
                            "60.8, 62.44, 66.42, 76.62, 96.37", \
                            "65.02, 66.75, 71.16, 82.28, 104.2");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("ulvls_pwr_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("0.2263, 0.2252, 0.2226, 0.2174, 0.2106", \
                            "0.2236, 0.2225, 0.2199, 0.2147, 0.208", \
                            "0.213, 0.2119, 0.2093, 0.2042, 0.1975", \
                            "0.2494, 0.2482, 0.2457, 0.2405, 0.2335", \
                            "1.788, 1.788, 1.787, 1.785, 1.779");
                }
                fall_power ("ulvls_pwr_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("0.7084, 0.7085, 0.7085, 0.7086, 0.7084", \
                            "0.7071, 0.7072, 0.7073, 0.7074, 0.7071", \
                            "0.696, 0.6961, 0.6961, 0.6962, 0.6958", \
                            "0.6646, 0.6646, 0.6646, 0.6645, 0.6639", \
                            "0.812, 0.8121, 0.8124, 0.8131, 0.8139");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("ulvls_del_sleep") {
                    index_1 ("0.02, 0.1, 0.4, 1.2, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("1.473e+04, 1.474e+04, 1.474e+04, 1.475e+04, 1.477e+04", \
                            "1.467e+04, 1.468e+04, 1.468e+04, 1.469e+04, 1.471e+04", \
                            "1.46e+04, 1.46e+04, 1.46e+04, 1.462e+04, 1.463e+04", \
                            "1.456e+04, 1.456e+04, 1.456e+04, 1.457e+04, 1.46e+04", \
                            "1.454e+04, 1.454e+04, 1.454e+04, 1.455e+04, 1.457e+04");
                }
                cell_fall ("ulvls_del_sleep") {
                    index_1 ("0.02, 0.1, 0.4, 1.2, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("1.381, 1.43, 1.525, 1.714, 2.066", \
                            "1.416, 1.465, 1.559, 1.748, 2.1", \
                            "1.538, 1.588, 1.681, 1.871, 2.222", \
                            "1.8, 1.849, 1.943, 2.132, 2.483", \
                            "2.196, 2.244, 2.339, 2.529, 2.88");
                }
                rise_transition ("ulvls_del_sleep") {
                    index_1 ("0.02, 0.1, 0.4, 1.2, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("26.09, 26.94, 29.04, 34.17, 42.65", \
                            "26.11, 26.94, 29.04, 34.16, 42.66", \
                            "26.11, 26.94, 29.02, 34.17, 42.66", \
                            "26.11, 26.93, 29.05, 34.19, 42.67", \
                            "26.11, 26.93, 29.05, 34.17, 42.68");
                }
                fall_transition ("ulvls_del_sleep") {
                    index_1 ("0.02, 0.1, 0.4, 1.2, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("0.1727, 0.1983, 0.2543, 0.3923, 0.7167", \
                            "0.1727, 0.1983, 0.2543, 0.3922, 0.7167", \
                            "0.1727, 0.1983, 0.2543, 0.3923, 0.7166", \
                            "0.1727, 0.1983, 0.2544, 0.3921, 0.7167", \
                            "0.1728, 0.1984, 0.2545, 0.3921, 0.7164");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("ulvls_pwr_sleep") {
                    index_1 ("0.02, 0.1, 0.4, 1.2, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("0.1927, 0.1916, 0.1891, 0.1844, 0.1786", \
                            "0.1918, 0.1907, 0.1882, 0.1834, 0.1777", \
                            "0.1915, 0.1904, 0.1879, 0.1831, 0.1773", \
                            "0.1917, 0.1905, 0.188, 0.1833, 0.1775", \
                            "0.1917, 0.1906, 0.1881, 0.1833, 0.1775");
                }
                fall_power ("ulvls_pwr_sleep") {
                    index_1 ("0.02, 0.1, 0.4, 1.2, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("0.05092, 0.05095, 0.05102, 0.05113, 0.0512", \
                            "0.05056, 0.05059, 0.05066, 0.05078, 0.05084", \
                            "0.04967, 0.04949, 0.04959, 0.04949, 0.04977", \
                            "0.04852, 0.04856, 0.04874, 0.04895, 0.04884", \
                            "0.04824, 0.04829, 0.0484, 0.04852, 0.04859");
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
        cell_leakage_power : 0.7578;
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
            capacitance : 0.003679;
            rise_capacitance : 0.003718;
            fall_capacitance : 0.003641;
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
                    values ("1.117e+04, 1.117e+04, 1.118e+04, 1.118e+04, 1.12e+04", \
                            "1.166e+04, 1.166e+04, 1.167e+04, 1.168e+04, 1.169e+04", \
                            "1.682e+04, 1.683e+04, 1.683e+04, 1.684e+04, 1.686e+04", \
                            "4.679e+04, 4.68e+04, 4.68e+04, 4.681e+04, 4.683e+04", \
                            "1.774e+05, 1.774e+05, 1.774e+05, 1.775e+05, 1.775e+05");
                }
                cell_fall ("ulvls_del_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("3.445e+04, 3.445e+04, 3.446e+04, 3.449e+04, 3.452e+04", \
                            "3.482e+04, 3.482e+04, 3.483e+04, 3.484e+04, 3.488e+04", \
                            "3.872e+04, 3.872e+04, 3.873e+04, 3.875e+04, 3.878e+04", \
                            "5.925e+04, 5.925e+04, 5.926e+04, 5.928e+04, 5.932e+04", \
                            "8.97e+04, 8.97e+04, 8.971e+04, 8.973e+04, 8.977e+04");
                }
                rise_transition ("ulvls_del_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("25.81, 26.8, 29.21, 34.98, 44.41", \
                            "25.71, 26.7, 29.1, 34.82, 44.23", \
                            "25.27, 26.25, 28.66, 34.26, 43.49", \
                            "29.85, 30.97, 33.68, 40.23, 51.45", \
                            "56.68, 58.71, 63.71, 76.3, 101.2");
                }
                fall_transition ("ulvls_del_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("50.92, 52.62, 56.8, 67.1, 86.61", \
                            "50.9, 52.59, 56.76, 67.12, 86.56", \
                            "50.62, 52.3, 56.49, 66.76, 86.08", \
                            "49.88, 51.52, 55.59, 65.7, 84.58", \
                            "54.84, 56.7, 61.31, 72.8, 94.75");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("ulvls_pwr_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("0.2159, 0.2149, 0.2125, 0.2079, 0.2022", \
                            "0.2119, 0.2108, 0.2084, 0.2039, 0.1982", \
                            "0.1964, 0.1953, 0.193, 0.1885, 0.1829", \
                            "0.257, 0.2561, 0.2539, 0.2493, 0.2431", \
                            "2.632, 2.632, 2.631, 2.629, 2.622");
                }
                fall_power ("ulvls_pwr_a") {
                    index_1 ("100, 1000, 1e+04, 6e+04, 4e+05");
                    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
                    values ("0.6005, 0.6007, 0.601, 0.6016, 0.6023", \
                            "0.5994, 0.5996, 0.5999, 0.6005, 0.6011", \
                            "0.5899, 0.59, 0.5903, 0.5909, 0.5914", \
                            "0.5609, 0.561, 0.5612, 0.5616, 0.5619", \
                            "0.7626, 0.7629, 0.7636, 0.7653, 0.7678");
                }
            }
        }
    }
}
