`timescale 1ns / 1fs

module pearc_model #(
    parameter real R0             = 1402.7,
    parameter real ALPHA          = 0.00043402,
    parameter real BETA           = 1.0433e-06,
    parameter real R_UPPER        = 565.01,
    parameter real R_LOWER        = 901.26,
    parameter real R_LEG0         = 71298.0,
    parameter real R_LEG1         = 35622.0,
    parameter real R_LEG2         = 17811.0,
    parameter real R_LEG3         = 8905.4,
    parameter real R_LEG4         = 4452.7,
    parameter real C_FIXED        = 241.04e-15,
    parameter real C_BIT0         = 8.8887e-15,
    parameter real C_BIT1         = 17.715e-15,
    parameter real C_BIT2         = 35.737e-15,
    parameter real C_BIT3         = 71.062e-15,
    parameter real C_BIT4         = 147.06e-15,
    parameter real MIRROR         = 10.129,
    parameter real MIRROR_TC      = 4.8477e-05,
    parameter real MIRROR_TC2     = -8.6996e-08,
    parameter real LOSS           = 0.41672,
    parameter real LOSS_TC        = 0.00056199,
    parameter real LOSS_TC2       = 1.6006e-07,
    parameter real LOSS_EXPONENT  = 0.86062,
    parameter real CURVATURE      = 2.0368e+11,
    parameter real T_D            = 148.31e-12,
    parameter real T_D_TC         = 0.0021181,
    parameter real T_D_TC2        = 2.7982e-06,
    parameter real RAMP_TC        = -0.00049298,
    parameter real RAMP_TC2       = -2.3502e-07,
    parameter real RISE_TC        = -0.00064583,
    parameter real RISE_TC2       = 2.4516e-07,
    parameter real BEND_TC        = -0.0021412,
    parameter real BEND_TC2       = 8.6014e-06,
    parameter real DELAY_EXPONENT = 0.841,
    parameter real EXPONENT       = 1.0648,
    parameter real FIT_CURRENT    = 202.58e-6,
    parameter real TEMPERATURE    = 27.0,
    parameter int  STEP_CYCLES    = 8
) (
    input  real         vdd,
    input  real         vss,
    input  real         ibias,
    input  logic        en,
    input  logic [4:0]  trim,
    input  logic        test_en,
    input  logic        ssc_en,
    input  logic        tck,
    input  logic        rst_n,
    output logic        clk_out,
    output logic        clk_test,
    output logic [15:0] count,
    output logic        count_valid,
    output logic [4:0]  ssc
);

    localparam real        SUPPLY_MIN = 1.5;
    localparam real        IBIAS_MIN  = 10e-6;
    localparam real        LATE_CLEAR = 30.0;
    localparam real        ROOM       = 27.0;
    localparam logic [4:0] MID_CODE   = 5'd16;

    real r0, alpha, beta, r_upper, r_lower;
    real c_fixed, mirror, mirror_tc, mirror_tc2, loss, loss_tc, loss_tc2, loss_exponent, curvature;
    real t_d, t_d_tc, t_d_tc2, ramp_tc, ramp_tc2, rise_tc, rise_tc2, bend_tc, bend_tc2;
    real delay_exponent, exponent, fit_current, temperature;
    real c_bit [0:4];
    real r_leg [0:4];

    logic loaded = 1'b0;
    logic powered;
    logic clk = 1'b0;
    logic en_core, en_late, clear_n;
    logic sync1 = 1'b0, sync2 = 1'b0, settle = 1'b0;
    logic gate_open = 1'b0;
    logic ssc_on, ssc_open = 1'b0, clk_ssc, ready = 1'b0;
    logic ssc_clear_n = 1'b1;
    real half_period;

    // parameters
    // Every parameter can be replaced at run time (+pearc_r0=1.9e3 and so on), so that one compiled model
    // serves every corner.
    function automatic real take(input string name, input real fallback);
        real value;
        return $value$plusargs({name, "=%f"}, value) ? value : fallback;
    endfunction

    initial begin
        r0             = take("pearc_r0", R0);
        alpha          = take("pearc_alpha", ALPHA);
        beta           = take("pearc_beta", BETA);
        r_upper        = take("pearc_r_upper", R_UPPER);
        r_lower        = take("pearc_r_lower", R_LOWER);
        r_leg[0]       = take("pearc_r_leg0", R_LEG0);
        r_leg[1]       = take("pearc_r_leg1", R_LEG1);
        r_leg[2]       = take("pearc_r_leg2", R_LEG2);
        r_leg[3]       = take("pearc_r_leg3", R_LEG3);
        r_leg[4]       = take("pearc_r_leg4", R_LEG4);
        c_fixed        = take("pearc_c_fixed", C_FIXED);
        c_bit[0]       = take("pearc_c_bit0", C_BIT0);
        c_bit[1]       = take("pearc_c_bit1", C_BIT1);
        c_bit[2]       = take("pearc_c_bit2", C_BIT2);
        c_bit[3]       = take("pearc_c_bit3", C_BIT3);
        c_bit[4]       = take("pearc_c_bit4", C_BIT4);
        mirror         = take("pearc_mirror", MIRROR);
        mirror_tc      = take("pearc_mirror_tc", MIRROR_TC);
        mirror_tc2     = take("pearc_mirror_tc2", MIRROR_TC2);
        loss           = take("pearc_loss", LOSS);
        loss_tc        = take("pearc_loss_tc", LOSS_TC);
        loss_tc2       = take("pearc_loss_tc2", LOSS_TC2);
        loss_exponent  = take("pearc_loss_exponent", LOSS_EXPONENT);
        curvature      = take("pearc_curvature", CURVATURE);
        t_d            = take("pearc_t_d", T_D);
        t_d_tc         = take("pearc_t_d_tc", T_D_TC);
        t_d_tc2        = take("pearc_t_d_tc2", T_D_TC2);
        ramp_tc        = take("pearc_ramp_tc", RAMP_TC);
        ramp_tc2       = take("pearc_ramp_tc2", RAMP_TC2);
        rise_tc        = take("pearc_rise_tc", RISE_TC);
        rise_tc2       = take("pearc_rise_tc2", RISE_TC2);
        bend_tc        = take("pearc_bend_tc", BEND_TC);
        bend_tc2       = take("pearc_bend_tc2", BEND_TC2);
        delay_exponent = take("pearc_delay_exponent", DELAY_EXPONENT);
        exponent       = take("pearc_exponent", EXPONENT);
        fit_current    = take("pearc_fit_current", FIT_CURRENT);
        temperature    = take("pearc_temperature", TEMPERATURE);
        loaded         = 1'b1;
    end

    // R_a parallel to the legs on, plus R_b
    function automatic real network(input logic [4:0] code_ssc);
        real conductance;
        conductance = 1.0 / r_upper;
        for (int bit_index = 0; bit_index < 5; bit_index++)
            if (code_ssc[bit_index]) conductance += 1.0 / r_leg[bit_index];
        return 1.0 / conductance + r_lower;
    endfunction

    // quadratic in T - 27 C
    function automatic real at_temperature(input real value, input real first, input real second);
        real delta;
        delta = temperature - ROOM;
        return value * (1.0 + first * delta + second * delta * delta);
    endfunction

    // period in seconds
    // R0 is the load at the mid DAC code, and the DAC scales it as it scales R_a || R_s + R_b. The capacitor's
    // swing is the ideal 4IR less a loss, which grows with the capacitance and follows R by its own exponent, and
    // the swing grows with the tail current by the fitted exponent. The delay follows R by its own exponent.
    // At the mid DAC code and the fit current the period is 8R(ramp + rise b - bend b^2) + 2 t_d in the bits b, with
    // ramp = C(0)(1 - loss), rise = s(1 - loss - curvature C(0)) and bend = curvature s^2, s being the bits' scale
    // against 27 C. The laws in temperature act on these terms and not on C(0), s and the curvature, because where
    // the fast core nears the end of its swing C(0), the loss and t_d trade the period between them quickly while
    // the terms stay smooth.
    function automatic real period(input logic [4:0] code, input logic [4:0] code_ssc);
        real delta, middle, resistance, bits, kept, ramp, rise, bend, scale, added, capacitance, current, share;
        real swing, delay;
        delta       = temperature - ROOM;
        middle      = r0 * (1.0 + alpha * delta + beta * delta * delta);
        resistance  = middle * network(code_ssc) / network(MID_CODE);
        bits        = 0.0;
        for (int bit_index = 0; bit_index < 5; bit_index++)
            if (code[bit_index]) bits += c_bit[bit_index];
        kept        = 1.0 - at_temperature(loss, loss_tc, loss_tc2);
        ramp        = at_temperature(c_fixed * (1.0 - loss), ramp_tc, ramp_tc2);
        rise        = at_temperature(1.0 - loss - curvature * c_fixed, rise_tc, rise_tc2);
        bend        = at_temperature(curvature, bend_tc, bend_tc2);
        // s solves rise = s (1 - loss) - bend C(0) / s
        scale       = (rise + $sqrt(rise * rise + 4.0 * bend * ramp)) / (2.0 * kept);
        added       = scale * bits;
        capacitance = ramp / kept + added;
        current     = at_temperature(mirror, mirror_tc, mirror_tc2) * ibias;
        share       = (1.0 - kept + bend / (scale * scale) * added) * $pow(resistance / middle, loss_exponent - 1.0);
        swing       = 4.0 * current * resistance * (1.0 - share) * $pow(current / fit_current, exponent - 1.0);
        delay       = at_temperature(t_d, t_d_tc, t_d_tc2) * $pow(resistance / middle, delay_exponent);
        return 2.0 * capacitance * swing / current + 2.0 * delay;
    endfunction

    assign powered = (vdd - vss >= SUPPLY_MIN) && (ibias >= IBIAS_MIN);

    // core
    // Each half period is taken from the codes and bias at its start, as the core's capacitor sees them. The
    // loop waits for the parameters, because the order of processes at time 0 is not defined.
    always begin
        wait (loaded && en_core === 1'b1);
        while (en_core === 1'b1) begin
            half_period = 0.5e9 * period(trim, ssc);
            if (!(half_period > 0.0))
                $fatal(1, "pearc_model: the period at code %0d and DAC code %0d is %g s; the swing must stay positive",
                       trim, ssc, 2e-9 * half_period);
            #(half_period);
            clk = en_core ? ~clk : 1'b0;
        end
        clk = 1'b0;
    end

    // late clear
    // en_late follows en up at once and down 30 ns later, so a short low pulse of en leaves the stages to clear
    // on the clock.
    assign #(0, LATE_CLEAR) en_late = en;
    assign clear_n = powered && en_late;

    // en synchroniser
    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n) {settle, sync2, sync1} <= 3'b000;
        else          {settle, sync2, sync1} <= {sync2, sync1, en};

    // whole-cycle gate
    always_latch
        if (!clear_n)  gate_open = 1'b0;
        else if (!clk) gate_open = sync2;

    assign en_core  = powered && ((en === 1'b1) || sync1 || sync2 || settle);
    assign clk_out  = clk && gate_open;
    assign clk_test = clk_out && test_en;

    // supply ready
    // The sequencer's clear is released a little after the supply and the bias are up, so that it starts at the
    // mid code even when en is high through power-up.
    always begin
        ready = 1'b0;
        wait (powered === 1'b1);
        #(LATE_CLEAR) ready = powered === 1'b1;
        wait (powered !== 1'b1);
    end

    // spread-spectrum tap
    // An unconnected ssc_en leaves the mode off. The tap stays open until the sequencer is back at the mid code,
    // and it opens and closes only while the clock is low.
    assign ssc_on = ssc_en === 1'b1;

    always_latch
        if (!en_core)  ssc_open = 1'b0;
        else if (!clk) ssc_open = ssc_on || ssc != MID_CODE;

    assign clk_ssc = clk_out && ssc_open;

    pearc_testmode testmode (
        .clk_test   (clk_test),
        .rst_n      (rst_n),
        .test_en    (test_en),
        .tck        (tck),
        .count      (count),
        .count_valid(count_valid)
    );

    // sequencer clear
    // The sequencer has no clock while the core is off, so it is cleared while en_core is low and until the supply
    // is ready. The clear starts high and always_comb first runs at time 0 after every other process has started,
    // so the flip-flops see it fall at power-up.
    always_comb ssc_clear_n = en_core && ready;

    pearc_ssc #(.STEP_CYCLES(STEP_CYCLES)) sequencer (
        .clk_ssc(clk_ssc),
        .clear_n(ssc_clear_n),
        .ssc_en (ssc_on),
        .ssc    (ssc)
    );

endmodule
