/* expect line 5: unexpected ';' in the arguments of 'pin' */
library ("m") {
    ;
    cell ("c") { ;
        pin (A;) {
            direction : input;
        }
    }
}
