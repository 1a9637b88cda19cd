// Converter case: nets joined by assign. n2 is an internal alias of n1 (takes its name); y2 is a second output
// port on y1's net (tied by a 0 V source); z is a constant (tied to vss).
module alias_case(a, b, y1, y2, z);
  input a;
  input b;
  output y1;
  output y2;
  output z;
  wire n1;
  wire n2;
  sg13g2_inv_1 u1 (
    .A(a),
    .Y(n1)
  );
  assign n2 = n1;
  sg13g2_nand2_1 u2 (
    .A(n2),
    .B(b),
    .Y(y1)
  );
  assign y2 = y1;
  assign z = 1'b0;
endmodule
