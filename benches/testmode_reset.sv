`timescale 1ns / 1ps

module testmode_reset;

    localparam real CLOCK_NS = 1.4;

    logic clk_test = 1'bx, rst_n = 1'bx, test_en = 1'bx, tck = 1'bx;
    logic [15:0] count;
    logic count_valid;
    logic [16:0] unknown = '0;
    string line;

    pearc_testmode dut (
        .clk_test   (clk_test),
        .rst_n      (rst_n),
        .test_en    (test_en),
        .tck        (tck),
        .count      (count),
        .count_valid(count_valid)
    );

    // unknown output bits, kept over every look
    task automatic look(input string when);
        logic [16:0] outputs;
        outputs = {count_valid, count};
        for (int k = 0; k < 17; k++)
            if (outputs[k] === 1'bx || outputs[k] === 1'bz) unknown[k] = 1'b1;
        $display("outputs when=%s count=%b valid=%b", when, count, count_valid);
    endtask

    // The block is cleared by rst_n or by test_en, each while the other line, the clocks and every register are
    // unknown, and then runs with tck held low.
    initial begin
        if (!$value$plusargs("line=%s", line)) line = "";
        #10;
        if (line == "rst_n")        rst_n = 1'b0;
        else if (line == "test_en") test_en = 1'b0;
        else begin
            $display("unknown line '%s'", line);
            $finish(0);
        end
        #10;
        look("cleared");
        tck = 1'b0;
        test_en = 1'b0;
        rst_n = 1'b0;
        repeat (4) #(CLOCK_NS / 2) clk_test = (clk_test === 1'b1) ? 1'b0 : 1'b1;
        look("clocked");
        test_en = 1'b1;
        rst_n = 1'b1;
        repeat (64) #(CLOCK_NS / 2) clk_test = ~clk_test;
        look("released");
        $display("done line=%s unknown=%0d", line, $countones(unknown));
        $finish(0);
    end

endmodule
