`timescale 1ns / 1fs

module model_power_up;

    real vdd = 1.8, vss = 0.0, ibias = 20e-6;
    logic en = 1'b1, ssc_en = 1'b1;
    logic clk_out, clk_test, count_valid;
    logic [15:0] count;
    logic [4:0] ssc;

    pearc_model dut (
        .vdd        (vdd),
        .vss        (vss),
        .ibias      (ibias),
        .en         (en),
        .trim       (5'd12),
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

    // en and ssc_en high through power-up, then the mode off, then the core off in the middle of a triangle
    initial begin
        #1     $display("ssc_at_start = %0d", ssc);
        #1000  $display("ssc_running = %0d", ssc);
        ssc_en = 1'b0;
        #5000  $display("ssc_returned = %0d", ssc);
        ssc_en = 1'b1;
        #1000  en = 1'b0;
        #100   $display("ssc_stopped = %0d", ssc);
        $finish;
    end

endmodule
