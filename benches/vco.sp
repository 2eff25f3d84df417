Lonsac VCO bench: bands, tuning curves, drift, device stress, 2f0 on vtune, pushing and buffer delay
.include $ROOT/spice/vco.sp

.csparam vddc={vdd}

* supply, with the 10 MHz sine that the supply run turns on
vsupply vdd 0 dc {vdd} sin({vdd} 0 10meg)

* bias block supplies the tail, vgate and both rail references
ven ensrc 0 {vdd}
ren ensrc en 1k
xbias en ibias iunit vmid vgate vref vrref pre vdd 0 bias
xunit iunit iunit 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vtune held through the loop filter's caps, preset by the operating point
* The tuning runs set vtune through 1k, as the loop would hold it. The supply run has 10 Mohm
* for the pump's output, so there the filter alone carries the tank's currents.
vtset vtsrc 0 dc {vdd/2} ac 1
rpump vtsrc lfin 1k
xfilter lfin vtune 0 loop_filter

* band bits through a small source resistance
vb0 b0src 0 0
rb0 b0src b0 1k
vb1 b1src 0 0
rb1 b1src b1 1k
vb2 b2src 0 0
rb2 b2src b2 1k
vb3 b3src 0 0
rb3 b3src b3 1k

* zero-volt probe for the wells' current
vwells vtune vtunevco 0
xvco vtunevco vgate ibias vrref b0 b1 b2 b3 en vref clk_out div_in pre vdd 0 vco

* ADC clock input and its wire
cadc clk_out 0 100f
cwireclk clk_out 0 30f

* div_in load: a copy of the divider's input stage and clock buffer, with the 24 um of
* clocked gates behind it as a capacitor. The TSPC latches themselves are left out because
* at -40 C their floating nodes leave the operating point without a solution.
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

* start-up kick, 0.3 pC across the tank
* The edges are 100 ps: sharper ones only add Newton trouble in the varactor model.
ikick xvco.outn xvco.outp pulse(0 1.5m 10p 100p 100p 100p 1)

* operating point
* The bias block feeds vgate and the mirror gates from current sources, so Newton steps from
* zero can put vgate, and the varactor gates on its ladder, near 100 V, where the varactor
* model's cosh overflows. Source stepping from zero stays near a solution all the way, so the
* control block goes to it directly, and vgate and the mirror gates get nodesets near their
* values.
.nodeset v(vgate)={vdd/2+0.55} v(xbias.pgp)={vdd-0.666} v(xbias.pgc)={vdd-0.767}

.control
set num_threads=1
* trap with a little damping: plain trap rings on the varactor gates, which sit between two
* capacitors, and at ff -40 C a ringing step sent Newton out of the cosh's range
* gmin of 0.1 nS bounds the first source step on nodes that only off transistors hold, and a
* 4 ps step keeps the ff -40 C transients inside the cosh's range
option method=trap xmu=0.48 noopiter gminsteps=0 gmin=1e-10

* the bands this run takes, whether it takes the wells and drift runs, and the supply runs' sines (mV)
* benches/vco.py sets these three lines to split the deck into runs side by side
set bands = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
set others = 1
set supply = ( 5 -5 )

* wells capacitance at vmid, behind the well resistor
if $others = 1
  ac lin 3 0.5meg 1.5meg
  let wellscap = real(imag(i(vwells)/v(vtune))/(2*pi*frequency))
  wrdata wells_cap.dat wellscap
  destroy all
end

save v(xvco.outp) v(xvco.outn) v(clk_out) v(vtune) v(vdd)

* tuning points: window ends, the pump's thresholds and 13 between, 17 in all
* 0, 8 and 16 are vt_low, vmid and vt_high for every band; the rest for bands 0, 8 and 15
foreach band $bands
  setplot const
  let bits = $band
  let v0 = vddc*(bits % 2)
  let v1 = vddc*(floor(bits/2) % 2)
  let v2 = vddc*(floor(bits/4) % 2)
  let v3 = vddc*(floor(bits/8) % 2)
  alter vb0 dc = $&v0
  alter vb1 dc = $&v1
  alter vb2 dc = $&v2
  alter vb3 dc = $&v3
  if ($band = 0) | ($band = 8) | ($band = 15)
    set points = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 )
  else
    set points = ( 0 8 16 )
  end
  foreach point $points
    setplot const
    let index = $point
    let vt = 0.45 + (index - 1)*(vddc - 0.9)/14
    if index = 0
      let vt = 0.35
    end
    if index = 16
      let vt = vddc - 0.35
    end
    alter vtset dc = $&vt
    tran 4p 9n 0 4p
    wrdata band{$band}_point{$point}.dat v(xvco.outp) v(xvco.outn) v(clk_out) v(vtune)
    destroy all
  end
