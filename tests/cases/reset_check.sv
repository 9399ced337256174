// Reset of the counter from unknown flops, with its inputs held at every combination of levels
`timescale 1ns/1ps

module reset_check;

    localparam int STATES = 32;
    localparam int WIDTH = 14;

    logic rst_n = 1;
    logic toggle = 0;
    logic [WIDTH-1:0] outputs [STATES+1];
    logic [WIDTH-1:0] unknown = '0;
    integer total;

    // one counter for each level of clk, strobe, cmp_a, cmp_b and idle
    for (genvar state = 0; state < STATES; state++) begin : held
        localparam logic [4:0] LEVELS = state;
        itd_counter dut (
            .clk(LEVELS[0]), .rst_n(rst_n), .strobe(LEVELS[1]), .cmp_a(LEVELS[2]),
            .cmp_b(LEVELS[3]), .window_d(LEVELS[2] ^ LEVELS[3]), .idle(LEVELS[4]),
            .count(outputs[state][11:0]), .overflow(outputs[state][12]), .halt(outputs[state][13])
        );
    end

    // and one whose inputs all switch while reset is asserted
    itd_counter moving (
        .clk(toggle), .rst_n(rst_n), .strobe(toggle), .cmp_a(toggle), .cmp_b(~toggle),
        .window_d(1'b1), .idle(~toggle), .count(outputs[STATES][11:0]),
        .overflow(outputs[STATES][12]), .halt(outputs[STATES][13])
    );

    initial begin
        #100 rst_n = 0;
        repeat (4) #50 toggle = ~toggle;
        #100 rst_n = 1;
        #100;

        for (int state = 0; state <= STATES; state++) begin
            $display("state %0d: count %b overflow %b halt %b", state, outputs[state][11:0],
                     outputs[state][12], outputs[state][13]);
            // Icarus misreads $isunknown on a bit picked by a variable index, so compare instead
            for (int bit_index = 0; bit_index < WIDTH; bit_index++)
                if (outputs[state][bit_index] !== 1'b0 && outputs[state][bit_index] !== 1'b1)
                    unknown[bit_index] = 1'b1;
        end

        total = 0;
        for (int bit_index = 0; bit_index < WIDTH; bit_index++) begin
            if (unknown[bit_index] === 1'b1) begin
                total = total + 1;
                if (bit_index < 12) $display("UNKNOWN count[%0d]", bit_index);
                else if (bit_index == 12) $display("UNKNOWN overflow");
                else $display("UNKNOWN halt");
            end
        end
        $display("unknown_outputs = %0d", total);
        $finish;
    end

endmodule
