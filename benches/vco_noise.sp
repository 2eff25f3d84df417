Lonsac VCO phase noise: settling, reference and kicked transients
* benches/vco_noise.py sets the .param line and the wrdata file's name for each run
.include $ROOT/spice/vco.sp

.csparam vddc={vdd}
.param vtune_dc=0.9 band=8 time_step=2p stop_time=30n kick_p=0 kick_n=0 kick_start=20n kick_spacing=3n
.csparam step_c={time_step}
.csparam stop_c={stop_time}

* supply and bias block as in the VCO bench
vsupply vdd 0 dc {vdd}
ven ensrc 0 {vdd}
ren ensrc en 1k
xbias en ibias iunit vmid vgate vref vrref pre vdd 0 bias
xunit iunit iunit 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vtune and band bits from ideal sources
* The loop filter's resistors are the filter's own noise, so vtune is held without them.
vtset vtune 0 dc {vtune_dc}
vb0 b0 0 dc {vdd*(band - 2*floor(band/2))}
vb1 b1 0 dc {vdd*(floor(band/2) - 2*floor(band/4))}
vb2 b2 0 dc {vdd*(floor(band/4) - 2*floor(band/8))}
vb3 b3 0 dc {vdd*floor(band/8)}

* the VCO as the loop sees it
xvco vtune vgate ibias vrref b0 b1 b2 b3 en vref clk_out div_in pre vdd 0 vco

* clk_out and div_in loads as in the VCO bench
cadc clk_out 0 100f
cwireclk clk_out 0 30f
xloadc div_in loadina sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xloadr loadina loadinb 0 sky130_fd_pr__res_xhigh_po_0p35 l=10
xloadrn loadinb loadina 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadrp loadinb loadina vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadb1n loadckb loadinb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadb1p loadckb loadinb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadb2n loadck loadckb 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xloadb2p loadck loadckb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
cloadgates loadck 0 40f
cloadwire loadck 0 6f
cloadina loadina 0 2f

* start-up kick, 0.3 pC across the tank, as in the VCO bench
ikick xvco.outn xvco.outp pulse(0 1.5m 10p 100p 100p 100p 1)

* measurement kicks into one tank node, 5 ps edges and 10 ps flat, so 15 ps times the current
* The reference run keeps both sources at zero current, so all runs share their breakpoints.
ikickp 0 xvco.outp pulse(0 {kick_p} {kick_start} 5p 5p 10p {kick_spacing})
ikickn 0 xvco.outn pulse(0 {kick_n} {kick_start} 5p 5p 10p {kick_spacing})

* operating point as in the VCO bench
.nodeset v(vgate)={vdd/2+0.55} v(xbias.pgp)={vdd-0.666} v(xbias.pgc)={vdd-0.767}

.control
set num_threads=1
option method=trap xmu=0.48 noopiter gminsteps=0 gmin=1e-10
save v(xvco.outp) v(xvco.outn)
* The print step stays 4 ps as in the VCO bench: at 2 ps the first step at ss 125 C drove a
* varactor's cosh out of range. The largest step sets the steps a cycle.
tran 4p $&stop_c 0 $&step_c
wrdata RUN.dat v(xvco.outp) v(xvco.outn)
.endc
.end
