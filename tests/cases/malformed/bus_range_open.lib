/* expect line 4: unexpected ':' in the arguments of 'pin' */
library ("m") {
    cell ("c") {
        pin (A[3:]) {
            direction : input;
        }
    }
}
