PFD, charge pump and loop filter at code 22

.options method=trap
.param run=1

.subckt bench_inv a y vdd vss
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_inv

* supplies, one a block for its power
Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
Vddc vddc 0 {vdd}
Vmid vmid 0 {vdd/2}
Iunit vdd iunit 10u
Iunit2 vdd iunit2 10u
Iunit3 vdd iunit3 10u

* reference, 100 MHz
Vref refs 0 pulse(0 {vdd*run} 2n 50p 50p 4.95n 10n)
Rref refs refr 1k
Xr1 refr refn vdd 0 bench_inv
Xr2 refn ref vdd 0 bench_inv

* div edges, two cycles a lag: warm-up 1.5 ns, lags 0.4 to 2.6 ns, 4 ns lag, 0, 4 ns lead
Vdiv divs 0 pwl(
+ 0 0 3.5n 0 3.55n {vdd} 5n {vdd} 5.05n 0 13.5n 0 13.55n {vdd} 15n {vdd}
+ 15.05n 0 22.4n 0 22.45n {vdd} 23.9n {vdd} 23.95n 0 32.4n 0 32.45n {vdd} 33.9n {vdd}
+ 33.95n 0 42.6n 0 42.65n {vdd} 44.1n {vdd} 44.15n 0 52.6n 0 52.65n {vdd} 54.1n {vdd}
+ 54.15n 0 62.8n 0 62.85n {vdd} 64.3n {vdd} 64.35n 0 72.8n 0 72.85n {vdd} 74.3n {vdd}
+ 74.35n 0 83n 0 83.05n {vdd} 84.5n {vdd} 84.55n 0 93n 0 93.05n {vdd} 94.5n {vdd}
+ 94.55n 0 103.2n 0 103.25n {vdd} 104.7n {vdd} 104.75n 0 113.2n 0 113.25n {vdd} 114.7n {vdd}
+ 114.75n 0 123.3n 0 123.35n {vdd} 124.8n {vdd} 124.85n 0 133.3n 0 133.35n {vdd} 134.8n {vdd}
+ 134.85n 0 143.4n 0 143.45n {vdd} 144.9n {vdd} 144.95n 0 153.4n 0 153.45n {vdd} 154.9n {vdd}
+ 154.95n 0 163.45n 0 163.5n {vdd} 164.95n {vdd} 165n 0 173.45n 0 173.5n {vdd} 174.95n {vdd}
+ 175n 0 183.5n 0 183.55n {vdd} 185n {vdd} 185.05n 0 193.5n 0 193.55n {vdd} 195n {vdd}
+ 195.05n 0 203.55n 0 203.6n {vdd} 205.05n {vdd} 205.1n 0 213.55n 0 213.6n {vdd} 215.05n {vdd}
+ 215.1n 0 223.6n 0 223.65n {vdd} 225.1n {vdd} 225.15n 0 233.6n 0 233.65n {vdd} 235.1n {vdd}
+ 235.15n 0 243.7n 0 243.75n {vdd} 245.2n {vdd} 245.25n 0 253.7n 0 253.75n {vdd} 255.2n {vdd}
+ 255.25n 0 263.8n 0 263.85n {vdd} 265.3n {vdd} 265.35n 0 273.8n 0 273.85n {vdd} 275.3n {vdd}
+ 275.35n 0 284n 0 284.05n {vdd} 285.5n {vdd} 285.55n 0 294n 0 294.05n {vdd} 295.5n {vdd}
+ 295.55n 0 304.2n 0 304.25n {vdd} 305.7n {vdd} 305.75n 0 314.2n 0 314.25n {vdd} 315.7n {vdd}
+ 315.75n 0 324.4n 0 324.45n {vdd} 325.9n {vdd} 325.95n 0 334.4n 0 334.45n {vdd} 335.9n {vdd}
+ 335.95n 0 344.6n 0 344.65n {vdd} 346.1n {vdd} 346.15n 0 354.6n 0 354.65n {vdd} 356.1n {vdd}
+ 356.15n 0 366n 0 366.05n {vdd} 367.5n {vdd} 367.55n 0 376n 0 376.05n {vdd} 377.5n {vdd}
+ 377.55n 0 382n 0 382.05n {vdd} 383.5n {vdd} 383.55n 0 388n 0 388.05n {vdd} 389.5n {vdd}
+ 389.55n 0 398n 0 398.05n {vdd} 399.5n {vdd} 399.55n 0
+ )
Rdiv divs divr 1k
Xd1 divr divn vdd 0 bench_inv
Xd2 divn div vdd 0 bench_inv

