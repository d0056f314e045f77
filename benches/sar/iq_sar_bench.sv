`timescale 1ns / 1ps

// the SAR pair calibrating two model paths of opposite offset, checked after every calibration
module iq_sar_case #(
    parameter integer INDEX           = 0,
    parameter real    OFFSET_I_MV     = 0.0,
    parameter real    OFFSET_Q_MV     = 0.0,
    parameter real    CMP_OFFSET_I_MV = 0.0,
    parameter real    CMP_OFFSET_Q_MV = 0.0
) (
    input logic clk,
    input logic rst,
    input real  lop,
    input real  lon
);

    localparam integer STEP_PS = 100;

    logic [5:0] trimi, trimq;
    logic       cmpi_clk, cmpq_clk, cmpi, cmpq, done;
    real        ifip, ifin, ifqp, ifqn;

    bq_iq_sar sar (
        .clk(clk), .rst(rst), .cmpi(cmpi), .cmpq(cmpq), .trimi(trimi), .trimq(trimq),
        .cmpi_clk(cmpi_clk), .cmpq_clk(cmpq_clk), .done(done)
    );

    bq_downconverter #(
        .OFFSET_MV(OFFSET_I_MV), .TRIM_STEP_MV(1.0), .CMP_OFFSET_MV(CMP_OFFSET_I_MV),
        .STEP_PS(STEP_PS)
    ) path_i (
        .rf(0.0), .lop(lop), .lon(lon), .ifp(ifip), .ifn(ifin),
        .trim(trimi), .cmp_clk(cmpi_clk), .cmp(cmpi),
        .vdd(2.5), .vlogic(1.2), .gnd(0.0)
    );

    bq_downconverter #(
        .OFFSET_MV(OFFSET_Q_MV), .TRIM_STEP_MV(1.0), .CMP_OFFSET_MV(CMP_OFFSET_Q_MV),
        .STEP_PS(STEP_PS)
    ) path_q (
        .rf(0.0), .lop(lop), .lon(lon), .ifp(ifqp), .ifn(ifqn),
        .trim(trimq), .cmp_clk(cmpq_clk), .cmp(cmpq),
        .vdd(2.5), .vlogic(1.2), .gnd(0.0)
    );

    // the highest code that still leaves the path above its trip point, or 0
    function automatic integer expected_code(input real offset_mv, input real cmp_offset_mv);
        integer code, result;
        result = 0;
        for (code = 1; code < 64; code = code + 1)
            if (offset_mv - (code - 32) > cmp_offset_mv)
                result = code;
        return result;
    endfunction

    integer edges = 0;
    integer pulses_i = 0;
    integer pulses_q = 0;
    integer cycles = -1;
    logic   calibrating = 1'b0;

    task automatic fail(input string message);
        iq_sar_bench.failures = iq_sar_bench.failures + 1;
        if (iq_sar_bench.failures <= 40)
            $display("case %0d (offsets %.2f and %.2f mV): %s", INDEX, OFFSET_I_MV, OFFSET_Q_MV,
                     message);
    endtask

    always @(negedge rst) begin
        calibrating = 1'b1;
        edges       = 0;
        pulses_i    = 0;
        pulses_q    = 0;
        cycles      = -1;
    end

    always @(posedge rst)
        calibrating = 1'b0;

    always @(posedge clk)
        if (calibrating)
            edges = edges + 1;

    // done stands for both paths, so neither may still be running when it rises
    always @(posedge done) begin
        if (calibrating && cycles < 0)
            cycles = edges;
        if (sar.sar_i.done !== 1'b1 || sar.sar_q.done !== 1'b1)
            fail($sformatf("done rose with the paths' done at %b and %b", sar.sar_i.done,
                           sar.sar_q.done));
    end

    always @(posedge cmpi_clk)
        pulses_i = pulses_i + 1;

    always @(posedge cmpq_clk)
        pulses_q = pulses_q + 1;

    always @(iq_sar_bench.check_count) begin
        if (done !== 1'b1)
            fail($sformatf("%s: done is %b", iq_sar_bench.phase, done));
        else if (cycles != 9)
            fail($sformatf("%s: done after %0d cycles", iq_sar_bench.phase, cycles));
        if ($isunknown(trimi) || trimi != expected_code(OFFSET_I_MV, CMP_OFFSET_I_MV))
            fail($sformatf("%s: I code %0d, expected %0d", iq_sar_bench.phase, trimi,
                           expected_code(OFFSET_I_MV, CMP_OFFSET_I_MV)));
        if ($isunknown(trimq) || trimq != expected_code(OFFSET_Q_MV, CMP_OFFSET_Q_MV))
            fail($sformatf("%s: Q code %0d, expected %0d", iq_sar_bench.phase, trimq,
                           expected_code(OFFSET_Q_MV, CMP_OFFSET_Q_MV)));
        if (pulses_i != 6 || pulses_q != 6)
            fail($sformatf("%s: %0d and %0d comparator clocks, not 6 each", iq_sar_bench.phase,
                           pulses_i, pulses_q));
        iq_sar_bench.calibrations = iq_sar_bench.calibrations + 1;
    end

    always @(iq_sar_bench.reset_count)
        if (trimi !== 6'b100000 || trimq !== 6'b100000 || done !== 1'b0 || cmpi_clk !== 1'b0
                || cmpq_clk !== 1'b0)
            fail($sformatf("%s: reset gave trim %b and %b, done %b, comparator clocks %b%b",
                           iq_sar_bench.phase, trimi, trimq, done, cmpi_clk, cmpq_clk));

endmodule

module iq_sar_bench;

    localparam realtime PERIOD = 50ns;
    localparam realtime FIRST_EDGE = 25ns;
    localparam integer CASES = 8;

    // offsets of opposite sign, half a step from a code, across the trim range
    function automatic real offset_i(input integer index);
        case (index)
            0: return 5.5;    1: return -7.5;   2: return 20.5;   3: return -28.5;
            4: return 0.5;    5: return -0.5;   6: return 30.5;   default: return -12.5;
        endcase
    endfunction

    function automatic real offset_q(input integer index);
        case (index)
            0: return -9.5;   1: return 3.5;    2: return -25.5;  3: return 17.5;
            4: return -1.5;   5: return 2.5;    6: return -30.5;  default: return 11.5;
        endcase
    endfunction

    integer failures = 0;
    integer check_count = 0;
    integer reset_count = 0;
    integer calibrations = 0;
    string  phase = "start";

    logic clk = 1'b0;
    logic rst = 1'b1;
    real  lop = 0.0, lon = 0.0;

    always #(PERIOD / 2) clk = ~clk;

    always begin
        #100ps;
        lop = 0.45 * $sin(2.0 * 3.141592653589793 * 1.0e9 * $realtime * 1.0e-9);
        lon = -lop;
    end

    // each pair with no comparator offset, and with offsets of either sign on the paths
    for (genvar index = 0; index < CASES; index++) begin : cases
        for (genvar set = 0; set < 2; set++) begin : sets
            localparam real CMP_I = set == 0 ? 0.0 : 1.3;
            localparam real CMP_Q = set == 0 ? 0.0 : -2.6;
            iq_sar_case #(
                .INDEX(2 * index + set),
                .OFFSET_I_MV(offset_i(index) + CMP_I),
                .OFFSET_Q_MV(offset_q(index) + CMP_Q),
                .CMP_OFFSET_I_MV(CMP_I),
                .CMP_OFFSET_Q_MV(CMP_Q)
            ) pair (
                .clk(clk), .rst(rst), .lop(lop), .lon(lon)
            );
        end
    end

    function automatic realtime edge_after(input realtime time_now);
        integer count;
        count = $rtoi((time_now - FIRST_EDGE) / PERIOD) + 1;
        return FIRST_EDGE + count * PERIOD;
    endfunction

    task automatic release_between_edges(input string name);
        phase = name;
        #(edge_after($realtime) + 17.3ns - $realtime);
        rst = 1'b0;
    endtask

    task automatic assert_reset(input string name);
        phase = name;
        #(edge_after($realtime) + 5ns - $realtime);
        rst = 1'b1;
        #1ps;
        reset_count = reset_count + 1;
        #(3 * PERIOD);
    endtask

    task automatic finish_calibration();
        #(12 * PERIOD);
        check_count = check_count + 1;
        #1ps;
    endtask

    initial begin
        #(3 * PERIOD);

        release_between_edges("first calibration");
        finish_calibration();
        assert_reset("reset after done");

        // a reset while both paths run, then a new calibration
        release_between_edges("interrupted calibration");
        #(edge_after($realtime + 5 * PERIOD) - $realtime);
        assert_reset("reset while running");
        release_between_edges("calibration after an interrupted one");
        finish_calibration();

        $display("pair calibrations checked: %0d", calibrations);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
