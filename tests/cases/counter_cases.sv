// Counter sequences from the plan's review: each case prints PASS or FAIL and the bench ends
// with the number of failures.
`timescale 1ns/1ps

module counter_cases;

    logic clk = 0, rst_n, strobe = 0, cmp_a = 0, cmp_b = 0, window_d = 0, idle = 1;
    logic [11:0] count;
    logic overflow;
    logic halt;
    integer failures = 0;
    integer edges = 0, edges_before, extra;
    bit running = 0;

    itd_counter dut (
        .clk(clk), .rst_n(rst_n), .strobe(strobe), .cmp_a(cmp_a), .cmp_b(cmp_b),
        .window_d(window_d), .idle(idle), .count(count), .overflow(overflow), .halt(halt)
    );

    // ring clock, 125 ns, running only while the gate is open
    always begin
        #62.5;
        if (running) clk = ~clk;
    end

    always @(posedge clk) edges = edges + 1;

    // window glue as the front end has it: XOR, delayed copy, gate held off by halt, and idle
    // once the gate has been low for a while
    always @(cmp_a or cmp_b) #1 window_d = cmp_a != cmp_b;
    always @(window_d or halt) begin
        if (window_d && !halt) begin
            idle = 0;
            #2 running = window_d && !halt;
        end else begin
            #2 running = 0;
            #6 if (!(window_d && !halt)) idle = 1;
        end
    end

    task automatic read_count(output integer value, output logic flag);
        #200 strobe = 1;
        #100 strobe = 0;
        #100 value = $signed(count);
        flag = overflow;
    endtask

    task automatic expect_count(input string name, input integer low, input integer high,
                                input logic flag_expected);
        integer value;
        logic flag;
        read_count(value, flag);
        if (value >= low && value <= high && flag === flag_expected)
            $display("PASS %s: count %0d overflow %b", name, value, flag);
        else begin
            $display("FAIL %s: count %0d overflow %b, expected %0d to %0d overflow %b",
                     name, value, flag, low, high, flag_expected);
            failures = failures + 1;
        end
    endtask

    task automatic reset_with(input logic a, input logic b);
        cmp_a = a;
        cmp_b = b;
        rst_n = 1;
        #10 rst_n = 0;
        #100 rst_n = 1;
        #500;
    endtask

    // window of a given length opened by one line and closed by the other
    task automatic window(input bit a_first, input real length_ns);
        if (a_first) cmp_a = ~cmp_a; else cmp_b = ~cmp_b;
        #(length_ns);
        if (a_first) cmp_b = ~cmp_b; else cmp_a = ~cmp_a;
        #500;
    endtask

    initial begin
        // both orders of a 20 us window after reset with both lines low
        reset_with(0, 0);
        window(1, 20000);
        expect_count("A first from low", 159, 161, 0);
        window(0, 20000);
        expect_count("B first from high", -161, -159, 0);

        // reset released while both lines are high: the first window still has the right sign
        reset_with(1, 1);
        window(1, 20000);
        expect_count("A first from high after reset", 159, 161, 0);

        // both lines switch together, so no window: the stored level must follow them
        reset_with(0, 0);
        cmp_a = 1;
        cmp_b = 1;
        #1000;
        window(1, 20000);
        expect_count("A first after coincident rise", 159, 161, 0);
        cmp_a = 1;
        cmp_b = 1;
        #1000;
        cmp_a = 0;
        cmp_b = 0;
        #1000;
        window(0, 20000);
        expect_count("B first after coincident fall", -161, -159, 0);

        // a strobe inside a window waits for the window and the ring to stop
        reset_with(0, 0);
        cmp_a = 1;
        #10000 strobe = 1;
        #100 strobe = 0;
        #9900 cmp_b = 1;
        #500;
        begin
            integer value;
            value = $signed(count);
            if (value >= 159 && value <= 161) $display("PASS strobe inside a window: count %0d", value);
            else begin
                $display("FAIL strobe inside a window: count %0d, expected 159 to 161", value);
                failures = failures + 1;
            end
        end

        // clk edges while idle, as a drifting held tap could make, are not counted
        reset_with(0, 0);
        window(1, 20000);
        repeat (6) #1000 clk = ~clk;
        expect_count("stray edges while idle", 159, 161, 0);

        // saturation between strobes
        reset_with(0, 0);
        window(1, 260000);
        expect_count("saturation up", 2047, 2047, 1);
        window(0, 260000);
        expect_count("saturation down", -2048, -2048, 1);

        // A window that never closes, as hysteresis mismatch can leave after a decaying tone:
        // the accumulator saturates, halt stops the ring and a strobe is still served.
        // The strobe releases halt, so the ring runs again until the stuck window closes. We
        // count those edges here and add them to the next window's expected count.
        reset_with(0, 0);
        cmp_a = 1;
        #300000;
        edges_before = edges;
        expect_count("strobe in a stuck window", 2047, 2047, 1);
        cmp_b = 1;
        #500;
        extra = edges - edges_before;
        window(1, 20000);
        expect_count("A first after a stuck window", 159 + extra, 161 + extra, 0);

        reset_with(0, 0);
        cmp_b = 1;
        #300000;
        edges_before = edges;
        expect_count("strobe in a stuck window, B first", -2048, -2048, 1);
        cmp_a = 1;
        #500;
        extra = edges - edges_before;
        window(0, 20000);
        expect_count("B first after a stuck window", -161 - extra, -159 - extra, 0);

        // a second strobe with no window since the first reads zero
        reset_with(0, 0);
        window(1, 20000);
        expect_count("strobe after a window", 159, 161, 0);
        expect_count("strobe with no window since", 0, 0, 0);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
