// Single-vector wrapper of putax_seq for d_cosim.

`timescale 1ns / 1ps

module putax_seq_cosim (
    input  logic [5:0] seq_in,   // clk rstn sync touta toutb wina
    output logic [7:0] seq_out   // pre sign count[3:0] over valid
);

    // The first node of each d_cosim vector maps to the most significant bit.
    putax_seq seq (
        .clk   (seq_in[5]),
        .rstn  (seq_in[4]),
        .sync  (seq_in[3]),
        .touta (seq_in[2]),
        .toutb (seq_in[1]),
        .wina  (seq_in[0]),
        .pre   (seq_out[7]),
        .sign  (seq_out[6]),
        .count (seq_out[5:2]),
        .over  (seq_out[1]),
        .valid (seq_out[0])
    );

endmodule
