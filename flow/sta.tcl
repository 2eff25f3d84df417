# the routed lonsac_ctrl at one Liberty corner, each part of the log under a '== name' line
read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_NETLIST)
link_design lonsac_ctrl
read_spef $::env(FLOW_SPEF)
set ::clock_tree_built 1
source $::env(FLOW_SDC)

puts "== check_setup"
check_setup -verbose

puts "== worst slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

puts "== worst paths"
report_checks -path_delay max -format full -digits 4
report_checks -path_delay min -format full -digits 4

# The derates as applied: one register path's arrival with them and without them.
set launches [all_registers -clock_pins]
set captures [all_registers -data_pins]
foreach side {max min} {
    set found [lindex [find_timing_paths -path_delay $side -from $launches -to $captures] 0]
    set from($side) [get_pins [get_full_name [get_property $found startpoint]]]
    set to($side) [get_pins [get_full_name [get_property $found endpoint]]]
    puts "== derated $side"
    report_checks -path_delay $side -from $from($side) -to $to($side) -format full -digits 7
}
unset_timing_derate
foreach side {max min} {
    puts "== underated $side"
    report_checks -path_delay $side -from $from($side) -to $to($side) -format full -digits 7
}
