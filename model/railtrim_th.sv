// railtrim_th: real-number behavioural model of the railtrim sampler (track-and-hold, flip-around), as held at
// its differential output. It reads like its equations:
//
//   track  (s_in high):            v = 0                      (s_rst shorts outp to outn)
//   sample (s_bp falling):         v_held = vin               (bottom-plate sampling instant)
//   hold   (s_fl high, s_in low):  dv/dt = clamp((target - v) / TAU, -SR, +SR),
//                                  target = GAIN * v_held + OFFSET + CM_DM_GAIN * CM_ERR
//   between (all open):            v keeps its value          (outputs float; no path moves them)
//
// GAIN, OFFSET, TAU, SR and CM_ERR come from block benches at the same corner (benches/model.py writes them to
// model_params.txt in its run folder and passes them as parameters). The defaults below are the typical corner's, for
// a plain SV bench that does not set them: signoff sim signoff/railtrim.toml model --corner tt, extracted core,
// nominal code, 2026-12-26 (design notes, issue 7, Model). CM_ERR is the held output common mode minus vocm at the
// end of hold; CM_DM_GAIN is the differential output per volt of held CM (what the CM error does to the differential).
//
// Ports (fixed; one input vector and one output vector, because ngspice's vlnggen reorders ports):
//   din  = {tick, s_fl, s_in, s_bp, vin[23:0]}
//          vin:  differential input inp - inn, signed, 1 uV per LSB
//          s_bp, s_in, s_fl: the sampler's switch phases as phase_logic drives them (true gates; s_rst = s_in);
//          vin is sampled when s_bp falls, so a bench keeps it still at that instant (an input that changes in the
//          same time step as s_bp races it)
//          tick: a free-running clock, period TICK_NS; the hold dynamics step once per rising edge, so the model
//                runs the same in d_cosim and in a plain SV bench
//   dout = held differential output, signed, 1 uV per LSB
//
// Illegal phase state: s_fl high together with s_in or s_bp (the hold switch on while a track switch is on: the
// held charge is then corrupt). The model flags it in two ways:
//   - dout = CONFLICT_CODE (24'sh800000, -8.388608 V, which no legal state gives) from the instant the illegal state
//     starts until the next clean track (s_in high with s_fl low, at a tick);
//   - the integer `conflicts` counts the illegal episodes (each rising edge of the illegal state, caught between
//     ticks too; a plain SV bench reads dut.conflicts).
module railtrim_th #(
    parameter real GAIN          = 0.999647,  // held output / sampled input (5-level run: least-squares slope)
    parameter real OFFSET_MV     = -0.0070,   // differential offset at zero CM error, mV (that run's intercept)
    parameter real TAU_NS        = 20.04,     // closed-loop hold pole, ns (a +20 mV sample's step in hold)
    parameter real SLEW_V_PER_US = 6.48,      // differential slew rate limit, V/us (a +0.3 V sample's step)
    parameter real CM_ERR_MV     = 0.169,     // held output CM - vocm at the end of hold, mV (mean of the 5 levels)
    parameter real CM_DM_GAIN    = 0.0023,    // differential output per volt of held CM (vocm stepped 20 mV)
    parameter real TICK_NS       = 1.0        // period of din[27] (tick), ns
) (
    input  logic [27:0] din,
    output logic [23:0] dout
);
    localparam logic signed [23:0] CONFLICT_CODE = 24'sh800000;
    localparam real VMAX_UV = 8388607.0;

    wire tick = din[27];
    wire s_fl = din[26];
    wire s_in = din[25];
    wire s_bp = din[24];
    wire signed [23:0] vin_code = din[23:0];

    real v_held;        // sampled differential input, V
    real v;             // differential output, V
    bit  corrupt;       // an illegal phase state was seen since the last clean track
    bit  in_conflict;   // the illegal state holds now (as last seen)
    int  conflicts;     // illegal episodes: s_fl high together with s_in or s_bp

    wire conflict_now = s_fl & (s_in | s_bp);

    // The hold pole over one tick: the exact single-pole step toward target, clamped by the slew limit.
    function automatic real hold_step(input real v_now, input real v_sampled);
        real target, step_lin, step_max;
        target   = GAIN * v_sampled + OFFSET_MV * 1.0e-3 + CM_DM_GAIN * CM_ERR_MV * 1.0e-3;
        step_lin = (target - v_now) * (1.0 - $exp(-TICK_NS / TAU_NS));
        step_max = SLEW_V_PER_US * 1.0e-3 * TICK_NS;
        if (step_lin > step_max) return v_now + step_max;
        if (step_lin < -step_max) return v_now - step_max;
        return v_now + step_lin;
    endfunction

    initial begin
        v_held = 0.0;
        v = 0.0;
        corrupt = 1'b0;
        in_conflict = 1'b0;
        conflicts = 0;
    end

    // Sampling instant: the bottom-plate switch opens.
    always @(negedge s_bp) v_held <= $itor(vin_code) * 1.0e-6;

    // The state steps on tick; an illegal phase state is caught the instant it starts, between ticks too.
    always @(posedge tick or posedge conflict_now) begin
        if (conflict_now) begin
            if (!in_conflict) conflicts <= conflicts + 1;
            in_conflict <= 1'b1;
            corrupt <= 1'b1;
        end else begin
            in_conflict <= 1'b0;
            if (s_in) begin
                v <= 0.0;
                corrupt <= 1'b0;
            end else if (s_fl) begin
                v <= hold_step(v, v_held);
            end
        end
    end

    always_comb begin
        if (corrupt) dout = CONFLICT_CODE;
        else if (v * 1.0e6 > VMAX_UV) dout = 24'sh7fffff;
        else if (v * 1.0e6 < -VMAX_UV) dout = 24'sh800001;
        else dout = 24'($rtoi(v * 1.0e6 + (v >= 0.0 ? 0.5 : -0.5)));
    end
endmodule
