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

* the same with the schematic core and the pair's drawn wiring as lumped resistors
* The layout script writes vco_core_wired beside the GDS, with the gate and drain resistance it
* counts from the drawn squares and cuts, because the extraction is capacitance only. The
* figures from it are printed beside the judged one and are estimates.
.include $ROOT/build/layout/vco_core_wired.sp
xbiasw en ivcow iunitw vmidw vgatew vrefw vrrefw prebiasw vdd 0 bias
xunitw iunitw iunitw 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rtailw ivcow ibiasw 1m
xrailw vrrefw vrailw vdd 0 vco_rail
xcoilw outpw outnw vrailw 0 coil
xfixedw outpw outnw sky130_fd_pr__cap_mim_m3_1 w=23.56 l=23.56
xcorew outpw outnw vtune vgatew ibiasw pre vdd 0 vco_core_wired
idrivew outnw outpw dc 0 ac 1
rdampw outpw outnw 20

* and once more with the wiring shorted below, for the schematic's own figure
xbiasb en ivcob iunitb vmidb vgateb vrefb vrrefb prebiasb vdd 0 bias
xunitb iunitb iunitb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rtailb ivcob ibiasb 1m
xrailb vrrefb vrailb vdd 0 vco_rail
xcoilb outpb outnb vrailb 0 coil
xfixedb outpb outnb sky130_fd_pr__cap_mim_m3_1 w=23.56 l=23.56
xcoreb outpb outnb vtune vgateb ibiasb pre vdd 0 vco_core_wired
idriveb outnb outpb dc 0 ac 1
rdampb outpb outnb 20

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
let fosc_wired = 0
let gtank_wired = 0
let gon_wired = 0
let goff_wired = 0
let fosc_bare = 0
let gtank_bare = 0
let gon_bare = 0
let goff_bare = 0

alter r.xcoreb.rdp = 1u
alter r.xcoreb.rdn = 1u
alter r.xcoreb.rgp = 1u
alter r.xcoreb.rgn = 1u

* core on
ac lin 401 1.5g 3.5g
let gdamp = 1/@rdamp[resistance]
let ytank = 1/(v(tankp)-v(tankn))
let gtankf = real(ytank)
let yall = 1/(v(outp)-v(outn))
let ball = imag(yall)
let gcoref = real(yall - ytank) - gdamp
let yallw = 1/(v(outpw)-v(outnw))
let ballw = imag(yallw)
let gcorew = real(yallw - ytank) - gdamp
let yallb = 1/(v(outpb)-v(outnb))
let ballb = imag(yallb)
let gcoreb = real(yallb - ytank) - gdamp
meas ac fosc when ball=0 rise=1
meas ac gtank_osc find gtankf at=fosc
meas ac gon_osc find gcoref at=fosc
meas ac foscw when ballw=0 rise=1
meas ac gtankw_osc find gtankf at=foscw
meas ac gonw_osc find gcorew at=foscw
meas ac foscb when ballb=0 rise=1
meas ac gtankb_osc find gtankf at=foscb
meas ac gonb_osc find gcoreb at=foscb
* a measure that failed leaves no vector in this new plot, so these lines void the run
let const.fosc_hz = fosc
let const.gtank = gtank_osc
let const.gon = gon_osc
let const.fosc_wired = foscw
let const.gtank_wired = gtankw_osc
let const.gon_wired = gonw_osc
let const.fosc_bare = foscb
let const.gtank_bare = gtankb_osc
let const.gon_bare = gonb_osc
destroy

* pair off, no tail reference
setplot const
alter rtail = 1e12
alter rtailw = 1e12
alter rtailb = 1e12
ac lin 401 1.5g 3.5g
let gdamp = 1/@rdamp[resistance]
let ytank = 1/(v(tankp)-v(tankn))
let gcoref = real(1/(v(outp)-v(outn)) - ytank) - gdamp
let gcorew = real(1/(v(outpw)-v(outnw)) - ytank) - gdamp
let gcoreb = real(1/(v(outpb)-v(outnb)) - ytank) - gdamp
meas ac goff_osc find gcoref at=$&const.fosc_hz
meas ac goffw_osc find gcorew at=$&const.fosc_wired
meas ac goffb_osc find gcoreb at=$&const.fosc_bare
let const.goff = goff_osc
let const.goff_wired = goffw_osc
let const.goff_bare = goffb_osc
destroy

setplot const
let fosc_ghz = fosc_hz/1e9
let g_pair_ms = 1e3*(goff - gon)
let g_tank_ms = 1e3*gtank
let g_core_ms = 1e3*goff
let startup_margin = (goff - gon)/(gtank + goff)
let startup_margin_wired = (goff_wired - gon_wired)/(gtank_wired + goff_wired)
let startup_margin_schematic = (goff_bare - gon_bare)/(gtank_bare + goff_bare)
print fosc_ghz g_pair_ms g_tank_ms g_core_ms
print startup_margin
print startup_margin_wired startup_margin_schematic
.endc
.end
