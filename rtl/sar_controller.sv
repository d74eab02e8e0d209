// SAR controller for the test-mode offset search
`timescale 1ns/1ps

module sar_controller (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       strobe,
    output logic       done
);

    logic       test_meta, test_sync;
    logic       busy;
    logic       decide;
    logic [5:0] trial;

    // synchronise TEST
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            test_meta <= 1'b0;
            test_sync <= 1'b0;
        end else begin
            test_meta <= test;
            test_sync <= test_meta;
        end
    end

    // search: a trial bit is set on one edge and decided two edges later
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code   <= 6'd0;
            trial  <= 6'd0;
            busy   <= 1'b0;
            decide <= 1'b0;
            done   <= 1'b0;
        end else if (!test_sync) begin
            code   <= 6'd0;
            trial  <= 6'd0;
            busy   <= 1'b0;
            decide <= 1'b0;
            done   <= 1'b0;
        end else if (!busy && !done) begin
            code   <= 6'b100000;
            trial  <= 6'b100000;
            busy   <= 1'b1;
            decide <= 1'b0;
        end else if (busy && !decide) begin
            decide <= 1'b1;
        end else if (busy) begin
            decide <= 1'b0;
            // CMP high: the offset is too large, so the trial bit is cleared
            if (trial == 6'b000001) begin
                code <= cmp ? (code & ~trial) : code;
                busy <= 1'b0;
                done <= 1'b1;
            end else begin
                code  <= (cmp ? (code & ~trial) : code) | (trial >> 1);
                trial <= trial >> 1;
            end
        end
    end

    // strobe one cycle after the code moved, so the DAC and the replica have settled
    // The comparator then has the whole next cycle to decide before CMP is registered. A strobe
    // on the falling edge left it 2.5 ns less its own path, which failed setup at the slow corner.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            strobe <= 1'b0;
        else
            strobe <= test_sync && busy && !decide;
    end

endmodule
