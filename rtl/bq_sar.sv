`timescale 1ns / 1ps

module bq_sar (
    input  logic       clk,
    input  logic       rst,
    input  logic       cmp,
    output logic [5:0] trim,
    output logic       cmp_clk,
    output logic       done
);

    logic [1:0] release_sync;
    logic       ready;
    logic       running;
    logic [5:0] trial;

    // reset synchronizer
    // rst is asserted asynchronously and its release passes both flops, so the first
    // edge that the SAR acts on is never one that a release near it can disturb
    always_ff @(posedge clk or posedge rst) begin
        if (rst)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    assign ready = release_sync[1];

    // successive approximation
    always_ff @(posedge clk or negedge ready) begin
        if (!ready) begin
            trim    <= 6'b100000;
            trial   <= 6'b100000;
            running <= 1'b0;
            done    <= 1'b0;
        end else if (running) begin
            // cmp = 1 means ifp is still above ifn, so the trial bit stays
            trim  <= (cmp ? trim : trim & ~trial) | (trial >> 1);
            trial <= trial >> 1;
            if (trial[0]) begin
                running <= 1'b0;
                done    <= 1'b1;
            end
        end else if (!done) begin
            trim    <= 6'b100000;
            trial   <= 6'b100000;
            running <= 1'b1;
        end
    end

    // evaluate in the clock-low half, so each decision sees the code set at the edge before
    assign cmp_clk = ~clk & running;

endmodule
