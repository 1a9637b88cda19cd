// A small bench of the behavioural model (model/railtrim_th.sv) for tests/test_model.py (Icarus Verilog).
// Parameters set here, not the bench's: GAIN 0.999, OFFSET_MV 0.1, TAU_NS 20, SLEW_V_PER_US SLEW (set by the test),
// CM_ERR_MV 2, CM_DM_GAIN 0.01. Each check prints "name value" for the test to judge.
`timescale 1ns / 1ps
module model_tb;
    parameter real SLEW = 7.0;
    logic tick = 1'b0, s_fl = 1'b0, s_in = 1'b1, s_bp = 1'b1;
    logic signed [23:0] vin = 24'sd300000;
    wire [23:0] dout;
    railtrim_th #(.GAIN(0.999), .OFFSET_MV(0.1), .TAU_NS(20.0), .SLEW_V_PER_US(SLEW), .CM_ERR_MV(2.0),
                  .CM_DM_GAIN(0.01)) dut (.din({tick, s_fl, s_in, s_bp, vin}), .dout(dout));
    always #0.5 tick = ~tick;

    // one period of the standard clock's order: s_bp falls at 490 ns, s_in at 500 ns, s_fl high 510-990 ns
    task automatic period(input int sample_uv, input string name);
        vin = 24'(sample_uv);
        #480 $display("%s_track %0d", name, $signed(dout));
        #10 s_bp = 1'b0;
        #1 vin = 24'sd0;   // the input moves after the sampling instant: the held value must not
        #9 s_in = 1'b0;
        #10 s_fl = 1'b1;
        #100 $display("%s_100ns %0d", name, $signed(dout));
        #350 $display("%s_450ns %0d", name, $signed(dout));
        #30 s_fl = 1'b0;
        #10 s_in = 1'b1; s_bp = 1'b1;
    endtask

    initial begin
        #0.25;
        period(300000, "pos");
        period(-214286, "neg");
        // an illegal state: s_fl closes while s_in is still on
        vin = 24'sd100000;
        #490 s_bp = 1'b0;
        #20 s_fl = 1'b1;
        #5 $display("conflict_dout %0d", $signed(dout));
        $display("conflict_count %0d", dut.conflicts);
        #5 s_in = 1'b0;
        #100 $display("conflict_held %0d", $signed(dout));
        s_fl = 1'b0;
        #10 s_in = 1'b1; s_bp = 1'b1;
        #5 $display("after_track %0d", $signed(dout));
        $finish;
    end
endmodule
