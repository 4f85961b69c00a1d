// Reset test of putax_seq that counts unknown outputs through the first frame.

`timescale 1ps / 1ps

module putax_seq_reset_tb;

    localparam integer PERIOD       = 2000;    // ps
    localparam integer FRAME_CYCLES = 25;
    localparam integer RESET_AT     = 100;
    localparam integer FIRST_EDGE   = 1000;
    localparam integer RELEASE      = 6500;    // after three clock edges in reset
    localparam integer FRAME_OPEN   = 7000;    // first edge after the release
    localparam integer TOUTA_RISE   = 30300;   // ps into the first frame
    localparam integer TOUTB_RISE   = 34900;

    logic       clk, rstn, sync, touta, toutb, wina;
    logic       pre, sign, over, valid;
    logic [3:0] count;

    putax_seq dut (.*);

    // CLOCK
    initial begin
        clk = 1'bx;
        #(FIRST_EDGE / 2) clk = 1'b0;
        #(FIRST_EDGE / 2);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // RESET AND SYNC
    // SYNC is unknown until just before the release, because the flops ignore it in reset.
    initial begin
        rstn = 1'bx;
        sync = 1'bx;
        #(RESET_AT) rstn = 1'b0;
        #(RELEASE - RESET_AT - 200) sync = 1'b0;
        #200 rstn = 1'b1;
    end

    // COMPARATORS
    // The comparators stay unknown through the first two precharge cycles. The
    // window counter first sees them as sampled on the edge that opens cycle 2.
    initial begin
        touta = 1'bx;
        toutb = 1'bx;
        wina  = 1'bx;
        #(FRAME_OPEN + PERIOD + PERIOD / 2);
        touta = 1'b0;
        toutb = 1'b0;
        wina  = 1'b0;
        #(TOUTA_RISE - PERIOD - PERIOD / 2);
        touta = 1'b1;
        wina  = 1'b1;
        #(TOUTB_RISE - TOUTA_RISE) toutb = 1'b1;
    end

    // CHECKS
    integer checks = 0;
    integer unknowns = 0;

    task automatic look(input string name, input logic [3:0] value, input integer width);
        for (int bit_index = 0; bit_index < width; bit_index++)
            if ($isunknown(value[bit_index])) begin
                unknowns = unknowns + 1;
                $display("UNKNOWN %0d %s[%0d] %b", $time, name, bit_index, value[bit_index]);
            end
    endtask

    task automatic look_all;
        checks = checks + 1;
        look("pre", pre, 1);
        look("sign", sign, 1);
        look("count", count, 4);
        look("over", over, 1);
        look("valid", valid, 1);
    endtask

    // Outputs are looked at just after every clock edge, from the assertion of
    // reset to the edge that closes the first frame.
    initial begin
        #(RESET_AT + 1) look_all;
        while ($time < FRAME_OPEN + FRAME_CYCLES * PERIOD) begin
            @(clk);
            #1 look_all;
        end
        $display("checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
