// Events of the main function through the front-end model, one tone period counted each.
// Each line of +events=FILE holds an event's ITD, tone crossings, strobes and stop time in ns
// and its tone in Hz, as main_run.placement gives them. The count of every event is printed.
`timescale 1ns/1ps

`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS
`endif

module itd_frontend_model_tb;

    localparam real PI = 3.14159265358979;
    localparam real COMMON_MODE = 0.9;
    localparam real AMPLITUDE = 0.5;
    // The tones are sampled every step_ns within FINE_BAND of vref and coarsely elsewhere, in
    // steps that move a tone by at most COARSE_MOVE, so no threshold is crossed in a coarse step.
    localparam real FINE_BAND = 0.03;
    localparam real COARSE_MOVE = 0.015;
    // Between events en stays low for longer than any delay of the model, so no edge of one
    // event reaches the next.
    localparam real GAP_NS = 5000.0;

    real in_a, in_b, vref;
    logic en, rst_n, strobe;
    logic cmp_a, cmp_b, window_d, gate, clk, idle, overflow, halt;
    logic [11:0] count;

    itd_frontend_model #(`MODEL_PARAMETERS) model (
        .in_a(in_a),
        .in_b(in_b),
        .vref(vref),
        .en(en),
        .rst_n(rst_n),
        .strobe(strobe),
        .cmp_a(cmp_a),
        .cmp_b(cmp_b),
        .window_d(window_d),
        .gate(gate),
        .clk(clk),
        .idle(idle),
        .count(count),
        .overflow(overflow),
        .halt(halt)
    );

    // event list
    string events;
    integer file, fields, index;
    real itd, rise_a, rise_b, first_strobe, second_strobe, stop, tone;

    // noise
    // Each channel gets a fresh Gaussian sample of noise_mv RMS every noise_step_ns, held in
    // between, which gives a noise bandwidth of 1 / (2 noise_step_ns).
    real noise_mv, noise_step_ns, step_ns;
    integer seed;
    real noise_a, noise_b, next_noise;

    function automatic real gaussian_mv();
        return $dist_normal(seed, 0, 1000000) * 1e-6 * noise_mv;
    endfunction

    // one event, times from its own start
    task automatic run_event();
        real start, now, tone_a, tone_b, coarse_ns;
        start = $realtime;
        coarse_ns = COARSE_MOVE / (2.0 * PI * tone * AMPLITUDE) * 1e9;
        next_noise = 0.0;
        noise_a = 0.0;
        noise_b = 0.0;
        strobe = 1'b0;
        fork
            begin
                #21 rst_n = 1'b0;
                #1979 rst_n = 1'b1;
            end
            begin
                #100 en = 1'b1;
            end
            begin
                #(first_strobe + 1.0) strobe = 1'b1;
                #100 strobe = 1'b0;
                #(second_strobe - first_strobe - 100.0) strobe = 1'b1;
                #100 strobe = 1'b0;
            end
            begin
                now = 0.0;
                while (now <= stop) begin
                    if (noise_mv > 0.0 && now >= next_noise) begin
                        noise_a = gaussian_mv();
                        noise_b = gaussian_mv();
                        next_noise = next_noise + noise_step_ns;
                    end
                    tone_a = AMPLITUDE * $sin(2.0 * PI * tone * (now - rise_a) * 1e-9);
                    tone_b = AMPLITUDE * $sin(2.0 * PI * tone * (now - rise_b) * 1e-9);
                    in_a = COMMON_MODE + tone_a + noise_a * 1e-3;
                    in_b = COMMON_MODE + tone_b + noise_b * 1e-3;
                    if (tone_a * tone_a < FINE_BAND * FINE_BAND || tone_b * tone_b < FINE_BAND * FINE_BAND) #(step_ns);
                    else #(coarse_ns);
                    now = $realtime - start;
                end
            end
        join
    endtask

    initial begin
        if (!$value$plusargs("events=%s", events)) $fatal(1, "no +events file");
        if (!$value$plusargs("noise_mv=%f", noise_mv)) noise_mv = 0.0;
        if (!$value$plusargs("noise_step_ns=%f", noise_step_ns)) noise_step_ns = 1000.0;
        if (!$value$plusargs("step_ns=%f", step_ns)) step_ns = 10.0;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (noise_mv > 0.0 && noise_step_ns <= 0.0) $fatal(1, "noise step must be positive");

        vref = COMMON_MODE;
        in_a = COMMON_MODE;
        in_b = COMMON_MODE;
        en = 1'b0;
        rst_n = 1'b1;
        strobe = 1'b0;

        file = $fopen(events, "r");
        if (file == 0) $fatal(1, "cannot open %s", events);
        index = 0;
        while (!$feof(file)) begin
            fields = $fscanf(file, "%f %f %f %f %f %f %f\n", itd, rise_a, rise_b, first_strobe, second_strobe,
                             stop, tone);
            if (fields == 7) begin
                run_event();
                $display("event %0d itd_ns = %.3f count = %0d overflow = %0b", index, itd, $signed(count),
                         overflow);
                index = index + 1;
                en = 1'b0;
                #(GAP_NS);
            end else if (fields == -1) begin
                break;
            end else begin
                $fatal(1, "event line %0d has %0d fields, not 7", index + 1, fields);
            end
        end
        $fclose(file);
        if (index == 0) $fatal(1, "no event in %s", events);
        $display("events = %0d", index);
        $finish;
    end

endmodule
