// Converter case, refused with --must-drive s: the gate net s is only an alias of an input port, so the cells
// leave it undriven (at the top level it would be tied back to itself through the feedback pin).
module port_alias_only(a, s);
  input a;
  output s;
  assign s = a;
endmodule
