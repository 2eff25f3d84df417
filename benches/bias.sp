bias bench: outputs, temperature, supply and start-up
* run with a corner header and spice/bias.sp in front (the sign-off deck order)

* supply and enable
* The transient ramps vdd from zero over 20 us with en tied to it, then takes en low at
* 60 us and high again at 80 us.
vsup vdd 0 dc {vdd} ac 1 pwl(0 0 20u {vdd})
ven enset 0 dc {vdd} pwl(0 0 20u {vdd} 60u {vdd} 60.1u 0 80u 0 80.1u {vdd})
ren enset en 1k
xb en ivco iunit vmid vgate vref vrref pre vdd 0 bias

* loads
* stand-ins for the VCO tail diode and the pump's unit diode, with ammeters
vmvco ivco ivcod 0
xnvco ivcod ivcod 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.3 ps=20.6
vmunit iunit iunitd 0
xnunit iunitd iunitd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* varactor gate bias resistors and follower gate are capacitive loads
cvgate vgate 0 200f
cvref vref 0 100f
cvmid vmid 0 100f

.control
set num_threads=1
option method=trap

* operating point
op
let ivco_ua = i(vmvco)*1e6
let iunit_ua = i(vmunit)*1e6
let supply_ua = -i(vsup)*1e6
let power_mw = -i(vsup)*v(vdd)*1e3
let vmid_err_mv = (v(vmid) - v(vdd)/2)*1e3
let vgate_drop = v(vdd) - v(vgate)
let vref_v = v(vref)
let offset_ptat_mv = (v(xb.na) - v(xb.nb))*1e3
let offset_ctat_mv = (v(xb.na) - v(xb.nd))*1e3
echo "ivco_ua = $&ivco_ua"
echo "iunit_ua = $&iunit_ua"
echo "vmid_error_mv = $&vmid_err_mv"
echo "vgate_drop_v = $&vgate_drop"
echo "vref_v = $&vref_v"
echo "supply_ua = $&supply_ua"
echo "power_mw = $&power_mw"
echo "offset_ptat_mv = $&offset_ptat_mv"
echo "offset_ctat_mv = $&offset_ctat_mv"

* temperature
dc temp -40 125 5
let vr = v(vref)
let vref_span_mv = (vecmax(vr) - vecmin(vr))*1e3
let vref_m40 = vr[0]
let vref_125 = vr[length(vr)-1]
let vref_27 = vr[13]
let ivco_m40 = i(vmvco)[0]*1e6
let ivco_125 = i(vmvco)[length(vr)-1]*1e6
let drop_min = vecmin(v(vdd) - v(vgate))
let drop_max = vecmax(v(vdd) - v(vgate))
echo "vbg_m40_v = $&vref_m40"
echo "vbg_27_v = $&vref_27"
echo "vbg_125_v = $&vref_125"
echo "vbg_span_mv = $&vref_span_mv"
echo "ivco_m40_ua = $&ivco_m40"
echo "ivco_125_ua = $&ivco_125"
echo "vgate_drop_min_v = $&drop_min"
echo "vgate_drop_max_v = $&drop_max"

* supply sensitivity, 5% either side
dc vsup 1.71 1.89 0.09
let ivco_sens = (i(vmvco)[2] - i(vmvco)[0])/0.18/i(vmvco)[1]*100
let iunit_sens = (i(vmunit)[2] - i(vmunit)[0])/0.18/i(vmunit)[1]*100
let vref_sens = (v(vref)[2] - v(vref)[0])/0.18*1e3
echo "ivco_supply_pct_per_v = $&ivco_sens"
echo "iunit_supply_pct_per_v = $&iunit_sens"
echo "vref_supply_mv_per_v = $&vref_sens"

* ripple from vdd to vref at 10 MHz
ac lin 1 10meg 10meg
let vref_ripple_db = db(v(vref))
let vgate_ripple_db = db(v(vdd) - v(vgate))
echo "vref_ripple_10mhz_db = $&vref_ripple_db"
echo "vgate_drop_ripple_10mhz_db = $&vgate_ripple_db"

* start-up from zero supply, then en off and on
tran 20n 100u uic
meas tran vref_on find v(vref) at=58u
meas tran ivco_on find i(vmvco) at=58u
let thr = 0.95*vref_on
meas tran t_start when v(vref)=$&thr rise=1
meas tran ivco_off find i(vmvco) at=78u
meas tran vref_off find v(vref) at=78u
meas tran supply_off find i(vsup) at=78u
meas tran t_restart when v(vref)=$&thr rise=1 from=80u
let start_us = t_start*1e6
let restart_us = (t_restart - 80.1e-6)*1e6
let ivco_on_ua = ivco_on*1e6
let ivco_off_na = ivco_off*1e9
let supply_off_na = -supply_off*1e9
echo "start_time_us = $&start_us"
echo "ivco_after_start_ua = $&ivco_on_ua"
echo "vref_after_start_v = $&vref_on"
echo "ivco_off_na = $&ivco_off_na"
echo "vref_off_v = $&vref_off"
echo "supply_off_na = $&supply_off_na"
echo "restart_time_us = $&restart_us"
wrdata /dev/null v(vref)
.endc
.end
