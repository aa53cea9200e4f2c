// ---------------------------------------------------------------------------
// sequencer.sv  row phase generator of the readout channel
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic row_start,
    output logic ota_rst,
    output logic samp_sig_top,
    output logic samp_sig,
    output logic pix_rst,
    output logic samp_rst_top,
    output logic samp_rst,
    output logic row_next,
    output logic hold_rst,
    output logic amp,
    output logic hold_track
);

    localparam logic [5:0] LAST_CYCLE  = 6'd49;
    localparam logic [5:0] CLEAR_CYCLE = 6'd31;

    logic       running, running_next;
    logic [5:0] cycle, cycle_next;

    function automatic logic in_range(input logic [5:0] value,
                                      input logic [5:0] first,
                                      input logic [5:0] last);
        return value >= first && value <= last;
    endfunction

    // Row counter
    // In idle the counter runs on to the clear cycle and parks there with
    // hold_rst high, so the last row is held as long as any other and the
    // held nodes then stay at vcm through an idle of any length. No phase
    // but ota_rst and hold_rst is asserted without a row. The logic is
    // written without if statements so that an unknown state stays unknown
    // in simulation and the reset test can see it.
    assign running_next = row_start || (running && cycle != LAST_CYCLE);
    assign cycle_next   = (row_start || (running && !running_next)) ? 6'd0
                        : (!running && cycle == CLEAR_CYCLE)        ? CLEAR_CYCLE
                        : cycle + 6'd1;

    // Registered phases
    // Each phase is decoded from the next state, so every output is a flop
    // and changes only on the clock edge. Reset parks the counter, and
    // releasing rst_n asynchronously is safe while row_start is low,
    // because the parked idle is its own next state.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running      <= 1'b0;
            cycle        <= CLEAR_CYCLE;
            ota_rst      <= 1'b1;
            samp_sig_top <= 1'b0;
            samp_sig     <= 1'b0;
            pix_rst      <= 1'b0;
            samp_rst_top <= 1'b0;
            samp_rst     <= 1'b0;
            row_next     <= 1'b0;
            hold_rst     <= 1'b1;
            amp          <= 1'b0;
            hold_track   <= 1'b0;
        end else begin
            running      <= running_next;
            cycle        <= cycle_next;
            ota_rst      <= !running_next || in_range(cycle_next, 6'd0,  6'd30)
                                          || in_range(cycle_next, 6'd44, 6'd49);
            samp_sig_top <= running_next && in_range(cycle_next, 6'd1,  6'd12);
            samp_sig     <= running_next && in_range(cycle_next, 6'd1,  6'd13);
            pix_rst      <= running_next && in_range(cycle_next, 6'd15, 6'd16);
            samp_rst_top <= running_next && in_range(cycle_next, 6'd15, 6'd29);
            samp_rst     <= running_next && in_range(cycle_next, 6'd15, 6'd30);
            row_next     <= running_next && cycle_next == 6'd31;
            hold_rst     <= cycle_next == CLEAR_CYCLE;
            amp          <= running_next && in_range(cycle_next, 6'd32, 6'd42);
            hold_track   <= running_next && in_range(cycle_next, 6'd32, 6'd41);
        end
    end

endmodule
