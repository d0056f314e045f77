`timescale 1ns / 1ps

// one SAR calibrating one model offset, checked after every calibration
module sar_case #(
    parameter integer INDEX         = 0,
    parameter real    OFFSET_MV     = 0.0,
    parameter real    TRIM_STEP_MV  = 1.0,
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
        .TRIM_STEP_MV(TRIM_STEP_MV),
        .CMP_OFFSET_MV(CMP_OFFSET_MV),
        .STEP_PS(STEP_PS)
    ) model (
        .rf(0.0), .lop(lop), .lon(lon), .ifp(ifp), .ifn(ifn),
        .trim(trim), .cmp_clk(cmp_clk), .cmp(cmp),
        .vdd(2.5), .vlogic(1.2), .gnd(0.0)
    );

    // a binary search that keeps a bit while ifp - ifn stays above the comparator's trip
    // point ends on the highest code that still leaves it above, or on 0
    function automatic integer expected_code();
        integer code, result;
        result = 0;
        for (code = 1; code < 64; code = code + 1)
            if (OFFSET_MV - (code - 32) * TRIM_STEP_MV > CMP_OFFSET_MV)
                result = code;
        return result;
    endfunction

    // distance of the trip point from the nearest code, in steps
    function automatic real margin();
        real position;
        position = 32.0 + (OFFSET_MV - CMP_OFFSET_MV) / TRIM_STEP_MV;
        return position - $floor(position) < 0.5 ? position - $floor(position)
                                                 : $ceil(position) - position;
    endfunction

    initial
        if (margin() < 0.2 && expected_code() > 0 && expected_code() < 63)
            $fatal(1, "case %0d: trip point %.2f steps from a code, too close to judge", INDEX,
                   margin());

    integer edges = 0;
    integer pulses = 0;
    integer cycles = -1;
    integer done_code = -1;
    logic   calibrating = 1'b0;

    task automatic fail(input string message);
        sar_bench.failures = sar_bench.failures + 1;
        if (sar_bench.failures <= 40)
            $display("case %0d (offset %.2f mV, step %.2f mV, comparator %.2f mV): %s",
                     INDEX, OFFSET_MV, TRIM_STEP_MV, CMP_OFFSET_MV, message);
    endtask

    // counting from release
    always @(negedge rst) begin
        calibrating = 1'b1;
        edges       = 0;
        pulses      = 0;
        cycles      = -1;
        done_code   = -1;
    end

    always @(posedge rst)
        calibrating = 1'b0;

    always @(posedge clk)
        if (calibrating && $realtime > sar_bench.release_time)
            edges = edges + 1;

    always @(posedge done)
        if (calibrating && cycles < 0) begin
            cycles    = edges;
            done_code = trim;
        end

    // comparator clock only in the low phase of a running calibration
    always @(posedge cmp_clk) begin
        if (rst !== 1'b0 || done !== 1'b0 || clk !== 1'b0)
            fail($sformatf("cmp_clk rose with rst %b, done %b, clk %b", rst, done, clk));
        pulses = pulses + 1;
    end

    always @(negedge clk) begin
        #1ps;
        if (cmp_clk !== 1'b0 && (rst !== 1'b0 || done !== 1'b0 || !calibrating))
            fail($sformatf("cmp_clk is %b outside calibration", cmp_clk));
        if (cmp_clk !== 1'b0 && cmp_clk !== 1'b1)
            fail("cmp_clk is unknown");
    end

    // after each calibration
    always @(sar_bench.check_count) begin
        if (done !== 1'b1)
            fail($sformatf("%s: done is %b", sar_bench.phase, done));
        // done comes on the ninth edge after release, but a release within 1 ns of an edge
        // can be taken by that edge or miss the next one
        else if (cycles > 10 || (cycles != 9 && !sar_bench.near_edge))
            fail($sformatf("%s: done after %0d cycles", sar_bench.phase, cycles));
        if ($isunknown(trim) || trim != expected_code())
            fail($sformatf("%s: code %0d, expected %0d", sar_bench.phase, trim, expected_code()));
        if (done_code != trim)
            fail($sformatf("%s: code moved from %0d to %0d after done", sar_bench.phase, done_code,
                           trim));
        if (pulses != 6)
            fail($sformatf("%s: %0d comparator clocks, not 6", sar_bench.phase, pulses));
        sar_bench.cycles_seen[cycles] = sar_bench.cycles_seen[cycles] + 1;
    end

    // right after an assertion, whatever the SAR was doing
    always @(sar_bench.reset_count)
        if (trim !== 6'b100000 || done !== 1'b0 || cmp_clk !== 1'b0)
            fail($sformatf("%s: reset gave trim %b, done %b, cmp_clk %b", sar_bench.phase, trim,
                           done, cmp_clk));

endmodule

module sar_bench;

    localparam realtime PERIOD = 50ns;
    localparam realtime FIRST_EDGE = 25ns;

    // trip points, in steps from code 32, a half or three tenths of a step from a code
    localparam integer POSITIONS = 20;

    function automatic integer trip(input integer position);
        case (position)
            0: return -40;   1: return -33;   2: return -32;   3: return -31;
            4: return -25;   5: return -17;   6: return -9;    7: return -4;
            8: return -2;    9: return -1;    10: return 0;    11: return 1;
            12: return 3;    13: return 8;    14: return 15;   15: return 22;
            16: return 30;   17: return 31;   18: return 32;   default: return 39;
        endcase
    endfunction

    integer  failures = 0;
    integer  check_count = 0;
    integer  reset_count = 0;
    integer  cycles_seen[-1:10];
    integer  calibrations = 0;
    realtime release_time = 0;
    logic    near_edge = 1'b0;
    string   phase = "start";

    logic clk = 1'b0;
    logic rst = 1'b1;
    real  lop = 0.0, lon = 0.0;

    always #(PERIOD / 2) clk = ~clk;

    // LO at 1 GHz, 0.45 V each side
    always begin
        #100ps;
        lop = 0.45 * $sin(2.0 * 3.141592653589793 * 1.0e9 * $realtime * 1.0e-9);
        lon = -lop;
    end

    // three comparator offsets and steps, each at every trip point
    for (genvar set = 0; set < 3; set++) begin : sets
        localparam real STEP = set == 0 ? 1.0 : set == 1 ? 0.95 : 1.05;
        localparam real CMP_OFFSET = set == 0 ? 0.0 : set == 1 ? 1.3 : -2.6;
        for (genvar position = 0; position < POSITIONS; position++) begin : positions
            localparam real FRACTION = position % 2 ? 0.3 : 0.5;
            sar_case #(
                .INDEX(set * POSITIONS + position),
                .OFFSET_MV(CMP_OFFSET + (trip(position) + FRACTION) * STEP),
                .TRIM_STEP_MV(STEP),
                .CMP_OFFSET_MV(CMP_OFFSET)
            ) cases (
                .clk(clk), .rst(rst), .lop(lop), .lon(lon)
            );
        end
    end

    function automatic realtime edge_after(input realtime time_now);
        integer count;
        count = $rtoi((time_now - FIRST_EDGE) / PERIOD) + 1;
        return FIRST_EDGE + count * PERIOD;
    endfunction

    task automatic release_at(input realtime at, input string name);
        phase = name;
        #(at - $realtime);
        release_time = $realtime;
        near_edge = edge_after($realtime - 1ns) - $realtime < 1ns;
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
        #(12 * PERIOD - ($realtime - release_time));
        check_count = check_count + 1;
        calibrations = calibrations + 1;
        #1ps;
    endtask

    initial begin
        foreach (cycles_seen[i])
            cycles_seen[i] = 0;
        #(3 * PERIOD);

        release_at(edge_after($realtime) + 17.3ns, "release between edges");
        finish_calibration();
        assert_reset("reset after done");

        release_at(edge_after($realtime), "release at an edge");
        finish_calibration();
        assert_reset("reset after done");

        release_at(edge_after($realtime) - 150ps, "release 150 ps before an edge");
        finish_calibration();
        assert_reset("reset after done");

        release_at(edge_after($realtime) + 300ps, "release 300 ps after an edge");
        finish_calibration();
        assert_reset("reset after done");

        // a reset in the middle of a calibration, then a new one
        release_at(edge_after($realtime) + 31.7ns, "interrupted calibration");
        #(edge_after($realtime + 5 * PERIOD) - $realtime);
        assert_reset("reset while running");
        release_at(edge_after($realtime) + 8.9ns, "calibration after an interrupted one");
        finish_calibration();

        $display("calibrations checked: %0d", calibrations * 3 * POSITIONS);
        for (integer cycles = -1; cycles <= 10; cycles++)
            if (cycles_seen[cycles] > 0)
                $display("cycles %0d: %0d calibrations", cycles, cycles_seen[cycles]);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
