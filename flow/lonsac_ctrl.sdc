# lonsac_ctrl constraints

source /opt/signoff/sdc.tcl

# clocks
create_clock -name ref_clk -period 10.0 [get_ports ref_clk]

# The band search runs the divider at 16 on the top band, div_clk's fastest. The top band reaches
# 2.656 GHz at the fast crossing fast_hot_1v71 and 2.665 GHz at ss_passives_low (VCO bench at
# commit e4ca415, README section Crossings), so the period is that of 2.7 GHz / 16.
create_clock -name div_clk -period 5.926 [get_ports div_clk]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The domains meet only through two-flop synchronisers (Gray count, trim toggles, the MASH's order
# select, the release of both div_clk resets) and through the word, which is taken while the MASH
# is held in reset and holds still while it runs.
set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks div_clk]

# on-chip variation
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# drive and load
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

# Port budgets, 30% of the period each side, from the mean clock arrival at the registers.
set outside_ref [at_mean_arrival ref_clk]
set outside_div [at_mean_arrival div_clk]

set bus_inputs [get_ports {rst_n psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay {*}$outside_ref -max 3.0 $bus_inputs
set_input_delay {*}$outside_ref -min 0.0 $bus_inputs

# The PFD's flags change after the rising reference edge and hold until the next one. The pump
# bench on the schematic (commit 7eeb78f) measured the longest change after the edge at ss, 3.21 ns
# for late and 2.83 ns for wide (2.27 and 1.95 ns at tt, 1.60 and 1.41 ns at ff).
set_input_delay {*}$outside_ref -max 3.3 [get_ports late]
set_input_delay {*}$outside_ref -max 2.9 [get_ports wide]
set_input_delay {*}$outside_ref -min 0.0 [get_ports {late wide}]

# The window comparators are asynchronous and pass two flops, so only their setup bound is kept.
set_input_delay {*}$outside_ref 0.0 [get_ports {vt_low vt_high}]
set_false_path -hold -from [get_ports {vt_low vt_high}]

set ref_outputs [get_ports {prdata[*] pready pslverr en hold band[*] icp[*] locked}]
set_output_delay {*}$outside_ref -max 3.0 $ref_outputs
set_output_delay {*}$outside_ref -min 0.0 $ref_outputs
set_output_delay {*}$outside_div -max 1.8 [get_ports {p[*]}]
set_output_delay {*}$outside_div -min 0.0 [get_ports {p[*]}]
