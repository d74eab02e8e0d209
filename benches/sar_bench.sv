// SAR controller self-checking bench
`timescale 1ns/1ps

module sar_bench;

    localparam real PERIOD = 5.0;
    localparam real SEARCH_LIMIT = 80.0;

    // The test DAC settles in about 3 ns and the comparator decides about 1.2 ns
    // after STROBE at its slow corner; the model uses those values.
    localparam real DAC_SETTLE = 3.1;
    localparam real DECISION = 1.2;
    localparam real SETTLED_BEFORE_STROBE = 7.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test = 1'b0;
    logic       cmp = 1'b0;
    logic       pd = 1'b0;
    logic [5:0] code;
    logic       strobe;
    logic       done;

    sar_controller dut (.clk, .rst_n, .test, .cmp, .pd, .code, .strobe, .done);

    // take the counted wake from the controller
    integer wake_cycles;

    initial wake_cycles = dut.WAKE_CYCLES;

    // 200 MHz test clock
    always #(PERIOD / 2) clk = ~clk;

    // DAC and replica: code k sets the offset at k - 0.5 LSB
    real null_lsb = 0.0;
    real offset_lsb = -0.5;
    real code_changed = 0.0;

    always @(code) begin
        code_changed = $realtime;
        offset_lsb <= #(DAC_SETTLE) $itor(code) - 0.5;
    end

    // comparator: CMP high while the offset is above the null, held until the next strobe
    real strobe_time = 0.0;
    integer strobes = 0;
    integer failures = 0;
    logic checking = 1'b0;

    always @(posedge strobe) begin
        strobe_time = $realtime;
        strobes = strobes + 1;
        if (checking && strobe_time - code_changed < SETTLED_BEFORE_STROBE) begin
            failures = failures + 1;
            $display("FAIL %0.2f ns: strobe %0.2f ns after the code moved", $realtime,
                     strobe_time - code_changed);
        end
        cmp <= #(DECISION) (offset_lsb > null_lsb);
    end

    // Stop on an unknown output once reset has acted. The reduction XOR is x when
    // any bit is x or z; Icarus gets $isunknown of a concatenation wrong.
    logic armed = 1'b0;

    always @(code or strobe or done or posedge clk) begin
        if (armed && (^{code, strobe, done}) === 1'bx) begin
            $display("FATAL %0.2f ns: unknown output code=%b strobe=%b done=%b", $realtime,
                     code, strobe, done);
            $fatal(1, "unknown output after reset");
        end
    end

    // count rising clock edges after PD falls
    integer edges_after_pd = 0;

    always @(posedge clk)
        edges_after_pd = edges_after_pd + 1;

    // record DONE rising
    integer done_edge = 0;
    real done_time = 0.0;
    integer done_edges = 0;
    integer search_strobes = 0;
    real longest = 0.0;
    real longest_after_wake = 0.0;
    logic after_wake = 1'b0;

    always @(posedge done) begin
        done_time = $realtime;
        done_edges = done_edges + 1;
        done_edge = edges_after_pd;
    end

    function automatic integer rounded(input real value);
        rounded = $rtoi($floor(value + 0.5));
        if (rounded < 0) rounded = 0;
        if (rounded > 63) rounded = 63;
    endfunction

    task automatic fail(input string what);
        failures = failures + 1;
        $display("FAIL %0.2f ns, null %0.3f: %s", $realtime, null_lsb, what);
    endtask

    // flag any output that moves while PD is high or the wake is being counted
    logic quiet = 1'b0;

    always @(code or strobe or done) begin
        if (quiet && (code !== 6'd0 || strobe !== 1'b0 || done !== 1'b0))
            fail($sformatf("output moved during PD or the wake: code=%b strobe=%b done=%b", code,
                           strobe, done));
    end

    // raise TEST a given time after a rising clock edge
    task automatic raise_test(input real after_edge, output real raised);
        @(posedge clk);
        #(after_edge);
        test = 1'b1;
        raised = $realtime;
    endtask

    // wait for DONE, then check the time, the code, the strobe count and that both hold
    task automatic finish_search(input real start, input string label);
        integer expected;
        logic [5:0] found;
        for (int step = 0; step < 400 && done !== 1'b1; step++)
            #(0.5);
        expected = rounded(null_lsb);
        if (done !== 1'b1) begin
            fail($sformatf("%s: DONE never rose", label));
            return;
        end
        if (!after_wake && done_time - start > longest)
            longest = done_time - start;
        if (after_wake && done_time - start > longest_after_wake)
            longest_after_wake = done_time - start;
        if (done_time - start > SEARCH_LIMIT)
            fail($sformatf("%s: search took %0.2f ns", label, done_time - start));
        if (code !== expected[5:0])
            fail($sformatf("%s: code %0d, expected %0d", label, code, expected));
        found = code;
        repeat (3) @(posedge clk);
        #(PERIOD / 4);
        if (done !== 1'b1 || code !== found)
            fail($sformatf("%s: DONE or the code moved after the search", label));
        if (strobes != search_strobes + 6)
            fail($sformatf("%s: %0d strobes in the search, expected 6", label,
                           strobes - search_strobes));
    endtask

    // drop TEST and check that the controller clears
    task automatic drop_test(input string label);
        integer strobes_at_drop;
        test = 1'b0;
        repeat (3) @(posedge clk);
        strobes_at_drop = strobes;

        // a strobe already launched ends on the falling edge after the clear
        #(3 * PERIOD / 4);
        if (code !== 6'd0 || done !== 1'b0 || strobe !== 1'b0)
            fail($sformatf("%s: outputs not cleared after TEST fell", label));
        repeat (3) @(posedge clk);
        if (strobes != strobes_at_drop)
            fail($sformatf("%s: strobe with TEST low", label));
    endtask

    // one search from TEST rising at a phase after a rising edge
    task automatic search(input real null_value, input real after_edge, input string label);
        real raised;
        null_lsb = null_value;
        search_strobes = strobes;
        done_edges = 0;
        raise_test(after_edge, raised);
        finish_search(raised, label);
        if (done_edges != 1)
            fail($sformatf("%s: DONE rose %0d times", label, done_edges));
        drop_test(label);
    endtask

    // assert PD now and check that the outputs clear without a clock edge
    task automatic assert_pd(input string label);
        pd = 1'b1;
        #0.05;
        if (code !== 6'd0 || done !== 1'b0 || strobe !== 1'b0)
            fail($sformatf("%s: outputs not cleared by PD", label));
        quiet = 1'b1;
    endtask

    // release PD now
    // The wake ends by the count's last edge, which comes no later than WAKE_CYCLES + 2
    // periods after PD falls, the synchroniser's two edges included.
    task automatic release_now(output real wake_end);
        pd = 1'b0;
        edges_after_pd = 0;
        wake_end = $realtime + (wake_cycles + 2) * PERIOD;
        search_strobes = strobes;
        done_edges = 0;
    endtask

    // release PD a given time after a rising edge
    task automatic release_pd(input real after_edge, output real wake_end);
        @(posedge clk);
        #(after_edge);
        release_now(wake_end);
    endtask

    // hold the quiet check through the count's last edge
    task automatic wait_wake();
        wait (edges_after_pd >= wake_cycles + 2);
        #(PERIOD / 2);
        quiet = 1'b0;
    endtask

    // The search after a wake is timed from the wake's end, or from TEST rising if later.
    // It starts on the edge after the count at the earliest, so DONE comes no earlier than
    // 13 edges after the count's last one.
    task automatic finish_wake(input real wake_end, input real raised, input string label);
        after_wake = 1'b1;
        finish_search(raised > wake_end ? raised : wake_end, label);
        after_wake = 1'b0;
        if (done_edges != 1)
            fail($sformatf("%s: DONE rose %0d times after PD fell", label, done_edges));
        if (done === 1'b1 && done_edge < wake_cycles + 15)
            fail($sformatf("%s: DONE on edge %0d after PD fell", label, done_edge));
    endtask

    real fractions [5] = '{-0.45, -0.2, 0.0, 0.3, 0.45};
    real pd_phases [2] = '{0.1, PERIOD - 0.1};
    integer searches = 0;

    initial begin
        real raised;
        real null_value;
        real wake_end;

        // reset
        repeat (2) @(posedge clk);
        #1.0 rst_n = 1'b1;
        armed = 1'b1;
        checking = 1'b1;
        repeat (2) @(posedge clk);

        // every code at fractional nulls, TEST 0.1 ns after and 0.1 ns before an edge
        $display("sar_bench: 64 codes at 5 fractional nulls, both TEST phases");
        for (int k = 0; k < 64; k++) begin
            for (int f = 0; f < 5; f++) begin
                null_value = k + fractions[f];
                search(null_value, 0.1, "after edge");
                search(null_value, PERIOD - 0.1, "before edge");
                searches = searches + 2;
            end
        end

        // TEST falling mid-search, then a clean search
        $display("sar_bench: TEST falling mid-search");
        for (int stop = 0; stop < 8; stop++) begin
            null_lsb = 41.3 - 5 * stop;
            raise_test(0.1, raised);
            #(7.3 + 9.1 * stop);
            drop_test("TEST fell mid-search");
            search(12.2 + 6 * stop, 0.1, "after TEST fell");
            searches = searches + 1;
        end

        // reset mid-search; the search restarts once reset is released with TEST high
        $display("sar_bench: reset mid-search");
        for (int stop = 0; stop < 8; stop++) begin
            null_lsb = 52.6 - 6 * stop;
            search_strobes = strobes;
            raise_test(0.1, raised);
            #(11.7 + 8.3 * stop);
            rst_n = 1'b0;
            #0.2;
            if (code !== 6'd0 || done !== 1'b0 || strobe !== 1'b0)
                fail("reset did not clear the outputs");
            repeat (2) @(posedge clk);
            #1.0 rst_n = 1'b1;
            search_strobes = strobes;
            done_edges = 0;
            finish_search($realtime, "after reset");
            drop_test("after reset");
            searches = searches + 1;
        end

        // PD at every step of a search and after it, released 0.1 ns after and before an edge
        $display("sar_bench: PD during a search, wake of %0d cycles", wake_cycles);
        for (int stop = 0; stop < 17; stop++) begin
            for (int phase = 0; phase < 2; phase++) begin
                null_lsb = 37.4 - 2.3 * stop;
                raise_test(0.1, raised);
                repeat (stop) @(posedge clk);
                #(0.3 + 1.2 * (stop % 4));
                assert_pd("PD during a search");
                null_lsb = 9.7 + 3.1 * stop + 0.4 * phase;
                repeat (stop % 3) @(posedge clk);
                release_pd(pd_phases[phase], wake_end);
                wait_wake();
                finish_wake(wake_end, raised, "search after PD");
                drop_test("search after PD");
                searches = searches + 1;
            end
        end

        // PD pulses shorter than a clock period, between two edges
        $display("sar_bench: PD pulse between two clock edges");
        for (int width = 0; width < 4; width++) begin
            null_lsb = 50.2 - 11.0 * width;
            raise_test(0.1, raised);
            repeat (4 + 3 * width) @(posedge clk);
            #0.2;
            assert_pd("short PD");
            #(0.5 + 1.3 * width);
            release_now(wake_end);
            wait_wake();
            finish_wake(wake_end, raised, "search after a short PD");
            drop_test("search after a short PD");
            searches = searches + 1;
        end

        // TEST rising while PD is high
        $display("sar_bench: TEST rising during PD");
        for (int step = 0; step < 6; step++) begin
            for (int phase = 0; phase < 2; phase++) begin
                null_lsb = 3.6 + 10.8 * step - 0.3 * phase;
                @(posedge clk);
                #(0.7 + 0.8 * step);
                assert_pd("PD before TEST");
                #(3.1 + 4.3 * step);
                test = 1'b1;
                raised = $realtime;
                repeat (step) @(posedge clk);
                release_pd(pd_phases[phase], wake_end);
                wait_wake();
                finish_wake(wake_end, raised, "TEST rose during PD");
                drop_test("TEST rose during PD");
                searches = searches + 1;
            end
        end

        // TEST rising in the last cycles of the counted wake, then just after it
        $display("sar_bench: TEST rising during the wake");
        for (int step = 0; step < 5; step++) begin
            for (int phase = 0; phase < 2; phase++) begin
                null_lsb = 61.3 - 13.9 * step + 0.2 * phase;
                @(posedge clk);
                #1.7;
                assert_pd("PD before the wake");
                #7.9;
                release_pd(pd_phases[phase], wake_end);
                if (step < 4)
                    #((wake_cycles - 3 + step) * PERIOD + 0.1 + 2.3 * phase);
                else
                    wait_wake();
                test = 1'b1;
                raised = $realtime;
                wait_wake();
                finish_wake(wake_end, raised, "TEST rose during the wake");
                drop_test("TEST rose during the wake");
                searches = searches + 1;
            end
        end

        $display("sar_bench: %0d searches checked, the longest took %0.2f ns", searches, longest);
        $display("sar_bench: the longest from the end of a wake took %0.2f ns", longest_after_wake);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