end

* pushing and buffer delay: band 8 at vmid, 10 mV pp at 10 MHz on vdd
* Two runs, the second with the sine inverted. After the kick the tank's amplitude is up within
* 10 ns, but vtune, on the filter's caps alone, settles for a few hundred ns (4 mV at ss 125 C,
* about 0.6 MHz of tank). That settling is the same in both runs and drops out of their half
* difference (lonsac.supply), so one whole ripple period after 30 ns is enough.
foreach sine $supply
  setplot const
  let vmid = vddc/2
  let amplitude = $sine * 1e-3
  alter vb0 dc = 0
  alter vb1 dc = 0
  alter vb2 dc = 0
  alter vb3 dc = $&vddc
  alter vtset dc = $&vmid
  alter @vsupply[sin] = [ $&vddc $&amplitude 10meg ]
  alter rpump = 10meg
  tran 4p 134n 0 4p
  if $sine > 0
    wrdata supply_rising.dat v(xvco.outp) v(xvco.outn) v(clk_out) v(vdd)
  else
    wrdata supply_falling.dat v(xvco.outp) v(xvco.outn) v(clk_out) v(vdd)
  end
  destroy all
  alter @vsupply[sin] = [ $&vddc 0 10meg ]
  alter rpump = 1k
end

if $others = 1
  * drift of band 8 at vmid from -40 to 125 C, bias and all at each temperature
  * The band and vtune are set here because the runs before leave their own last point.
  setplot const
  let vmid = vddc/2
  alter vb0 dc = 0
  alter vb1 dc = 0
  alter vb2 dc = 0
  alter vb3 dc = $&vddc
  alter vtset dc = $&vmid
  option temp=-40
  tran 4p 9n 0 4p
  wrdata drift_cold.dat v(xvco.outp) v(xvco.outn) v(clk_out) v(vtune)
  destroy all
  option temp=125
  tran 4p 9n 0 4p
  wrdata drift_hot.dat v(xvco.outp) v(xvco.outn) v(clk_out) v(vtune)
  destroy all

  * device stress where the swing is largest: band 15, every bank switch off, at both ends
  * vtune 0.2 V lies under the window, where acquisition can take it, and puts the most
  * voltage across the varactors
  * 20 ns, twice a tuning point's run, so the swing has settled over the second half
  set stress = ( v(xvco.outp) v(xvco.outn)
+   v(xvco.xbank.d0p) v(xvco.xbank.d0n) v(xvco.xbank.g0) v(xvco.xbank.d1p) v(xvco.xbank.d1n) v(xvco.xbank.g1)
+   v(xvco.xbank.d2p) v(xvco.xbank.d2n) v(xvco.xbank.g2) v(xvco.xbank.d3p) v(xvco.xbank.d3n) v(xvco.xbank.g3)
+   v(xvco.xcore.gp0) v(xvco.xcore.gp1) v(xvco.xcore.gp2) v(xvco.xcore.gp3) v(xvco.xcore.gp4)
+   v(xvco.xcore.gn0) v(xvco.xcore.gn1) v(xvco.xcore.gn2) v(xvco.xcore.gn3) v(xvco.xcore.gn4) v(xvco.xcore.wells) )
  save $stress
  alter vb0 dc = $&vddc
  alter vb1 dc = $&vddc
  alter vb2 dc = $&vddc
  alter vb3 dc = $&vddc
  alter vtset dc = 0.2
  option temp=-40
  tran 4p 20n 0 4p
  wrdata stress_cold.dat $stress
  destroy all
  option temp=125
  tran 4p 20n 0 4p
  wrdata stress_hot.dat $stress
  destroy all
end
.endc
.end
