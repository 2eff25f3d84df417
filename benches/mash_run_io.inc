* MASH 1-1-1 in d_cosim with kit output flops, held at its preset until run rises
* The deck includes the sky130_fd_sc_hd cell netlist and sets the parameter vdd.

.subckt mash_run_io div_clk run p0 p1 p2 p3 vdd vss

aclock_in [div_clk run] [clock_d run_d] mash_run_adc
.model mash_run_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* as in mash_io, 0.4 ns keeps D clear of the flops' hold window
amodulator [clock_d run_d] [p3_d p2_d p1_d p0_d] mash_run_vlog
.model mash_run_vlog d_cosim simulation="ivlng" sim_args=["@VVP@"] delay=0.4n

adata_out [p3_d p2_d p1_d p0_d] [d3 d2 d1 d0] mash_run_dac
.model mash_run_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* output flops, never reset here
xflop0 div_clk d0 vdd vss vss vdd vdd p0 sky130_fd_sc_hd__dfrtp_1
xflop1 div_clk d1 vdd vss vss vdd vdd p1 sky130_fd_sc_hd__dfrtp_1
xflop2 div_clk d2 vdd vss vss vdd vdd p2 sky130_fd_sc_hd__dfrtp_1
xflop3 div_clk d3 vdd vss vss vdd vdd p3 sky130_fd_sc_hd__dfrtp_1

* wire estimates
cwire_clock div_clk vss 4f
cwire_run run vss 4f

.ends
