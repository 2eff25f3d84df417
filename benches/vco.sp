Lonsac VCO bench: bands, tuning curves, drift, 2f0 on vtune, pushing and buffer delay
.include $ROOT/spice/vco.sp
.include $ROOT/spice/divider.sp

.csparam vddc={vdd}

* supply, with the 10 MHz sine that the supply run turns on
vsupply vdd 0 dc {vdd} sin({vdd} 0 10meg)

* bias block supplies the tail, vgate and both rail references
ven ensrc 0 {vdd}
ren ensrc en 1k
xbias en ibias iunit vmid vgate vref vrref vdd 0 bias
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
xvco vtunevco vgate ibias vrref b0 b1 b2 b3 en vref clk_out div_in vdd 0 vco

* ADC clock input and its wire
cadc clk_out 0 100f
cwireclk clk_out 0 30f

* the divider, modulus 16, is the real load on div_in
vp psrc 0 0
rp psrc p 1k
xdivider div_in p p p p div_clk vdd 0 divider

* start-up kick, 0.3 pC across the tank
* The edges are 100 ps: sharper ones only add Newton trouble in the varactor model.
ikick xvco.outn xvco.outp pulse(0 1.5m 10p 100p 100p 100p 1)

.control
set num_threads=1
option method=trap

* wells capacitance at vmid, behind the well resistor
ac lin 3 0.5meg 1.5meg
let wellscap = real(imag(i(vwells)/v(vtune))/(2*pi*frequency))
wrdata wells_cap.dat wellscap
destroy all

save v(clk_out) v(xvco.outp) v(xvco.outn) v(vtune) v(vdd)

* tuning points: window ends, the pump's thresholds and 13 between, 17 in all
* 0, 8 and 16 are vt_low, vmid and vt_high for every band; the rest for bands 0, 8 and 15
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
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
    tran 8p 11n 0 8p
    wrdata band{$band}_point{$point}.dat v(clk_out) v(vtune)
    if ($band = 8) & ($point = 8)
      wrdata nominal.dat v(xvco.outp) v(xvco.outn) v(vtune) v(clk_out)
    end
    destroy all
  end
end

* pushing and buffer delay: band 8 at vmid, 10 mV pp at 10 MHz on vdd over one whole period
* 11 ns to settle, then one ripple period
setplot const
let vmid = vddc/2
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = $&vddc
alter vtset dc = $&vmid
alter @vsupply[sin] = [ $&vddc 5m 10meg ]
alter rpump = 10meg
tran 8p 111n 0 8p
wrdata supply.dat v(xvco.outp) v(xvco.outn) v(clk_out) v(vdd)
destroy all
alter @vsupply[sin] = [ $&vddc 0 10meg ]
alter rpump = 1k

* drift of band 8 at vmid from -40 to 125 C, bias and all at each temperature
option temp=-40
tran 8p 11n 0 8p
wrdata drift_cold.dat v(clk_out) v(vtune)
destroy all
option temp=125
tran 8p 11n 0 8p
wrdata drift_hot.dat v(clk_out) v(vtune)
destroy all
.endc
.end
