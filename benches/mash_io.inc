* MASH 1-1-1 in d_cosim with kit output flops
* The deck includes the sky130_fd_sc_hd cell netlist and sets the parameter vdd.

.subckt mash_io div_clk rst_n p0 p1 p2 p3 vdd vss

* clock and reset into the digital domain
aclock_in [div_clk rst_n] [clock_d reset_d] mash_adc
.model mash_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* modulator under Icarus
* The 0.4 ns output delay moves D well clear of the output flops' hold window
* and leaves 9.5 ns of setup, so the flops register p one cycle later.
* d_cosim vectors run MSB first, so p3 leads the output list.
amodulator [clock_d reset_d] [p3_d p2_d p1_d p0_d] mash_vlog
.model mash_vlog d_cosim simulation="ivlng" sim_args=["@VVP@"] delay=0.4n

* back to voltages
adata_out [p3_d p2_d p1_d p0_d] [d3 d2 d1 d0] mash_dac
.model mash_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* output flops, reset with the modulator so p is 0 with div_clk stopped
xflop0 div_clk d0 rst_n vss vss vdd vdd p0 sky130_fd_sc_hd__dfrtp_1
xflop1 div_clk d1 rst_n vss vss vdd vdd p1 sky130_fd_sc_hd__dfrtp_1
xflop2 div_clk d2 rst_n vss vss vdd vdd p2 sky130_fd_sc_hd__dfrtp_1
xflop3 div_clk d3 rst_n vss vss vdd vdd p3 sky130_fd_sc_hd__dfrtp_1

* wire estimates
cwire_clock div_clk vss 4f
cwire_reset rst_n vss 4f

.ends
