// Key-protected test access controller of the AGAVE stage.
`timescale 1ns / 1ps

module agave_ctrl (
    input  logic       rst_n,
    input  logic       tck,
    input  logic       tcs_n,
    input  logic       tdi,
    output logic       tdo,
    output logic [7:1] route,    // one-hot, as switched
    output logic       amp_off
);

    // COMMANDS
    localparam logic [7:0] KEY_ARM    = 8'hA5;
    localparam logic [7:0] KEY_UNLOCK = 8'h3C;
    localparam logic [4:0] CMD_ROUTE  = 5'b10000;  // 0x80 + route in the low three bits

    localparam logic [1:0] GAP_CYCLES = 2'd2;

    // FRAME SHIFT
    // The frame counters are cleared asynchronously while tcs_n is high, because the
    // tester can stop tck between frames and a partial frame must never carry over.
    logic       frame_clear_n;
    logic [2:0] bit_count;
    logic [6:0] shift_in;
    logic [7:0] frame;
    logic       frame_done;

    assign frame_clear_n = rst_n & ~tcs_n;
    assign frame         = {shift_in, tdi};
    assign frame_done    = ~tcs_n & (bit_count == 3'd7);

    always_ff @(posedge tck or negedge frame_clear_n) begin
        if (!frame_clear_n) begin
            bit_count <= '0;
            shift_in  <= '0;
        end else begin
            bit_count <= bit_count + 3'd1;
            shift_in  <= frame[6:0];
        end
    end

    // COMMAND DECODE
    logic       is_arm, is_unlock, is_select;
    logic [2:0] select_code;

    assign is_arm      = (frame == KEY_ARM);
    assign is_unlock   = (frame == KEY_UNLOCK);
    assign select_code = frame[2:0];
    assign is_select   = (frame[7:3] == CMD_ROUTE);

    // ACCESS STATE
    logic       locked;
    logic       armed;
    logic [2:0] requested;      // route asked for by the last select
    logic [1:0] gap_left;       // tck cycles until the requested route closes

    function automatic logic [7:1] one_hot(input logic [2:0] code);
        logic [7:1] lines;
        lines = '0;
        for (int r = 1; r <= 7; r++)
            if (code == r[2:0]) lines[r] = 1'b1;
        return lines;
    endfunction

    always_ff @(posedge tck or negedge rst_n) begin
        if (!rst_n) begin
            locked    <= 1'b1;
            armed     <= 1'b0;
            requested <= '0;
            gap_left  <= '0;
            route     <= '0;
            amp_off   <= 1'b0;
        end else if (frame_done && (is_arm || !locked)) begin
            // arm, select or relock, each opening the routes at once
            route <= '0;
            if (!locked && is_select) begin
                requested <= select_code;
                gap_left  <= (select_code == 3'd0) ? 2'd0 : GAP_CYCLES;
                amp_off   <= (select_code != 3'd0) && (select_code != 3'd5);
            end else begin
                locked    <= 1'b1;
                armed     <= is_arm;
                requested <= '0;
                gap_left  <= '0;
                amp_off   <= 1'b0;
            end
        end else if (frame_done) begin
            // locked, and the byte is not the first key
            locked <= !(armed && is_unlock);
            armed  <= 1'b0;
        end else if (gap_left != 2'd0) begin
            gap_left <= gap_left - 2'd1;
            if (gap_left == 2'd1) route <= one_hot(requested);
        end
    end

    // STATUS READBACK
    // Bit 7 is driven straight from the state until the first falling tck of a frame, when
    // the other seven bits are loaded, so the byte is right even if tck stopped while tcs_n
    // was high.
    logic [2:0] switched;
    logic [7:0] status;
    logic [2:0] out_count;
    logic [7:0] status_shift;

    assign switched = {route[4] | route[5] | route[6] | route[7],
                       route[2] | route[3] | route[6] | route[7],
                       route[1] | route[3] | route[5] | route[7]};

    assign status = {locked, 4'b0000, switched};

    always_ff @(negedge tck or negedge frame_clear_n) begin
        if (!frame_clear_n) out_count <= '0;
        else                out_count <= out_count + 3'd1;
    end

    always_ff @(negedge tck or negedge rst_n) begin
        if (!rst_n)                 status_shift <= '0;
        else if (out_count == 3'd0) status_shift <= {status[6:0], 1'b0};
        else                        status_shift <= {status_shift[6:0], 1'b0};
    end

    assign tdo = (out_count == 3'd0) ? status[7] : status_shift[7];

endmodule
