/* expect line 11: unexpected end of file: group timing () opened at line 11 */
library ("m") {
    cell ("m") {
        area : 1.0;
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
