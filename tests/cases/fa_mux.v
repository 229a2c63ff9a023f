// A full adder, an inverting 2:1 mux and two and-or-invert functions: what xnor2,
// mux2i, a22oi and o21ai implement, for the Yosys reader checks on the nine-cell library
// (tests/readers.test). Written here, not taken from elsewhere.
module fa_mux (a, b, ci, s, d0, d1, c, d, sum, co, yn, z, w);
    input a, b, ci, s, d0, d1, c, d;
    output sum, co, yn, z, w;
    assign sum = a ^ b ^ ci;
    assign co = (a & b) | (ci & (a ^ b));
    assign yn = ~(s ? d1 : d0);
    assign z = ~((a & b) | (c & d));
    assign w = ~((a | b) & ci);
endmodule
