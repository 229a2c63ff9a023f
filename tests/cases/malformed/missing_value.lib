/* expect line 4: missing value after 'area :' */
library ("m") {
    cell ("m") {
        area : ;
        pin ("A") {
            direction : "input";
        }
    }
}
