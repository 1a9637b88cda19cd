// phase_logic: switch drivers of railtrim-sampler's sampler, a non-overlap generator closed through feedback.
//
// Equations (architecture.md, Timing; DR11, DR15). s_X drives the NMOS gate of TG X, s_X_b its PMOS gate. A switch
// is "busy" while either of its gates is on (s_X high or s_X_b low), "idle" when both are off:
//   s_bp         = trk & trk_e & in_busy
//   s_in = s_rst = act & !p_d,                  act = trk | trk_e | bp_busy
//   s_fl         = hld & !(trk | trk_e) & p_d
//   p            = (hld & !act & in_idle) | fl_busy,   p_d = p delayed by the chain (below)
// with in_idle = !s_in_fb & s_in_b_fb, in_busy = !in_idle, fl_busy = s_fl_fb | !s_fl_b_fb and
// bp_busy = s_bp_fb | !s_bp_b_fb.
// p is the hold permit: it rises once the hold is asked for, no track phase is high, s_bp is open and both gates of
// s_in are off; it stays high while either gate of s_fl is on; it falls once s_fl is idle and the hold permit's
// condition is gone. s_bp closes after s_in (either gate of s_in on), so the track's start reaches s_bp through s_in's
// own wait on the chain, and no path from a phase pin to s_bp passes the chain: the sampling edge (trk_e falling ->
// s_bp opening) stays one gate, with no longer path beside it for the timing to report. Settled (feedback equal to
// the outputs), these are architecture.md's equations
// s_bp = trk & trk_e & fl_idle, s_in = (trk | trk_e | bp_busy) & fl_idle, s_fl = hld & !(trk | trk_e) & in_idle,
// for every state of trk, trk_e and hld (tests/test_gates2spice.py runs the loop to rest from every start).
// The top level ties each s_X_fb / s_X_b_fb input to the driven gate net, after the drivers and the gate wires, so a
// phase waits for BOTH gates of the switch it follows: the hold waits for s_in (and s_rst) to open, the track for
// s_fl to open, and s_in for s_bp (the sampling instant) to open, whatever the skew or overlap of trk, trk_e and hld,
// and however slowly a switch opens (logic_tb's slow-switch cases).
//
// Non-overlap margin (DR15): p passes through ONE chain of NDLY kit delay cells (sg13g2_dlygate4sd3_1, the kit's
// slowest delay gate: 0.24 ns at light load in the fast Liberty, 1.32 V and -40 C; 0.26 ns per cell measured at ff,
// 0 C) before the output gates read it, so the next switch starts to turn on at least 1 ns after the last gate of
// the previous one has turned off, in the logic's fastest case (ff, 0 C, 1.32 V). Both edges of p are handovers: it
// rises at track -> hold (s_in idle) and falls at hold -> track (s_fl idle), so the chain switches twice a period,
// each time when the non-overlap needs it. Until issue 12 each of the four feedback inputs had its own chain of 5
// cells (20 cells), whose edges ran four times a period, two of them (a switch turning on) of no use; in a
// whole-macro transient the simulator follows every cell edge with short steps, and those chains were about two
// thirds of the cost (DR28; design notes, issue 12, part 1, for the costs of each form).
// Its one cost: p's set needs hld, so the hold starts one chain delay after hld rises even when s_in opened long
// before (s_fl closes 11.3 ns after s_in opens in the standard clock at ff, 0 C, 1.32 V, against 10.0 ns with the
// four chains; function's fl_after_in_nominal_ns), and the held output has that much less of its 450 ns. A single
// chain cannot do better without a storage cell: the state between track and hold (all three phases low, both
// switches open) comes twice a period, and p must be high in one and low in the other.
// The chain's end gives both polarities: p_d as it leaves the last delay cell and p_d_n through one inverter. At a
// turn-on one gate of a switch therefore starts one inverter delay before the other, as the old busy/idle gates
// did (nor2b/nand2b invert one input inside the cell), so the s_X / s_X_b pairs still switch within a gate delay.
// The s_bp feedback has no delay cells: it orders s_in after s_bp (bottom-plate sampling), a handover that the
// standard clock already spaces by 10 ns; it needs order, not a non-overlap margin (it enters p through act too, so
// s_fl also waits for s_bp).
//
// Every gate is a kit cell instantiated here by name with (* keep *): the delay cells because a plain buffer chain
// would be optimised away, the rest because the structure is the design. abc, given the equations, mapped s_fl onto
// an and3 (two levels) against s_fl_b's nand3 and s_in_b onto an a21o, so true and complement no longer came from
// one gate level each. Yosys reads the cells as black boxes from the kit's Liberty; the gate netlist, the logic bench
// and the flow all hold the same cells and delays.
//
// Gate structure: a first level of inverters, act and idle gates on the inputs, the permit's two gates and its chain,
// then each of the eight outputs from ONE inverting gate fed by the inputs and those signals (a NOR for the NMOS
// gate, the dual NAND for the PMOS gate). A complement is never made by inverting its true output, so s_X and s_X_b
// switch together. No storage cell: what p holds is held by s_fl's own gates through the feedback.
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

  localparam int NDLY = 5;  // delay cells in the chain (see the header: the gap at ff, 0 C, 1.32 V)

  // ---- first level (kit cells): inverters, act, and each handover switch's idle from its two fed-back gates
  logic trk_n, trk_e_n, hld_n, bp_n, bp_b_n, act, act_n, in_idle, fl_idle;
  (* keep *) sg13g2_inv_1    u_trk_n   (.Y(trk_n),   .A(trk));
  (* keep *) sg13g2_inv_1    u_trk_e_n (.Y(trk_e_n), .A(trk_e));
  (* keep *) sg13g2_inv_1    u_hld_n   (.Y(hld_n),   .A(hld));
  (* keep *) sg13g2_inv_1    u_bp_n    (.Y(bp_n),    .A(s_bp_fb));
  (* keep *) sg13g2_inv_1    u_bp_b_n  (.Y(bp_b_n),  .A(s_bp_b_fb));
  // act = trk | trk_e | bp_busy (a track request, or s_bp not yet open: either gate); act_n its complement
  (* keep *) sg13g2_nor4_1   u_act_n   (.Y(act_n), .A(trk),   .B(trk_e),   .C(s_bp_fb), .D(bp_b_n));
  (* keep *) sg13g2_nand4_1  u_act     (.Y(act),   .A(trk_n), .B(trk_e_n), .C(bp_n),    .D(s_bp_b_fb));
  // in_idle = !s_in_fb & s_in_b_fb (both gates of s_in off), in_busy its complement (from the inputs, not from
  // in_idle, so s_bp and s_bp_b each stay one gate from s_in's gates); fl_idle likewise
  logic in_busy;
  (* keep *) sg13g2_nor2b_1  u_in_idle (.Y(in_idle), .A(s_in_fb), .B_N(s_in_b_fb));
  (* keep *) sg13g2_nand2b_1 u_in_busy (.Y(in_busy), .A_N(s_in_fb), .B(s_in_b_fb));
  (* keep *) sg13g2_nor2b_1  u_fl_idle (.Y(fl_idle), .A(s_fl_fb), .B_N(s_fl_b_fb));

  // ---- the hold permit p = (hld & !act & in_idle) | fl_busy, and its one delay chain (kit cells, kept)
  logic set_n;
  logic [NDLY:0] p;
  (* keep *) sg13g2_nand3_1  u_set_n   (.Y(set_n), .A(hld), .B(act_n), .C(in_idle));
  (* keep *) sg13g2_nand2_1  u_p       (.Y(p[0]),  .A(set_n), .B(fl_idle));
  for (genvar k = 0; k < NDLY; k++) begin : g_dly
    (* keep *) sg13g2_dlygate4sd3_1 u_p (.X(p[k+1]), .A(p[k]));
  end
  // the delayed permit in both polarities: p_d as the chain leaves it, p_d_n one inverter after it
  logic p_d, p_d_n;
  assign p_d = p[NDLY];
  (* keep *) sg13g2_inv_1    u_p_d_n   (.Y(p_d_n), .A(p_d));

  // ---- outputs, one inverting gate each
  // s_bp = trk & trk_e & in_busy
  (* keep *) sg13g2_nor3_1   u_s_bp    (.Y(s_bp),   .A(trk_n), .B(trk_e_n), .C(in_idle));
  (* keep *) sg13g2_nand3_1  u_s_bp_b  (.Y(s_bp_b), .A(trk),   .B(trk_e),   .C(in_busy));
  // s_in = act & !p_d. Drive 2 (nor2_2, nand2_2): since DR31, s_in's TGs load s_in with 185 fF and s_in_b with
  // 291 fF (both sides, the drawn sampler; was 22 and 55 fF), and s_rst shares the nets; at drive 1 the gap at ff,
  // 0 C, 1.32 V fell to 1.07 ns and a whole-macro transient (sfdr at tt) stopped on a too-small time step at a hold
  // edge (design notes, issue 12, integration).
  (* keep *) sg13g2_nor2_2   u_s_in    (.Y(s_in),   .A(act_n), .B(p_d));
  (* keep *) sg13g2_nand2_2  u_s_in_b  (.Y(s_in_b), .A(act),   .B(p_d_n));
  // s_fl = hld & !trk & !trk_e & p_d
  (* keep *) sg13g2_nor4_1   u_s_fl    (.Y(s_fl),   .A(hld_n), .B(trk),     .C(trk_e),   .D(p_d_n));
  (* keep *) sg13g2_nand4_1  u_s_fl_b  (.Y(s_fl_b), .A(hld),   .B(trk_n),   .C(trk_e_n), .D(p_d));

  // s_rst = s_in: the same net (the converter joins the alias)
  assign s_rst   = s_in;
  assign s_rst_b = s_in_b;

endmodule
