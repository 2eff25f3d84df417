out_buffer bench: power, duty cycle, supply sensitivity and rail rejection
* run with a corner header and spice/bias.sp, spice/out_buffer.sp, spice/div23_tspc.sp in front

* supply, with a 10 MHz ripple source that the ripple run turns on
vsup vs0 0 dc {vdd}
vrip vdd vs0 dc 0 sin(0 0 10meg)
vmbuf vdd vddbuf 0
ven enset 0 dc {vdd}
ren enset en 1k

* tank around vdd through the tank's own resistance; the runs set amplitude and frequency
vtp tp vdd dc 0 sin(0 0.35 2.4g)
rtp tp inp 100
vtn tn vdd dc 0 sin(0 -0.35 2.4g)
rtn tn inn 100

* bias block with stand-in loads
xb en ivco iunit vmid vgate vref vrref pre vdd 0 bias
xnvco ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.3 ps=20.6
xnunit iunit iunit 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cvgate vgate 0 200f
cvmid vmid 0 100f

* buffer, ADC clock input and the divider's first cell
xo inp inn en vref clk_out div_in vddbuf 0 out_buffer
cadc clk_out 0 100f
xd div_in 0 0 dout dmod vdd 0 div23_tspc
cdout dout 0 5f

.control
set num_threads=1
option method=trap

* Every measure starts from -1 and is checked, because a failed measure keeps its old
* value. A figure whose measure failed is not printed, and the deck exits with 3.
let nfail = 0

* input range: both ends of the tank's frequency and amplitude
let worst_duty_err = 0
* case names give frequency in MHz and amplitude in mV, in this order
let icase = 0
foreach case f2200_a250 f2200_a600 f2650_a250 f2650_a600
    let icase = icase + 1
    let fin = 2.2e9
    let amp = 0.25
    if icase > 2
      let fin = 2.65e9
    end
    if (icase = 2) | (icase = 4)
      let amp = 0.6
    end
    let namp = -amp
    alter @vtp[sin] = [ 0 $&amp $&fin ]
    alter @vtn[sin] = [ 0 $&namp $&fin ]
    tran 2p 15n
    let rr = -1
    meas tran rr avg v(xo.rail) from=9n to=15n
    let hr = rr/2
    let r1 = -1
    let f1 = -1
    let r2 = -1
    meas tran r1 when v(clk_out)=$&hr rise=1 from=9n
    meas tran f1 when v(clk_out)=$&hr fall=1 from=$&r1
    meas tran r2 when v(clk_out)=$&hr rise=2 from=9n
    let dr1 = -1
    let df1 = -1
    let dr2 = -1
    meas tran dr1 when v(div_in)=$&hr rise=1 from=9n
    meas tran df1 when v(div_in)=$&hr fall=1 from=$&dr1
    meas tran dr2 when v(div_in)=$&hr rise=2 from=9n
    let cmin = 0
    let cmax = 0
    meas tran cmin min v(clk_out) from=9n to=15n
    meas tran cmax max v(clk_out) from=9n to=15n
    let ok = (rr gt 0) & (r1 gt 0) & (f1 gt r1) & (r2 gt f1) & (dr1 gt 0) & (df1 gt dr1) & (dr2 gt df1)
    let ok = ok & (cmin lt 0.1*rr) & (cmax gt 0.9*rr)
    if ok
      let duty = (f1 - r1)/(r2 - r1)*100
      let dduty = (df1 - dr1)/(dr2 - dr1)*100
      echo "duty_pct_$case = $&duty"
      echo "div_in_duty_pct_$case = $&dduty"
      if abs(duty - 50) > worst_duty_err
        let worst_duty_err = abs(duty - 50)
      end
    else
      echo "out_buffer: clk_out or div_in does not switch in case $case"
      let nfail = nfail + 1
    end
end
echo "worst_duty_error_pct = $&worst_duty_err"

* nominal: 2.4 GHz, 0.35 V a side
alter @vtp[sin] = [ 0 0.35 2.4e9 ]
alter @vtn[sin] = [ 0 -0.35 2.4e9 ]
tran 2p 20n
let ibuf = 0
let rail = -1
let vdd0 = -1
meas tran ibuf avg i(vmbuf) from=10n to=20n
meas tran rail avg v(xo.rail) from=10n to=20n
meas tran vdd0 avg v(vdd) from=10n to=20n
let half = rail/2
let r1 = -1
let f1 = -1
let r2 = -1
meas tran r1 when v(clk_out)=$&half rise=1 from=15n
meas tran f1 when v(clk_out)=$&half fall=1 from=$&r1
meas tran r2 when v(clk_out)=$&half rise=2 from=15n
let vdiff = v(inp) - v(inn)
let tin0 = -1
let tout0 = -1
meas tran tin0 when vdiff=0 rise=1 from=15n
meas tran tout0 when v(clk_out)=$&half rise=1 from=$&tin0
let dp1 = -1
let dp2 = -1
meas tran dp1 when v(dout)=$&half rise=1 from=12n
meas tran dp2 when v(dout)=$&half rise=2 from=12n
let power = ibuf*vdd0*1e3
if (ibuf > 0) & (rail > 0)
  echo "power_mw = $&power"
  echo "rail_v = $&rail"
