* itd_frontend: comparators, bias, gated ring and buffer with kit-cell glue
.subckt itd_frontend in_a in_b vref iref en trim0 trim1 trim2 trim3 trim4 halt
+ cmp_a cmp_b window_d idle clk vdd vss

* channels
xcomp_a in_a vref ib_a en cmp_a vdd vss itd_comp
xcomp_b in_b vref ib_b en cmp_b vdd vss itd_comp

xbias iref en trim0 trim1 trim2 trim3 trim4 ib_a ib_b vbn vbp vdd vss itd_bias

* window
xwindow cmp_a cmp_b vss vss vdd vdd window sky130_fd_sc_hd__xor2_1

* One delay gate gives the logic's direction flop its data after both comparator lines have
* settled, and one more holds the ring's gate until that flop has switched. The cells delay
* both edges within 60 ps of each other, so the window length is kept.
xdelay1 window vss vss vdd vdd window_d sky130_fd_sc_hd__dlygate4sd2_1
xdelay2 window_d vss vss vdd vdd gate_1 sky130_fd_sc_hd__dlygate4sd2_1
* halt from a saturated counter stops the ring inside a window
xgate halt gate_1 vss vss vdd vdd gate sky130_fd_sc_hd__and2b_2

* ring and clock
xring gate en vbn vbp tap vdd vss itd_ring
xbuf tap en vbn vbp clk vdd vss itd_buf

* idle waits for the hold timer, so the last clk edge of a window has passed before a waiting
* strobe copies the count
xtimer gate en vbp busy vdd vss itd_idle
xrunning halt window_d vss vss vdd vdd running sky130_fd_sc_hd__and2b_1
xidle running busy vss vss vdd vdd idle sky130_fd_sc_hd__nor2_1

* wire estimates
Cw_window window vss 2f
Cw_window_d window_d vss 3f
Cw_gate gate vss 5f
Cw_clk clk vss 3f
.ends itd_frontend
