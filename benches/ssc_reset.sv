`timescale 1ns / 1ps

module ssc_reset;

    localparam real CLOCK_NS = 1.4;

    logic clk_ssc = 1'bx, clear_n = 1'bx, ssc_en = 1'bx;
    logic [4:0] ssc;
    logic [4:0] unknown = '0;
    int enable;

    pearc_ssc dut (
        .clk_ssc(clk_ssc),
        .clear_n(clear_n),
        .ssc_en (ssc_en),
        .ssc    (ssc)
    );

    // unknown output bits, kept over every look
    task automatic look(input string when);
        for (int k = 0; k < 5; k++)
            if (ssc[k] === 1'bx || ssc[k] === 1'bz) unknown[k] = 1'b1;
        $display("outputs when=%s ssc=%b", when, ssc);
    endtask

    // The block is cleared while ssc_en, the clock and every register are unknown, is clocked while the clear
    // holds, and then runs with ssc_en low or high for several steps.
    initial begin
        if (!$value$plusargs("enable=%d", enable) || enable < 0 || enable > 1) begin
            $display("no enable of 0 or 1");
            $finish(0);
        end
        #10;
        clear_n = 1'b0;
        #10;
        look("cleared");
        ssc_en = 1'b0;
        repeat (4) #(CLOCK_NS / 2) clk_ssc = (clk_ssc === 1'b1) ? 1'b0 : 1'b1;
        look("clocked");
        ssc_en = enable[0];
        clear_n = 1'b1;
        repeat (256) #(CLOCK_NS / 2) clk_ssc = ~clk_ssc;
        look("released");
        $display("done enable=%0d unknown=%0d", enable, $countones(unknown));
        $finish(0);
    end

endmodule
