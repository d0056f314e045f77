`timescale 1ns / 1ps

module bq_downconverter #(
    // input stage
    parameter real    INPUT_A1_S      = bq_model_corner::INPUT_A1_S,
    parameter real    INPUT_A3_S      = bq_model_corner::INPUT_A3_S,
    parameter real    INPUT_SLOPE_S   = bq_model_corner::INPUT_SLOPE_S,
    parameter real    INPUT_KNEE_V    = bq_model_corner::INPUT_KNEE_V,
    parameter integer INPUT_ORDER     = bq_model_corner::INPUT_ORDER,
    parameter real    RF_TRANSFER     = bq_model_corner::RF_TRANSFER,

    // quad
    parameter real    QUAD_SPAN       = bq_model_corner::QUAD_SPAN,
    parameter real    QUAD_SCALE_V    = bq_model_corner::QUAD_SCALE_V,
    parameter real    SWITCHING_LOSS  = bq_model_corner::SWITCHING_LOSS,

    // loads and followers
    parameter real    LOAD_OHM        = bq_model_corner::LOAD_OHM,
    parameter real    LOAD_POLE_GHZ   = bq_model_corner::LOAD_POLE_GHZ,
    parameter real    FOLLOWER_GAIN   = bq_model_corner::FOLLOWER_GAIN,
    parameter real    FOLLOWER_A3     = bq_model_corner::FOLLOWER_A3,
    parameter real    FOLLOWER_SLOPE  = bq_model_corner::FOLLOWER_SLOPE,
    parameter real    FOLLOWER_KNEE_V = bq_model_corner::FOLLOWER_KNEE_V,
    parameter integer FOLLOWER_ORDER  = bq_model_corner::FOLLOWER_ORDER,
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

    // odd limiter with slope a1 and cubic a3 at zero, a knee near knee_v and the slope
    // beyond it, as fitted in tools/modelfit.tcl
    function automatic real limiter(input real x, a1, a3, slope, knee_v, input integer order);
        real bend, base;
        bend = -2.0 * order * a3 / (a1 - slope);
        base = 1.0 + bend * x * x + (x / knee_v) ** (2 * order);
        return slope * x + (a1 - slope) * x / base ** (1.0 / (2 * order));
    endfunction

    // signal current of one side against its emitter drive
    function automatic real input_current(input real drive);
        return limiter(drive, INPUT_A1_S, INPUT_A3_S, INPUT_SLOPE_S, INPUT_KNEE_V, INPUT_ORDER);
    endfunction

    // ifp - ifn against the load voltage, with the small-signal gain at the if
    function automatic real follower(input real load);
        return FOLLOWER_GAIN * limiter(load, 1.0, FOLLOWER_A3, FOLLOWER_SLOPE, FOLLOWER_KNEE_V, FOLLOWER_ORDER);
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
        if_diff   = follower(load_diff);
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
        if_diff     = follower(load_diff);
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
