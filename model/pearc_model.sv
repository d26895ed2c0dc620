`timescale 1ns / 1fs

module pearc_model #(
    parameter real R0          = 1406.4,
    parameter real ALPHA       = 0.00042771,
    parameter real BETA        = 1.0299e-06,
    parameter real C_FIXED     = 232.74e-15,
    parameter real C_BIT0      = 11.362e-15,
    parameter real C_BIT1      = 21.762e-15,
    parameter real C_BIT2      = 42.581e-15,
    parameter real C_BIT3      = 81.478e-15,
    parameter real C_BIT4      = 162.82e-15,
    parameter real MIRROR      = 10.136,
    parameter real LOSS        = 0.40052,
    parameter real CURVATURE   = 3.1858e+11,
    parameter real T_D         = 138.33e-12,
    parameter real EXPONENT    = 1.0021,
    parameter real FIT_CURRENT = 202.72e-6,
    parameter real TEMPERATURE = 27.0
) (
    input  real         vdd,
    input  real         vss,
    input  real         ibias,
    input  logic        en,
    input  logic [4:0]  trim,
    input  logic        test_en,
    input  logic        tck,
    input  logic        rst_n,
    output logic        clk_out,
    output logic        clk_test,
    output logic [15:0] count,
    output logic        count_valid
);

    localparam real SUPPLY_MIN = 1.5;
    localparam real IBIAS_MIN  = 10e-6;
    localparam real LATE_CLEAR = 30.0;

    real r0, alpha, beta, c_fixed, mirror, loss, curvature, t_d, exponent, fit_current, temperature;
    real c_bit [0:4];

    logic loaded = 1'b0;
    logic powered;
    logic clk = 1'b0;
    logic en_core, en_late, clear_n;
    logic sync1 = 1'b0, sync2 = 1'b0, settle = 1'b0;
    logic gate_open = 1'b0;
    real half_period;

    // parameters
    // Every parameter can be replaced at run time (+pearc_r0=1.9e3 and so on), so that one compiled model
    // serves every corner.
    function automatic real take(input string name, input real fallback);
        real value;
        return $value$plusargs({name, "=%f"}, value) ? value : fallback;
    endfunction

    initial begin
        r0          = take("pearc_r0", R0);
        alpha       = take("pearc_alpha", ALPHA);
        beta        = take("pearc_beta", BETA);
        c_fixed     = take("pearc_c_fixed", C_FIXED);
        c_bit[0]    = take("pearc_c_bit0", C_BIT0);
        c_bit[1]    = take("pearc_c_bit1", C_BIT1);
        c_bit[2]    = take("pearc_c_bit2", C_BIT2);
        c_bit[3]    = take("pearc_c_bit3", C_BIT3);
        c_bit[4]    = take("pearc_c_bit4", C_BIT4);
        mirror      = take("pearc_mirror", MIRROR);
        loss        = take("pearc_loss", LOSS);
        curvature   = take("pearc_curvature", CURVATURE);
        t_d         = take("pearc_t_d", T_D);
        exponent    = take("pearc_exponent", EXPONENT);
        fit_current = take("pearc_fit_current", FIT_CURRENT);
        temperature = take("pearc_temperature", TEMPERATURE);
        loaded      = 1'b1;
    end

    // period in seconds
    // The capacitor's swing is a share of the ideal 4IR, which falls as the capacitance grows, and it grows with
    // the tail current by the fitted exponent. With an exponent of 1 the period does not follow the current.
    function automatic real period(input logic [4:0] code);
        real delta, resistance, capacitance, current, swing;
        delta       = temperature - 27.0;
        resistance  = r0 * (1.0 + alpha * delta + beta * delta * delta);
        capacitance = c_fixed;
        for (int bit_index = 0; bit_index < 5; bit_index++)
            if (code[bit_index]) capacitance += c_bit[bit_index];
        current     = mirror * ibias;
        swing       = 4.0 * current * resistance * (1.0 - loss - curvature * (capacitance - c_fixed))
                      * $pow(current / fit_current, exponent - 1.0);
        return 2.0 * capacitance * swing / current + 2.0 * t_d;
    endfunction

    assign powered = (vdd - vss >= SUPPLY_MIN) && (ibias >= IBIAS_MIN);

    // core
    // Each half period is taken from the code and bias at its start, as the core's capacitor sees them. The
    // loop waits for the parameters, because the order of processes at time 0 is not defined.
    always begin
        wait (loaded && en_core === 1'b1);
        while (en_core === 1'b1) begin
            half_period = 0.5e9 * period(trim);
            if (!(half_period > 0.0))
                $fatal(1, "pearc_model: the period at code %0d is %g s; the swing must stay positive", trim, 2e-9 * half_period);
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

    pearc_testmode testmode (
        .clk_test   (clk_test),
        .rst_n      (rst_n),
        .test_en    (test_en),
        .tck        (tck),
        .count      (count),
        .count_valid(count_valid)
    );

endmodule
