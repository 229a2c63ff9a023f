/* expect line 6: unexpected ':' */
library ("m") {
    cell ("m") {
        area : 1.0;
        pin ("A") {
            : "input";
        }
    }
}
