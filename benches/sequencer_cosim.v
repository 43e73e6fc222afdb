`timescale 1ns / 1ps

// scalar ports in the order of the d_cosim instance's input and output vectors
module sequencer_cosim (
    input  wire clk_fs,
    input  wire rst_n,
    input  wire mode1,
    input  wire mode0,
    input  wire data_up,
    input  wire data_dn,
    output wire up,
    output wire dn
);

    sequencer gates (
        .clk_fs(clk_fs),
        .rst_n(rst_n),
        .mode({mode1, mode0}),
        .data_up(data_up),
        .data_dn(data_dn),
        .up(up),
        .dn(dn)
    );

endmodule
