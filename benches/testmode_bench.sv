`timescale 1ns / 1fs

module testmode_bench;

    localparam real   TARGET_HZ   = 400e6;
    localparam int    FULL_SCALE  = 65535;
    localparam int    MEASURED    = 256;
    localparam real   LIMIT_NS    = 2e7;
    localparam real   SETTLE_NS   = 1.0;

    // A part passes trim within 19 counts of 1000 at 100 kHz tck, which is 2% less the one count of error.
    localparam int    ACCEPTED    = 19;

    real vdd = 1.8, vss = 0.0, ibias = 20e-6;
    logic en = 1'b0, tck = 1'b0;
    logic test_en, rst_n;
    logic [4:0] trim = 5'd0;
    logic clk_out, clk_test, count_valid;
    logic [15:0] count;

    string test_case;
    real tck_ns = 0.0;
    int failures = 0;

    pearc_model dut (
        .vdd        (vdd),
        .vss        (vss),
        .ibias      (ibias),
        .en         (en),
        .trim       (trim),
        .test_en    (test_en),
        .tck        (tck),
        .rst_n      (rst_n),
        .clk_out    (clk_out),
        .clk_test   (clk_test),
        .count      (count),
        .count_valid(count_valid)
    );

    // tester clock
    // tck runs while tck_ns is positive, high for the first half of each period, so a window starts on a rising
    // edge. Its first edge comes a third of a period after it starts, away from the divided clock's grid.
    always begin
        wait (tck_ns > 0.0);
        #(tck_ns / 3.0);
        while (tck_ns > 0.0) begin
            tck = 1'b1;
            #(tck_ns / 2.0);
            tck = 1'b0;
            #(tck_ns / 2.0);
        end
    end

    // time limit
    initial begin
        #(LIMIT_NS);
        $display("timeout at %0.3f ns", $realtime);
        $finish(0);
    end

    function automatic real plusarg_real(input string name, input real fallback);
        real value;
        return $value$plusargs({name, "=%f"}, value) ? value : fallback;
    endfunction

    function automatic int plusarg_int(input string name, input int fallback);
        int value;
        return $value$plusargs({name, "=%d"}, value) ? value : fallback;
    endfunction

    task automatic check(input string name, input bit passed, input string detail);
        if (!passed) failures++;
        $display("check %s %s %s", passed ? "pass" : "fail", name, detail);
    endtask

    // clock measurement
    // The frequency is taken over whole periods of clk_out, so an expected count is exact where the period is.
    task automatic measure(output real frequency);
        realtime first;
        repeat (4) @(posedge clk_out);
        first = $realtime;
        repeat (MEASURED) @(posedge clk_out);
        frequency = MEASURED * 1e9 / ($realtime - first);
    endtask

    // expected counts
    // count is within one of f·T_tck/4, and saturates at full scale.
    function automatic real windowed(input real frequency, input real window_ns);
        return frequency * window_ns * 1e-9 / 4.0;
    endfunction

    function automatic bit near(input int value, input real expected);
        int below, above;
        below = $floor(expected) < FULL_SCALE ? int'($floor(expected)) : FULL_SCALE;
        above = $ceil(expected) < FULL_SCALE ? int'($ceil(expected)) : FULL_SCALE;
        return value == below || value == above;
    endfunction

    function automatic int distance(input int value, input int target);
        return value > target ? value - target : target - value;
    endfunction

    task automatic start_clock(input int code);
        trim = code;
        en = 1'b1;
        repeat (8) @(posedge clk_out);
    endtask

    task automatic enable_at_fall();
        @(negedge tck);
        test_en = 1'b1;
        rst_n = 1'b1;
    endtask

    // bounded wait for count_valid, in rising edges of tck
    task automatic wait_valid(input int edges, output bit found);
        found = 1'b0;
        repeat (edges) begin
            @(posedge tck);
            if (count_valid === 1'b1) begin
                found = 1'b1;
                return;
            end
        end
    endtask

    // windows at one code
    // Each rising edge of tck reads the window that closed at the rising edge before it, long since latched.
    task automatic run_windows();
        int code, windows, expect_exact;
        real frequency, counts, expected;
        bit found;
        code = plusarg_int("trim", 0);
        windows = plusarg_int("windows", 4);
        expect_exact = plusarg_int("expect", -1);
        start_clock(code);
        measure(frequency);
        counts = plusarg_real("counts", 0.0);
        tck_ns = counts > 0.0 ? 4.0 * counts / frequency * 1e9 : plusarg_real("tck_ns", 1e4);
        expected = windowed(frequency, tck_ns);
        $display("frequency code=%0d freq_hz=%0.6f tck_ns=%0.6f expected=%0.6f", code, frequency, tck_ns, expected);
        enable_at_fall();
        wait_valid(4, found);
        check("valid_after_two_windows", found, $sformatf("code=%0d", code));
        if (!found) return;
        repeat (windows) begin
            @(posedge tck);
            if (expect_exact >= 0)
                check("exact_count", count === expect_exact && count_valid === 1'b1,
                      $sformatf("count=%0d expect=%0d valid=%b", count, expect_exact, count_valid));
            else
                check("window_count", near(count, expected) && count_valid === 1'b1,
                      $sformatf("count=%0d expected=%0.4f valid=%b", count, expected, count_valid));
        end
    endtask

    // one disturbance of a running test mode
    // The line is pulled low for a quarter window at the given phase of the window, and then count_valid must stay
    // low for at least a whole window and rise with a whole window's count.
    task automatic disturb(input string name, input string line, input real phase, input real expected);
        realtime released;
        bit found;
        @(posedge tck);
        #(phase * tck_ns);
        if (line == "rst_n") rst_n = 1'b0;
        else                 test_en = 1'b0;
        #(SETTLE_NS);
        check({name, "_clears"}, count_valid === 1'b0 && count === 16'd0,
              $sformatf("count=%0d valid=%b", count, count_valid));
        #(0.25 * tck_ns);
        rst_n = 1'b1;
        test_en = 1'b1;
        released = $realtime;
        fork
            begin
                wait (count_valid === 1'b1);
            end
            begin
                #(4.0 * tck_ns);
            end
        join_any
        disable fork;
        found = count_valid === 1'b1;
        check({name, "_valid_returns"}, found, $sformatf("after %0.3f ns", $realtime - released));
        if (!found) return;
        check({name, "_whole_window"}, $realtime - released >= tck_ns,
              $sformatf("count_valid rose %0.3f ns after release, window %0.3f ns", $realtime - released, tck_ns));
        check({name, "_count"}, near(count, expected), $sformatf("count=%0d expected=%0.4f", count, expected));
    endtask

    task automatic run_disturbances();
        real frequency, expected;
        bit found;
        start_clock(plusarg_int("trim", 12));
        measure(frequency);
        tck_ns = plusarg_real("tck_ns", 1000.0);
        expected = windowed(frequency, tck_ns);
        $display("frequency code=%0d freq_hz=%0.6f tck_ns=%0.6f expected=%0.6f", trim, frequency, tck_ns, expected);
        enable_at_fall();
        wait_valid(4, found);
        check("valid_after_two_windows", found, "");
        disturb("reset_tck_high", "rst_n", 0.1, expected);
        disturb("reset_tck_low", "rst_n", 0.6, expected);
        disturb("reset_across_edge", "rst_n", 0.85, expected);
        disturb("test_en_tck_high", "test_en", 0.1, expected);
        disturb("test_en_tck_low", "test_en", 0.6, expected);
        disturb("test_en_across_edge", "test_en", 0.85, expected);
    endtask

    // every code
    task automatic run_sweep();
        real frequency;
        en = 1'b1;
        for (int code = 0; code < 32; code++) begin
            trim = code;
            measure(frequency);
            $display("sweep code=%0d freq_hz=%0.6f", code, frequency);
        end
    endtask

    // tester procedure
    // The tester acts on falling edges of tck. It sets a code, lets the window in progress close and one whole
    // window pass at the new code, and reads count at the falling edge after that, so each code takes two periods.
    int  read_count [0:31];
    real read_hz    [0:31];
    bit  visited    [0:31];

    task automatic reading(input int code, output int value);
        real frequency;
        trim = code;
        fork
            measure(frequency);
            begin
                @(posedge tck);
                @(posedge tck);
                @(negedge tck);
            end
        join
        value = count;
        read_count[code] = value;
        read_hz[code] = frequency;
        visited[code] = 1'b1;
        $display("reading code=%0d count=%0d valid=%b freq_hz=%0.6f", code, value, count_valid, frequency);
        check("procedure_valid", count_valid === 1'b1, $sformatf("code=%0d", code));
        check("procedure_count", near(value, windowed(frequency, tck_ns)),
              $sformatf("code=%0d count=%0d expected=%0.4f", code, value, windowed(frequency, tck_ns)));
    endtask

    task automatic run_procedure();
        int target, code, value, best;
        target = int'(windowed(TARGET_HZ, tck_ns));
        foreach (visited[k]) visited[k] = 1'b0;
        start_clock(16);
        enable_at_fall();
        reading(16, value);
        // binary search from the top bit
        code = 0;
        for (int step = 16; step > 0; step /= 2) begin
            if (!visited[code | step]) begin
                @(negedge tck);
                reading(code | step, value);
            end
            if (read_count[code | step] >= target) code |= step;
        end
        // the code found and the one above, where not yet read
        for (int neighbour = code; neighbour <= code + 1 && neighbour < 32; neighbour++)
            if (!visited[neighbour]) begin
                @(negedge tck);
                reading(neighbour, value);
            end
        best = code;
        if (code < 31 && distance(read_count[code + 1], target) < distance(read_count[code], target)) best = code + 1;
        @(negedge tck);
        trim = best;
        $display("result code=%0d count=%0d target=%0d accepted=%0d freq_hz=%0.6f", best, read_count[best], target,
                 distance(read_count[best], target) <= ACCEPTED, read_hz[best]);
    endtask

    // The clear is an edge in simulation, so the lines start unknown and fall once every process waits on them.
    initial begin
        #(SETTLE_NS);
        test_en = 1'b0;
        rst_n = 1'b0;
        ibias = plusarg_real("ibias", 20e-6);
        if (!$value$plusargs("case=%s", test_case)) test_case = "";
        if (test_case == "windows")           run_windows();
        else if (test_case == "disturbances") run_disturbances();
        else if (test_case == "sweep")        run_sweep();
        else if (test_case == "procedure") begin
            tck_ns = plusarg_real("tck_ns", 1e4);
            run_procedure();
        end else begin
            $display("unknown case '%s'", test_case);
            $finish(0);
        end
        $display("done case=%s failures=%0d", test_case, failures);
        $finish(0);
    end

endmodule
