// A small combinational design for the Liberty reader checks (Yosys maps it onto
// the library's cells): and / or / not / xor of four inputs.
module readers_design (a, b, c, d, y0, y1, y2, y3);
    input a, b, c, d;
    output y0, y1, y2, y3;
    assign y0 = a & b;
    assign y1 = ~(c | d);
    assign y2 = a ^ c;
    assign y3 = ~((a & b) | (c ^ d));
endmodule
