// ---------------------------------------------------------------------------
// model_tb.sv  row reads of the channel model under the sequencer
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module model_tb;

    localparam real PERIOD     = 20.0;
    localparam int  ROW_CYCLES = 50;
    localparam int  MAX_ROWS   = 1000;
    localparam real READ_DELAY = 10.0;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic row_start = 1'b0;

    logic ota_rst, samp_sig_top, samp_sig, pix_rst, samp_rst_top;
    logic samp_rst, row_next, hold_rst, amp, hold_track;

    real col = 0.0;
    real vcm = 0.55;
    real hold_p, hold_n;

    real signal_level [MAX_ROWS];
    real reset_level  [MAX_ROWS];
    int  rows = 0;
    int  row = -1;

    sequencer phases (
        .clk, .rst_n, .row_start,
        .ota_rst, .samp_sig_top, .samp_sig, .pix_rst, .samp_rst_top,
        .samp_rst, .row_next, .hold_rst, .amp, .hold_track
    );

    channel_model dut (
        .ota_rst, .samp_sig_top, .samp_sig, .samp_rst_top, .samp_rst,
        .amp, .hold_track, .hold_rst, .col, .vcm, .hold_p, .hold_n
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // -----------------------------------------------------------------------
    // Column levels, one row a line: signal level, then reset level (V)
    // -----------------------------------------------------------------------
    task automatic read_rows(input string path);
        int    file, count;
        string line, extra;
        real   signal, reset;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_tb: cannot open %s", path);
        for (int line_number = 1; line_number <= MAX_ROWS && !$feof(file); line_number++) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            extra = "";
            count = $sscanf(line, "%f %f %s", signal, reset, extra);
            if (count <= 0)
                continue;
            if (count != 2)
                $fatal(1, "model_tb: %s line %0d is not 'signal reset': %s", path, line_number, line);
            signal_level[rows] = signal;
            reset_level[rows]  = reset;
            rows++;
        end
        if (!$feof(file))
            $fatal(1, "model_tb: %s has more than %0d rows", path, MAX_ROWS);
        $fclose(file);
        if (rows == 0)
            $fatal(1, "model_tb: %s holds no row", path);
    endtask

    // -----------------------------------------------------------------------
    // Column: the signal level until the pixel is reset
    // -----------------------------------------------------------------------
    always @(posedge pix_rst)
        col = reset_level[row];

    always @(negedge hold_track) begin
        #(READ_DELAY);
        if (row >= 0)
                $display("read %0d %.9f %.9f %.9f", row, signal_level[row], reset_level[row], hold_p - hold_n);
    end

    // -----------------------------------------------------------------------
    // Rows
    // -----------------------------------------------------------------------
    initial begin
        string path;
        if (!$value$plusargs("reads=%s", path))
            $fatal(1, "model_tb: no +reads=PATH");
        if ($value$plusargs("vcm=%f", vcm))
            $display("model_tb: vcm %.4f V", vcm);
        read_rows(path);

        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        for (row = 0; row < rows; row++) begin
            col = signal_level[row];
            row_start = 1'b1;
            @(negedge clk);
            row_start = 1'b0;
            repeat (ROW_CYCLES - 1) @(negedge clk);
        end
        repeat (2) @(negedge clk);
        $display("model_tb: %0d rows read", rows);
        $finish;
    end

endmodule
