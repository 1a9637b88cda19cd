// Converter case, refused: output s sits on net n, which no cell drives.
module missing_driver(a, y, s);
  input a;
  output y;
  output s;
  wire n;
  sg13g2_inv_1 u1 (
    .A(a),
    .Y(y)
  );
  assign s = n;
endmodule
