`timescale 1ns / 1fs

module model_clock;

    localparam int  SKIP     = 16;
    localparam real LIMIT_NS = 1.0e6;

    real         vdd   = 1.8;
    real         vss   = 0.0;
    real         ibias = 0.0;
    int          code  = -1;
    int          dac   = -1;
    int          cycles = 1000;
    logic        en    = 1'b0;
    logic        ssc_en = 1'b0;
    logic [4:0]  trim  = '0;
    logic        clk_out, clk_test, count_valid;
    logic [15:0] count;
    logic [4:0]  ssc;
    logic [4:0]  lowest = 5'd31, highest = 5'd0;

    pearc_model dut (
        .vdd        (vdd),
        .vss        (vss),
        .ibias      (ibias),
        .en         (en),
        .trim       (trim),
        .test_en    (1'b0),
        .ssc_en     (ssc_en),
        .tck        (1'b0),
        .rst_n      (1'b0),
        .clk_out    (clk_out),
        .clk_test   (clk_test),
        .count      (count),
        .count_valid(count_valid),
        .ssc        (ssc)
    );

    // settings
    initial begin
        real first, last;
        if (!$value$plusargs("code=%d", code) || code < 0 || code > 31)
            $fatal(1, "give the trim code as +code=0 to +code=31");
        if (!$value$plusargs("ibias=%f", ibias) || ibias <= 0.0)
            $fatal(1, "give the bias current in amperes as +ibias=");
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("vdd=%f", vdd));
        if (cycles < 1)
            $fatal(1, "+cycles must be positive");
        trim = code[4:0];

        // A DAC code given as +ssc= is forced on the sequencer's output, and +ssc_en=1 runs the triangle instead.
        if ($value$plusargs("ssc=%d", dac)) begin
            if (dac < 0 || dac > 31)
                $fatal(1, "give the DAC code as +ssc=0 to +ssc=31");
            force dut.ssc = dac[4:0];
        end
        if ($test$plusargs("ssc_en=1"))
            ssc_en = 1'b1;

        // frequency over whole cycles
        #10 en = 1'b1;
        repeat (SKIP) @(posedge clk_out);
        first = $realtime;
        repeat (cycles) @(posedge clk_out);
        last = $realtime;
        $display("frequency = %.12e", cycles / (last - first) * 1.0e9);
        $display("ssc_lowest = %0d", lowest);
        $display("ssc_highest = %0d", highest);
        $finish;
    end

    // DAC codes seen at the clock's edges
    always @(posedge clk_out) begin
        if (ssc < lowest)  lowest  = ssc;
        if (ssc > highest) highest = ssc;
    end

    // The count of cycles bounds the run, and this limit catches a clock that never starts.
    initial begin
        #(LIMIT_NS);
        $fatal(1, "clk_out gave fewer than %0d rising edges in %0.0f ns", SKIP + cycles, LIMIT_NS);
    end

endmodule
