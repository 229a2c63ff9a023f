/* A hand-written two-corner library for tests/compare.test (uscurve diff -corner), in the
   structure uscurve::libmerge::corner reads: operating_conditions c1 (the default) and c2,
   the cell at c1 and its scaled_cell at c2. c1.lib and c2.lib are the same library at one
   corner each. */
library ("compare_corners") {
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
    operating_conditions ("c2") {
        voltage : 1.2000000000;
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

    scaled_cell ("corner_inv", "c2") {
        area : 3.7536000000;
        pin ("A") {
            capacitance : 0.0019000000;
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
                    values("0.0450000000, 0.1100000000", \
                        "0.0900000000, 0.1700000000");
                }
                cell_fall ("del_2_2") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0010000000, 0.0100000000");
                    values("0.0330000000, 0.0770000000", \
                        "0.0660000000, 0.1300000000");
                }
            }
        }
    }

}
