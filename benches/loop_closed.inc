* loop bench closed loop: Lonsac with its reference, modulator and output load

* supplies: the IP on vdd, reference driver on its own
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}

* reference through 50 ohm and a kit inverter
vrefsrc refsrc 0 PULSE({vdd} 0 {tref} 30p 30p 5n 10n)
rrefsrc refsrc refdrv 50
xrefinv refdrv 0 0 vbench vbench ref_clk sky130_fd_sc_hd__inv_2

* static inputs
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
vi0 i0s 0 {icp_0*vdd}
ri0 i0s icp0 1k
vi1 i1s 0 {icp_1*vdd}
ri1 i1s icp1 1k
vi2 i2s 0 {icp_2*vdd}
ri2 i2s icp2 1k
vi3 i3s 0 {icp_3*vdd}
ri3 i3s icp3 1k
vi4 i4s 0 {icp_4*vdd}
ri4 i4s icp4 1k
vi5 i5s 0 {icp_5*vdd}
ri5 i5s icp5 1k
vhold holds 0 0
rhold holds hold 1k
* locked low: the run spans the start and the acquisition
vlocked lockeds 0 0
rlocked lockeds locked 1k

* modulator out of reset: it starts from its preset state
rrst vdd rst_n 1k

xtop ref_clk en b0 b1 b2 b3 icp0 icp1 icp2 icp3 icp4 icp5 hold locked p0 p1 p2 p3
+ div_clk clk_out late wide vt_low vt_high vtune vdd 0 lonsac
xmash div_clk rst_n p0 p1 p2 p3 vdd 0 mash_io

* ADC clock input and wire
cload clk_out 0 100f
