/* expect line 4: unexpected '\' */
library ("m") {
    cell ("m") {
        area : 1.0; \ pin ("A") {
            direction : "input";
        }
    }
}
