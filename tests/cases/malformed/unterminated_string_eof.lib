/* expect line 9: unterminated string */
library ("m") {
    cell ("m") {
        area : 1.0;
        pin ("A") {
            direction : "input";
        }
    }
    comment : "no end
}
