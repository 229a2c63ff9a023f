/* A small hand-written Liberty for tests/merge.test (merge_b). Its tables carry no
   index of their own, so each reads its template's, and a template taken from the
   wrong library changes the delays OpenSTA computes. */
library ("merge_b") {
    technology("cmos");
    delay_model : "table_lookup";
    date : "2024-02-02";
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
        index_1("0.02, 0.2, 2.0");
        index_2("0.002, 0.02, 0.2");
    }
    lu_table_template ("tran_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.1, 1.0");
        index_2("0.001, 0.01, 0.1");
    }
    power_lut_template ("pwr_3") {
        variable_1 : "input_transition_time";
        index_1("0.03, 0.3, 3.0");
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

    cell ("mb_buf") {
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
        pin ("X") {
            direction : "output";
            function : "A";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A";
                fall_power ("pwr_3") {
                    values("0.0012000000, 0.0014400000, 0.0024000000");
                }
                rise_power ("pwr_3") {
                    values("0.0018000000, 0.0020400000, 0.0030000000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("del_3x3") {
                    values("0.0300000000, 0.0750000000, 0.4500000000", \
                        "0.0600000000, 0.1200000000, 0.5250000000", \
                        "0.3000000000, 0.3900000000, 0.9000000000");
                }
                cell_rise ("del_3x3") {
                    values("0.0390000000, 0.0975000000, 0.5850000000", \
                        "0.0780000000, 0.1560000000, 0.6825000000", \
                        "0.3900000000, 0.5070000000, 1.1700000000");
                }
                fall_transition ("tran_3x3") {
                    values("0.0240000000, 0.0600000000, 0.3600000000", \
                        "0.0480000000, 0.0960000000, 0.4200000000", \
                        "0.2400000000, 0.3120000000, 0.7200000000");
                }
                rise_transition ("tran_3x3") {
                    values("0.0330000000, 0.0825000000, 0.4950000000", \
                        "0.0660000000, 0.1320000000, 0.5775000000", \
                        "0.3300000000, 0.4290000000, 0.9900000000");
                }
            }
        }
    }

}