else
  let nfail = nfail + 1
end
if (r1 > 0) & (f1 > r1) & (r2 > f1)
  let duty = (f1 - r1)/(r2 - r1)*100
  echo "duty_pct = $&duty"
else
  let nfail = nfail + 1
end
let dly0_ok = (tin0 gt 0) & (tout0 gt tin0)
if dly0_ok
  let dly0_ps = (tout0 - tin0)*1e12
  echo "delay_ps = $&dly0_ps"
else
  let nfail = nfail + 1
end
if (dp1 > 0) & (dp2 > dp1)
  let div_ratio = (dp2 - dp1)*2.4e9
  echo "div_first_cell_ratio = $&div_ratio"
else
  let nfail = nfail + 1
end
* each tran makes a new plot, so carry the figures over as variables
set half_v = $&half
set rail_v = $&rail
set vdd0_v = $&vdd0
set dly0_v = -1
if dly0_ok
  set dly0_v = $&dly0_ps
end

* static step, vdd + 50 mV, delay to the same clk_out threshold
let vdd1 = vdd0 + 0.05
alter vsup dc = $&vdd1
tran 2p 20n
let rail1 = -1
meas tran rail1 avg v(xo.rail) from=10n to=20n
let vdiff = v(inp) - v(inn)
let tin1 = -1
let tout1 = -1
meas tran tin1 when vdiff=0 rise=1 from=15n
meas tran tout1 when v(clk_out)=$half_v rise=1 from=$&tin1
if (tin1 > 0) & (tout1 > tin1) & ($dly0_v > 0) & (rail1 > 0)
  let sens_static = ((tout1 - tin1)*1e12 - $dly0_v)/0.05
  let rail_step = (rail1 - $rail_v)/0.05
  echo "delay_static_ps_per_v = $&sens_static"
  echo "rail_static_v_per_v = $&rail_step"
else
  let nfail = nfail + 1
end
alter vsup dc = $vdd0_v

* 10 mV peak-peak ripple at 10 MHz
alter @vrip[sin] = [ 0 5m 10meg ]
tran 2p 130n
let rail_hi = -1
let rail_lo = -1
meas tran rail_hi avg v(xo.rail) from=123.96n to=126.04n
meas tran rail_lo avg v(xo.rail) from=73.96n to=76.04n
let vdiff = v(inp) - v(inn)
* delay of each edge over one ripple period, and its 10 MHz component by a sine and cosine fit
let dmax = 0
let dmin = 1
let ssum = 0
let csum = 0
let nbad = 0
let k = 1
while k < 241
  let tin = -1
  let tout = -1
  meas tran tin when vdiff=0 rise=$&k from=25n
  meas tran tout when v(clk_out)=$half_v rise=1 from=$&tin
  if (tin > 0) & (tout > tin)
    let d = tout - tin
    if d > dmax
      let dmax = d
    end
    if d < dmin
      let dmin = d
    end
    let ssum = ssum + d*sin(2*pi*10e6*tin)
    let csum = csum + d*cos(2*pi*10e6*tin)
  else
    let nbad = nbad + 1
  end
  let k = k + 1
end
if (nbad = 0) & (rail_hi > 0) & (rail_lo > 0)
  let nedge = k - 1
  let fit_pp_ps = 4/nedge*sqrt(ssum^2 + csum^2)*1e12
  let spread_ps = (dmax - dmin)*1e12
  let ripple_ps_per_v = fit_pp_ps/0.01
  let rejection = db(abs(rail_hi - rail_lo)/0.01)
  echo "rail_ripple_gain_10mhz_db = $&rejection"
  echo "ripple_delay_pp_ps = $&fit_pp_ps"
  echo "ripple_delay_spread_ps = $&spread_ps"
  echo "delay_ripple_ps_per_v = $&ripple_ps_per_v"
else
  echo "out_buffer: $&nbad ripple-run edges not found"
  let nfail = nfail + 1
end

* off
alter @vrip[sin] = [ 0 0 10meg ]
alter ven dc = 0
op
let ioff = i(vmbuf)*1e9
echo "supply_off_na = $&ioff"

if nfail > 0
  echo "out_buffer: $&nfail measures failed"
  quit 3
end
.endc
.end
