// Self-checking bench of the counter inside the real-number model of the front end
`timescale 1ns/1ps

module logic_bench;

    localparam int CASES = 34;
    localparam real PI = 3.141592653589793;
    localparam real MID = 0.9;
    localparam real SWING = 0.5;
    // Inputs are updated every 5 ns, so a window's length is off by at most one step (0.04 counts).
    localparam real STEP = 5.0;

    // ripple burst for the chatter cases
    localparam real RIPPLE = 0.050;
    localparam real RIPPLE_HZ = 500e3;
    localparam real BURST = 12e3;
    // the largest hysteresis the comparator is allowed, 20 mV, halved
    localparam real HALF_HYSTERESIS = 0.010;

    real in_a = MID, in_b = MID, vref = MID;
    logic en = 0, rst_n = 1, strobe = 0;
    logic cmp_a, cmp_b, window_d, gate, clk, idle;
    logic [11:0] count;
    logic overflow, halt;

    itd_frontend_model model (
        .in_a(in_a), .in_b(in_b), .vref(vref), .en(en), .rst_n(rst_n), .strobe(strobe),
        .cmp_a(cmp_a), .cmp_b(cmp_b), .window_d(window_d), .gate(gate), .clk(clk), .idle(idle),
        .count(count), .overflow(overflow), .halt(halt)
    );

    // a count with unknown bits reads as a value no 12-bit count can take
    localparam int UNKNOWN_COUNT = 99999;

    real ring_hz;
    integer failures = 0;

    // tones, A leading by itd (ns) when it is positive, origin at A's rising crossing
    real tone_hz = 5e3, itd = 0, origin = 0;
    real burst_start = -1, burst_stop = -1;
    bit burst_on_b = 0;

    always #(STEP) begin : tones
        real now, ripple;
        now = $realtime;
        ripple = 0;
        if (now >= burst_start && now < burst_stop)
            ripple = RIPPLE * $sin(2 * PI * RIPPLE_HZ * (burst_stop - now) * 1e-9);
        in_a = MID + SWING * $sin(2 * PI * tone_hz * (now - origin) * 1e-9) + (burst_on_b ? 0 : ripple);
        in_b = MID + SWING * $sin(2 * PI * tone_hz * (now - origin - itd) * 1e-9) + (burst_on_b ? ripple : 0);
    end

    // edges and times seen on the model's outputs
    integer clk_edges = 0, a_edges = 0, b_edges = 0, count_changes = 0;
    integer window_edges = 0;
    real first_edge = 0, last_edge = 0, idle_rose = 0, window_closed = 0, count_changed = -1;

    always @(posedge clk) begin
        clk_edges++;
        if (window_edges == 0) first_edge = $realtime;
        last_edge = $realtime;
        window_edges++;
    end
    always @(posedge window_d) window_edges = 0;
    always @(negedge window_d) window_closed = $realtime;
    always @(posedge idle) idle_rose = $realtime;
    always @(cmp_a) a_edges++;
    always @(cmp_b) b_edges++;

    // A transfer may move count more than once inside one time step, so changes are counted by time.
    always @(count)
        if ($realtime != count_changed) begin
            count_changes++;
            count_changed = $realtime;
        end

    function automatic real period();
        return 1e9 / tone_hz;
    endfunction

    // midpoint of the next gap between windows, both lines high or both low, at least 1 us ahead
    function automatic real next_gap(input bit high);
        real base;
        base = origin + (high ? 0.25 : 0.75) * period() + itd / 2;
        return base + period() * $ceil(($realtime + 1000 - base) / period());
    endfunction

    // The tone changes only in the middle of a gap of the same kind in the old and the new tone, so
    // no comparator moves.
    task automatic retune(input real hz, input real delay, input bit high = 0);
        tone_hz = hz;
        itd = delay;
        origin = $realtime - ((high ? 0.25 : 0.75) * period() + delay / 2);
    endtask

    task automatic wait_until(input real time_ns);
        if (time_ns > $realtime) #(time_ns - $realtime);
    endtask

    task automatic pulse_strobe();
        strobe = 1;
        #100 strobe = 0;
    endtask

    function automatic integer count_value();
        return $isunknown(count) ? UNKNOWN_COUNT : $signed(count);
    endfunction

    task automatic read_at(input real time_ns, output integer value, output logic flag);
        wait_until(time_ns);
        pulse_strobe();
        #100;
        value = count_value();
        flag = overflow;
    endtask

    function automatic real counts(input real time_ns);
        return time_ns * 1e-9 * ring_hz;
    endfunction

    // One count of quantization, as the ring holds its phase between windows, and one input step
    // on each of two windows.
    function automatic bit near(input integer value, input real expected);
        real error;
        error = value - expected;
        return (error < 0 ? -error : error) <= 1.0 + counts(2 * STEP);
    endfunction

    task automatic report(input string name, input bit ok, input string detail);
        if (ok) $display("PASS %s: %s", name, detail);
        else begin
            $display("FAIL %s: %s", name, detail);
            failures++;
        end
    endtask

    function automatic string order(input real delay);
        return delay > 0 ? "A leading" : "B leading";
    endfunction

    // retune at a low gap, clear there, and read one whole period later
    task automatic whole_period(input real hz, input real delay, output integer value,
                                output logic flag);
        retune(hz, delay);
        pulse_strobe();
        read_at(next_gap(0), value, flag);
    endtask

    // A whole period holds two windows of |itd| each, so it reads 2 itd f.
    task automatic itd_case(input real hz, input real delay);
        integer value;
        logic flag;
        real expected;
        whole_period(hz, delay, value, flag);
        expected = counts(2 * delay);
        report($sformatf("itd %0d us at %0d kHz", $rtoi(delay / 1e3), $rtoi(hz / 1e3)),
               near(value, expected) && flag === 1'b0,
               $sformatf("expected %.1f overflow 0 got %0d overflow %b", expected, value, flag));
    endtask

    // Reset is released in the middle of a quarter of the tone, where no window is open, so the
    // count it leaves at zero covers the period after it whole, and the next one follows a clear.
    task automatic reset_case(input int quarter, input real delay);
        real release_at, expected;
        integer first, second;
        logic first_flag, second_flag;
        retune(5e3, delay);
        rst_n = 0;
        release_at = origin + (quarter - 0.5) * period() / 4;
        release_at = release_at + period() * $ceil(($realtime + 1000 - release_at) / period());
        wait_until(release_at);
        rst_n = 1;
        read_at(release_at + period(), first, first_flag);
        read_at(release_at + 2 * period(), second, second_flag);
        wait_until(next_gap(0));
        expected = counts(2 * delay);
        report($sformatf("reset in quarter %0d, %s", quarter, order(delay)),
               near(first, expected) && near(second, expected)
               && first_flag === 1'b0 && second_flag === 1'b0,
               $sformatf("expected %.1f then %.1f overflow 0 got %0d then %0d overflow %b %b",
                         expected, expected, first, second, first_flag, second_flag));
    endtask

    // A 300 us window at 1 kHz passes 2047 counts 256 us after it opens. halt must be low 240 us
    // in, high 280 us in and through the next window, with the ring stopped, until a strobe
    // copies the saturated value. The strobe leaves a clear pending, so halt falls and the next
    // periods, one of each order at 5 kHz and 20 us, count from zero.
    task automatic saturation_case(input real delay);
        real opened;
        integer value, edges, halted_edges;
        logic flag, halt_early, halt_late, halt_next, halt_after;
        integer limit;
        string name;
        limit = delay > 0 ? 2047 : -2048;
        name = delay > 0 ? "saturation up" : "saturation down";
        retune(1e3, delay);
        pulse_strobe();
        opened = origin + period() + (delay < 0 ? delay : 0);
        wait_until(opened + 240e3);
        halt_early = halt;
        wait_until(opened + 280e3);
        halt_late = halt;
        edges = clk_edges;
        wait_until(opened + period() / 2 + 150e3);
        halt_next = halt;
        wait_until(opened + period() / 2 + 302e3);
        halted_edges = clk_edges - edges;
        read_at(next_gap(0), value, flag);
        halt_after = halt;
        report(name, value == limit && flag === 1'b1 && halt_early === 1'b0 && halt_late === 1'b1
               && halt_next === 1'b1 && halted_edges == 0 && halt_after === 1'b0,
               $sformatf({"expected count %0d overflow 1, halt 0 1 1 0, 0 edges halted ",
                          "got count %0d overflow %b, halt %b %b %b %b, %0d edges halted"},
                         limit, value, flag, halt_early, halt_late, halt_next, halt_after,
                         halted_edges));
        for (int sign = 1; sign >= -1; sign -= 2) begin
            real expected;
            whole_period(5e3, sign * 20e3, value, flag);
            expected = counts(sign * 40e3);
            report($sformatf("after %s, %s", name, order(sign)), near(value, expected) && flag === 1'b0,
                   $sformatf("expected %.1f overflow 0 got %0d overflow %b", expected, value, flag));
        end
    endtask

    // A strobe 280 us into a saturated 300 us window finds idle high and copies the saturated
    // value at once. halt falls, so the ring counts the rest of the window from zero in the
    // window's direction, from the strobe to window_d's fall. At the next gap the tone changes to
    // 5 kHz with the same sign and 20 us, and one whole period later the count holds that rest
    // and two 20 us windows.
    task automatic stuck_case(input real delay);
        real opened, struck, expected, sign;
        integer saturated, value;
        logic saturated_flag, flag, idle_at_strobe, halt_after;
        integer limit;
        sign = delay > 0 ? 1 : -1;
        limit = delay > 0 ? 2047 : -2048;
        retune(1e3, delay);
        pulse_strobe();
        opened = origin + period() + (delay < 0 ? delay : 0);
        struck = opened + 280e3;
        wait_until(struck);
        idle_at_strobe = idle;
        pulse_strobe();
        #100;
        saturated = count_value();
        saturated_flag = overflow;
        halt_after = halt;
        wait_until(next_gap(1));
        expected = counts(sign * (window_closed - struck + 40e3));
        retune(5e3, sign * 20e3, 1);
        read_at(next_gap(1), value, flag);
        wait_until(next_gap(0));
        report($sformatf("strobe in a saturated window, %s", order(delay)),
               idle_at_strobe === 1'b1 && saturated == limit && saturated_flag === 1'b1
               && halt_after === 1'b0 && near(value, expected) && flag === 1'b0,
               $sformatf({"expected idle 1, count %0d overflow 1, halt 0, then %.1f overflow 0 ",
                          "got idle %b, count %0d overflow %b, halt %b, then %0d overflow %b"},
                         limit, expected, idle_at_strobe, saturated, saturated_flag, halt_after,
                         value, flag));
    endtask

    // 5 kHz and 90 us: a whole period reads 2 x 90 us f. A strobe 45 us into the next window
    // leaves count at that value until idle rises after the window, and then copies 90 us f.
    // The second window counts from zero. The same window gives the ring's frequency.
    task automatic inside_case();
        real opened, struck, window_hz, expected, changed, rose;
        integer whole, copied, rest, changes;
        logic flag, copied_flag, rest_flag;
        retune(5e3, 90e3);
        pulse_strobe();
        read_at(next_gap(0), whole, flag);
        window_hz = (window_edges - 1) * 1e9 / (last_edge - first_edge);
        report("ring frequency", window_hz > 0.999 * ring_hz && window_hz < 1.001 * ring_hz,
               $sformatf("expected %.4f MHz within 0.1 percent got %.4f MHz over %0d edges",
                         ring_hz / 1e6, window_hz / 1e6, window_edges));

        opened = origin + 2 * period();
        struck = opened + 45e3;
        wait_until(struck);
        pulse_strobe();
        changes = count_changes;
        wait_until(opened + 95e3);
        copied = count_value();
        copied_flag = overflow;
        changes = count_changes - changes;
        changed = count_changed;
        rose = idle_rose;
        read_at(next_gap(0), rest, rest_flag);
        expected = counts(90e3);
        report("strobe inside a window",
               near(whole, 2 * expected) && flag === 1'b0 && changes == 1
               && changed == rose && rose > opened + 90e3
               && near(copied, expected) && copied_flag === 1'b0
               && near(rest, expected) && rest_flag === 1'b0,
               $sformatf({"expected %.1f, one change at idle's rise to %.1f, then %.1f ",
                          "got %0d, %0d changes, last %.3f us after idle's rise to %0d, then %0d"},
                         2 * expected, expected, expected, whole, changes,
                         (changed - rose) / 1e3, copied, rest));
    endtask

    // 5 kHz and 20 us. idle's rise after the first counted window sets the time of the strobe in
    // the same window one period later, 10 ns before or after the rise. Either way the count is
    // that window's 20 us f, and the next window counts from zero.
    task automatic idle_edge_case(input bit after);
        real opened, lag, struck, expected;
        integer value, rest;
        logic rest_flag, idle_at_strobe;
        retune(5e3, 20e3);
        pulse_strobe();
        opened = origin + period();
        wait_until(opened + 50e3);
        lag = idle_rose - opened;
        wait_until(next_gap(0));
        pulse_strobe();
        struck = opened + period() + lag + (after ? 10 : -10);
        wait_until(struck);
        idle_at_strobe = idle;
        pulse_strobe();
        wait_until(opened + period() + 50e3);
        value = count_value();
        read_at(next_gap(0), rest, rest_flag);
        expected = counts(20e3);
        report(after ? "strobe just after idle rises" : "strobe just before idle rises",
               idle_at_strobe === after && near(value, expected) && near(rest, expected)
               && rest_flag === 1'b0,
               $sformatf("expected idle %b, %.1f then %.1f got idle %b, %0d then %0d",
                         after, expected, expected, idle_at_strobe, value, rest));
    endtask

    // A 50 mV burst at 500 kHz, six cycles centred on one rising crossing of a 5 kHz tone with A
    // leading by 20 us and falling through it, makes that channel's comparator switch seven times.
    // It can switch only while the tone is within 60 mV of vref (the ripple and half the largest
    // hysteresis), a span of S = 2 asin(0.12) / w = 7.66 us, and noise-free it switches at most
    // d = asin(0.02) / w = 0.64 us after the crossing. Noise-free the count is 2 x 20 us f = 320.
    // On A every extra window opens on A with B low and counts up. The span reads 0 to S against
    // 0.5 S - d noise-free, so the count stays within -0.5 S and +0.5 S + d (-31 to +36).
    // On B a window that B reopens with A high counts down. The span reads -S to S against
    // 0.5 S + d, so the count stays within -1.5 S - d and +0.5 S (-97 to +31).
    task automatic chatter_case(input bit on_b);
        real crossing, omega, span, slack, expected, low, high;
        integer value, edges;
        logic flag;
        retune(5e3, 20e3);
        pulse_strobe();
        crossing = origin + period() + (on_b ? 20e3 : 0);
        burst_on_b = on_b;
        burst_start = crossing - BURST / 2;
        burst_stop = crossing + BURST / 2;
        edges = on_b ? b_edges : a_edges;
        read_at(next_gap(0), value, flag);
        edges = (on_b ? b_edges : a_edges) - edges;
        omega = 2 * PI * tone_hz * 1e-9;
        span = 2 * $asin((RIPPLE + HALF_HYSTERESIS) / SWING) / omega;
        slack = $asin(HALF_HYSTERESIS / SWING) / omega;
        expected = counts(40e3);
        low = expected - counts(on_b ? 1.5 * span + slack : 0.5 * span);
        high = expected + counts(on_b ? 0.5 * span : 0.5 * span + slack);
        report(on_b ? "chatter on the trailing channel" : "chatter on the leading channel",
               value >= low && value <= high && flag === 1'b0 && edges > 2,
               $sformatf("expected %.0f to %.0f with more than 2 edges got %0d with %0d edges",
                         low, high, value, edges));
    endtask

    initial begin
        ring_hz = model.RING_FREQ_MHZ * 1e6;
        $display("cases = %0d", CASES);
        retune(5e3, 20e3);
        #100 en = 1;
        rst_n = 0;
        #1000 rst_n = 1;
        wait_until(next_gap(0));

        inside_case();

        for (int quarter = 1; quarter <= 4; quarter++) begin
            reset_case(quarter, 20e3);
            reset_case(quarter, -20e3);
        end

        itd_case(1e3, 20e3);
        itd_case(1e3, -20e3);
        itd_case(1e3, 120e3);
        itd_case(1e3, -120e3);
        itd_case(2e3, 20e3);
        itd_case(2e3, -20e3);
        itd_case(2e3, 120e3);
        itd_case(2e3, -120e3);
        itd_case(5e3, 20e3);
        itd_case(5e3, -20e3);
        itd_case(5e3, 90e3);
        itd_case(5e3, -90e3);

        saturation_case(300e3);
        saturation_case(-300e3);
        stuck_case(300e3);
        stuck_case(-300e3);

        idle_edge_case(0);
        idle_edge_case(1);

        chatter_case(0);
        chatter_case(1);

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
