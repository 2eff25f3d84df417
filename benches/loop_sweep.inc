* loop bench VCO sweep: bias, VCO, buffer and divider at one band and a fixed vtune

* supply and static inputs
vsupply vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
vb0 b0s 0 {bit0*vdd}
rb0 b0s b0 1k
vb1 b1s 0 {bit1*vdd}
rb1 b1s b1 1k
vb2 b2s 0 {bit2*vdd}
rb2 b2s b2 1k
vb3 b3s 0 {bit3*vdd}
rb3 b3s b3 1k

* tuning voltage held by the bench
vtune_src vts 0 {vtune_set}
rtune vts vtune 1k

* divider at N = 23
vp0 p0s 0 {vdd}
rp0 p0s p0 1k
vp1 p1s 0 {vdd}
rp1 p1s p1 1k
vp2 p2s 0 {vdd}
rp2 p2s p2 1k
vp3 p3s 0 0
rp3 p3s p3 1k

xbias en ivco iunit vmid vgate vref vrref pre vdd 0 bias
xvco vtune vgate ivco vrref b0 b1 b2 b3 en vref clk_out div_in pre vdd 0 vco
xdiv div_in p0 p1 p2 p3 div_clk vdd 0 divider
cload clk_out 0 100f
