// Converter case, refused: sg13g2_inv_1 has no pin Z (its ports are Y A VDD VSS).
module unknown_pin(a, y);
  input a;
  output y;
  sg13g2_inv_1 u1 (
    .A(a),
    .Z(y)
  );
endmodule
