/* expect line 10: unbalanced '}' */
library ("m") {
    cell ("m") {
        area : 1.0;
        pin ("A") {
            direction : "input";
        }
    }
}
}
