`timescale 1ns / 1ps

// one mismatch sample: the model with its own offset before trim and comparator offset,
// calibrated by the SAR, and its IF offset read once done has settled
module calibration_sample #(
    parameter integer INDEX         = 0,
    parameter real    OFFSET_MV     = 0.0,
    parameter real    CMP_OFFSET_MV = 0.0
) (
    input logic clk,
    input logic rst,
    input real  lop,
    input real  lon
);

    localparam integer STEP_PS = 100;

    logic [5:0] trim;
    logic       cmp_clk, cmp, done;
    real        ifp, ifn;

    bq_sar sar (
        .clk(clk), .rst(rst), .cmp(cmp), .trim(trim), .cmp_clk(cmp_clk), .done(done)
    );

    bq_downconverter #(
        .OFFSET_MV(OFFSET_MV),
        .CMP_OFFSET_MV(CMP_OFFSET_MV),
        .STEP_PS(STEP_PS)
    ) model (
        .rf(0.0), .lop(lop), .lon(lon), .ifp(ifp), .ifn(ifn),
        .trim(trim), .cmp_clk(cmp_clk), .cmp(cmp),
        .vdd(2.5), .vlogic(1.2), .gnd(0.0)
    );

    integer edges = 0;

    always @(posedge clk)
        if (rst === 1'b0 && done !== 1'b1)
            edges = edges + 1;

    // the offset window of the transistor bench, 20 LO periods starting 20 ns after done
    always @(posedge done) begin : read
        real sum;
        integer count;
        sum = 0.0;
        count = 0;
        #20ns;
        repeat (200) begin
            sum = sum + 1.0e3 * (ifp - ifn);
            count = count + 1;
            #100ps;
        end
        $display("sample %0d offset_before_mv %.4f cmp_offset_mv %.4f code %0d cycles %0d residual_mv %.4f",
                 INDEX, OFFSET_MV, CMP_OFFSET_MV, trim, edges, sum / count);
    end

endmodule

module calibration_mc;

    localparam realtime PERIOD = 50ns;

    logic clk = 1'b0;
    logic rst = 1'b1;
    real  lop = 0.0, lon = 0.0;

    always #(PERIOD / 2) clk = ~clk;

    // LO at 1 GHz and 0 dBm available, as during calibration on the transistors
    always begin
        #100ps;
        lop = 0.2236 * $sin(2.0 * 3.141592653589793 * 1.0e9 * $realtime * 1.0e-9);
        lon = -lop;
    end

    // the drawn samples, one instance each, written by tools/records.tcl
    `include "calibration_samples.svh"

    // release between clock edges, then run past the latest done and its reading
    initial begin
        #(3 * PERIOD + 17.3ns);
        rst = 1'b0;
        #(14 * PERIOD);
        $display("calibration_mc finished");
        $finish;
    end

endmodule
