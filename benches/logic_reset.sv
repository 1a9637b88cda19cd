// logic_reset: the phase logic's reset test in Icarus (row logic_reset: no output stays unknown).
//
// What it measures and why: phase_logic has no reset pin and no state element, but its feedback (each s_X_fb tied
// to the switch net it reads, as spice/railtrim.spice ties them) closes loops: s_in and s_fl hold each other off,
// so the pair is a cross-coupled latch, and at power-up every net is unknown. The macro must come out of power-up
// with every switch gate at a defined level as soon as the phases are, or a TG could sit half on and the first
// samples be lost. This bench runs the SYNTHESISED gate netlist (build/rtl/phase_logic.v from `make logic`, the
// netlist that every transistor bench simulates) with the kit's Verilog cell models (a run-time copy of the cells
// it uses, tools/cell_models.py; their specify delays are zero and are not enabled: a zero-delay, pure-logic test), the feedback closed at the top as in spice/railtrim.spice.
// Every input starts unknown (x), and so does every net. Ten copies of the logic, each from its own power-up:
// the phases go from x to one of the standard clock's five states (track; trk_e fallen; all low, between track and
// hold; hold; hold overlapping an early track), either all at once or one input at a time (trk, trk_e, hld, 5 ns
// apart); then each copy runs two standard periods. At each checkpoint (10 ns after the last input is driven, then
// mid-track, mid-hold and at the end of each period) each of the eight outputs that is unknown (x or z) counts once.
// Prints "unknowns = N", "outputs_checked = N" and "logic_reset: done".
`timescale 1ns / 1ps
module logic_reset;
  localparam int NSTATE = 5;
  // the standard clock's states {trk, trk_e, hld}
  function automatic logic [2:0] STATES(input int k);
    case (k)
      0: return 3'b110;        // track
      1: return 3'b100;        // trk_e fallen
      2: return 3'b000;        // all low, between track and hold
      3: return 3'b001;        // hold
      default: return 3'b111;  // hold overlapping an early track
    endcase
  endfunction

  int unknowns = 0, checked = 0;
  logic [2:0] ph[2*NSTATE];
  wire  [7:0] outs[2*NSTATE];

  for (genvar i = 0; i < 2 * NSTATE; i++) begin : g_copy
    wire s_bp, s_bp_b, s_in, s_in_b, s_fl, s_fl_b, s_rst, s_rst_b;
    phase_logic dut (
      .trk(ph[i][2]), .trk_e(ph[i][1]), .hld(ph[i][0]),
      .s_bp_fb(s_bp), .s_bp_b_fb(s_bp_b), .s_in_fb(s_in), .s_in_b_fb(s_in_b), .s_fl_fb(s_fl), .s_fl_b_fb(s_fl_b),
      .s_bp(s_bp), .s_bp_b(s_bp_b), .s_in(s_in), .s_in_b(s_in_b), .s_fl(s_fl), .s_fl_b(s_fl_b),
      .s_rst(s_rst), .s_rst_b(s_rst_b));
    assign outs[i] = {s_bp, s_bp_b, s_in, s_in_b, s_fl, s_fl_b, s_rst, s_rst_b};
  end

  task automatic checkpoint(input string where);
    for (int i = 0; i < 2 * NSTATE; i++) begin
      for (int b = 0; b < 8; b++) begin
        checked++;
        if (outs[i][b] !== 1'b0 && outs[i][b] !== 1'b1) unknowns++;
      end
      if ($isunknown(outs[i]))
        $display("logic_reset: copy %0d (from {trk,trk_e,hld} = %b, %s) unknown at %s: outputs %b", i,
                 STATES(i % NSTATE), i < NSTATE ? "at once" : "one at a time", where, outs[i]);
    end
  endtask

  initial begin
    logic [2:0] st;
    for (int i = 0; i < 2 * NSTATE; i++) ph[i] = 3'bxxx;
    #10.0;
    // power-up: to the copy's state, all at once (copies 0-4) or trk, trk_e, hld 5 ns apart (copies 5-9)
    for (int i = 0; i < NSTATE; i++) ph[i] = STATES(i);
    for (int i = NSTATE; i < 2 * NSTATE; i++) begin st = STATES(i - NSTATE); ph[i][2] = st[2]; end
    #5.0;
    for (int i = NSTATE; i < 2 * NSTATE; i++) begin st = STATES(i - NSTATE); ph[i][1] = st[1]; end
    #5.0;
    for (int i = NSTATE; i < 2 * NSTATE; i++) begin st = STATES(i - NSTATE); ph[i][0] = st[0]; end
    #10.0;
    checkpoint("power-up");
    // two standard periods: trk 0-500, trk_e 0-490, hld 510-990 (ns), every copy alike
    for (int p = 0; p < 2; p++) begin
      for (int i = 0; i < 2 * NSTATE; i++) ph[i] = 3'b110;
      #250.0 checkpoint($sformatf("mid-track, period %0d", p));
      #240.0 for (int i = 0; i < 2 * NSTATE; i++) ph[i][1] = 1'b0;
      #10.0  for (int i = 0; i < 2 * NSTATE; i++) ph[i][2] = 1'b0;
      #10.0  for (int i = 0; i < 2 * NSTATE; i++) ph[i][0] = 1'b1;
      #250.0 checkpoint($sformatf("mid-hold, period %0d", p));
      #230.0 for (int i = 0; i < 2 * NSTATE; i++) ph[i][0] = 1'b0;
      #10.0  checkpoint($sformatf("end of period %0d", p));
    end
    $display("unknowns = %0d", unknowns);
    $display("outputs_checked = %0d", checked);
    $display("logic_reset: done");
    $finish;
  end
endmodule
