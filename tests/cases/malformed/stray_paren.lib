/* expect line 5: unexpected ')' */
library ("m") {
    cell ("m") {
        area : 1.0;
        pin ("A") ) {
            direction : "input";
        }
    }
}