* loop under test, output held at vmid through a sense source
Xpfd ref div up upb dn dnb offs late wide vddp 0 pfd
Xcp up upb dn dnb offs 0 vddc vddc 0 vddc 0 0 iunit vmid cpo vt_low vt_high vddc 0 charge_pump
Vsense cpo cpf 0
Vforce cpf 0 {vdd/2}
Xlf cpf vtune vdd loop_filter
* varactor wells
Cwell vtune 0 0.5p
Clate late 0 5f
Cwide wide 0 5f
Cflags vt_low 0 5f
Cflagh vt_high 0 5f

* static pump for currents and thresholds
Vu2 u2s 0 0
Vd2 d2s 0 0
Vo2 o2s 0 0
Ru2 u2s u2r 1k
Rd2 d2s d2r 1k
Ro2 o2s o2r 1k
Xu2 u2r upb2 vdd 0 bench_inv
Xu3 upb2 up2 vdd 0 bench_inv
Xd3 d2r dnb2 vdd 0 bench_inv
Xd4 dnb2 dn2 vdd 0 bench_inv
Xo3 o2r offsb2 vdd 0 bench_inv
Xo4 offsb2 offs2 vdd 0 bench_inv
Xcp2 up2 upb2 dn2 dnb2 offs2 0 vdd vdd 0 vdd 0 0 iunit2 vmid out2 vtl2 vth2 vdd 0 charge_pump
Vout2 out2 0 0.9

* hold from a rail
Vh3 h3s 0 pwl(0 0 500n 0 500.05n {vdd})
Rh3 h3s h3r 1k
Xh3 h3r h3n vdd 0 bench_inv
Xh4 h3n hold3 vdd 0 bench_inv
Xcp3 0 vdd 0 vdd 0 0 vdd vdd 0 vdd 0 hold3 iunit3 vmid cp3 vtl3 vth3 vdd 0 charge_pump
Xlf3 cp3 vt3 vdd loop_filter
Cwell3 vt3 0 0.5p
.ic v(cp3)=0 v(vt3)=0 v(xlf3.zero)=0

.control
set num_threads=1

* (a, b, c) charge, late and wide over div lag
tran 5p 410n
let vddv = v(vdd)[0]
let lagv = vector(17)
let lagv[0] = 0.4
let lagv[1] = 0.6
let lagv[2] = 0.8
let lagv[3] = 1.0
let lagv[4] = 1.2
let lagv[5] = 1.3
let lagv[6] = 1.4
let lagv[7] = 1.45
let lagv[8] = 1.5
let lagv[9] = 1.55
let lagv[10] = 1.6
let lagv[11] = 1.7
let lagv[12] = 1.8
let lagv[13] = 2.0
let lagv[14] = 2.2
let lagv[15] = 2.4
let lagv[16] = 2.6
let qv = vector(17)
let latev = vector(17)
let k = 0
while k < 17
  let tc = 2n + 10n * (3 + 2 * k)
  let t0 = tc - 1n
  let t1 = tc + 9n
  let ts = tc + 5n
  meas tran qk integ i(vsense) from=$&t0 to=$&t1
  meas tran lk find v(late) at=$&ts
  let qv[k] = qk * 1e15
  let latev[k] = lk / vddv
  let lag = lagv[k]
  let qq = qv[k]
  let ll = latev[k]
  echo "charge_fc_lag_$&lag = $&qq"
  echo "late_lag_$&lag = $&ll"
  let k = k + 1
end

* gain over the modulator's swing, zero crossing, worst step against the mean
let gain = (qv[15] - qv[1]) / 1.8
let k = 1
let dev = 0
let zero = 0
while k < 15
  let slope = (qv[k+1] - qv[k]) / (lagv[k+1] - lagv[k])
  let d = abs(slope / gain - 1)
  if d > dev
    let dev = d
  end
  if qv[k] <= 0
    if qv[k+1] > 0
      let zero = lagv[k] - qv[k] * (lagv[k+1] - lagv[k]) / (qv[k+1] - qv[k])
    end
  end
  let k = k + 1
