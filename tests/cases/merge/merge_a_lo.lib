/* A small hand-written Liberty for tests/merge.test (merge_a_lo). Its tables carry no
   index of their own, so each reads its template's, and a template taken from the
   wrong library changes the delays OpenSTA computes. */
library ("merge_a_lo") {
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
    default_operating_conditions : "tt_025C_0v90";
    operating_conditions ("tt_025C_0v90") {
        voltage : 0.9000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
    }
    lu_table_template ("del_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.05, 0.5, 5.0");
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
    voltage_map("VPWR", 0.9000000000);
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
    nom_voltage : 0.9000000000;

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
                    values("0.0002500000, 0.0003000000, 0.0005000000");
                }
                rise_power ("pwr_3") {
                    values("0.0003750000, 0.0004250000, 0.0006250000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_3x3") {
                    values("0.0800000000, 0.2000000000, 1.2000000000", \
                        "0.1600000000, 0.3200000000, 1.4000000000", \
                        "0.8000000000, 1.0400000000, 2.4000000000");
                }
                cell_rise ("del_3x3") {
                    values("0.1040000000, 0.2600000000, 1.5600000000", \
                        "0.2080000000, 0.4160000000, 1.8200000000", \
                        "1.0400000000, 1.3520000000, 3.1200000000");
                }
                fall_transition ("tran_3x3") {
                    values("0.0640000000, 0.1600000000, 0.9600000000", \
                        "0.1280000000, 0.2560000000, 1.1200000000", \
                        "0.6400000000, 0.8320000000, 1.9200000000");
                }
                rise_transition ("tran_3x3") {
                    values("0.0880000000, 0.2200000000, 1.3200000000", \
                        "0.1760000000, 0.3520000000, 1.5400000000", \
                        "0.8800000000, 1.1440000000, 2.6400000000");
                }
            }
        }
    }

}
