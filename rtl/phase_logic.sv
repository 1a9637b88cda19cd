// phase_logic: switch drivers of railtrim-sampler's sampler, a non-overlap generator closed through feedback.
//
// Equations (architecture.md, Timing):
//   s_bp         = trk & trk_e & !s_fl_fb
//   s_in = s_rst = (trk | trk_e | s_bp_fb) & !s_fl_fb
//   s_fl         = hld & !(trk | trk_e) & !s_in_fb
// s_X drives the NMOS gate of TG X, s_X_b its PMOS gate. The top level ties each s_X_fb to the driven s_X net,
// after the drivers, so the track waits for the hold switch to open and the hold waits for the track switches
// to open, whatever the skew or overlap of trk, trk_e and hld; s_bp (the sampling instant) always opens first.
//
// Gate structure: a first level of inverters and one NOR3 on the inputs (kept), then each of the eight outputs
// from ONE inverting gate fed by the inputs and that first level. A complement is never made by inverting its
// true output, so s_X and s_X_b switch together. The `keep` wires hold this structure through synthesis.
// Combinational: no state.
module phase_logic (
  input  logic trk,      // track
  input  logic trk_e,    // early-opening copy of track (falls 10 ns before trk)
  input  logic hld,      // hold
  input  logic s_bp_fb,  // s_bp as driven (tied at the top level)
  input  logic s_in_fb,  // s_in as driven
  input  logic s_fl_fb,  // s_fl as driven
  output logic s_bp,
  output logic s_bp_b,
  output logic s_in,
  output logic s_in_b,
  output logic s_fl,
  output logic s_fl_b,
  output logic s_rst,
  output logic s_rst_b
);

  // first level
  (* keep *) logic trk_n, trk_e_n, hld_n, in_n, fl_n, act_n;
  assign trk_n   = ~trk;
  assign trk_e_n = ~trk_e;
  assign hld_n   = ~hld;
  assign in_n    = ~s_in_fb;
  assign fl_n    = ~s_fl_fb;
  assign act_n   = ~(trk | trk_e | s_bp_fb);   // no track request and s_bp open

  // s_bp = trk & trk_e & !s_fl_fb
  assign s_bp    = ~(trk_n | trk_e_n | s_fl_fb);
  assign s_bp_b  = ~(trk & trk_e & fl_n);

  // s_in = (trk | trk_e | s_bp_fb) & !s_fl_fb
  assign s_in    = ~(act_n | s_fl_fb);
  assign s_in_b  = ~(~act_n & fl_n);

  // s_fl = hld & !(trk | trk_e) & !s_in_fb
  assign s_fl    = ~(hld_n | trk | trk_e | s_in_fb);
  assign s_fl_b  = ~(hld & trk_n & trk_e_n & in_n);

  // s_rst = s_in: the same net (the converter joins the alias)
  assign s_rst   = s_in;
  assign s_rst_b = s_in_b;

endmodule
