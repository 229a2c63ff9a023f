/* A small hand-written Liberty for tests/merge.test (merge_a). Its tables carry no
   index of their own, so each reads its template's, and a template taken from the
   wrong library changes the delays OpenSTA computes. */
library ("merge_a") {
    technology("cmos");
    delay_model : "table_lookup";
    date : "2024-01-01";
    revision : 1.0;
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
    }
    lu_table_template ("del_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.1, 1.0");
        index_2("0.001, 0.01, 0.1");
    }
    lu_table_template ("tran_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.1, 1.0");
        index_2("0.001, 0.01, 0.1");
    }
    power_lut_template ("pwr_3") {
        variable_1 : "input_transition_time";
        index_1("0.01, 0.1, 1.0");
    }
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    input_threshold_pct_rise : 50.000000000;
    input_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_derate_from_library : 1.0000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;

    cell ("ma_inv") {
        area : 3.7536000000;
        cell_leakage_power : 0.0010000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0023000000;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A";
                fall_power ("pwr_3") {
                    values("0.0010000000, 0.0012000000, 0.0020000000");
                }
                rise_power ("pwr_3") {
                    values("0.0015000000, 0.0017000000, 0.0025000000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_3x3") {
                    values("0.0200000000, 0.0500000000, 0.3000000000", \
                        "0.0400000000, 0.0800000000, 0.3500000000", \
                        "0.2000000000, 0.2600000000, 0.6000000000");
                }
                cell_rise ("del_3x3") {
                    values("0.0260000000, 0.0650000000, 0.3900000000", \
                        "0.0520000000, 0.1040000000, 0.4550000000", \
                        "0.2600000000, 0.3380000000, 0.7800000000");
                }
                fall_transition ("tran_3x3") {
                    values("0.0160000000, 0.0400000000, 0.2400000000", \
                        "0.0320000000, 0.0640000000, 0.2800000000", \
                        "0.1600000000, 0.2080000000, 0.4800000000");
                }
                rise_transition ("tran_3x3") {
                    values("0.0220000000, 0.0550000000, 0.3300000000", \
                        "0.0440000000, 0.0880000000, 0.3850000000", \
                        "0.2200000000, 0.2860000000, 0.6600000000");
                }
            }
        }
    }

}
