// Converter case: bus bits and a concatenated assign.
module bus_case(a, y);
  input [1:0] a;
  output [1:0] y;
  wire [1:0] n;
  sg13g2_inv_1 u0 (
    .A(a[0]),
    .Y(n[0])
  );
  sg13g2_inv_1 u1 (
    .A(a[1]),
    .Y(n[1])
  );
  assign y = { n[0], n[1] };
endmodule
