`timescale 1ns / 1ps

module bq_iq_sar (
    input  logic       clk,
    input  logic       rst,
    input  logic       cmpi,
    input  logic       cmpq,
    output logic [5:0] trimi,
    output logic [5:0] trimq,
    output logic       cmpi_clk,
    output logic       cmpq_clk,
    output logic       done
);

    logic done_i;
    logic done_q;

    bq_sar sar_i (
        .clk(clk), .rst(rst), .cmp(cmpi), .trim(trimi), .cmp_clk(cmpi_clk), .done(done_i)
    );

    bq_sar sar_q (
        .clk(clk), .rst(rst), .cmp(cmpq), .trim(trimq), .cmp_clk(cmpq_clk), .done(done_q)
    );

    assign done = done_i & done_q;

endmodule
