/* A small hand-written library for tests/compare.test (uscurve diff): its delay, power and
   receiver tables carry no index of their own (they take their template's), so a change to
   a template's index reaches them; timing groups with and without `when`, state leakage,
   internal power, and two CCS vectors. */
library ("compare_small") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit(1.0000000000, "pf");
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    slew_derate_from_library : 1.0000000000;
    input_threshold_pct_rise : 50.000000000;
    input_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
    }
    default_operating_conditions : "tt_025C_1v80";
    lu_table_template ("del_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000000, 0.1000000000");
        index_2("0.0010000000, 0.0100000000, 0.1000000000");
    }
    lu_table_template ("rc_2") {
        variable_1 : "input_net_transition";
        index_1("0.0100000000, 0.1000000000");
    }
    power_lut_template ("pwr_2_3") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000000, 0.1000000000");
        index_2("0.0010000000, 0.0100000000, 0.1000000000");
    }
    output_current_template ("ccs_template") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        variable_3 : "time";
    }

    cell ("small_inv") {
        leakage_power () {
            value : 0.0004000000;
            when : "!A";
        }
        leakage_power () {
            value : 0.0054000000;
            when : "A";
        }
        area : 3.7536000000;
        cell_leakage_power : 0.0029000000;
        pin ("A") {
            capacitance : 0.0046000000;
            direction : "input";
            rise_capacitance : 0.0047000000;
            fall_capacitance : 0.0045000000;
            receiver_capacitance () {
                receiver_capacitance1_rise ("rc_2") {
                    values("0.0037000000, 0.0041000000");
                }
                receiver_capacitance1_fall ("rc_2") {
                    values("0.0036000000, 0.0039000000");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.1000000000;
            internal_power () {
                related_pin : "A";
                rise_power ("pwr_2_3") {
                    values("0.0031000000, 0.0032000000, 0.0036000000", \
                        "0.0042000000, 0.0044000000, 0.0049000000");
                }
                fall_power ("pwr_2_3") {
                    values("0.0011000000, 0.0012000000, 0.0017000000", \
                        "0.0023000000, 0.0025000000, 0.0030000000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_2_3") {
                    values("0.0200000000, 0.0450000000, 0.2900000000", \
                        "0.0500000000, 0.0800000000, 0.3300000000");
                }
                cell_fall ("del_2_3") {
                    values("0.0150000000, 0.0320000000, 0.1900000000", \
                        "0.0390000000, 0.0610000000, 0.2300000000");
                }
                rise_transition ("del_2_3") {
                    values("0.0120000000, 0.0520000000, 0.4700000000", \
                        "0.0460000000, 0.0800000000, 0.4800000000");
                }
                fall_transition ("del_2_3") {
                    values("0.0090000000, 0.0330000000, 0.2800000000", \
                        "0.0370000000, 0.0560000000, 0.2900000000");
                }
                output_current_rise () {
                    vector ("ccs_template") {
                        reference_time : 0.0083333330;
                        index_1("0.01");
                        index_2("0.001");
                        index_3("0.0001, 0.0050, 0.0090, 0.0150, 0.0300");
                        values("0.0100, 0.1800, 0.2400, 0.1100, 0.0200");
                    }
                    vector ("ccs_template") {
                        reference_time : 0.0833333300;
                        index_1("0.1");
                        index_2("0.001");
                        index_3("0.0001, 0.0400, 0.0700, 0.0900, 0.1300, 0.2000");
                        values("0.0050, 0.0700, 0.1500, 0.1300, 0.0400, 0.0050");
                    }
                }
            }
        }
    }

    cell ("small_xnor2") {
        leakage_power () {
            value : 0.0011000000;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0023000000;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.0027000000;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.0019000000;
            when : "A&B";
        }
        area : 8.7584000000;
        cell_leakage_power : 0.0020000000;
        pin ("A") {
            capacitance : 0.0044000000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0041000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!(A^B))";
            max_capacitance : 0.1000000000;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "B";
                cell_rise ("del_2_3") {
                    values("0.0310000000, 0.0560000000, 0.3100000000", \
                        "0.0650000000, 0.0930000000, 0.3500000000");
                }
                cell_fall ("del_2_3") {
                    values("0.0280000000, 0.0470000000, 0.2200000000", \
                        "0.0540000000, 0.0770000000, 0.2600000000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!B";
                cell_rise ("del_2_3") {
                    values("0.0330000000, 0.0590000000, 0.3200000000", \
                        "0.0680000000, 0.0970000000, 0.3600000000");
                }
                cell_fall ("del_2_3") {
                    values("0.0260000000, 0.0450000000, 0.2100000000", \
                        "0.0510000000, 0.0740000000, 0.2500000000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "A";
                cell_rise ("del_2_3") {
                    values("0.0290000000, 0.0520000000, 0.3000000000", \
                        "0.0610000000, 0.0890000000, 0.3400000000");
                }
                cell_fall ("del_2_3") {
                    values("0.0270000000, 0.0460000000, 0.2150000000", \
                        "0.0520000000, 0.0760000000, 0.2550000000");
                }
            }
        }
    }

}
