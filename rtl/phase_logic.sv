// phase_logic: switch drivers of railtrim-sampler's sampler, a non-overlap generator closed through feedback.
//
// Equations (architecture.md, Timing; DR11, DR15). s_X drives the NMOS gate of TG X, s_X_b its PMOS gate. A switch
// is "busy" while either of its gates is on (s_X high or s_X_b low), "idle" when both are off:
//   s_bp         = trk & trk_e & fl_idle
//   s_in = s_rst = (trk | trk_e | bp_busy) & fl_idle
//   s_fl         = hld & !(trk | trk_e) & in_idle
// with in_idle = !s_in_fb & s_in_b_fb and fl_idle = !s_fl_fb & s_fl_b_fb, each delayed (below), and
// bp_busy = s_bp_fb | !s_bp_b_fb.
// The top level ties each s_X_fb / s_X_b_fb input to the driven gate net, after the drivers and the gate wires, so a
// phase waits for BOTH gates of the switch it follows: the hold waits for s_in (and s_rst) to open, the track for
// s_fl to open, and s_in for s_bp (the sampling instant) to open, whatever the skew or overlap of trk, trk_e and hld.
//
// Non-overlap margin (DR15): for each switch of the s_in <-> s_fl handover, one kit gate (a nor2b) first takes the
// AND of its two fed-back gates, "both gates off" (in_idle0 = !s_in_fb & s_in_b_fb; fl_idle0 likewise), and that one
// signal passes through a chain of NDLY kit delay cells (sg13g2_dlygate4sd3_1, the kit's slowest delay gate: 0.24 ns
// at light load in the fast Liberty, 1.32 V and -40 C; 0.26 ns per cell measured at ff, 0 C) before the output gates
// read it, so the next switch starts to turn on at least 1 ns after the last gate of the previous one has turned off,
// in the logic's fastest case (ff, 0 C, 1.32 V). Until issue 12 each of the four feedback inputs had its own chain
// of 5 cells, 20 in all, before the busy/idle gates: the delay per handover is the same (the AND gate moved from the
// chain's end to its start) with half the cells, and the twenty cells were about two thirds of every whole-macro
// transient's cost in the simulator (DR28; design notes, issue 12, part 1, for the costs before and after).
// The chain's end gives both polarities: idle as it leaves the last delay cell (read by the NAND of the PMOS gate)
// and busy through one inverter (read by the NOR of the NMOS gate). At a turn-on the PMOS gate therefore starts one
// inverter delay before the NMOS gate; the old busy/idle gates had the same one-inverter skew the other way round
// (nor2b/nand2b invert one input inside the cell), so the s_X / s_X_b pairs still switch within a gate delay.
// The s_bp feedback has no delay cells: it orders s_in after s_bp (bottom-plate sampling), a handover that the
// standard clock already spaces by 10 ns; it needs order, not a non-overlap margin.
//
// Every gate is a kit cell instantiated here by name with (* keep *): the delay cells because a plain buffer chain
// would be optimised away, the rest because the structure is the design. abc, given the equations, mapped s_fl onto
// an and3 (two levels) against s_fl_b's nand3 and s_in_b onto an a21o, so true and complement no longer came from
// one gate level each. Yosys reads the cells as black boxes from the kit's Liberty; the gate netlist, the logic bench
// and the flow all hold the same cells and delays.
//
// Gate structure: a first level of inverters and idle/act gates on the inputs (the idle gates through their delay
// chains, the busy inverters after them), then each of the eight outputs from ONE inverting gate fed by the inputs
// and those signals (a NOR for the NMOS gate, the dual NAND for the PMOS gate). A complement is never made by inverting its true output, so s_X and s_X_b switch together.
// Combinational: no state.
module phase_logic (
  input  logic trk,        // track
  input  logic trk_e,      // early-opening copy of track (falls 10 ns before trk)
  input  logic hld,        // hold
  input  logic s_bp_fb,    // s_bp as driven (tied at the top level)
  input  logic s_bp_b_fb,  // s_bp_b as driven
  input  logic s_in_fb,    // s_in as driven
  input  logic s_in_b_fb,  // s_in_b as driven
  input  logic s_fl_fb,    // s_fl as driven
  input  logic s_fl_b_fb,  // s_fl_b as driven
  output logic s_bp,
  output logic s_bp_b,
  output logic s_in,
  output logic s_in_b,
  output logic s_fl,
  output logic s_fl_b,
  output logic s_rst,
  output logic s_rst_b
);

  localparam int NDLY = 5;  // delay cells per switch chain (see the header: the gap at ff, 0 C, 1.32 V)

  // ---- first level (kit cells): inverters, and each handover switch's idle from its two fed-back gates
  logic trk_n, trk_e_n, hld_n, bp_n, bp_b_n, in_idle0, fl_idle0, act, act_n;
  (* keep *) sg13g2_inv_1    u_trk_n   (.Y(trk_n),   .A(trk));
  (* keep *) sg13g2_inv_1    u_trk_e_n (.Y(trk_e_n), .A(trk_e));
  (* keep *) sg13g2_inv_1    u_hld_n   (.Y(hld_n),   .A(hld));
  (* keep *) sg13g2_inv_1    u_bp_n    (.Y(bp_n),    .A(s_bp_fb));
  (* keep *) sg13g2_inv_1    u_bp_b_n  (.Y(bp_b_n),  .A(s_bp_b_fb));
  // in_idle0 = !s_in_fb & s_in_b_fb (both gates of s_in off, undelayed); fl_idle0 likewise
  (* keep *) sg13g2_nor2b_1  u_in_idle0 (.Y(in_idle0), .A(s_in_fb), .B_N(s_in_b_fb));
  (* keep *) sg13g2_nor2b_1  u_fl_idle0 (.Y(fl_idle0), .A(s_fl_fb), .B_N(s_fl_b_fb));
  // act = trk | trk_e | bp_busy (a track request, or s_bp not yet open: either gate); act_n its complement
  (* keep *) sg13g2_nor4_1   u_act_n   (.Y(act_n), .A(trk),   .B(trk_e),   .C(s_bp_fb), .D(bp_b_n));
  (* keep *) sg13g2_nand4_1  u_act     (.Y(act),   .A(trk_n), .B(trk_e_n), .C(bp_n),    .D(s_bp_b_fb));

  // ---- one delay chain per handover switch, after its idle gate (kit cells, kept)
  logic [NDLY:0] in_c, fl_c;
  assign in_c[0] = in_idle0;
  assign fl_c[0] = fl_idle0;
  for (genvar k = 0; k < NDLY; k++) begin : g_dly
    (* keep *) sg13g2_dlygate4sd3_1 u_in (.X(in_c[k+1]), .A(in_c[k]));
    (* keep *) sg13g2_dlygate4sd3_1 u_fl (.X(fl_c[k+1]), .A(fl_c[k]));
  end
  // the delayed idle in both polarities: idle as the chain leaves it, busy one inverter after it
  logic in_idle, in_busy, fl_idle, fl_busy;
  assign in_idle = in_c[NDLY];
  assign fl_idle = fl_c[NDLY];
  (* keep *) sg13g2_inv_1    u_in_busy (.Y(in_busy), .A(in_c[NDLY]));
  (* keep *) sg13g2_inv_1    u_fl_busy (.Y(fl_busy), .A(fl_c[NDLY]));

  // ---- outputs, one inverting gate each
  // s_bp = trk & trk_e & fl_idle
  (* keep *) sg13g2_nor3_1   u_s_bp    (.Y(s_bp),   .A(trk_n), .B(trk_e_n), .C(fl_busy));
  (* keep *) sg13g2_nand3_1  u_s_bp_b  (.Y(s_bp_b), .A(trk),   .B(trk_e),   .C(fl_idle));
  // s_in = act & fl_idle
  (* keep *) sg13g2_nor2_1   u_s_in    (.Y(s_in),   .A(act_n), .B(fl_busy));
  (* keep *) sg13g2_nand2_1  u_s_in_b  (.Y(s_in_b), .A(act),   .B(fl_idle));
  // s_fl = hld & !trk & !trk_e & in_idle
  (* keep *) sg13g2_nor4_1   u_s_fl    (.Y(s_fl),   .A(hld_n), .B(trk),     .C(trk_e),   .D(in_busy));
  (* keep *) sg13g2_nand4_1  u_s_fl_b  (.Y(s_fl_b), .A(hld),   .B(trk_n),   .C(trk_e_n), .D(in_idle));

  // s_rst = s_in: the same net (the converter joins the alias)
  assign s_rst   = s_in;
  assign s_rst_b = s_in_b;

endmodule
