// SAR controller reset test
`timescale 1ns/1ps

module sar_reset;

    localparam real PERIOD = 5.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       test;
    logic       cmp;
    logic       pd;
    logic [5:0] code;
    logic       strobe;
    logic       done;

    sar_controller dut (.clk, .rst_n, .test, .cmp, .pd, .code, .strobe, .done);

    always #(PERIOD / 2) clk = ~clk;

    // second controller, powered up under PD alone with its clock stopped
    logic       second_clk = 1'b0;
    logic       second_clock_on = 1'b0;
    logic       second_rst_n;
    logic       second_test;
    logic       second_cmp;
    logic       second_pd;
    logic [5:0] second_code;
    logic       second_strobe;
    logic       second_done;

    sar_controller second (.clk(second_clk), .rst_n(second_rst_n), .test(second_test),
                           .cmp(second_cmp), .pd(second_pd), .code(second_code),
                           .strobe(second_strobe), .done(second_done));

    always #(PERIOD / 2) second_clk = second_clock_on ? ~second_clk : 1'b0;

    // Count every sample at which an output bit of either controller is x or z. The
    // reduction XOR is x when any bit is; Icarus gets $isunknown of a concatenation wrong.
    integer unknown_outputs = 0;
    integer samples = 0;
    logic sampling = 1'b0;

    task automatic sample(input string where);
        samples = samples + 1;
        if ((^{code, strobe, done}) === 1'bx) begin
            unknown_outputs = unknown_outputs + 1;
            $display("UNKNOWN %0.2f ns, %s: code=%b strobe=%b done=%b", $realtime, where,
                     code, strobe, done);
        end
        if ((^{second_code, second_strobe, second_done}) === 1'bx) begin
            unknown_outputs = unknown_outputs + 1;
            $display("UNKNOWN %0.2f ns, %s, second controller: code=%b strobe=%b done=%b",
                     $realtime, where, second_code, second_strobe, second_done);
        end
    endtask

    always @(posedge clk or negedge clk) begin
        if (sampling) begin
            #(PERIOD / 4);
            sample("clock");
        end
    end

    always @(code or strobe or done or second_code or second_strobe or second_done) begin
        if (sampling) begin
            #0;
            sample("output change");
        end
    end

    integer seed = 7;
    integer second_seed = 11;
    logic second_finished = 1'b0;

    // second controller: PD from power-up, every other input toggling or x
    initial begin
        second_rst_n = 1'bx;
        second_test = 1'bx;
        second_cmp = 1'bx;
        second_pd = 1'bx;
        #3.3 second_pd = 1'b1;

        // start its clock halfway through PD
        for (int step = 0; step < 100; step++) begin
            if (step == 50)
                second_clock_on = 1'b1;
            #($urandom(second_seed) % 2900 / 1000.0 + 0.1);
            case ($urandom(second_seed) % 5)
                0: second_test = ~second_test;
                1: second_cmp = 1'bx;
                2: second_rst_n = ~second_rst_n;
                3: second_rst_n = 1'bz;
                default: {second_rst_n, second_test, second_cmp} = $urandom(second_seed);
            endcase
        end

        // release PD with RST_N high, then search after the wake with a toggling comparator
        second_rst_n = 1'b1;
        second_test = 1'b1;
        second_cmp = 1'b0;
        @(posedge second_clk);
        #0.6 second_pd = 1'b0;
        for (int step = 0; step < second.WAKE_CYCLES + 20; step++) begin
            @(negedge second_clk);
            #1.5 second_cmp = $urandom(second_seed);
        end
        second_test = 1'b0;
        repeat (6) @(posedge second_clk);
        second_finished = 1'b1;
    end

    // sample the stopped controller's outputs as well
    always #1.0 begin
        if (sampling && !second_clock_on)
            sample("clock stopped");
    end

    initial begin
        // power up with every input unknown, then assert reset alone
        rst_n = 1'bx;
        test = 1'bx;
        cmp = 1'bx;
        pd = 1'bx;
        #3.3 rst_n = 1'b0;
        #0.5 sampling = 1'b1;

        // inputs unknown while reset is held
        $display("sar_reset: inputs at x under reset, the second controller under PD");
        repeat (4) @(posedge clk);

        // inputs toggling, or x, while reset is held
        $display("sar_reset: inputs toggling under reset");
        for (int step = 0; step < 200; step++) begin
            #($urandom(seed) % 2900 / 1000.0 + 0.1);
            case ($urandom(seed) % 7)
                0: test = ~test;
                1: cmp = ~cmp;
                2: test = 1'bx;
                3: cmp = 1'bz;
                4: pd = ~pd;
                5: pd = 1'bx;
                default: {test, cmp, pd} = $urandom(seed);
            endcase
        end

        // release reset with known inputs and PD low over the synchroniser's two edges, then
        // search with a toggling comparator
        $display("sar_reset: release and search");
        test = 1'b0;
        cmp = 1'b0;
        pd = 1'b0;
        repeat (2) @(posedge clk);
        #1.0 rst_n = 1'b1;
        repeat (4) @(posedge clk);
        test = 1'b1;
        for (int step = 0; step < 40; step++) begin
            @(negedge clk);
            #1.5 cmp = $urandom(seed);
        end
        test = 1'b0;
        repeat (6) @(posedge clk);

        // reset again mid-search with the inputs going unknown
        $display("sar_reset: reset mid-search");
        test = 1'b1;
        repeat (9) @(posedge clk);
        #0.7 rst_n = 1'b0;
        test = 1'bx;
        cmp = 1'bx;
        pd = 1'bx;
        repeat (6) @(posedge clk);

        wait (second_finished);
        if (samples < 100) begin
            $display("sar_reset: only %0d samples", samples);
            $fatal(1, "too few samples");
        end
        $display("sar_reset: %0d samples", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
