/* expect line 5: unexpected ';' in the arguments of 'index_1' */
library ("m") {
    lu_table_template ("t") {
        variable_1 : "input_net_transition";
        index_1("1, 2";
    }
}
