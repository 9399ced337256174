# Constraints of the ITD counter

# clocks
# With its bias settled, the ring runs at 8 MHz at its trimmed code, (48 + 31) / (48 + code) times
# faster at code 31, and up to 20 percent faster again with drift. That gives 14.1 MHz at fast_hot's
# code 7 and 1.98 V, and 16.1 MHz even for a ring trimmed at code 0, so we declare 50 ns (20 MHz).
# This period does not cover start-up: for about 1.5 us after en rises, while the bias settles,
# a ring let run clocks several times faster. The other clocks switch microseconds apart, and the
# same period covers them.
set period 50
create_clock -name clk -period $period [get_ports clk]
create_clock -name strobe -period $period [get_ports strobe]
create_clock -name idle -period $period [get_ports idle]
create_clock -name cmp_a -period $period [get_ports cmp_a]
create_clock -name cmp_b -period $period [get_ports cmp_b]

# Every crossing between these clocks is made safe by the analog order of events, not by timing:
# transfers happen only while idle, idle changes only with the ring stopped, and each comparator
# line is sampled at an opening edge of the other one.
set_clock_groups -asynchronous -group clk -group strobe -group idle -group cmp_a -group cmp_b

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# inputs
# A line used as data settles at least 15 ns before the capturing clock's next edge and never
# changes within 2 ns after one. The comparator lines are captured on both edges of the other line.
set input_max 10
set input_min 2
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]

set_input_delay -clock cmp_a -max $input_max [get_ports cmp_b]
set_input_delay -clock cmp_a -min $input_min [get_ports cmp_b]
set_input_delay -clock cmp_a -clock_fall -max $input_max [get_ports cmp_b] -add_delay
set_input_delay -clock cmp_a -clock_fall -min $input_min [get_ports cmp_b] -add_delay
set_input_delay -clock cmp_b -max $input_max [get_ports cmp_a]
set_input_delay -clock cmp_b -min $input_min [get_ports cmp_a]
set_input_delay -clock cmp_b -clock_fall -max $input_max [get_ports cmp_a] -add_delay
set_input_delay -clock cmp_b -clock_fall -min $input_min [get_ports cmp_a] -add_delay

foreach capture {clk strobe} {
    set_input_delay -clock $capture -max $input_max [get_ports idle] -add_delay
    set_input_delay -clock $capture -min $input_min [get_ports idle] -add_delay
}

# window_d drives nothing inside, its delay only keeps the check of inputs clean
set_input_delay -clock clk -max $input_max [get_ports window_d]
set_input_delay -clock clk -min $input_min [get_ports window_d]

# rst_n is released with every clock still, so its recovery and removal checks count from any of them
foreach capture {clk strobe idle cmp_a cmp_b} {
    set_input_delay -clock $capture -max $input_max [get_ports rst_n] -add_delay
    set_input_delay -clock $capture -min $input_min [get_ports rst_n] -add_delay
}

# outputs
# halt gates the ring, and count and overflow are read by the next strobe's logic
set output_max 10
set output_min 0
set_load 0.01 [all_outputs]
foreach launch {clk strobe idle} {
    set_output_delay -clock $launch -max $output_max [get_ports halt] -add_delay
    set_output_delay -clock $launch -min $output_min [get_ports halt] -add_delay
}
foreach launch {strobe idle} {
    set_output_delay -clock $launch -max $output_max [get_ports {count[*] overflow}] -add_delay
    set_output_delay -clock $launch -min $output_min [get_ports {count[*] overflow}] -add_delay
}
