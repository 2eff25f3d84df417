* Lonsac top level
.subckt lonsac ref_clk en b0 b1 b2 b3 icp0 icp1 icp2 icp3 icp4 icp5 hold locked p0 p1 p2 p3
+ div_clk clk_out late wide vt_low vt_high vtune vdd vss

* bias
xbias en ivco iunit vmid vgate vref vrref pre vdd vss bias

* oscillator and output buffer
xvco vtune vgate ivco vrref b0 b1 b2 b3 en vref clk_out div_in pre vdd vss vco

* feedback divider
xdiv div_in p0 p1 p2 p3 div_clk vdd vss divider

* phase detector, pump, filter
xpfd ref_clk div_clk up upb dn dnb offs late wide vdd vss pfd
xcp up upb dn dnb offs icp0 icp1 icp2 icp3 icp4 icp5 hold locked iunit vmid vcp vt_low vt_high vdd vss
+ charge_pump
xlf vcp vtune vss loop_filter
.ends lonsac
