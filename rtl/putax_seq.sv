// Frame sequencer and interval counter for the Putax time amplifier.

`timescale 1ns / 1ps

module putax_seq (
    input  logic       clk,
    input  logic       rstn,
    input  logic       sync,
    input  logic       touta,
    input  logic       toutb,
    input  logic       wina,
    output logic       pre,
    output logic       sign,
    output logic [3:0] count,
    output logic       over,
    output logic       valid
);

    localparam logic [4:0] FRAME_LAST = 5'd24;
    localparam logic [4:0] PRE_LAST   = 5'd2;
    localparam logic [3:0] COUNT_FULL = 4'd8;

    // SYNCHRONISERS
    logic [1:0] touta_sync, toutb_sync, wina_sync;
    logic [2:0] sync_sync;  // third stage is the edge detector

    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            touta_sync <= '0;
            toutb_sync <= '0;
            wina_sync  <= '0;
            sync_sync  <= '0;
        end else begin
            touta_sync <= {touta_sync[0], touta};
            toutb_sync <= {toutb_sync[0], toutb};
            wina_sync  <= {wina_sync[0], wina};
            sync_sync  <= {sync_sync[1:0], sync};
        end
    end

    logic fired_a, fired_b, lead_a, window, restart;

    assign fired_a = touta_sync[1];
    assign fired_b = toutb_sync[1];
    assign lead_a  = wina_sync[1];
    assign window  = fired_a ^ fired_b;

    // The frame restarts on the third CLK edge after SYNC rises, 4 to 6 ns
    // later, so input edges placed 14 to 16 ns after the SYNC edge land at 8 to
    // 12 ns in the frame. CLK must run at exactly 25 times the input rate to
    // keep them there.
    assign restart = sync_sync[1] & ~sync_sync[2];

    // FRAME COUNTER
    // Reset parks the counter on the last cycle, so the first clock edge
    // after reset opens cycle 0 without a VALID strobe.
    logic [4:0] cycle, cycle_next;

    assign cycle_next = (restart || cycle == FRAME_LAST) ? 5'd0 : cycle + 5'd1;

    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            cycle <= FRAME_LAST;
            pre   <= 1'b0;
            valid <= 1'b0;
        end else begin
            cycle <= cycle_next;
            pre   <= (cycle_next <= PRE_LAST);
            valid <= (cycle_next == FRAME_LAST);
        end
    end

    // WINDOW COUNTER
    logic [3:0] window_count;

    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn)
            window_count <= '0;
        else if (pre)
            window_count <= '0;
        else if (window && window_count != COUNT_FULL)
            window_count <= window_count + 4'd1;
    end

    // RESULT REGISTERS
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            sign  <= 1'b0;
            count <= '0;
            over  <= 1'b0;
        end else if (cycle_next == FRAME_LAST) begin
            sign  <= lead_a;
            count <= window_count;
            over  <= (window_count == COUNT_FULL) || !fired_a || !fired_b;
        end
    end

endmodule
