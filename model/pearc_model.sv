`timescale 1ns / 1fs

module pearc_model #(
    parameter real R0          = 1406.4,
    parameter real ALPHA       = 4.2771e-4,
    parameter real BETA        = 1.0299e-6,
    parameter real C_FIXED     = 311.60e-15,
    parameter real C_BIT0      = 11.143e-15,
    parameter real C_BIT1      = 18.345e-15,
    parameter real C_BIT2      = 34.103e-15,
    parameter real C_BIT3      = 66.773e-15,
    parameter real C_BIT4      = 135.37e-15,
    parameter real MIRROR      = 10.136,
    parameter real V_L         = 0.55894,
    parameter real T_D         = 28.307e-12,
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

    real r0, alpha, beta, c_fixed, mirror, v_l, t_d, temperature;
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
        v_l         = take("pearc_v_l", V_L);
        t_d         = take("pearc_t_d", T_D);
        temperature = take("pearc_temperature", TEMPERATURE);
        loaded      = 1'b1;
    end

    // period in seconds
    function automatic real period(input logic [4:0] code);
        real delta, resistance, limit, capacitance, current;
        delta       = temperature - 27.0;
        resistance  = r0 * (1.0 + alpha * delta + beta * delta * delta);
        limit       = v_l * (temperature + 273.15) / 300.15;
        capacitance = c_fixed;
        for (int bit_index = 0; bit_index < 5; bit_index++)
            if (code[bit_index]) capacitance += c_bit[bit_index];
        current     = mirror * ibias;
        return 2.0 * capacitance * (4.0 * current * resistance - limit) / current + 2.0 * t_d;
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
                $fatal(1, "pearc_model: the period at code %0d is %g s; 4IR must exceed V_L", trim, 2e-9 * half_period);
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
