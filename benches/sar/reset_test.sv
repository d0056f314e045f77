`timescale 1ns / 1ps

module reset_test;

    logic       clk = 1'bx;
    logic       rst = 1'bx;
    logic       loose_cmp = 1'bx;
    real        rf = 0.0, lop = 0.0, lon = 0.0;

    // closed loop, as on the chip
    logic [5:0] trim;
    logic       cmp_clk, cmp, done;
    real        ifp, ifn;

    bq_sar sar (
        .clk(clk), .rst(rst), .cmp(cmp), .trim(trim), .cmp_clk(cmp_clk), .done(done)
    );

    bq_downconverter #(.STEP_PS(50)) model (
        .rf(rf), .lop(lop), .lon(lon), .ifp(ifp), .ifn(ifn),
        .trim(trim), .cmp_clk(cmp_clk), .cmp(cmp),
        .vdd(2.5), .vlogic(1.2), .gnd(0.0)
    );

    // a second SAR whose comparator input is left unknown or random
    logic [5:0] loose_trim;
    logic       loose_cmp_clk, loose_done;

    bq_sar loose (
        .clk(clk), .rst(rst), .cmp(loose_cmp), .trim(loose_trim), .cmp_clk(loose_cmp_clk),
        .done(loose_done)
    );

    localparam integer OUTPUTS = 17;

    function automatic logic [OUTPUTS-1:0] outputs();
        return {trim, cmp_clk, done, cmp, loose_trim, loose_cmp_clk, loose_done};
    endfunction

    function automatic string output_name(input integer bit_index);
        if (bit_index >= 11)
            return $sformatf("sar.trim[%0d]", bit_index - 11);
        case (bit_index)
            10: return "sar.cmp_clk";
            9: return "sar.done";
            8: return "model.cmp";
            7, 6, 5, 4, 3, 2: return $sformatf("loose.trim[%0d]", bit_index - 2);
            1: return "loose.cmp_clk";
            default: return "loose.done";
        endcase
    endfunction

    logic [OUTPUTS-1:0] unknown = '0;
    integer             samples = 0;

    task automatic sample();
        logic [OUTPUTS-1:0] value;
        value = outputs();
        for (integer bit_index = 0; bit_index < OUTPUTS; bit_index++)
            if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1)
                unknown[bit_index] = 1'b1;
        samples = samples + 1;
    endtask

    // arbitrary analog inputs
    integer seed = 7;
    always begin
        #0.37ns;
        rf  = 0.05 * ($dist_uniform(seed, -1000, 1000) / 1000.0);
        lop = 0.6 * ($dist_uniform(seed, -1000, 1000) / 1000.0);
        lon = 0.6 * ($dist_uniform(seed, -1000, 1000) / 1000.0);
    end

    initial begin
        // everything unknown, then reset alone asserted
        #20ns;
        rst = 1'b1;
        #1ps;
        sample();

        // clock and comparator unknown while reset is held
        repeat (20) begin
            #3.1ns;
            sample();
        end

        // clock running, comparator unknown, then random
        repeat (40) begin
            clk = 1'b0;
            #12.5ns;
            sample();
            clk = 1'b1;
            #1ps;
            sample();
            #12.5ns;
            loose_cmp = $dist_uniform(seed, 0, 1) ? 1'b1 : 1'b0;
            if ($dist_uniform(seed, 0, 3) == 0)
                loose_cmp = 1'bx;
        end

        // clock unknown again
        clk = 1'bx;
        repeat (10) begin
            #2.9ns;
            sample();
        end

        for (integer bit_index = 0; bit_index < OUTPUTS; bit_index++)
            if (unknown[bit_index])
                $display("unknown after reset: %s", output_name(bit_index));
        $display("reset samples %0d", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
