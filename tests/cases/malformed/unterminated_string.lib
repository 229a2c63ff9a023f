/* expect line 7: unterminated string */
library ("m") {
    cell ("m") {
        area : 1.0;
        pin ("A") {
            direction : "input";
            function : "(!A);
        }
        pin ("B") {
            direction : "input";
        }
    }
}
