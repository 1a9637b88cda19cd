// Converter case: pins listed in another order than the kit's .subckt lines
// (sg13g2_a21oi_1: Y A1 A2 B1 VDD VSS; sg13g2_nand2b_1: Y A_N B VDD VSS).
module port_order(a, b, c, y, w);
  input a;
  input b;
  input c;
  output y;
  output w;
  sg13g2_a21oi_1 u1 (
    .B1(c),
    .Y(y),
    .A2(b),
    .A1(a)
  );
  sg13g2_nand2b_1 u2 (
    .B(b),
    .Y(w),
    .A_N(a)
  );
endmodule
