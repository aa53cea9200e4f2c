// ---------------------------------------------------------------------------
// sequencer_reset_tb.sv  unknown-output test of the sequencer reset
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real PERIOD      = 20.0;
    localparam int  MIN_SAMPLES = 400;

    logic clk = 1'b0;
    logic rst_n;
    logic row_start;

    logic ota_rst, samp_sig_top, samp_sig, pix_rst, samp_rst_top;
    logic samp_rst, row_next, hold_rst, amp, hold_track;
    logic [9:0] phases;

    sequencer dut (
        .clk, .rst_n, .row_start,
        .ota_rst, .samp_sig_top, .samp_sig, .pix_rst, .samp_rst_top,
        .samp_rst, .row_next, .hold_rst, .amp, .hold_track
    );

    assign phases = {ota_rst, samp_sig_top, samp_sig, pix_rst, samp_rst_top,
                     samp_rst, row_next, hold_rst, amp, hold_track};

    int  unknown_outputs = 0;
    int  samples         = 0;
    bit  watching        = 1'b0;

    // Sampling
    // Every sample from reset on counts each unknown output bit once.
    task automatic sample(string where);
        samples++;
        for (int i = 0; i < $bits(phases); i++)
            if ($isunknown(phases[i])) begin
                unknown_outputs++;
                $display("%0t ns %s: output bit %0d is %b", $realtime, where, i, phases[i]);
            end
    endtask

    always @(clk) if (watching) #(PERIOD / 4) sample("running");

    // Stimulus
    // row_start is left unknown through reset, and the clock starts only
    // after the reset has been asserted, so only the reset can define the
    // state.
    initial begin
        rst_n     = 1'bx;
        row_start = 1'bx;
        #5 rst_n = 1'b0;
        #2 sample("reset before the clock");
        watching = 1'b1;

        repeat (4) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
        end
        row_start = 1'b0;
        #3 rst_n = 1'b1;
        fork
            forever #(PERIOD / 2) clk = !clk;
        join_none

        repeat (30) @(negedge clk);
        repeat (3) begin
            @(negedge clk) row_start = 1'b1;
            @(negedge clk) row_start = 1'b0;
            repeat (48) @(negedge clk);
        end
        repeat (20) @(negedge clk);

        #3 rst_n = 1'b0;
        #2 sample("reset in idle");
        repeat (3) @(negedge clk);
        #3 rst_n = 1'b1;
        repeat (10) @(negedge clk);

        watching = 1'b0;
        if (samples < MIN_SAMPLES) begin
            unknown_outputs++;
            $display("only %0d samples taken", samples);
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        if (unknown_outputs != 0)
            $fatal(1, "sequencer_reset_tb: %0d unknown outputs", unknown_outputs);
        $finish;
    end

endmodule
