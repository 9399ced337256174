// Real-number model of the ITD front end around the counter RTL.
// Each comparator switches a fixed delay after its input crosses a threshold, which moves by the
// hysteresis with its state. The glue delays the window and the gate, and the ring is a phase in
// cycles that advances at the settled frequency while its gate is open and holds while it is
// closed, so each hold costs the measured loss. clk follows the phase through the buffer's delays.
`timescale 1ns/1ps

module itd_frontend_model #(
    // Defaults are the typical corner's figures from a signoff sim of the model bench on
    // 2026-12-21, with the ring, bias, buffer and hold timer extracted and the comparators
    // schematic. Each comment names the deck of that bench that measures the figure.

    // comparators
    parameter real COMP_OFFSET_A_MV = -0.001,        // model_comp, triangle
    parameter real COMP_OFFSET_B_MV = -0.001,        // model_comp, triangle
    parameter real COMP_HYSTERESIS_MV = 14.77,       // model_comp, triangle
    parameter real COMP_DELAY_RISE_NS = 709.9,       // model_comp, 5 kHz tone
    parameter real COMP_DELAY_FALL_NS = 709.0,       // model_comp, 5 kHz tone
    parameter real COMP_START_NS = 461.7,            // model_comp, first rise after en
    // glue
    parameter real WINDOW_DELAY_NS = 0.328,          // model_glue, cmp line to window_d
    parameter real GATE_DELAY_NS = 0.386,            // model_glue, window_d to gate
    parameter real HALT_DELAY_NS = 0.267,            // model_glue, halt to gate
    parameter real TIMER_OPEN_NS = 4.46,             // model_glue, gate rise to busy
    parameter real TIMER_HOLD_NS = 1038.0,           // model_glue, gate fall to busy fall
    parameter real IDLE_DELAY_NS = 0.282,            // model_glue, busy fall to idle
    // ring and buffer
    parameter real RING_FREQ_MHZ = 8.0055,           // model_ring, free run
    parameter real RING_RESUME_NS = 10.27,           // model_glue, first node after a reopening
    parameter real RING_LOSS_NS = 5.01,              // model_glue, three holds
    parameter real RING_PHASE_START = 0.105,         // model_glue, first clk edge, in cycles
    parameter real BUF_DELAY_RISE_NS = 14.59,        // model_ring, tap fall to clk rise
    parameter real BUF_DELAY_FALL_NS = 4.62          // model_ring, tap rise to clk fall
) (
    input  real         in_a,
    input  real         in_b,
    input  real         vref,
    input  logic        en,
    input  logic        rst_n,
    input  logic        strobe,
    output logic        cmp_a,
    output logic        cmp_b,
    output logic        window_d,
    output logic        gate,
    output logic        clk,
    output logic        idle,
    output logic [11:0] count,
    output logic        overflow,
    output logic        halt
);

    // bias settled after en
    logic en_settled, biased;

    initial en_settled = 1'b0;

    always @(en) en_settled <= #(COMP_START_NS) en;

    assign biased = en & en_settled;

    // comparators
    itd_comparator_model #(
        .OFFSET_MV(COMP_OFFSET_A_MV), .HYSTERESIS_MV(COMP_HYSTERESIS_MV),
        .DELAY_RISE_NS(COMP_DELAY_RISE_NS), .DELAY_FALL_NS(COMP_DELAY_FALL_NS)
    ) comparator_a (.in(in_a), .vref(vref), .enabled(biased && en), .out(cmp_a));

    itd_comparator_model #(
        .OFFSET_MV(COMP_OFFSET_B_MV), .HYSTERESIS_MV(COMP_HYSTERESIS_MV),
        .DELAY_RISE_NS(COMP_DELAY_RISE_NS), .DELAY_FALL_NS(COMP_DELAY_FALL_NS)
    ) comparator_b (.in(in_b), .vref(vref), .enabled(biased && en), .out(cmp_b));

    // window and gate
    logic window, gate_window, gate_halt;

    assign window = cmp_a ^ cmp_b;

    initial begin
        window_d = 1'b0;
        gate_window = 1'b0;
        gate_halt = 1'b0;
    end

    always @(window) window_d <= #(WINDOW_DELAY_NS) window;

    always @(window_d) gate_window <= #(GATE_DELAY_NS) window_d;

    always @(halt) gate_halt <= #(HALT_DELAY_NS) halt;

    assign gate = gate_window & ~gate_halt;

    // hold timer and idle
    // Every close starts its own hold, and only the latest one, still closed, may end busy.
    logic busy, running;
    real last_close;

    initial begin
        busy = 1'b0;
        last_close = 0.0;
    end

    task automatic end_hold(input real closed);
        #(TIMER_HOLD_NS);
        if (!gate && last_close == closed) busy = 1'b0;
    endtask

    always @(posedge gate) busy <= #(TIMER_OPEN_NS) 1'b1;

    always @(negedge gate) begin
        last_close = $realtime;
        fork
            end_hold(last_close);
        join_none
    end

    assign running = window_d & ~halt;

    initial idle = 1'b1;

    always @(running, busy) idle <= #(IDLE_DELAY_NS) ~(running | busy);

    // ring motion
    // The ring starts moving RING_RESUME_NS after its gate opens and stops RING_RESUME_NS less
    // RING_LOSS_NS after it closes, so every hold takes RING_LOSS_NS of ring time. A loss longer
    // than the resumption stops the ring at the close and delays its start by the loss. With en
    // low the ring is parked in one state, which it leaves at RING_PHASE_START.
    localparam real RING_STOP_NS = RING_RESUME_NS > RING_LOSS_NS ? RING_RESUME_NS - RING_LOSS_NS : 0.0;
    localparam real RING_START_NS = RING_STOP_NS + RING_LOSS_NS;

    logic gate_started, gate_stopped, moving, parked;

    initial begin
        gate_started = 1'b0;
        gate_stopped = 1'b0;
        parked = 1'b1;
    end

    always @(gate) gate_started <= #(RING_START_NS) gate;

    always @(gate) gate_stopped <= #(RING_STOP_NS) gate;

    // A gain stops the ring after it would restart, so the two delayed gates are joined.
    assign moving = RING_LOSS_NS >= 0.0 ? gate_started & gate_stopped : gate_started | gate_stopped;

    always @(negedge en) parked = 1'b1;

    // ring phase
    // The phase is in cycles. A whole cycle is a falling tap and a rising clk edge, a half cycle
    // a rising tap and a falling clk edge. The edge test allows for the picosecond rounding of
    // the delay that waits for it.
    localparam real EDGE_TOLERANCE = 1e-5;

    real phase, started, next_edge;
    logic tap_event, half_event;

    initial begin
        phase = RING_PHASE_START;
        tap_event = 1'b0;
        half_event = 1'b0;
    end

    always begin : ring
        wait (moving && en);
        if (parked) begin
            phase = RING_PHASE_START;
            parked = 1'b0;
        end
        started = $realtime;
        next_edge = ($floor(2.0 * phase + EDGE_TOLERANCE) + 1.0) / 2.0;
        fork
            #((next_edge - phase) * 1e3 / RING_FREQ_MHZ);
            @(negedge moving, negedge en);
        join_any
        disable fork;
        phase = phase + ($realtime - started) * RING_FREQ_MHZ * 1e-3;
        if (phase > next_edge - EDGE_TOLERANCE) begin
            if ($floor(next_edge) == next_edge) tap_event = ~tap_event;
            else half_event = ~half_event;
        end
    end

    // buffer
    // clk is low with en low and shows the parked ring's level once en rises.
    localparam logic PARKED_CLK = RING_PHASE_START - $floor(RING_PHASE_START) < 0.5;

    initial clk = 1'b0;

    always @(posedge en) clk <= #(BUF_DELAY_RISE_NS) PARKED_CLK;

    always @(negedge en) clk <= 1'b0;

    always @(tap_event) clk <= #(BUF_DELAY_RISE_NS) 1'b1;

    always @(half_event) clk <= #(BUF_DELAY_FALL_NS) 1'b0;

    // counter
    itd_counter counter (
        .clk(clk),
        .rst_n(rst_n),
        .strobe(strobe),
        .cmp_a(cmp_a),
        .cmp_b(cmp_b),
        .window_d(window_d),
        .idle(idle),
        .count(count),
        .overflow(overflow),
        .halt(halt)
    );

endmodule

// One comparator: the output switches a fixed delay after in - vref crosses the threshold,
// which sits half the hysteresis above the offset while the output is low and below it while high.
module itd_comparator_model #(
    parameter real OFFSET_MV = 0.0,
    parameter real HYSTERESIS_MV = 14.77,
    parameter real DELAY_RISE_NS = 709.9,
    parameter real DELAY_FALL_NS = 709.0
) (
    input  real  in,
    input  real  vref,
    input  logic enabled,
    output logic out
);

    // A crossing between two samples less than SAMPLE_NS apart is placed by linear interpolation,
    // and the output moves that much less than the delay after the later sample. Samples further
    // apart are taken as a step at the later one.
    localparam real SAMPLE_NS = 100.0;

    logic state;
    real last, last_time;

    initial begin
        state = 1'b0;
        out = 1'b0;
        last = 0.0;
        last_time = 0.0;
    end

    always @(in, vref, enabled) begin : compare
        real difference, threshold, crossing;
        difference = (in - vref) * 1e3;
        if (!enabled) begin
            state = 1'b0;
            out <= 1'b0;
        end else begin
            threshold = state ? OFFSET_MV - HYSTERESIS_MV / 2 : OFFSET_MV + HYSTERESIS_MV / 2;
            if (state ? difference < threshold : difference > threshold) begin
                crossing = $realtime;
                if ((last > threshold) != (difference > threshold) && $realtime - last_time < SAMPLE_NS)
                    crossing = last_time + ($realtime - last_time) * (threshold - last) / (difference - last);
                state = ~state;
                if (state) out <= #(crossing + DELAY_RISE_NS - $realtime) 1'b1;
                else out <= #(crossing + DELAY_FALL_NS - $realtime) 1'b0;
            end
        end
        last = difference;
        last_time = $realtime;
    end

endmodule
