// SAR controller reset test
`timescale 1ns/1ps

module sar_reset;

    localparam real PERIOD = 5.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       test;
    logic       cmp;
    logic [5:0] code;
    logic       strobe;
    logic       done;

    sar_controller dut (.clk, .rst_n, .test, .cmp, .code, .strobe, .done);

    always #(PERIOD / 2) clk = ~clk;

    // Count every sample at which an output bit is x or z. The reduction XOR is
    // x when any bit is; Icarus gets $isunknown of a concatenation wrong.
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
    endtask

    always @(posedge clk or negedge clk) begin
        if (sampling) begin
            #(PERIOD / 4);
            sample("clock");
        end
    end

    always @(code or strobe or done) begin
        if (sampling) begin
            #0;
            sample("output change");
        end
    end

    integer seed = 7;

    initial begin
        // power up with every input unknown, then assert reset alone
        rst_n = 1'bx;
        test = 1'bx;
        cmp = 1'bx;
        #3.3 rst_n = 1'b0;
        #0.5 sampling = 1'b1;

        // inputs unknown while reset is held
        $display("sar_reset: inputs at x under reset");
        repeat (4) @(posedge clk);

        // inputs toggling, or x, while reset is held
        $display("sar_reset: inputs toggling under reset");
        for (int step = 0; step < 200; step++) begin
            #($urandom(seed) % 2900 / 1000.0 + 0.1);
            case ($urandom(seed) % 5)
                0: test = ~test;
                1: cmp = ~cmp;
                2: test = 1'bx;
                3: cmp = 1'bz;
                default: {test, cmp} = $urandom(seed);
            endcase
        end

        // release reset with known inputs, then search with a toggling comparator
        $display("sar_reset: release and search");
        test = 1'b0;
        cmp = 1'b0;
        @(posedge clk);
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
        repeat (6) @(posedge clk);

        if (samples < 100) begin
            $display("sar_reset: only %0d samples", samples);
            $fatal(1, "too few samples");
        end
        $display("sar_reset: %0d samples", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
