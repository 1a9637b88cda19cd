// logic_tb: the phase logic's self-checking bench, around the behavioural model (rows logic_bench, logic_checks).
//
// What it measures and why: phase_logic must keep the sampler's switch order whatever the skew or overlap of the
// incoming phases (architecture.md, Timing; DR11, DR15). This bench drives rtl/phase_logic.sv, built from the kit's
// own Verilog cell models with the Liberty delays of one corner annotated from SDF (benches/logic_tb.sh writes the
// SDF with OpenSTA from the gate netlist and flow/constraint.sdc's loads, the TG gates and their wires), its
// feedback inputs tied to the driven switch nets as spice/railtrim.spice ties them, and feeds the switch phases to
// the behavioural model (model/railtrim_th.sv). It checks, on every period:
//   - order:     s_bp (both gates) is open before s_in (and s_rst) opens at the sampling edge;
//   - overlap:   s_fl never conducts together with s_in, s_rst or s_bp; a switch conducts while either of its
//                gates is on (s_X high or s_X_b low); checked at every change of any switch gate;
//   - gap:       each time a switch turns on, the time since the conflicting switches turned off is positive (the
//                cell models give the logic's share of the non-overlap; the >= 1 ns figure at the TG gates is the
//                transistor-level row phase_gap, not this bench's);
//   - no early cut: a switch opens only once its phase has ended (or the other switch must close), so an hld
//                that overlaps the track delays the hold and an early trk waits for s_fl to open;
//   - latency:   each switch turns on within 10 ns of the last phase edge that allows it;
//   - levels:    all eight gates at their track and hold levels mid-phase (true and complement), none unknown;
//   - model:     the held output 450 ns into the hold equals the input sampled at s_bp's fall, through the model's
//                gain: |dout - (GAIN vin_sampled + OFFSET + CM_DM_GAIN CM_ERR)| <= 0.6 mV (settle's limit; the
//                model's parameters read from the instance, so the check follows them), the input moving 3 ns after
//                the sampling edge by 31 mV or more, so that a late sample shows; and the model flags no illegal
//                phase state.
// Cases, each one 1000 ns period (the standard clock shifted by 10 ns: hld falls at 0, trk and trk_e rise at 10,
// trk_e falls at 500, trk at 510, hld rises at 520), each with three input values: the standard clock; hld
// rising 5 ns before trk_e falls, 210 ns before, and between the trk_e and trk falls; trk_e falling late (after
// trk) and with trk; trk, trk_e or both rising 10 ns before hld falls (early track); trk_e rising late; a
// glitch of 20 ps (shorter than any gate delay) on each phase in each state; and two slow switches: the gate nets
// of s_in (and s_rst) or of s_fl lag their drivers by 5 ns on the turn-off edge (a slowly opening switch, longer
// than the logic's delay chain at every Liberty corner), so that the next phase must wait on the fed-back gates
// themselves, not on the phases' timing (DR15).
// Prints per case only what failed, then "failures = N", "checks = N", "gap_min_ns = X" and "logic_tb: done".
// Icarus (iverilog -g2012 -gspecify): it runs the kit's cell models with their specify paths, annotated from SDF,
// and the model's real numbers; Verilator has no SDF annotation and would drop the cell delays that the gap
// checks need. The machine holds Icarus 13 (/usr/local/bin) and 12 (/usr/bin): both give the same figures.
`timescale 1ns / 1ps
module logic_tb;
  // ---- phases in, switches out; the feedback tied as the top level ties it
  logic trk = 1'b0, trk_e = 1'b0, hld = 1'b1;
  // d_*: the drivers' outputs; s_*: the switch gate nets after them, which the feedback and every check read. A case
  // may let the gates of s_in (with s_rst, the same net at the top level) or of s_fl lag their drivers on the
  // turn-off edge by lag_in or lag_fl (ns; 0: the net follows at once).
  wire d_bp, d_bp_b, d_in, d_in_b, d_fl, d_fl_b, d_rst, d_rst_b;
  wire s_bp = d_bp, s_bp_b = d_bp_b;
  logic s_in, s_in_b, s_rst, s_rst_b, s_fl, s_fl_b;
  real lag_in = 0.0, lag_fl = 0.0;
  // LAG(net, driver, off level, lag): net follows its driver at once, except on the turn-off edge (to the gate's
  // off level) while lag > 0, where it follows lag ns later unless the driver has turned on again by then.
`define LAG(S, D, OFF, L) \
  always @(D) \
    if (D !== OFF || L == 0.0) S = D; \
    else fork begin #(L) if (D === OFF) S = OFF; end join_none
  `LAG(s_in, d_in, 1'b0, lag_in)
  `LAG(s_in_b, d_in_b, 1'b1, lag_in)
  `LAG(s_rst, d_rst, 1'b0, lag_in)
  `LAG(s_rst_b, d_rst_b, 1'b1, lag_in)
  `LAG(s_fl, d_fl, 1'b0, lag_fl)
  `LAG(s_fl_b, d_fl_b, 1'b1, lag_fl)
`undef LAG
  phase_logic dut (
    .trk(trk), .trk_e(trk_e), .hld(hld),
    .s_bp_fb(s_bp), .s_bp_b_fb(s_bp_b), .s_in_fb(s_in), .s_in_b_fb(s_in_b), .s_fl_fb(s_fl), .s_fl_b_fb(s_fl_b),
    .s_bp(d_bp), .s_bp_b(d_bp_b), .s_in(d_in), .s_in_b(d_in_b), .s_fl(d_fl), .s_fl_b(d_fl_b),
    .s_rst(d_rst), .s_rst_b(d_rst_b));

  // ---- the behavioural model: tick of 1 ns, input in uV
  logic tick = 1'b0;
  always #0.5 tick = ~tick;
  logic signed [23:0] vin = '0;
  wire [23:0] dout;
  railtrim_th model (.din({tick, s_fl, s_in, s_bp, vin}), .dout(dout));

  // ---- bookkeeping
  int failures = 0, checks = 0;
  string case_name = "start";
  bit armed = 1'b0;               // checks start once the first period has settled the outputs
  real gap_min = 1.0e9;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 40) $display("logic_tb: FAIL at %0.3f ns, case %s: %s", $realtime, case_name, what);
    end
  endtask

  // a switch conducts while either gate is on; unknown counts as on (and as a failure, below)
  wire bp_on  = (s_bp  !== 1'b0) || (s_bp_b  !== 1'b1);
  wire in_on  = (s_in  !== 1'b0) || (s_in_b  !== 1'b1);
  wire rst_on = (s_rst !== 1'b0) || (s_rst_b !== 1'b1);
  wire fl_on  = (s_fl  !== 1'b0) || (s_fl_b  !== 1'b1);
  wire any_x  = $isunknown({s_bp, s_bp_b, s_in, s_in_b, s_fl, s_fl_b, s_rst, s_rst_b});

  // last times each switch turned off and on
  real t_off_bp = -1.0e9, t_off_in = -1.0e9, t_off_rst = -1.0e9, t_off_fl = -1.0e9;
  real t_on_bp = -1.0e9, t_on_in = -1.0e9, t_on_fl = -1.0e9;
  // last phase edges that allow a switch on or end its phase
  real t_trk_r = 0, t_trk_f = 0, t_trke_r = 0, t_trke_f = 0, t_hld_r = 0, t_hld_f = 0;
  always @(posedge trk)   t_trk_r  = $realtime;
  always @(negedge trk)   t_trk_f  = $realtime;
  always @(posedge trk_e) t_trke_r = $realtime;
  always @(negedge trk_e) t_trke_f = $realtime;
  always @(posedge hld)   t_hld_r  = $realtime;
  always @(negedge hld)   t_hld_f  = $realtime;
  bit glitch_case = 1'b0;         // the phases carry a 20 ps pulse: the cause checks do not apply to it

  function automatic real gap_of(input real t_off);
    return $realtime - t_off;
  endfunction

  // overlap and unknowns: at every change of any switch gate
  always @(s_bp or s_bp_b or s_in or s_in_b or s_fl or s_fl_b or s_rst or s_rst_b) if (armed) begin
    check(!any_x, "a switch gate is unknown");
    check(!(fl_on && in_on), "s_fl conducts together with s_in");
    check(!(fl_on && rst_on), "s_fl conducts together with s_rst");
    check(!(fl_on && bp_on), "s_fl conducts together with s_bp");
  end

  // turn-on: positive gap after the conflicting switches opened; latency; turn-off: order and cause
  always @(posedge fl_on) if (armed) begin
    real g;
    g = $realtime - ((t_off_in > t_off_bp) ? ((t_off_in > t_off_rst) ? t_off_in : t_off_rst)
                                           : ((t_off_bp > t_off_rst) ? t_off_bp : t_off_rst));
    check(!in_on && !rst_on && !bp_on && g > 0.0,
          $sformatf("s_fl turns on %0.3f ns after the track switches opened (now open: %b)", g, !in_on && !rst_on && !bp_on));
    if (!in_on && !rst_on && !bp_on && g < gap_min) gap_min = g;
    t_on_fl = $realtime;
    if (!glitch_case) begin
      real allow;
      allow = t_hld_r;
      if (t_trk_f > allow) allow = t_trk_f;
      if (t_trke_f > allow) allow = t_trke_f;
      check($realtime - allow <= 10.0, $sformatf("s_fl turns on %0.3f ns after its last phase edge", $realtime - allow));
      check(hld === 1'b1 && trk === 1'b0 && trk_e === 1'b0, "s_fl turns on outside hld & !trk & !trk_e");
    end
  end
  always @(posedge in_on) if (armed) begin
    real g;
    g = gap_of(t_off_fl);
    check(!fl_on && g > 0.0, $sformatf("s_in turns on %0.3f ns after s_fl opened", g));
    if (!fl_on && g < gap_min) gap_min = g;
    t_on_in = $realtime;
  end
  always @(posedge rst_on) if (armed) begin
    real g;
    g = gap_of(t_off_fl);
    check(!fl_on && g > 0.0, $sformatf("s_rst turns on %0.3f ns after s_fl opened", g));
  end
  always @(posedge bp_on) if (armed) begin
    real g;
    g = gap_of(t_off_fl);
    check(!fl_on && g > 0.0, $sformatf("s_bp turns on %0.3f ns after s_fl opened", g));
    if (!fl_on && g < gap_min) gap_min = g;
    t_on_bp = $realtime;
    if (!glitch_case) begin
      real allow;
      allow = t_hld_f;
      if (t_trk_r > allow) allow = t_trk_r;
      if (t_trke_r > allow) allow = t_trke_r;
      check($realtime - allow <= 10.0, $sformatf("s_bp turns on %0.3f ns after its last phase edge", $realtime - allow));
    end
  end
  always @(negedge bp_on) begin
    t_off_bp = $realtime;
    if (armed && !glitch_case) begin
      real allow;
      // s_bp's phase ends at the first of the two falls since both rose
      if (trk === 1'b0 && trk_e === 1'b0) allow = (t_trk_f > t_trke_f) ? t_trke_f : t_trk_f;
      else if (trk === 1'b0) allow = t_trk_f;
      else allow = t_trke_f;
      check(trk === 1'b0 || trk_e === 1'b0, "s_bp opens while trk and trk_e are both high");
      check($realtime - allow <= 10.0, $sformatf("s_bp opens %0.3f ns after its phase ended", $realtime - allow));
    end
  end
  always @(negedge in_on) begin
    t_off_in = $realtime;
    if (armed) begin
      check(!bp_on && t_off_bp < $realtime, "s_in opens before s_bp (the sampling edge)");
      if (!glitch_case) check(trk === 1'b0 && trk_e === 1'b0, "s_in opens while a track phase is high");
    end
  end
  always @(negedge rst_on) begin
    t_off_rst = $realtime;
    if (armed) check(!bp_on, "s_rst opens before s_bp");
  end
  always @(negedge fl_on) begin
    t_off_fl = $realtime;
    if (armed && !glitch_case) check(hld === 1'b0 || trk === 1'b1 || trk_e === 1'b1, "s_fl opens while its phase holds");
  end

  // ---- levels mid-phase
  task automatic levels(input bit track);
    if (track)
      check({s_bp, s_bp_b, s_in, s_in_b, s_rst, s_rst_b, s_fl, s_fl_b} === 8'b10_10_10_01,
            $sformatf("track levels bp %b%b in %b%b rst %b%b fl %b%b", s_bp, s_bp_b, s_in, s_in_b, s_rst, s_rst_b, s_fl, s_fl_b));
    else
      check({s_bp, s_bp_b, s_in, s_in_b, s_rst, s_rst_b, s_fl, s_fl_b} === 8'b01_01_01_10,
            $sformatf("hold levels bp %b%b in %b%b rst %b%b fl %b%b", s_bp, s_bp_b, s_in, s_in_b, s_rst, s_rst_b, s_fl, s_fl_b));
  endtask

  // ---- one period from time T: edges relative to T (ns); gl_* = a 20 ps glitch on that phase at that time (0: none)
  localparam real GLITCH_NS = 0.02;
  localparam real TOL_V = 0.6e-3;   // settle's limit: the held output 450 ns into hold, against its final value

  task automatic period(input string name, input real hf, tr, ter, tef, tf, hr, input int gl_phase, input real gl_at,
                        input real v_a, input real v_b);
    real t0, t_sample, t_read, v_exp, v_out, tol;
    int conflicts0;
    t0 = $realtime;
    case_name = $sformatf("%s, vin %0.4f V", name, v_a);
    glitch_case = (gl_phase != 0);
    conflicts0 = model.conflicts;
    vin = $rtoi(v_a * 1.0e6);
    fork
      begin #(hf)  hld   = 1'b0; end
      begin #(tr)  trk   = 1'b1; end
      begin #(ter) trk_e = 1'b1; end
      begin #(tef) trk_e = 1'b0; end
      begin #(tf)  trk   = 1'b0; end
      begin #(hr)  hld   = 1'b1; end
      // the input moves 3 ns after the sampling edge (the first of the trk_e and trk falls)
      begin #(((tef < tf) ? tef : tf) + 3.0) vin = $rtoi(v_b * 1.0e6); end
      begin
        if (gl_phase != 0) begin
          #(gl_at);
          case (gl_phase)
            1: begin trk = ~trk; #(GLITCH_NS) trk = ~trk; end
            2: begin trk_e = ~trk_e; #(GLITCH_NS) trk_e = ~trk_e; end
            default: begin hld = ~hld; #(GLITCH_NS) hld = ~hld; end
          endcase
        end
      end
      // mid-track and mid-hold levels (the standard phases' middles: 250 and 760 ns), away from the glitch
      begin #(250.5) levels(1'b1); end
      begin #(760.5) levels(1'b0); end
      begin
        t_read = ((hr > tf) ? hr : tf);
        if (tef > t_read) t_read = tef;
        #(t_read + 450.0);
        // the model's own target (its parameters, as model/railtrim_th.sv's equations write it)
        v_exp = model.GAIN * v_a + model.OFFSET_MV * 1.0e-3 + model.CM_DM_GAIN * model.CM_ERR_MV * 1.0e-3;
        v_out = $itor($signed(dout)) * 1.0e-6;
        tol = TOL_V;
        check($signed(dout) != -24'sd8388608, "the model flags an illegal phase state (dout = CONFLICT_CODE)");
        check((v_out - v_exp <= tol) && (v_exp - v_out <= tol),
              $sformatf("held output %0.6f V against %0.6f V, the model's target for the sampled %0.6f V (tolerance %0.6f V)",
                        v_out, v_exp, v_a, tol));
      end
    join
    #(1000.0 - ($realtime - t0));
    check(model.conflicts == conflicts0, "the model counted an illegal phase state in this period");
  endtask

  real vals[3];   // the input values, set in the initial block (Icarus 12 takes no array assignment pattern)

  // one case: a period at each input value (the input after the sampling edge: -0.5 v + 0.05 V)
  task automatic run_case(input string name, input real hf, tr, ter, tef, tf, hr, input int gl_phase = 0,
                          input real gl_at = 0.0, input real lag_i = 0.0, input real lag_f = 0.0);
    lag_in = lag_i;
    lag_fl = lag_f;
    foreach (vals[k]) period(name, hf, tr, ter, tef, tf, hr, gl_phase, gl_at, vals[k], -0.5 * vals[k] + 0.05);
    lag_in = 0.0;
    lag_fl = 0.0;
  endtask

  initial begin
    string sdf_dir;
    if (!$value$plusargs("sdf_dir=%s", sdf_dir)) begin
      $display("logic_tb: no +sdf_dir=FOLDER given");
      $fatal(1);
    end
    // one SDF per cell, written by benches/logic_sdf.py (Icarus cannot annotate into a generate scope otherwise)
    `include "sdf_calls.svh"
    vals[0] = 0.2957;
    vals[1] = -0.3;
    vals[2] = 0.0123;
    // settle from the initial hold state, then arm the checks at a period boundary
    #(100.0);
    armed = 1'b1;
    check(!any_x, "a switch gate is unknown after the first 100 ns");
    //       name                                  hf  tr ter  tef   tf   hr  glitch: phase, at
    run_case("standard clock",                      0, 10, 10, 500, 510, 520);
    run_case("hld rises 5 ns before trk_e falls",   0, 10, 10, 500, 510, 495);
    run_case("hld rises 200 ns into the track",     0, 10, 10, 500, 510, 210);
    run_case("hld rises between trk_e and trk",     0, 10, 10, 500, 510, 505);
    run_case("trk_e falls after trk",               0, 10, 10, 515, 510, 525);
    run_case("trk_e falls with trk",                0, 10, 10, 510, 510, 520);
    run_case("trk rises before hld falls",         15,  5, 20, 500, 510, 520);
    run_case("trk_e rises before hld falls",       15, 20,  5, 500, 510, 520);
    run_case("trk, trk_e rise before hld falls",   15,  5,  5, 500, 510, 520);
    run_case("trk_e rises 20 ns after trk",         0, 10, 30, 500, 510, 520);
    run_case("20 ps low glitch on trk in track",    0, 10, 10, 500, 510, 520, 1, 300);
    run_case("20 ps low glitch on trk_e in track",  0, 10, 10, 500, 510, 520, 2, 300);
    run_case("20 ps high glitch on hld in track",   0, 10, 10, 500, 510, 520, 3, 300);
    run_case("20 ps high glitch on trk in hold",    0, 10, 10, 500, 510, 520, 1, 800);
    run_case("20 ps high glitch on trk_e in hold",  0, 10, 10, 500, 510, 520, 2, 800);
    run_case("20 ps low glitch on hld in hold",     0, 10, 10, 500, 510, 520, 3, 800);
    //       name                                  hf  tr ter  tef   tf   hr  glitch  lag: s_in, s_fl
    run_case("s_in opens 5 ns late, hld early",     0, 10, 10, 500, 510, 495, 0, 0.0, 5.0, 0.0);
    run_case("s_fl opens 5 ns late, trk early",    15,  5, 20, 500, 510, 520, 0, 0.0, 0.0, 5.0);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("gap_min_ns = %0.3f", gap_min);
    $display("logic_tb: done");
    $finish;
  end
endmodule
