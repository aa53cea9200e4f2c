// ---------------------------------------------------------------------------
// sequencer_tb.sv  self-checking testbench of the row sequencer, run with
//                  the real-number channel model on its phases
// ---------------------------------------------------------------------------
// Checks the phases against the row table at every falling edge, their
// order and non-overlap just after every rising edge, and each held output
// of the model against twice the column step less the range shift.
`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD     = 20.0;
    localparam int  ROW_CYCLES = 50;
    localparam int  CLEAR      = 31;      // hold_rst, in a row and parked in idle
    localparam int  PARKED     = -1;
    localparam int  PHASES     = 10;
    localparam int  MIN_CHECKS = 1000;

    // Column and its expected reads. The reset level is the column's dark
    // level at vddpix 3.3 V; each row's step is 50 mV times the row number
    // modulo 9, so the steps run from 0 to the 400 mV full scale.
    localparam real COL_RESET   = 2.0;
    localparam real STEP_UNIT   = 0.05;
    localparam int  STEP_KINDS  = 9;
    localparam real GAIN        = 2.0;     // CS over CF
    localparam real RANGE_SHIFT = 0.4;     // 2 COS/CF vcm, the output at a dark row
    localparam real FULL_SCALE  = 0.8;     // differential output span, V
    // The model's tolerance: the channel's gain error limit of 2 % of the
    // output span
    localparam real TOLERANCE   = 0.02 * FULL_SCALE;
    localparam int  HOLD_END    = 42;      // position of the edge at which hold_track falls
    localparam int  MIN_READS   = 12;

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

    real col = COL_RESET;
    real vcm = 0.55;
    real hold_p, hold_n;

    // Defaults of the model: the drawn capacitors (CS four units, CF two,
    // COS for a 0.4 V shift) and an OTA gain of 1000
    channel_model model (
        .ota_rst, .samp_sig_top, .samp_sig, .samp_rst_top, .samp_rst,
        .amp, .hold_track, .hold_rst, .col, .vcm, .hold_p, .hold_n
    );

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

    // In idle only ota_rst is high until the position at which a next row
    // would clear the hold; from there on, and after reset, hold_rst too.
    function automatic logic [PHASES-1:0] expected(int position);
        if (position == PARKED || position >= ROW_CYCLES + CLEAR)
            return {1'b1, {(PHASES - 4){1'b0}}, 1'b1, 2'b00};
        if (position >= ROW_CYCLES)
            return {1'b1, {(PHASES - 1){1'b0}}};
        return {high_in(position, 0, 30) || high_in(position, 44, 49),
                high_in(position, 1, 12),
                high_in(position, 1, 13),
                high_in(position, 15, 16),
                high_in(position, 15, 29),
                high_in(position, 15, 30),
                position == CLEAR,
                position == CLEAR,
                high_in(position, 32, 42),
                high_in(position, 32, 41)};
    endfunction

    function automatic int position_now();
        if (!rst_n || !row_seen)
            return PARKED;
        return edge_count - start_edge;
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
    // Column stimulus
    // ------------------------------------------------------------------------
    // The column falls by the row's step when the row starts, as a pixel
    // that has integrated, and returns to its reset level when the pixel is
    // reset.

    int  row_number = 0;
    real step       = 0.0;

    always @(posedge clk) begin
        if (rst_n && row_start) begin
            step = STEP_UNIT * (row_number % STEP_KINDS);
            row_number++;
            col = COL_RESET - step;
        end
    end

    always @(posedge pix_rst) col = COL_RESET;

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

    // Order and non-overlap, 1 ns after every rising edge: phases that
    // short a node to two levels are never high together, and each pair
    // that must break in order has done so.
    logic [PHASES-1:0] last_phases;
    int  order_checks = 0;
    int  reads        = 0;
    real worst_error  = 0.0;

    task automatic forbid(bit both, string what);
        if (both) begin
            failures++;
            $display("%0t ns: %s", $realtime, what);
        end
    endtask

    always @(posedge clk) begin
        last_phases = phases;
        #1;
        order_checks++;
        forbid(ota_rst && amp,              "ota_rst and amp overlap");
        forbid(samp_sig && samp_rst,        "samp_sig and samp_rst overlap");
        forbid(samp_sig_top && samp_rst_top,"samp_sig_top and samp_rst_top overlap");
        forbid(amp && (samp_sig || samp_rst || samp_sig_top || samp_rst_top),
                                            "amp overlaps a sampling phase");
        forbid(hold_track && hold_rst,      "hold_track and hold_rst overlap");
        forbid(hold_track && !amp,          "hold_track is high outside amp");
        forbid(pix_rst && (samp_sig || samp_sig_top),
                                            "pix_rst overlaps the signal sample");
        forbid(pix_rst && !samp_rst_top,    "pix_rst is high outside the reset sample");
        // bottom-plate order: each top switch opens no later than its column switch
        forbid(samp_sig_top && !samp_sig,   "samp_sig_top is high without samp_sig");
        forbid(samp_rst_top && !samp_rst,   "samp_rst_top is high without samp_rst");
        // A row_start restarts the count at any cycle and drops a sample in
        // progress, both switches on one edge; that sample is taken again
        // in the new row, so the order is checked on every other edge.
        forbid(position_now() != 0 && !samp_sig && last_phases[7] && last_phases[8],
                                            "samp_sig_top and samp_sig opened on the same edge");
        forbid(position_now() != 0 && !samp_rst && last_phases[4] && last_phases[5],
                                            "samp_rst_top and samp_rst opened on the same edge");
        // a sampling switch closes only on an edge after the other sample's switch has opened
        forbid(samp_sig && !last_phases[7] && last_phases[4],
                                            "samp_sig closed on the edge that samp_rst opened");
        forbid(samp_rst && !last_phases[4] && last_phases[7],
                                            "samp_rst closed on the edge that samp_sig opened");
        // amplify starts only after reset has opened, and the hold opens
        // before amplify ends (bits of phases: 9 ota_rst, 8 samp_sig_top,
        // 7 samp_sig, 5 samp_rst_top, 4 samp_rst, 1 amp)
        forbid(amp && !last_phases[1] && last_phases[9], "amp rose on the edge that ota_rst fell");
        forbid(!amp && last_phases[1] && hold_track, "amp fell before hold_track");
    end

    // ------------------------------------------------------------------------
    // Held outputs
    // ------------------------------------------------------------------------
    // At the falling clock edge of the cycle after hold_track falls (30 ns
    // after the hold opens) the model's held output must be twice the row's
    // step less the range shift. Only a row that reaches that cycle is read;
    // its samples all fall inside it.

    always @(negedge clk) begin : held_output
        real want, error;
        if (position_now() == HOLD_END + 1) begin
            want  = GAIN * step - RANGE_SHIFT;
            error = (hold_p - hold_n) - want;
            reads++;
            if ((error < 0.0 ? -error : error) > worst_error)
                worst_error = error < 0.0 ? -error : error;
            if (error > TOLERANCE || error < -TOLERANCE) begin
                failures++;
                $display("%0t ns: held output %.4f V for a %.3f V step, expected %.4f V",
                         $realtime, hold_p - hold_n, step, want);
            end
        end
    end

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

        if (checks < MIN_CHECKS || rows_ended < 8 || reads < MIN_READS) begin
            failures++;
            $display("coverage short: %0d checks, %0d complete rows, %0d reads",
                     checks, rows_ended, reads);
        end
        $display("checks = %0d", checks);
        $display("order_checks = %0d", order_checks);
        $display("rows = %0d", rows_ended);
        $display("reads = %0d", reads);
        $display("worst_read_error_mv = %.3f", 1000.0 * worst_error);
        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "sequencer_tb: %0d failures", failures);
        $finish;
    end

endmodule
