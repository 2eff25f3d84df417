Lonsac VCO core bench: start-up margin of the cross-coupled pair against the tank's loss

* A 1 A differential AC current drives the tank with the core, and the tank alone. Where the
* tank and core's susceptance crosses zero, the margin is the pair's negative conductance (core
* off less core on) over that of the tank and the core with its pair off, so 1 just oscillates.

vsupply vdd 0 dc {vdd}

* bias block: tail reference, vgate and the rail's reference at this corner
ven en 0 dc {vdd}
xbias en ivco iunit vmid vgate vref vrref prebias vdd 0 bias
xunit iunit iunit 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail reference into the core, opened for the run with the pair off
rtail ivco ibias 1m

* rail, vtune at vmid, start pulse over
xrail vrref vrail vdd 0 vco_rail
vtune vtune 0 dc {vdd/2}
vpre pre 0 dc 0

* tank: coil and the bank at its middle code
* 2 fF/um2 on (w + 0.15 um)^2 gives 1.124 pF at tt, the schematic bank's mean of codes 7 and 8
* without wire loads (bank bench, c_mid_ff); a kit MIM follows the capacitor corner and is
* lossless, like the bank's own
xcoil outp outn vrail 0 coil
xfixed outp outn sky130_fd_pr__cap_mim_m3_1 w=23.56 l=23.56
xcore outp outn vtune vgate ibias pre vdd 0 vco_core
idrive outn outp dc 0 ac 1
* The operating point comes from a power-up transient, where the tank would start to oscillate.
* 20 ohm across it damps that and carries no DC, and its conductance is taken out below.
rdamp outp outn 20

* tank alone
xcoilt tankp tankn 0 0 coil
xfixedt tankp tankn sky130_fd_pr__cap_mim_m3_1 w=23.56 l=23.56
idrivet tankn tankp dc 0 ac 1

.control
set num_threads=1

* operating point by a power-up transient
* Newton steps from zero take vgate and the varactor gates on its ladder out of the varactor
* model's cosh range, which ngspice reports as an error, so every analysis here starts from
* 40 us of power-up, which must agree with 80 us within 0.5 mV on the core's ports.
let settle = vector(5)*0
let drift_mv = 0
optran 0 0 0 20n 80u 0
op
let const.settle[0] = v(vgate)
let const.settle[1] = v(vrail)
let const.settle[2] = v(ibias)
let const.settle[3] = v(outp)
let const.settle[4] = v(outn)
destroy
setplot const
optran 0 0 0 20n 40u 0
op
let drift = abs(v(vgate) - const.settle[0]) + abs(v(vrail) - const.settle[1])
let drift = drift + abs(v(ibias) - const.settle[2]) + abs(v(outp) - const.settle[3])
let drift = drift + abs(v(outn) - const.settle[4])
let const.drift_mv = 1e3*drift
let vgate_v = v(vgate)
let vrail_v = v(vrail)
print vgate_v vrail_v
destroy
setplot const
if drift_mv > 0.5
  echo "Error: the power-up transient had not settled at 40 us ($&drift_mv mV from 80 us)"
end

* figures carried between the runs' plots
let fosc_hz = 0
let gtank = 0
let gon = 0
let goff = 0

* core on
ac lin 401 1.5g 3.5g
let gdamp = 1/@rdamp[resistance]
let yall = 1/(v(outp)-v(outn))
let ytank = 1/(v(tankp)-v(tankn))
let ball = imag(yall)
let gtankf = real(ytank)
let gcoref = real(yall - ytank) - gdamp
meas ac fosc when ball=0 rise=1
meas ac gtank_osc find gtankf at=fosc
meas ac gon_osc find gcoref at=fosc
* a measure that failed leaves no vector in this new plot, so these lines void the run
let const.fosc_hz = fosc
let const.gtank = gtank_osc
let const.gon = gon_osc
destroy

* pair off, no tail reference
setplot const
alter rtail = 1e12
ac lin 401 1.5g 3.5g
let gdamp = 1/@rdamp[resistance]
let yall = 1/(v(outp)-v(outn))
let ytank = 1/(v(tankp)-v(tankn))
let gcoref = real(yall - ytank) - gdamp
meas ac goff_osc find gcoref at=$&const.fosc_hz
let const.goff = goff_osc
destroy

setplot const
let fosc_ghz = fosc_hz/1e9
let g_pair_ms = 1e3*(goff - gon)
let g_tank_ms = 1e3*gtank
let g_core_ms = 1e3*goff
let startup_margin = (goff - gon)/(gtank + goff)
print fosc_ghz g_pair_ms g_tank_ms g_core_ms
print startup_margin
.endc
.end
