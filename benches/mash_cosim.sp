MASH 1-1-1 in d_cosim driving kit flops, 2 us at 100 MHz

.include @HEADER@
.include @CELLS@
.include mash_io.inc

vsupply vdd 0 {vdd}

* 100 MHz reference through a source resistance and a kit inverter
vclock clock_source 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
rclock clock_source clock_gate 1k
xclock_driver clock_gate 0 0 vdd vdd div_clk sky130_fd_sc_hd__inv_2

* reset released after four cycles
vreset reset_source 0 pwl(0 0 40n 0 40.1n {vdd})
rreset reset_source reset_gate 1k
xreset_driver reset_gate 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1

xmash div_clk rst_n p0 p1 p2 p3 vdd 0 mash_io

* divider p inputs, one kit inverter each as the 2/3 cell's gate load
xload0 p0 0 0 vdd vdd load0 sky130_fd_sc_hd__inv_1
xload1 p1 0 0 vdd vdd load1 sky130_fd_sc_hd__inv_1
xload2 p2 0 0 vdd vdd load2 sky130_fd_sc_hd__inv_1
xload3 p3 0 0 vdd vdd load3 sky130_fd_sc_hd__inv_1
cwire0 p0 0 5f
cwire1 p1 0 5f
cwire2 p2 0 5f
cwire3 p3 0 5f

.control
set num_threads=1
option method=trap
tran 10p 2u 0 20p

let half = v(vdd)[0] / 2
let code = (v(p0) + 2 * v(p1) + 4 * v(p2) + 8 * v(p3)) / vdd
let failures = 0

* p held at 0 until the reset release reaches it
meas tran code_in_reset find code at=38n
if abs(code_in_reset) > 0.01
  let failures = failures + 1
end

* mean of 180 codes sampled mid-cycle, each at a clean logic level
* The carry sums telescope, so 180 cycles hold the mean within 4/180 of the word.
meas tran clock_edge when v(div_clk)=$&half rise=10
let sample_time = clock_edge + 5n
let code_sum = 0
let cycle = 0
while cycle < 180
  meas tran code_sample find code at=$&sample_time
  let code_level = floor(code_sample + 0.5)
  if abs(code_sample - code_level) > 0.1
    let failures = failures + 1
  end
  let code_sum = code_sum + code_level
  let sample_time = sample_time + 10n
  let cycle = cycle + 1
end
let mash_mean_p = code_sum / 180
let mash_mean_error = mash_mean_p - (@NF@ - 16)
if abs(mash_mean_error) > 4 / 180
  let failures = failures + 1
end

* clock-to-p from the rising clock edge before p0 and p1 transitions
meas tran first_edge when v(div_clk)=$&half rise=1
meas tran p0_rise when v(p0)=$&half rise=10
meas tran p0_fall when v(p0)=$&half fall=10
meas tran p1_rise when v(p1)=$&half rise=5
meas tran p1_fall when v(p1)=$&half fall=5
let crossings = vector(4)
let crossings[0] = p0_rise
let crossings[1] = p0_fall
let crossings[2] = p1_rise
let crossings[3] = p1_fall
let delays = (crossings - first_edge - 10n * floor((crossings - first_edge) / 10n)) * 1e9
let mash_clock_to_p_min_ns = vecmin(delays)
let mash_clock_to_p_max_ns = vecmax(delays)
if mash_clock_to_p_min_ns < 0.1 or mash_clock_to_p_max_ns > 1
  let failures = failures + 1
end

echo "mash_mean_p = $&mash_mean_p"
echo "mash_mean_error = $&mash_mean_error"
echo "mash_clock_to_p_min_ns = $&mash_clock_to_p_min_ns"
echo "mash_clock_to_p_max_ns = $&mash_clock_to_p_max_ns"
echo "mash_code_in_reset = $&code_in_reset"
echo "failures = $&failures"
rusage time
rusage trantime
if failures > 0
  echo "FAIL"
  quit 1
end
echo "PASS"
.endc

.end
