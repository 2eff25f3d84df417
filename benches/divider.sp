Lonsac divider bench: moduli 20 to 28 and p steps timed by the modulator flops
.include $ROOT/spice/divider.sp

* fin is set by benches/divider_bench.py
.param tin={1/fin}
* two cycles of modulus 28 and more a p segment
.param tseg={64*tin}
* modulator flop clock to q
.param tcq=0.45n
.param dlo=0 dhi=1
.csparam tinc={tin}
.csparam tstopc={13*tseg}
.csparam tcqc={tcq}
.csparam vddc={vdd}

* supplies, the divider on its own source for its power
vdiv vdd 0 {vdd}
vbench vbn 0 {vdd}
vrail rail 0 1.3

* input, the output buffer's div_in inverter on its 1.3 V follower rail
vsrc src 0 pulse(1.3 0 0 30p 30p {tin/2-30p} {tin})
rsrc src g 200
xgn in g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgp in g rail rail sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwin in 0 10f

xdiv in p0 p1 p2 p3 out vdd 0 divider

* div_clk load: PFD div input, four dfxtp_1 clock pins, MASH clock buffer, 300 um of wire
cload out 0 60f

* modulator retiming flops as XSPICE models, so each p change comes tcq after a div_clk edge
* p sequence 20 28 20 23 24 21 27 22 26 25 28 20, a segment each
vd0 d0src 0 pwl(0 {dlo} {4*tseg} {dlo} {4*tseg+20p} {dhi} {5*tseg} {dhi} {5*tseg+20p} {dlo} {6*tseg} {dlo} {6*tseg+20p} {dhi} {8*tseg} {dhi} {8*tseg+20p} {dlo} {10*tseg} {dlo} {10*tseg+20p} {dhi} {11*tseg} {dhi} {11*tseg+20p} {dlo})
vd1 d1src 0 pwl(0 {dlo} {4*tseg} {dlo} {4*tseg+20p} {dhi} {5*tseg} {dhi} {5*tseg+20p} {dlo} {7*tseg} {dlo} {7*tseg+20p} {dhi} {10*tseg} {dhi} {10*tseg+20p} {dlo})
vd2 d2src 0 pwl(0 {dhi} {5*tseg} {dhi} {5*tseg+20p} {dlo} {6*tseg} {dlo} {6*tseg+20p} {dhi} {7*tseg} {dhi} {7*tseg+20p} {dlo} {8*tseg} {dlo} {8*tseg+20p} {dhi} {9*tseg} {dhi} {9*tseg+20p} {dlo} {11*tseg} {dlo} {11*tseg+20p} {dhi})
vd3 d3src 0 pwl(0 {dlo} {2*tseg} {dlo} {2*tseg+20p} {dhi} {3*tseg} {dhi} {3*tseg+20p} {dlo} {5*tseg} {dlo} {5*tseg+20p} {dhi} {6*tseg} {dhi} {6*tseg+20p} {dlo} {7*tseg} {dlo} {7*tseg+20p} {dhi} {8*tseg} {dhi} {8*tseg+20p} {dlo} {9*tseg} {dlo} {9*tseg+20p} {dhi} {12*tseg} {dhi} {12*tseg+20p} {dlo})
aind [d0src d1src d2src d3src] [dd0 dd1 dd2 dd3] adcdata
.model adcdata adc_bridge(in_low=0.4 in_high=0.6 rise_delay=1p fall_delay=1p)
aclk [out] [dclk] adcclk
.model adcclk adc_bridge(in_low={vdd/2} in_high={vdd/2+1m} rise_delay=1p fall_delay=1p)
aff0 dd0 dclk NULL NULL q0 nq0 mashff
aff1 dd1 dclk NULL NULL q1 nq1 mashff
aff2 dd2 dclk NULL NULL q2 nq2 mashff
aff3 dd3 dclk NULL NULL q3 nq3 mashff
.model mashff d_dff(clk_delay={tcq-1p} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
adac [nq0 nq1 nq2 nq3] [pn0 pn1 pn2 pn3] dacp
.model dacp dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)

* p bits through a source resistance into kit inverters
rp0 pn0 pg0 1k
rp1 pn1 pg1 1k
rp2 pn2 pg2 1k
rp3 pn3 pg3 1k
xp0n p0 pg0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp0p p0 pg0 vbn vbn sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1n p1 pg1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp1p p1 pg1 vbn vbn sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2n p2 pg2 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2p p2 pg2 vbn vbn sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3n p3 pg3 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp3p p3 pg3 vbn vbn sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
option method=trap
let tmax = tinc/50
tran $&tmax $&tstopc 0 $&tmax
wrdata divider.dat v(in) v(out) v(p0) v(p1) v(p2) v(p3) i(vdiv)
rusage totcputime
.endc
.end
