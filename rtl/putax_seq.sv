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

    localparam logic [4:0] FRAME_LAST  = 5'd24;
    localparam logic [4:0] PRE_LAST    = 5'd2;
    localparam logic [4:0] LEAD_SAMPLE = 5'd22;
    localparam logic [3:0] COUNT_FULL  = 4'd8;

    logic [4:0] cycle, cycle_next;
    logic [3:0] window_count;
    logic       fired_a, fired_b, lead_a, window, restart;

    // CLOCK GATES
    // A flop's clock pin draws more than the logic around it, so every register
    // that changes on a few edges of the frame runs on a clock from the kit's
    // latch-based gate. Each enable is high on every edge where the register
    // would change on the free-running clock. The result gate sits below the
    // mark gate, whose edges include the result load.
    logic mark_enable, result_enable, window_enable, carry_enable, sync_enable;
    logic mark_clk, result_clk, window_clk, carry_clk, sync_clk;

    sg13g2_slgcp_1 mark_gate   (.CLK(clk),      .GATE(mark_enable),   .SCE(1'b0), .GCLK(mark_clk));
    sg13g2_slgcp_1 result_gate (.CLK(mark_clk), .GATE(result_enable), .SCE(1'b0), .GCLK(result_clk));
    sg13g2_slgcp_1 window_gate (.CLK(clk),      .GATE(window_enable), .SCE(1'b0), .GCLK(window_clk));
    sg13g2_slgcp_1 carry_gate  (.CLK(clk),      .GATE(carry_enable),  .SCE(1'b0), .GCLK(carry_clk));
    sg13g2_slgcp_1 sync_gate   (.CLK(clk),      .GATE(sync_enable),   .SCE(1'b0), .GCLK(sync_clk));

    // SYNCHRONISERS
    logic [1:0] touta_sync, toutb_sync, wina_sync, sync_sync;
    logic       sync_last;  // edge detector

    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            touta_sync <= '0;
            toutb_sync <= '0;
            sync_sync  <= '0;
        end else begin
            touta_sync <= {touta_sync[0], touta};
            toutb_sync <= {toutb_sync[0], toutb};
            sync_sync  <= {sync_sync[0], sync};
        end
    end

    assign fired_a = touta_sync[1];
    assign fired_b = toutb_sync[1];
    assign window  = fired_a ^ fired_b;

    // SIGN takes WINA as sampled on the edge that opens cycle 22, so its
    // synchroniser needs only that edge and the next one.
    always_ff @(posedge mark_clk or negedge rstn) begin
        if (!rstn)
            wina_sync <= '0;
        else
            wina_sync <= {wina_sync[0], wina};
    end

    assign lead_a = wina_sync[1];

    // SYNC EDGE
    // The frame restarts on the third CLK edge after SYNC rises, 4 to 6 ns
    // later, so input edges placed 14 to 16 ns after the SYNC edge land at 8 to
    // 12 ns in the frame. CLK must run at exactly 25 times the input rate to
    // keep them there.
    assign sync_enable = sync_sync[1] ^ sync_last;

    always_ff @(posedge sync_clk or negedge rstn) begin
        if (!rstn)
            sync_last <= 1'b0;
        else
            sync_last <= sync_sync[1];
    end

    assign restart = sync_sync[1] & ~sync_last;

    // FRAME COUNTER
    // Reset parks the counter on the last cycle, so the first clock edge
    // after reset opens cycle 0 without a VALID strobe. The upper three bits
    // change only when the lower two carry, the frame wraps or SYNC restarts it.
    logic [1:0] cycle_low;
    logic [2:0] cycle_high;

    assign cycle        = {cycle_high, cycle_low};
    assign cycle_next   = (restart || cycle == FRAME_LAST) ? 5'd0 : cycle + 5'd1;
    assign carry_enable = cycle_low == 2'b11 || cycle == FRAME_LAST || restart;

    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn)
            cycle_low <= FRAME_LAST[1:0];
        else
            cycle_low <= cycle_next[1:0];
    end

    always_ff @(posedge carry_clk or negedge rstn) begin
        if (!rstn)
            cycle_high <= FRAME_LAST[4:2];
        else
            cycle_high <= (restart || cycle == FRAME_LAST) ? 3'd0 : cycle_high + 3'd1;
    end

    // PRE AND VALID
    // Both change only on the edges that open cycles 0, 3 and 24. The mark
    // clock passes those and the two edges that the WINA synchroniser needs.
    assign mark_enable = cycle_next == 5'd0 || cycle_next == PRE_LAST + 5'd1 || cycle_next >= LEAD_SAMPLE;

    always_ff @(posedge mark_clk or negedge rstn) begin
        if (!rstn) begin
            pre   <= 1'b0;
            valid <= 1'b0;
        end else begin
            pre   <= (cycle_next <= PRE_LAST);
            valid <= (cycle_next == FRAME_LAST);
        end
    end

    // WINDOW COUNTER
    assign window_enable = pre || (window && window_count != COUNT_FULL);

    always_ff @(posedge window_clk or negedge rstn) begin
        if (!rstn)
            window_count <= '0;
        else if (pre)
            window_count <= '0;
        else if (window && window_count != COUNT_FULL)
            window_count <= window_count + 4'd1;
    end

    // RESULT REGISTERS
    // The result clock passes only the edge that opens cycle 24, so it is the load enable.
    assign result_enable = cycle_next == FRAME_LAST;

    always_ff @(posedge result_clk or negedge rstn) begin
        if (!rstn) begin
            sign  <= 1'b0;
            count <= '0;
            over  <= 1'b0;
        end else begin
            sign  <= lead_a;
            count <= window_count;
            over  <= (window_count == COUNT_FULL) || !fired_a || !fired_b;
        end
    end

endmodule