end
let devpct = 100 * dev
echo "gain_fc_per_ns = $&gain"
echo "lock_lag_ns = $&zero"
echo "slope_deviation_pct = $&devpct"
let lt = 0
let k = 0
while k < 16
  if latev[k] < 0.5
    if latev[k+1] > 0.5
      let lt = (lagv[k] + lagv[k+1]) / 2
    end
  end
  let k = k + 1
end
echo "late_threshold_ns = $&lt"

meas tran w2 find v(wide) at=177n
meas tran wlag find v(wide) at=377n
meas tran wlead find v(wide) at=407n
let w2n = w2 / vddv
let wlagn = wlag / vddv
let wleadn = wlead / vddv
echo "wide_lag_2ns = $&w2n"
echo "wide_lag_4ns = $&wlagn"
echo "wide_lead_4ns = $&wleadn"

meas tran ip avg i(vddp) from=101n to=111n
meas tran ic avg i(vddc) from=101n to=111n
let ppfd = -1e3 * ip * vddv
let ppump = -1e3 * ic * vddv
echo "power_pfd_mw = $&ppfd"
echo "power_pump_mw = $&ppump"

* (d, e) static currents and window flags
* the dc plots need their own copy of the supply, and results move between plots as variables
dc vout2 0.2 1.68 0.01
let vddd = v(vdd)[0]
let vhalf = vddd / 2
meas dc vtl find v(out2) when v(vtl2)=vhalf cross=1
meas dc vth find v(out2) when v(vth2)=vhalf cross=1
let vthm = vddd - vth
echo "vt_low_threshold_v = $&vtl"
echo "vt_high_threshold_below_vdd_v = $&vthm"
let vhi = vddd - 0.35
set vmid = $&vhalf
set vhigh = $&vhi

alter vu2 = 1.8
dc vout2 0.2 1.68 0.01
meas dc iulo find i(vout2) at=0.35
meas dc iumi find i(vout2) at=$vmid
meas dc iuhi find i(vout2) at=$vhigh
set iulo = $&iulo
set iumi = $&iumi
set iuhi = $&iuhi

alter vu2 = 0
alter vd2 = 1.8
dc vout2 0.2 1.68 0.01
meas dc idlo find i(vout2) at=0.35
meas dc idmi find i(vout2) at=$vmid
meas dc idhi find i(vout2) at=$vhigh
set idlo = $&idlo
set idmi = $&idmi
set idhi = $&idhi

alter vd2 = 0
alter vo2 = 1.8
dc vout2 0.2 1.68 0.01
meas dc iomi find i(vout2) at=$vmid
alter vo2 = 0

let iup = 1e6 * $iumi
let idn = -1e6 * $idmi
let ioffs = -1e6 * iomi
let mmlo = 200 * ($iulo + $idlo) / ($iulo - $idlo)
let mmmi = 200 * ($iumi + $idmi) / ($iumi - $idmi)
let mmhi = 200 * ($iuhi + $idhi) / ($iuhi - $idhi)
let mmoff = 200 * ($idmi - iomi) / (-1 * $idmi - iomi)
echo "icp_up_ua = $&iup"
echo "icp_dn_ua = $&idn"
echo "icp_offs_ua = $&ioffs"
echo "mismatch_low_pct = $&mmlo"
echo "mismatch_mid_pct = $&mmmi"
echo "mismatch_high_pct = $&mmhi"
echo "offs_to_dn_pct = $&mmoff"

* (f) hold from 0 V, reference stopped
alterparam run=0
reset
tran 2n 3.5u
let vmv = v(vmid)[0]
let lim = 0.98 * vmv
let lim2 = vmv - 0.01
meas tran th1 trig v(hold3) val=0.9 rise=1 targ v(vt3) val=$&lim rise=1
meas tran th2 trig v(hold3) val=0.9 rise=1 targ v(vt3) val=$&lim2 rise=1
let th1us = th1 * 1e6
let th2us = th2 * 1e6
echo "hold_settle_2pct_us = $&th1us"
echo "hold_settle_10mv_us = $&th2us"
.endc
.end
