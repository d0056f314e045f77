`timescale 1ns / 1ps

module bq_downconverter #(
    // input stage
    parameter real    INPUT_A1_S      = bq_model_corner::INPUT_A1_S,
    parameter real    INPUT_A3_S      = bq_model_corner::INPUT_A3_S,
    parameter real    INPUT_A5_S      = bq_model_corner::INPUT_A5_S,
    parameter real    INPUT_SPAN_V    = bq_model_corner::INPUT_SPAN_V,
    parameter real    RF_TRANSFER     = bq_model_corner::RF_TRANSFER,

    // quad
    parameter real    QUAD_SPAN       = bq_model_corner::QUAD_SPAN,
    parameter real    QUAD_SCALE_V    = bq_model_corner::QUAD_SCALE_V,
    parameter real    SWITCHING_LOSS  = bq_model_corner::SWITCHING_LOSS,

    // loads and followers
    parameter real    LOAD_OHM        = bq_model_corner::LOAD_OHM,
    parameter real    LOAD_POLE_GHZ   = bq_model_corner::LOAD_POLE_GHZ,
    parameter real    FOLLOWER_GAIN   = bq_model_corner::FOLLOWER_GAIN,
    parameter real    IF_COMMON_V     = bq_model_corner::IF_COMMON_V,

    // offset, trim and comparator
    parameter real    OFFSET_MV       = bq_model_corner::OFFSET_MV,
    parameter real    TRIM_STEP_MV    = bq_model_corner::TRIM_STEP_MV,
    parameter real    CMP_OFFSET_MV   = bq_model_corner::CMP_OFFSET_MV,
    parameter real    CMP_TAU_NS      = bq_model_corner::CMP_TAU_NS,
    parameter real    CMP_DELAY_NS    = bq_model_corner::CMP_DELAY_NS,

    parameter integer STEP_PS         = bq_model_corner::STEP_PS
) (
    input  real        rf,
    input  real        lop, lon,
    output real        ifp, ifn,
    input  logic [5:0] trim,
    input  logic       cmp_clk,
    output logic       cmp,
    input  real        vdd, vlogic, gnd
);

    localparam real PI = 3.141592653589793;
    localparam real STEP_S = STEP_PS * 1.0e-12;

    // a matched lossless split: each coupler output carries half the delta-port power,
    // so its open-circuit drive behind 50 ohm is sqrt(2) times the port voltage
    localparam real COUPLER_DRIVE = 1.4142135623730951;

    localparam real LOAD_STEP = 1.0 - $exp(-2.0 * PI * LOAD_POLE_GHZ * 1.0e9 * STEP_S);
    localparam real CMP_STEP  = 1.0 - $exp(-STEP_S / (CMP_TAU_NS * 1.0e-9));

    // signal current of one side against its emitter drive, held at the ends of the fit
    function automatic real input_current(input real drive);
        real v;
        v = (drive > INPUT_SPAN_V) ? INPUT_SPAN_V : (drive < -INPUT_SPAN_V) ? -INPUT_SPAN_V : drive;
        return v * (INPUT_A1_S + v * v * (INPUT_A3_S + v * v * INPUT_A5_S));
    endfunction

    function automatic real commutation(input real lo);
        return SWITCHING_LOSS * QUAD_SPAN * $tanh(lo / QUAD_SCALE_V);
    endfunction

    // ifp - ifn that offset and trim give, in volts
    function automatic real trim_offset(input integer code);
        return 1.0e-3 * (OFFSET_MV - (code - 32) * TRIM_STEP_MV);
    endfunction

    integer code = 32;
    real    drive, current_p, current_n, load_current, load_target;
    real    load_diff, if_diff;
    real    sensed_p, sensed_n;

    initial begin
        load_diff = trim_offset(code) / FOLLOWER_GAIN;
        if_diff   = FOLLOWER_GAIN * load_diff;
        ifp       = IF_COMMON_V + 0.5 * if_diff;
        ifn       = IF_COMMON_V - 0.5 * if_diff;
        sensed_p  = ifp;
        sensed_n  = ifn;
        cmp       = 1'b0;
    end

    // an unknown code leaves the last known one in force
    always @(trim)
        if (!$isunknown(trim))
            code = trim;

    always begin
        #(STEP_PS * 1ps);

        // input pair and quad
        drive        = COUPLER_DRIVE * (rf - gnd);
        current_p    = RF_TRANSFER * input_current(drive);
        current_n    = RF_TRANSFER * input_current(-drive);
        load_current = commutation(lop - lon) * (current_p - current_n);

        // load nodes, followers
        load_target = -LOAD_OHM * load_current + trim_offset(code) / FOLLOWER_GAIN;
        load_diff   = load_diff + LOAD_STEP * (load_target - load_diff);
        if_diff     = FOLLOWER_GAIN * load_diff;
        ifp         = gnd + IF_COMMON_V + 0.5 * if_diff;
        ifn         = gnd + IF_COMMON_V - 0.5 * if_diff;

        // comparator low-pass
        sensed_p = sensed_p + CMP_STEP * (ifp - sensed_p);
        sensed_n = sensed_n + CMP_STEP * (ifn - sensed_n);
    end

    // comparator
    // The StrongARM integrates its input as its tail turns on, so the input is taken at the
    // rising edge and the decision reaches the latch CMP_DELAY_NS later. A clock that falls
    // before then leaves the latch as it was.
    always @(posedge cmp_clk) begin : decide
        logic decision;
        decision = 1.0e3 * (sensed_p - sensed_n) > CMP_OFFSET_MV;
        #(CMP_DELAY_NS);
        if (cmp_clk === 1'b1)
            cmp = decision;
    end

endmodule
