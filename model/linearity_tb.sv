// linearity_tb: the behavioural model (railtrim_th) over long records, for `make linearity` (tools/linearity.py).
// Not a sign-off bench: records too long for the transistors (specification, "The check on every landing").
// The standard clock (architecture, Timing): period 1000 ns, trk high 0-500 ns, trk_e 0-490 ns, hld 510-990 ns; the
// switch phases follow phase_logic's equations, each fed back one tick late (the logic's non-overlap, at 1 ns):
//   s_bp = trk & trk_e & !s_fl;  s_in = (trk | trk_e | s_bp) & !s_fl;  s_fl = hld & !(trk | trk_e) & !s_in.
// RECORD = 0: a ramp of NSAMP codes over the 0.6 V differential full scale, one code a period (mid-code levels).
// RECORD = 1: a coherent sine, CYCLES cycles in NSAMP samples of 1 MS/s, AMP_V amplitude (differential).
// Each period writes "k vin_uv dout_uv" to OUTFILE: the input at the sampling instant (s_bp falling) and the held
// output 450 ns into hold (960 ns into the period). The model's parameters are this bench's, passed on (-G).
`timescale 1ns / 1ps
module linearity_tb #(
    parameter int    RECORD        = 0,
    parameter int    NSAMP         = 1024,
    parameter int    CYCLES        = 1967,
    parameter real   AMP_V         = 0.25,
    parameter string OUTFILE       = "record.txt",
    parameter real   GAIN          = 0.9990,
    parameter real   OFFSET_MV     = 0.0,
    parameter real   TAU_NS        = 25.0,
    parameter real   SLEW_V_PER_US = 7.0,
    parameter real   CM_ERR_MV     = 0.0,
    parameter real   CM_DM_GAIN    = 0.0
);
    localparam real PI = 3.14159265358979323846;
    logic tick = 1'b0;
    logic trk, trk_e, hld;
    logic s_bp = 1'b1, s_in = 1'b1, s_fl = 1'b0;
    logic signed [23:0] vin_code = '0;
    logic [23:0] dout;
    int fd;
    int ns;          // time in ns
    int k;           // sample (period) index
    int pos;         // ns into the period
    real vin;        // differential input, V
    int vin_at_sample;
    int conflicts_seen;

    railtrim_th #(.GAIN(GAIN), .OFFSET_MV(OFFSET_MV), .TAU_NS(TAU_NS), .SLEW_V_PER_US(SLEW_V_PER_US),
                  .CM_ERR_MV(CM_ERR_MV), .CM_DM_GAIN(CM_DM_GAIN), .TICK_NS(1.0))
        dut (.din({tick, s_fl, s_in, s_bp, vin_code}), .dout(dout));

    function automatic real input_at(int sample, int t_ns);
        if (RECORD == 0) return -0.3 + (sample + 0.5) * 0.6 / NSAMP;
        return AMP_V * $sin(2.0 * PI * CYCLES * (t_ns * 1.0e-9) / (NSAMP * 1.0e-6));
    endfunction

    initial begin
        fd = $fopen(OUTFILE, "w");
        if (fd == 0) begin
            $display("linearity_tb: cannot open %s", OUTFILE);
            $fatal(1);
        end
        for (ns = 0; ns < NSAMP * 1000; ns++) begin
            k = ns / 1000;
            pos = ns % 1000;
            trk = (pos < 500);
            trk_e = (pos < 490);
            hld = (pos >= 510 && pos < 990);
            vin = input_at(k, ns);
            vin_code = 24'($rtoi(vin * 1.0e6 + (vin >= 0.0 ? 0.5 : -0.5)));
            // the phases from last tick's switch states (one tick of non-overlap); s_bp falls at 490 ns, where the
            // input of this tick is sampled
            {s_bp, s_in, s_fl} = {trk & trk_e & !s_fl, (trk | trk_e | s_bp) & !s_fl, hld & !(trk | trk_e) & !s_in};
            if (pos == 490) vin_at_sample = int'(vin_code);
            #0.5 tick = 1'b1;
            #0.5 tick = 1'b0;
            if (pos == 960) $fwrite(fd, "%0d %0d %0d\n", k, vin_at_sample, $signed(dout));
        end
        conflicts_seen = dut.conflicts;
        $fwrite(fd, "# conflicts %0d\n", conflicts_seen);
        $fclose(fd);
        $finish;
    end
endmodule
