`timescale 1ns / 1ps

module ssc_bench;

    parameter int STEP_CYCLES = 8;

    localparam real CLOCK_NS   = 2.5;
    localparam real SETTLE_NS  = 0.1;
    localparam real LIMIT_NS   = 1e6;
    localparam int  STEP_EDGES = 4 * STEP_CYCLES;
    localparam int  MID_CODE   = 16;
    localparam int  TRIANGLE   = 60;

    // ssc_en reaches the step decision through two divided cycles of synchroniser, so a step within four divided
    // cycles of a change of ssc_en may follow either the old rule or the new one.
    localparam int  LATE_EDGES = 16;
    localparam int  LATE_STEPS = (LATE_EDGES + STEP_EDGES - 1) / STEP_EDGES;

    // From the release of the clear, two stages of synchroniser and two of the ring pass before the first
    // divided cycle.
    localparam int  START_EDGES = 8;

    logic clk_ssc = 1'b0, clear_n = 1'bx, ssc_en = 1'bx;
    logic [4:0] ssc;

    pearc_ssc #(.STEP_CYCLES(STEP_CYCLES)) dut (
        .clk_ssc(clk_ssc),
        .clear_n(clear_n),
        .ssc_en (ssc_en),
        .ssc    (ssc)
    );

    string test_case;
    int failures = 0;

    task automatic check(input string name, input bit passed, input string detail);
        if (!passed) failures++;
        $display("check %s %s %s", passed ? "pass" : "fail", name, detail);
    endtask

    // clock tap
    // The tap runs while en_core is high. Gated as in the buffer, it also stops after the whole cycle in which
    // the code is 16 with ssc_en low; otherwise it runs freely, which the hold must survive as well.
    bit running = 1'b0;
    bit gated = 1'b0;
    int edges = 0;
    realtime edge_time = -1.0;

    always begin
        wait (running && (!gated || ssc_en === 1'b1 || ssc !== 5'(MID_CODE)));
        clk_ssc = 1'b1;
        edges++;
        edge_time = $realtime;
        #(CLOCK_NS / 2.0);
        clk_ssc = 1'b0;
        #(CLOCK_NS / 2.0);
    end

    // time limit
    initial begin
        #(LIMIT_NS);
        $display("timeout at %0.3f ns", $realtime);
        $finish(0);
    end

    // the sequence's rules
    function automatic int triangle_next(input int code, input bit rise);
        if (code == 31) return 30;
        if (code == 1) return 2;
        return rise ? code + 1 : code - 1;
    endfunction

    function automatic int toward_mid(input int code);
        return code > MID_CODE ? code - 1 : code < MID_CODE ? code + 1 : code;
    endfunction

    // output changes
    // Every change of ssc at a distinct time is one event. Outside the clear it must fall on a rising edge of
    // clk_ssc, and each judged step must be exactly one event.
    int change_events = 0;
    realtime event_time = -1.0;

    always @(ssc)
        if ($realtime != event_time) begin
            event_time = $realtime;
            change_events++;
            if (clear_n !== 1'b0 && edge_time != $realtime)
                check("on_clock_edge", 1'b0, $sformatf("ssc=%b at %0.3f ns", ssc, $realtime));
        end

    // ssc_en history
    // low_seen records ssc_en low at any time since the last step, which may hold the code at 16 even where the
    // gated tap gave no edge while it was low.
    int enable_edge = 0;
    int low_edges = 0;
    bit low_seen = 1'b0;

    always @(ssc_en) begin
        enable_edge = edges;
        if (ssc_en !== 1'b1) low_seen = 1'b1;
    end

    always @(posedge clk_ssc)
        if (ssc_en !== 1'b1) low_edges++;

    // step model
    // The bench keeps the last code and the directions that the sequencer may be counting in. A step follows the
    // triangle while ssc_en is high and steps towards 16 while it is low; near a change of ssc_en either rule may
    // hold, and the directions that fit the step taken are kept.
    int last_code = -1;
    int last_edge = 0;
    int release_edge = 0;
    int judged_events = 0;
    int steps = 0;
    bit fresh = 1'b1;
    bit can_rise = 1'b1, can_fall = 1'b0;
    int trace[$];
    int trace_edge[$];

    always @(negedge clear_n) begin
        last_code = MID_CODE;
        can_rise = 1'b1;
        can_fall = 1'b0;
        fresh = 1'b1;
        low_edges = 0;
        low_seen = ssc_en !== 1'b1;
    end

    always @(posedge clear_n) begin
        release_edge = edges;
        low_edges = 0;
        low_seen = ssc_en !== 1'b1;
    end

    task automatic judge();
        int code, spacing, events;
        bit settled, held, by_triangle, by_return, by_step;
        events = change_events - judged_events;
        judged_events = change_events;
        if (events != 1)
            check("one_edge", 1'b0, $sformatf("%0d change events before ssc=%b", events, ssc));
        if (clear_n === 1'b0) begin
            check("clear_to_mid", ssc === 5'(MID_CODE), $sformatf("ssc=%b", ssc));
            return;
        end
        if ($isunknown(ssc) || last_code < 0) begin
            check("known_code", 1'b0, $sformatf("ssc=%b after %0d", ssc, last_code));
            return;
        end
        code = ssc;
        settled = edges - enable_edge >= LATE_EDGES;
        held = last_code == MID_CODE && low_seen;
        if (held && low_edges >= STEP_EDGES + LATE_EDGES) begin
            can_rise = 1'b1;
            can_fall = 1'b0;
        end else if (held) begin
            can_rise = 1'b1;
        end
        by_triangle = (!settled || ssc_en === 1'b1)
                      && ((can_rise && code == triangle_next(last_code, 1'b1))
                          || (can_fall && code == triangle_next(last_code, 1'b0)));
        by_return = (!settled || ssc_en !== 1'b1) && last_code != MID_CODE && code == toward_mid(last_code);
        if (!by_triangle && !by_return)
            check("sequence", 1'b0, $sformatf("from %0d to %0d with ssc_en=%b, %0s", last_code, code, ssc_en,
                                              settled ? "settled" : "just changed"));
        // step spacing
        if (fresh) begin
            spacing = edges - release_edge;
            if (!held && spacing > STEP_EDGES + START_EDGES)
                check("first_step_spacing", 1'b0, $sformatf("%0d edges after the release", spacing));
        end else begin
            spacing = edges - last_edge;
            if (held ? spacing % STEP_EDGES != 0 : spacing != STEP_EDGES)
                check("step_spacing", 1'b0, $sformatf("%0d edges from %0d to %0d%0s", spacing, last_code, code,
                                                      held ? " after a hold" : ""));
        end
        $display("step code=%0d edges=%0d", code, spacing);
        // After a step that fits neither rule the model takes the step's own direction, so that one wrong step
        // counts once.
        by_step = by_triangle || !by_return;
        can_rise = by_return || (by_step && code > last_code);
        can_fall = by_step && code < last_code;
        last_code = code;
        last_edge = edges;
        low_edges = 0;
        low_seen = ssc_en !== 1'b1;
        fresh = 1'b0;
        steps++;
        trace.push_back(code);
        trace_edge.push_back(edges);
    endtask

    always begin
        @(ssc);
        #(SETTLE_NS);
        judge();
    end

    // script steps
    task automatic clock_for(input int count);
        #(count * CLOCK_NS);
    endtask

    // bounded wait for a number of steps, in edges of a free clock
    task automatic await_steps(input int count, input int edge_limit, output bit found);
        int target;
        target = steps + count;
        fork
            wait (steps >= target);
            clock_for(edge_limit);
        join_any
        disable fork;
        found = steps >= target;
    endtask

    task automatic await_code(input string name, input int code, input int step_limit);
        fork
            wait (ssc === 5'(code));
            clock_for(step_limit * STEP_EDGES + LATE_EDGES + START_EDGES);
        join_any
        disable fork;
        // let the step be judged
        #(2 * SETTLE_NS);
        check(name, ssc === 5'(code), $sformatf("ssc=%b awaiting %0d", ssc, code));
    endtask

    task automatic start(input bit enable);
        clear_n = 1'b0;
        #(SETTLE_NS);
        ssc_en = enable;
        #(CLOCK_NS);
        clear_n = 1'b1;
        running = 1'b1;
    endtask

    task automatic first_step_up(input string name);
        bit found;
        await_steps(1, STEP_EDGES + LATE_EDGES + START_EDGES, found);
        check(name, found && ssc === 5'd17, $sformatf("ssc=%b after %0d steps", ssc, steps));
    endtask

    task automatic holds(input string name, input int step_count);
        int earlier;
        earlier = steps;
        clock_for(step_count * STEP_EDGES);
        check(name, ssc === 5'(MID_CODE) && steps == earlier, $sformatf("ssc=%b, %0d steps", ssc, steps - earlier));
    endtask

    // a return to 16 from the present code
    task automatic turn_off(input string name);
        int distance;
        clock_for(STEP_EDGES / 2);
        distance = last_code > MID_CODE ? last_code - MID_CODE : MID_CODE - last_code;
        ssc_en = 1'b0;
        await_code(name, MID_CODE, distance + 2 * LATE_STEPS + 1);
    endtask

    // cases
    task automatic run_power_up();
        bit found;
        check("unknown_before_clear", ssc === 5'bxxxxx, $sformatf("ssc=%b", ssc));
        clear_n = 1'b0;
        #(SETTLE_NS);
        check("cleared_without_clock", ssc === 5'(MID_CODE) && edges == 0, $sformatf("ssc=%b", ssc));
        ssc_en = 1'b1;
        #(CLOCK_NS);
        clear_n = 1'b1;
        running = 1'b1;
        first_step_up("first_step_up");
        await_steps(4, 4 * STEP_EDGES + 1, found);
        check("runs", found && ssc === 5'd21, $sformatf("ssc=%b", ssc));
    endtask

    int expected[$];
    bit seen[1:31];

    task automatic run_triangle();
        int code, first, second, missing;
        bit rise, found, same;
        start(1'b1);
        await_steps(2 * TRIANGLE, 2 * TRIANGLE * STEP_EDGES + START_EDGES + LATE_EDGES, found);
        check("two_triangles_in_time", found, $sformatf("%0d steps", steps));
        code = MID_CODE;
        rise = 1'b1;
        repeat (2 * TRIANGLE) begin
            rise = code == 31 ? 1'b0 : code == 1 ? 1'b1 : rise;
            code = triangle_next(code, rise);
            expected.push_back(code);
        end
        same = trace.size() == expected.size();
        foreach (expected[k]) if (same && trace[k] != expected[k]) same = 1'b0;
        check("sequence_16_31_1_31_1_16", same, $sformatf("%0d steps", trace.size()));
        foreach (seen[k]) seen[k] = 1'b0;
        foreach (trace[k]) if (trace[k] >= 1 && trace[k] <= 31) seen[trace[k]] = 1'b1;
        missing = 0;
        foreach (seen[k]) if (!seen[k]) missing++;
        check("every_code", missing == 0, $sformatf("%0d codes missing", missing));
        // triangle period
        first = -1;
        second = -1;
        foreach (trace[k])
            if (trace[k] == 1) begin
                if (first < 0) first = k;
                else if (second < 0) second = k;
            end
        if (second >= 0) begin
            $display("measure triangle_cycles=%0d", trace_edge[second] - trace_edge[first]);
            check("triangle_period", trace_edge[second] - trace_edge[first] == TRIANGLE * STEP_EDGES,
                  $sformatf("%0d clock cycles", trace_edge[second] - trace_edge[first]));
        end else begin
            check("triangle_period", 1'b0, "code 1 was not reached twice");
        end
    endtask

    task automatic run_hold();
        start(1'b0);
        holds("holds_at_16", 40);
        ssc_en = 1'b1;
        first_step_up("starts_up_from_hold");
    endtask

    task automatic run_mode_changes();
        start(1'b0);
        holds("holds_at_16", 10);
        ssc_en = 1'b1;
        first_step_up("starts_up");
        await_code("reaches_22", 22, 6);
        turn_off("returns_from_above");
        holds("holds_after_return_from_above", 20);
        ssc_en = 1'b1;
        first_step_up("restarts_up");
        await_code("reaches_31", 31, 15);
        await_code("reaches_9_down", 9, 23);
        turn_off("returns_from_below");
        holds("holds_after_return_from_below", 20);
    endtask

    task automatic run_disable_in_clear();
        start(1'b1);
        await_code("reaches_25", 25, 10);
        clock_for(STEP_EDGES / 4);
        clear_n = 1'b0;
        running = 1'b0;
        #(SETTLE_NS);
        check("clears_while_running", ssc === 5'(MID_CODE), $sformatf("ssc=%b", ssc));
        #(10 * CLOCK_NS);
        ssc_en = 1'b0;
        #(10 * CLOCK_NS);
        clear_n = 1'b1;
        running = 1'b1;
        holds("holds_after_clear", 20);
        ssc_en = 1'b1;
        first_step_up("starts_up_after_clear");
    endtask

    task automatic continues(input string name);
        bit found;
        int earlier;
        clock_for(STEP_EDGES / 2);
        ssc_en = 1'b1;
        earlier = steps;
        await_steps(40, 40 * STEP_EDGES + LATE_EDGES, found);
        check(name, found, $sformatf("%0d steps after ssc_en rose", steps - earlier));
    endtask

    task automatic run_rise_during_return();
        start(1'b1);
        await_code("reaches_24", 24, 8);
        clock_for(STEP_EDGES / 2);
        ssc_en = 1'b0;
        await_code("returning_at_20", 20, 4 + 2 * LATE_STEPS + 1);
        continues("continues_from_above");
        await_code("reaches_31", 31, 60);
        await_code("reaches_8_down", 8, 23);
        clock_for(STEP_EDGES / 2);
        ssc_en = 1'b0;
        await_code("returning_at_12", 12, 4 + 2 * LATE_STEPS + 1);
        continues("continues_from_below");
    endtask

    task automatic run_clear_mid_triangle();
        bit found;
        start(1'b1);
        await_code("reaches_31", 31, 15);
        await_code("reaches_7_down", 7, 24);
        clock_for(STEP_EDGES / 3);
        clear_n = 1'b0;
        running = 1'b0;
        #(SETTLE_NS);
        check("clears_to_16", ssc === 5'(MID_CODE), $sformatf("ssc=%b", ssc));
        #(20 * CLOCK_NS);
        clear_n = 1'b1;
        running = 1'b1;
        first_step_up("counts_up_after_clear");
        await_steps(3, 3 * STEP_EDGES + 1, found);
        check("runs_after_clear", found && ssc === 5'd20, $sformatf("ssc=%b", ssc));
    endtask

    initial begin
        if (!$value$plusargs("case=%s", test_case)) test_case = "";
        gated = $test$plusargs("gated");
        $display("case name=%s step_cycles=%0d gated=%0d", test_case, STEP_CYCLES, gated);
        if (test_case == "power_up")                run_power_up();
        else if (test_case == "triangle")           run_triangle();
        else if (test_case == "hold")               run_hold();
        else if (test_case == "mode_changes")       run_mode_changes();
        else if (test_case == "disable_in_clear")   run_disable_in_clear();
        else if (test_case == "rise_during_return") run_rise_during_return();
        else if (test_case == "clear_mid_triangle") run_clear_mid_triangle();
        else begin
            $display("unknown case '%s'", test_case);
            $finish(0);
        end
        // let the last change be judged
        #(2 * SETTLE_NS);
        $display("done case=%s failures=%0d", test_case, failures);
        $finish(0);
    end

endmodule
