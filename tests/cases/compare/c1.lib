/* tests/compare.test: corners.lib at c1 alone (uscurve diff corners.lib c1.lib -corner c1
   finds nothing). */
library ("compare_c1") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    operating_conditions ("c1") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
    }
    default_operating_conditions : "c1";
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }

    cell ("corner_inv") {
        area : 3.7536000000;
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_2_2") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0010000000, 0.0100000000");
                    values("0.0200000000, 0.0500000000", \
                        "0.0400000000, 0.0800000000");
                }
                cell_fall ("del_2_2") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0010000000, 0.0100000000");
                    values("0.0150000000, 0.0350000000", \
                        "0.0300000000, 0.0600000000");
                }
            }
        }
    }

}
