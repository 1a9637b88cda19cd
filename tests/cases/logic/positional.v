// Converter case, refused: pins connected by position.
module positional(a, y);
  input a;
  output y;
  sg13g2_inv_1 u1 (y, a);
endmodule
