/* expect line 5: unterminated comment */
library ("m") {
    cell ("m") {
        area : 1.0;
        /* pin ("A") {
            direction : "input";
        }
    }
}
