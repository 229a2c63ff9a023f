/* expect line 6: missing value after 'capacitance :' */
library ("m") {
    cell ("m") {
        area : 1.0;
        pin ("A") {
            capacitance :
            direction : "input";
        }
    }
}
