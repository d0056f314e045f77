`timescale 1ns / 1ps

// the SAR pair as d_cosim sees it, one input and one output vector, msb first
module bq_iq_sar_vectors (
    input  logic [3:0]  inputs,
    output logic [14:0] outputs
);

    logic [5:0] trimi, trimq;
    logic       cmpi_clk, cmpq_clk, done;

    bq_iq_sar sar (
        .clk(inputs[3]), .rst(inputs[2]), .cmpi(inputs[1]), .cmpq(inputs[0]),
        .trimi(trimi), .trimq(trimq), .cmpi_clk(cmpi_clk), .cmpq_clk(cmpq_clk), .done(done)
    );

    assign outputs = {trimi, trimq, cmpi_clk, cmpq_clk, done};

endmodule
