// the parser subset: ascending and descending ranges, shared declarations,
// block comments and an open pin
module small (
    input  [0:1] p, input q,
    input        r,
    output y, z
);

    /* n[0] is the nand output,
       n[1] the nor output */
    wire [1:0] n;
    wire       spare;

    sg13g2_nand2_1 u_a (.A(p[0]), .B(p[1]), .Y(n[0]));
    sg13g2_nor2_1  u_b (.A(n[0]), .B(q), .Y(n[1]));
    sg13g2_a21oi_1 u_c (.A1(n[1]), .A2(r), .B1(), .Y(y));
    sg13g2_inv_1   u_d (.A(n[1]), .Y(z));
endmodule
