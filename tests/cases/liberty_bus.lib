/* uscurve test input: unquoted bus names, as the kits' SRAM libraries write them
   (OpenSTA's BUS_NAME: pin(A_ADDR[3:0]) is one name), and empty statements (';' alone,
   '};', ';;'), which OpenSTA accepts. Hand-written; no kit values. */
library (bus_small) {
    delay_model : table_lookup ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    current_unit : "1mA" ;
    capacitive_load_unit (1, pf) ;
    pulling_resistance_unit : "1kohm" ;
    leakage_power_unit : "1nW" ;
    bus_naming_style : "%s[%d]" ;;
    nom_process : 1 ;
    nom_temperature : 25 ;
    nom_voltage : 1.2 ;
    type (A_3_0) {
        base_type : array ;
        data_type : bit ;
        bit_width : 4 ;
        bit_from : 3 ;
        bit_to : 0 ;
        downto : true ;
    } ;
    type (Q_1_0) {
        base_type : array ;
        data_type : bit ;
        bit_width : 2 ;
        bit_from : 1 ;
        bit_to : 0 ;
        downto : true ;
    }
    ;
    cell (small_mem) {
        area : 20.0 ;
        ;
        bus (A_ADDR) {
            bus_type : A_3_0 ;
            direction : input ;
            capacitance : 0.005 ;
            pin (A_ADDR[0]) {
                capacitance : 0.004 ;
            }
            pin (A_ADDR[3:1]) {
                capacitance : 0.006 ;;
            }
        } ;
        bus (Q) {
            bus_type : Q_1_0 ;
            direction : output ;
            pin (Q[1:0]) {
                function : "A_ADDR[0]" ;
                timing () {
                    related_pin : "A_ADDR[0]" ;
                    timing_sense : positive_unate ;
                    cell_rise (scalar) { values ("0.25") ; }
                    cell_fall (scalar) { values ("0.20") ; }
                    rise_transition (scalar) { values ("0.05") ; }
                    fall_transition (scalar) { values ("0.04") ; }
                } ;
            }
        }
    } ;
}
