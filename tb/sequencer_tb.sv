// ---------------------------------------------------------------------------
// sequencer_tb.sv  self-checking testbench of the row sequencer
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD     = 20.0;
    localparam int  ROW_CYCLES = 50;
    localparam int  IDLE       = -1;
    localparam int  PHASES     = 10;
    localparam int  MIN_CHECKS = 1000;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic row_start = 1'b0;

    logic ota_rst, samp_sig_top, samp_sig, pix_rst, samp_rst_top;
    logic samp_rst, row_next, hold_rst, amp, hold_track;
    logic [PHASES-1:0] phases;

    sequencer dut (
        .clk, .rst_n, .row_start,
        .ota_rst, .samp_sig_top, .samp_sig, .pix_rst, .samp_rst_top,
        .samp_rst, .row_next, .hold_rst, .amp, .hold_track
    );

    assign phases = {ota_rst, samp_sig_top, samp_sig, pix_rst, samp_rst_top,
                     samp_rst, row_next, hold_rst, amp, hold_track};

    function automatic string phase_name(int index);
        case (index)
            0:       return "ota_rst";
            1:       return "samp_sig_top";
            2:       return "samp_sig";
            3:       return "pix_rst";
            4:       return "samp_rst_top";
            5:       return "samp_rst";
            6:       return "row_next";
            7:       return "hold_rst";
            8:       return "amp";
            default: return "hold_track";
        endcase
    endfunction

    always #(PERIOD / 2) clk = !clk;

    // ------------------------------------------------------------------------
    // Reference
    // ------------------------------------------------------------------------
    // The row position is the number of clock edges since the edge that saw
    // the last row_start, counted from the edge index, not from the design.

    int  edge_count  = 0;
    int  start_edge  = 0;
    bit  row_seen    = 1'b0;
    int  failures    = 0;
    int  checks      = 0;
    int  rows_ended  = 0;
    real last_edge   = 0.0;

    function automatic bit high_in(int position, int first, int last);
        return position >= first && position <= last;
    endfunction

    function automatic logic [PHASES-1:0] expected(int position);
        if (position == IDLE)
            return {1'b1, {(PHASES - 1){1'b0}}};
        return {high_in(position, 0, 30) || high_in(position, 44, 49),
                high_in(position, 1, 12),
                high_in(position, 1, 13),
                high_in(position, 15, 16),
                high_in(position, 15, 29),
                high_in(position, 15, 30),
                position == 31,
                position == 31,
                high_in(position, 32, 42),
                high_in(position, 32, 41)};
    endfunction

    function automatic int position_now();
        int position;
        if (!rst_n || !row_seen)
            return IDLE;
        position = edge_count - start_edge;
        return position < ROW_CYCLES ? position : IDLE;
    endfunction

    always @(posedge clk) begin
        edge_count++;
        last_edge = $realtime;
        if (!rst_n) begin
            row_seen = 1'b0;
        end else if (row_start) begin
            row_seen   = 1'b1;
            start_edge = edge_count;
        end
        if (position_now() == ROW_CYCLES - 1)
            rows_ended++;
    end

    always @(negedge rst_n) row_seen = 1'b0;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic compare(string where);
        logic [PHASES-1:0] want;
        want = expected(position_now());
        checks++;
        if (phases !== want) begin
            failures++;
            for (int i = 0; i < PHASES; i++)
                if (phases[PHASES - 1 - i] !== want[PHASES - 1 - i])
                    $display("%0t ns %s: %s is %b, expected %b (position %0d)",
                             $realtime, where, phase_name(i), phases[PHASES - 1 - i],
                             want[PHASES - 1 - i], position_now());
        end
    endtask

    always @(negedge clk) compare("mid-cycle");

    // Phases may move only on a rising clock edge, or when rst_n falls.
    always @(phases) begin
        if ($realtime != last_edge && rst_n) begin
            failures++;
            $display("%0t ns: phases changed between clock edges", $realtime);
        end
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    // Inputs change on the falling edge so that every rising edge sees a
    // settled value.

    task automatic idle(int cycles);
        repeat (cycles) @(negedge clk);
    endtask

    task automatic start_row();
        @(negedge clk) row_start = 1'b1;
        @(negedge clk) row_start = 1'b0;
    endtask

    // start_row takes two falling edges, so a row of n cycles waits n - 2
    task automatic rows(int count, int cycles);
        repeat (count) begin
            start_row();
            idle(cycles - 2);
        end
    endtask

    task automatic reset_now(int cycles);
        @(negedge clk) #3 rst_n = 1'b0;
        #1 compare("reset asserted");
        idle(cycles);
        #3 rst_n = 1'b1;
    endtask

    initial begin
        // power-up reset, released tens of cycles before the first row
        idle(5);
        compare("power-up reset");
        #3 rst_n = 1'b1;
        idle(40);

        // rows back to back, then one row followed by a long idle
        rows(4, ROW_CYCLES);
        rows(1, ROW_CYCLES);
        idle(300);

        // row_start in mid-row, before and after amplify
        rows(1, 25);
        rows(1, 37);
        rows(1, 20);
        rows(1, ROW_CYCLES);
        idle(60);

        // rows a cycle short and a cycle long of the period
        rows(2, ROW_CYCLES - 1);
        rows(2, ROW_CYCLES + 1);
        idle(60);

        // reset in mid-row, during amplify and during the signal sample
        rows(1, 33);
        reset_now(5);
        idle(120);
        start_row();
        idle(10);
        reset_now(3);
        idle(30);
        rows(3, ROW_CYCLES);
        idle(80);

        if (checks < MIN_CHECKS || rows_ended < 8) begin
            failures++;
            $display("coverage short: %0d checks, %0d complete rows", checks, rows_ended);
        end
        $display("checks = %0d", checks);
        $display("rows = %0d", rows_ended);
        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "sequencer_tb: %0d failures", failures);
        $finish;
    end

endmodule
