* feedback divider, four 2/3 cells, modulus 16 + p
.subckt divider in p0 p1 p2 p3 out vdd vss

* div_clk is the first cell's stretched end-of-cycle pulse, timed by the first cell alone
* p presented after one div_clk edge sets the cycle that starts at the next edge, as the cells read
* it in the 14 input periods before that edge
xcell0 in p0 modin1 clk1 out vdd vss div23_tspc
xcell1 clk1 p1 modin2 clk2 modin1 vdd vss div23
xcell2 clk2 p2 modin3 clk3 modin2 vdd vss div23
* last cell swallows whenever p3 is set
xcell3 clk3 p3 vdd clk4 modin3 vdd vss div23
.ends divider
