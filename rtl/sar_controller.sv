// SAR controller for the test-mode offset search
`timescale 1ns/1ps

module sar_controller #(
    // CLK cycles counted after PD's synchroniser, 200 ns until a measured wake sets it
    parameter int WAKE_CYCLES = 40
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       cmp,
    input  logic       pd,
    output logic [5:0] code,
    output logic       strobe,
    output logic       done
);

    localparam int WAKE_BITS = WAKE_CYCLES > 0 ? $clog2(WAKE_CYCLES + 1) : 1;

    logic       reset_n;
    logic       pd_meta, pd_sync;
    logic [WAKE_BITS-1:0] wake_left;
    logic       awake;
    logic       test_meta, test_sync;
    logic       run;
    logic       busy;
    logic       decide;
    logic [5:0] trial;
    logic [5:0] tried;
    logic [5:0] cleared;
    (* keep *) logic [5:0] kept;
    (* keep *) logic [5:0] deciding;

    // reset from RST_N or PD
    assign reset_n = rst_n && !pd;

    // synchronise the release of PD
    // RST_N does not reach these two flops, so that a reset alone starts no wake. With PD low
    // they clear on the first two CLK edges after power-up, and a reset shorter than that can
    // leave one counted wake behind it.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            pd_meta <= 1'b1;
            pd_sync <= 1'b1;
        end else begin
            pd_meta <= 1'b0;
            pd_sync <= pd_meta;
        end
    end

    // count the wake once the release has passed the synchroniser
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            wake_left <= '0;
        else if (pd_sync)
            wake_left <= WAKE_BITS'(WAKE_CYCLES);
        else if (wake_left != '0)
            wake_left <= wake_left - 1'b1;
    end

    assign awake = !pd_sync && wake_left == '0;

    // synchronise TEST
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            test_meta <= 1'b0;
            test_sync <= 1'b0;
        end else begin
            test_meta <= test;
            test_sync <= test_meta;
        end
    end

    // search: a trial bit is set on one edge and decided two edges later
    assign run = test_sync && awake;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            tried  <= 6'd0;
            trial  <= 6'd0;
            busy   <= 1'b0;
            decide <= 1'b0;
            done   <= 1'b0;
        end else if (!run) begin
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

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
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
