// Signed up/down counter of ring clock edges inside comparator windows.
// The edge of a comparator line that opens a window sets the direction, up when cmp_a opened it,
// and every rising clk edge outside idle adds or subtracts one, saturating at +2047 and -2048.
// A strobe copies the accumulator to count at once while the ring is idle, or at idle's next rise
// when it comes inside a window, and the accumulator restarts from zero at its next clk edge.
// halt stops the ring while the accumulator is saturated and drops as soon as a transfer is pending.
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

    // direction, one bit on each edge of each line
    logic a_rise, a_fall, b_rise, b_fall;
    logic a_side, b_side, up;

    // ring side
    logic signed [11:0] accumulator;
    logic saturated, saturated_epoch, clear_done;
    logic clear_pending;

    // strobe and idle sides
    logic [11:0] count_strobe, count_idle;
    logic overflow_strobe, overflow_idle;
    logic clear_strobe, clear_idle, clear_request;
    logic request_strobe, request_idle;
    logic last_strobe, last_idle;

    // The direction is the XOR of the two sides. An opening edge of cmp_a makes the A side the
    // complement of the B side (up), an opening edge of cmp_b copies the A side (down), and a
    // closing edge holds. window_d is not used: each flop samples the other line, which is
    // steady when its own line switches, so no delayed copy of the window is needed.
    assign a_side = a_rise ^ a_fall;
    assign b_side = b_rise ^ b_fall;
    assign up = a_side ^ b_side;

    // Stable at an opening edge of cmp_a: cmp_b and the B side last moved when the previous
    // window closed. Coincident edges may sample either way, and the next opening sets the
    // direction afresh.
    always_ff @(posedge cmp_a or negedge rst_n) begin
        if (!rst_n) a_rise <= 1'b0;
        else if (!cmp_b) a_rise <= ~b_side ^ a_fall;
    end

    always_ff @(negedge cmp_a or negedge rst_n) begin
        if (!rst_n) a_fall <= 1'b0;
        else if (cmp_b) a_fall <= ~b_side ^ a_rise;
    end

    // stable at an opening edge of cmp_b, as above
    always_ff @(posedge cmp_b or negedge rst_n) begin
        if (!rst_n) b_rise <= 1'b0;
        else if (!cmp_a) b_rise <= a_side ^ b_fall;
    end

    always_ff @(negedge cmp_b or negedge rst_n) begin
        if (!rst_n) b_fall <= 1'b0;
        else if (cmp_a) b_fall <= a_side ^ b_rise;
    end

    // A transfer toggles clear_request, and the next counted clk edge acknowledges it by copying
    // it into clear_done, counting from zero so no edge is lost.
    assign clear_request = clear_strobe ^ clear_idle;
    assign clear_pending = clear_request ^ clear_done;

    // The epoch keeps halt free of glitches. Of halt's inputs the clearing edge changes only
    // saturated, and a transfer only clear_request.
    assign halt = saturated && (saturated_epoch == clear_request);

    // Edges still in flight after a window closes count with its direction, which changes only
    // at the next opening. Edges while idle are strays and are not counted.
    // Stable while clk runs: idle changes only with the ring stopped, the direction changes at an
    // opening edge two delay gates and the buffer ahead of the first clk edge, and transfers
    // happen only while idle.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            accumulator <= '0;
            saturated <= 1'b0;
            saturated_epoch <= 1'b0;
            clear_done <= 1'b0;
        end else if (!idle) begin
            if (clear_pending) begin
                accumulator <= up ? 12'sd1 : -12'sd1;
                saturated <= 1'b0;
                clear_done <= clear_request;
            end else if (up ? accumulator == MAX_COUNT : accumulator == MIN_COUNT) begin
                saturated <= 1'b1;
                saturated_epoch <= clear_request;
            end else begin
                accumulator <= up ? accumulator + 12'sd1 : accumulator - 12'sd1;
            end
        end
    end

    // A strobe while idle transfers at once. One inside a window leaves a request that idle's
    // next rise serves. A second strobe before then adds nothing.
    // stable at a strobe: the ring side holds still while idle, and idle is taken to be steady
    // because strobes keep clear of idle's rise
    always_ff @(posedge strobe or negedge rst_n) begin
        if (!rst_n) begin
            count_strobe <= '0;
            overflow_strobe <= 1'b0;
            clear_strobe <= 1'b0;
            request_strobe <= 1'b0;
            last_strobe <= 1'b0;
        end else if (idle) begin
            count_strobe <= clear_pending ? '0 : accumulator;
            overflow_strobe <= !clear_pending && saturated;
            clear_strobe <= clear_strobe ^ !clear_pending;
            last_strobe <= ~last_idle;
        end else if (request_strobe == request_idle) begin
            request_strobe <= ~request_strobe;
        end
    end

    // stable at idle's rise: the ring has stopped, and the request was left inside the window
    always_ff @(posedge idle or negedge rst_n) begin
        if (!rst_n) begin
            count_idle <= '0;
            overflow_idle <= 1'b0;
            clear_idle <= 1'b0;
            request_idle <= 1'b0;
            last_idle <= 1'b0;
        end else if (request_strobe != request_idle) begin
            count_idle <= clear_pending ? '0 : accumulator;
            overflow_idle <= !clear_pending && saturated;
            clear_idle <= clear_idle ^ !clear_pending;
            request_idle <= request_strobe;
            last_idle <= last_strobe;
        end
    end

    // output from whichever side transferred last
    assign count = (last_strobe ^ last_idle) ? count_strobe : count_idle;
    assign overflow = (last_strobe ^ last_idle) ? overflow_strobe : overflow_idle;

endmodule
