Lonsac VCO bench: every band at both window ends, wells capacitance, pushing and buffer delay
.include $ROOT/spice/vco.sp
.include $ROOT/spice/divider.sp

.csparam vddc={vdd}

* supplies and bias
vsupply vdd 0 {vdd}
vgate vgate 0 {vdd-0.6}
iivco vdd ibias 100u
* out_buffer wants its follower gate near 1.35 V
vref vref 0 1.35
vtune vtune 0 dc {vdd/2} ac 1

* band bits and enable through a small source resistance
vb0 b0src 0 0
rb0 b0src b0 1k
vb1 b1src 0 0
rb1 b1src b1 1k
vb2 b2src 0 0
rb2 b2src b2 1k
vb3 b3src 0 0
rb3 b3src b3 1k
ven ensrc 0 {vdd}
ren ensrc en 1k

xvco vtune vgate ibias b0 b1 b2 b3 en vref clk_out div_in vdd 0 vco

* ADC clock input and its wire
cadc clk_out 0 100f
cwireclk clk_out 0 30f

* the divider, modulus 16, is the real load on div_in
vp psrc 0 0
rp psrc p 1k
xdivider div_in p p p p div_clk vdd 0 divider

* start-up kick, 0.1 pC into outp
* The 100 ps edges matter: with 10 ps edges a Newton step took the varactor model's cosh out of
* range at tt -40 C, and ngspice logs that as an error.
ikick 0 xvco.outp pulse(0 0.5m 10p 100p 100p 100p 1)

.control
set num_threads=1
let vmid = vddc/2
let vlow = 0.35
let vhigh = vddc-0.35

* wells capacitance at vmid
ac lin 3 0.5meg 1.5meg
let wellscap = -imag(i(vtune))/(2*pi*frequency)
let wellscap_real = real(wellscap)
wrdata wells_cap.dat wellscap_real
destroy all

save v(clk_out) v(vtune) v(vdd) v(xvco.outp) v(xvco.outn)

* 16 bands at three tuning points, 20 ns each at 8 ps
foreach b3 0 1
  foreach b2 0 1
    foreach b1 0 1
      foreach b0 0 1
        let band = 8*$b3 + 4*$b2 + 2*$b1 + $b0
        if band < 10
          set bandname = "band0$&band"
        else
          set bandname = "band$&band"
        end
        let v0 = $b0*vddc
        let v1 = $b1*vddc
        let v2 = $b2*vddc
        let v3 = $b3*vddc
        alter vb0 dc = $&v0
        alter vb1 dc = $&v1
        alter vb2 dc = $&v2
        alter vb3 dc = $&v3
        foreach point vlow vmid vhigh
          let vt = $point
          alter vtune dc = $&vt
          tran 8p 20n 0 8p
          * the varactor model can overflow its cosh on a bad Newton step; retry once with a larger kick
          if time[length(time)-1] < 19.9n
            destroy all
            alter @ikick[pulse] = [ 0 1.5m 10p 100p 100p 100p 1 ]
            tran 8p 20n 0 8p
            alter @ikick[pulse] = [ 0 0.5m 10p 100p 100p 100p 1 ]
          end
          wrdata {$bandname}_{$point}.dat v(clk_out) v(vtune)
          if band = 8
            if vt = vmid
              let tank = v(xvco.outp) - v(xvco.outn)
              wrdata push_nominal.dat v(clk_out) v(vtune) v(vdd) tank
            end
          end
          destroy all
        end
      end
    end
  end
end

* pushing and buffer delay: band 8 at vmid, supply 50 mV up
* vtune and vgate step with the supply, as they do above the loop bandwidth (filter caps and bias return to vdd)
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = $&vddc
let vsup = vddc + 0.05
let vgt = vsup - 0.6
let vtn = vmid + 0.05
alter vsupply dc = $&vsup
alter vgate dc = $&vgt
alter vtune dc = $&vtn
tran 8p 20n 0 8p
if time[length(time)-1] < 19.9n
  destroy all
  alter @ikick[pulse] = [ 0 1.5m 10p 100p 100p 100p 1 ]
  tran 8p 20n 0 8p
end
let tank = v(xvco.outp) - v(xvco.outn)
wrdata push_high.dat v(clk_out) v(vtune) v(vdd) tank
destroy all

* drift of band 8 at vmid from -40 to 125 C, nominal supply
alter vsupply dc = $&vddc
let vgt = vddc - 0.6
alter vgate dc = $&vgt
alter vtune dc = $&vmid
option temp=-40
tran 8p 20n 0 8p
if time[length(time)-1] < 19.9n
  destroy all
  alter @ikick[pulse] = [ 0 1.5m 10p 100p 100p 100p 1 ]
  tran 8p 20n 0 8p
  alter @ikick[pulse] = [ 0 0.5m 10p 100p 100p 100p 1 ]
end
wrdata drift_cold.dat v(clk_out) v(vtune)
destroy all

option temp=125
tran 8p 20n 0 8p
if time[length(time)-1] < 19.9n
  destroy all
  alter @ikick[pulse] = [ 0 1.5m 10p 100p 100p 100p 1 ]
  tran 8p 20n 0 8p
end
wrdata drift_hot.dat v(clk_out) v(vtune)
.endc
.end
