// Converter case, refused: u2 reads net n, which nothing drives; and u3's pin B is left open.
module floating_input(a, y, z);
  input a;
  output y;
  output z;
  wire n;
  sg13g2_nand2_1 u2 (
    .A(a),
    .B(n),
    .Y(y)
  );
  sg13g2_nand2_1 u3 (
    .A(a),
    .B(),
    .Y(z)
  );
endmodule
