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
    logic [5:0] tried;
    logic [5:0] cleared;
    (* keep *) logic [5:0] kept;
    (* keep *) logic [5:0] deciding;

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
            tried  <= 6'd0;
            trial  <= 6'd0;
            busy   <= 1'b0;
            decide <= 1'b0;
            done   <= 1'b0;
        end else if (!test_sync) begin
            tried  <= 6'd0;
            trial  <= 6'd0;
            busy   <= 1'b0;
            decide <= 1'b0;
            done   <= 1'b0;
        end else if (!busy && !done) begin
            tried  <= 6'b100000;
            trial  <= 6'b100000;
            busy   <= 1'b1;
            decide <= 1'b0;
        end else if (busy && !decide) begin
            decide <= 1'b1;
        end else if (busy) begin
            decide <= 1'b0;
            if (trial == 6'b000001) begin
                busy <= 1'b0;
                done <= 1'b1;
            end else begin
                tried <= tried | (trial >> 1);
                trial <= trial >> 1;
            end
        end
    end

    // decisions: CMP high means the offset is too large, so the trial bit is cleared
    // CMP arrives late in the half cycle after STROBE, so it enters one AND-OR gate ahead of
    // each register. The kept wires stop synthesis from merging CMP into the early terms.
    assign kept     = test_sync ? cleared : 6'd0;
    assign deciding = (test_sync && busy && decide) ? trial : 6'd0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cleared <= 6'd0;
        else
            cleared <= kept | ({6{cmp}} & deciding);
    end

    assign code = tried & ~cleared;

    // strobe for the second half of the decide cycle, 7.5 ns after the code moved
    // STROBE is gated from CLK rather than registered on its falling edge: the comparator and
    // CMP's gate must fit in that half cycle, and a register behind the clock tree took a third
    // of it at the slow corner. busy and decide move only while CLK is high.
    assign strobe = busy && decide && !clk;

endmodule
