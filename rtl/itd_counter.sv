// Signed up/down counter of ring clock edges inside comparator windows.
// The common comparator level is kept by a set/reset latch whenever both lines agree, and the
// count direction is taken from it on each rising window_d: up when cmp_a has left that level.
// A strobe copies the accumulator to count and clears it once idle says the ring's gate has
// closed and its last clk edge has passed, so a strobe that comes inside a window waits for
// the window to end. Clk edges while idle are ignored. A saturated
// accumulator raises halt, which stops the ring, so a window that never closes still lets a
// waiting strobe through.
`timescale 1ns/1ps

module itd_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        strobe,
    input  logic        cmp_a,
    input  logic        cmp_b,
    input  logic        window_d,
    input  logic        idle,
    output logic [11:0] count,
    output logic        overflow,
    output logic        halt
);

    localparam logic signed [11:0] MAX_COUNT = 12'sd2047;
    localparam logic signed [11:0] MIN_COUNT = -12'sd2048;

    logic level;
    logic up;
    logic signed [11:0] accumulator;
    logic saturated;
    logic pending;
    logic transfer;
    logic done;

    // common level, set and cleared only while the lines agree
    always_latch begin
        if (!rst_n) level = cmp_a;
        else if (cmp_a && cmp_b) level = 1'b1;
        else if (!cmp_a && !cmp_b) level = 1'b0;
    end

    // direction at the window's delayed opening
    always_ff @(posedge window_d or negedge rst_n) begin
        if (!rst_n) up <= 1'b0;
        else up <= (cmp_a != level);
    end

    // An edge still in flight through the buffer after the gate closes counts with this
    // window's direction, which only changes at the next window's opening. idle rises only
    // after the last such edge, so an edge while idle is a stray one and is not counted.
    always_ff @(posedge clk or negedge rst_n or posedge done) begin
        if (!rst_n || done) begin
            accumulator <= '0;
            saturated <= 1'b0;
        end else if (idle) begin
            accumulator <= accumulator;
        end else if (up) begin
            if (accumulator == MAX_COUNT) saturated <= 1'b1;
            else accumulator <= accumulator + 12'sd1;
        end else begin
            if (accumulator == MIN_COUNT) saturated <= 1'b1;
            else accumulator <= accumulator - 12'sd1;
        end
    end

    // strobe waits for an idle ring
    always_ff @(posedge strobe or negedge rst_n or posedge done) begin
        if (!rst_n || done) pending <= 1'b0;
        else pending <= 1'b1;
    end

    assign transfer = pending && idle;
    assign halt = saturated;

    always_ff @(posedge transfer or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            overflow <= 1'b0;
        end else begin
            count <= accumulator;
            overflow <= saturated;
        end
    end

    // self-timed clear pulse, ended by the pending flag it clears
    always_ff @(posedge transfer or negedge pending) begin
        if (!pending) done <= 1'b0;
        else done <= 1'b1;
    end

endmodule
