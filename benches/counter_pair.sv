// Two counters behind one d_cosim instance: Icarus runs once in an ngspice process, so the
// main testbench's two channel orders share this wrapper.
`timescale 1ns/1ps

module counter_pair (
    input  logic        rst_n,
    input  logic        strobe,
    input  logic        clk_a,
    input  logic        cmp_a_a,
    input  logic        cmp_b_a,
    input  logic        window_d_a,
    input  logic        idle_a,
    input  logic        clk_b,
    input  logic        cmp_a_b,
    input  logic        cmp_b_b,
    input  logic        window_d_b,
    input  logic        idle_b,
    output logic [11:0] count_a,
    output logic        overflow_a,
    output logic        halt_a,
    output logic [11:0] count_b,
    output logic        overflow_b,
    output logic        halt_b
);

    itd_counter a_leads (
        .clk(clk_a), .rst_n(rst_n), .strobe(strobe), .cmp_a(cmp_a_a), .cmp_b(cmp_b_a),
        .window_d(window_d_a), .idle(idle_a), .count(count_a), .overflow(overflow_a),
        .halt(halt_a)
    );

    itd_counter b_leads (
        .clk(clk_b), .rst_n(rst_n), .strobe(strobe), .cmp_a(cmp_a_b), .cmp_b(cmp_b_b),
        .window_d(window_d_b), .idle(idle_b), .count(count_b), .overflow(overflow_b),
        .halt(halt_b)
    );

endmodule
