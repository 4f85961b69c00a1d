// Testbench that plays a stimulus file into putax_seq and checks its outputs.

`timescale 1ps / 1ps

module putax_seq_tb;

    parameter integer FIRST_EDGE = 1000;   // ps
    parameter integer PERIOD     = 2000;   // ps

    localparam integer DRIVE = 0;
    localparam integer CHECK = 1;
    localparam integer ANY   = -1;         // expected value not checked
    localparam integer FIELDS = 8;         // time kind label and five values

    logic       clk = 1'b0;
    logic       rstn, sync, touta, toutb, wina;
    logic       pre, sign, over, valid;
    logic [3:0] count;

    putax_seq dut (.*);

    // CLOCK
    initial begin
        #(FIRST_EDGE);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            #(PERIOD - PERIOD / 2);
        end
    end

    // WAVEFORMS
    string waves;

    initial
        if ($value$plusargs("vcd=%s", waves)) begin
            $dumpfile(waves);
            $dumpvars(0, dut);
        end

    // VALID STROBES
    integer strobes = 0;

    always @(posedge valid) strobes = strobes + 1;

    // CHECKS
    integer checks = 0;
    integer failures = 0;

    task automatic expect_value(input integer label, input string name, input logic [3:0] actual,
                                input integer expected);
        if ($isunknown(actual) || (expected != ANY && actual != expected)) begin
            failures = failures + 1;
            $display("FAIL %0d %0d %s %0d %0d", $time, label, name, actual, expected);
        end
    endtask

    function automatic logic drive_value(input integer value);
        return value == 0 ? 1'b0 : value == 1 ? 1'b1 : 1'bx;
    endfunction

    // STIMULUS
    string  path;
    integer file, status, lines;
    integer at, kind, label, first, second, third, fourth, fifth;

    initial begin
        if (!$value$plusargs("stimulus=%s", path)) begin
            $display("ERROR no +stimulus file");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("ERROR cannot open %s", path);
            $finish;
        end

        lines = 0;
        forever begin
            status = $fscanf(file, "%d %d %d %d %d %d %d %d\n",
                             at, kind, label, first, second, third, fourth, fifth);
            if (status != FIELDS) begin
                if (!$feof(file)) $display("ERROR stimulus line %0d is garbled", lines + 1);
                break;
            end
            lines = lines + 1;
            if (at < $time) begin
                $display("ERROR stimulus line %0d goes back in time", lines);
                $finish;
            end
            #(at - $time);

            if (kind == DRIVE) begin
                case (first)
                    0: rstn  = drive_value(second);
                    1: sync  = drive_value(second);
                    2: touta = drive_value(second);
                    3: toutb = drive_value(second);
                    4: wina  = drive_value(second);
                    default: $display("ERROR stimulus line %0d drives signal %0d", lines, first);
                endcase
            end else if (kind == CHECK) begin
                checks = checks + 1;
                expect_value(label, "pre", pre, first);
                expect_value(label, "valid", valid, second);
                expect_value(label, "sign", sign, third);
                expect_value(label, "count", count, fourth);
                expect_value(label, "over", over, fifth);
            end else begin
                $display("ERROR stimulus line %0d has kind %0d", lines, kind);
            end
        end

        $display("lines = %0d", lines);
        $display("checks = %0d", checks);
        $display("valid_strobes = %0d", strobes);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
