`timescale 1ns / 1ps

module iq_reset_test;

    logic       clk = 1'bx;
    logic       rst = 1'bx;
    logic       cmpi = 1'bx;
    logic       cmpq = 1'bx;

    logic [5:0] trimi, trimq;
    logic       cmpi_clk, cmpq_clk, done;

    bq_iq_sar sar (
        .clk(clk), .rst(rst), .cmpi(cmpi), .cmpq(cmpq), .trimi(trimi), .trimq(trimq),
        .cmpi_clk(cmpi_clk), .cmpq_clk(cmpq_clk), .done(done)
    );

    localparam integer OUTPUTS = 15;

    function automatic logic [OUTPUTS-1:0] outputs();
        return {trimi, trimq, cmpi_clk, cmpq_clk, done};
    endfunction

    function automatic string output_name(input integer bit_index);
        if (bit_index >= 9)
            return $sformatf("trimi[%0d]", bit_index - 9);
        if (bit_index >= 3)
            return $sformatf("trimq[%0d]", bit_index - 3);
        case (bit_index)
            2: return "cmpi_clk";
            1: return "cmpq_clk";
            default: return "done";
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

    integer seed = 11;

    initial begin
        // everything unknown, then reset alone asserted
        #20ns;
        rst = 1'b1;
        #1ps;
        sample();

        repeat (20) begin
            #3.1ns;
            sample();
        end

        // clock running under reset, comparators unknown or random
        repeat (40) begin
            clk = 1'b0;
            #12.5ns;
            sample();
            clk = 1'b1;
            #1ps;
            sample();
            #12.5ns;
            cmpi = $dist_uniform(seed, 0, 1) ? 1'b1 : 1'b0;
            cmpq = $dist_uniform(seed, 0, 3) == 0 ? 1'bx : $dist_uniform(seed, 0, 1) ? 1'b1 : 1'b0;
        end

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
