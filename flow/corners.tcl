# Worst setup and hold slack of the routed testctl at each corner
set results $::env(FLOW_RESULTS)
set kit_lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

define_corners slow fast
read_liberty -corner slow $kit_lib/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $kit_lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# commit path through the counter's clear
report_checks -path_delay min -through [get_nets count_clear_n] -to [get_clocks csn] \
    -format full_clock_expanded -fields {slew cap}

foreach corner {slow fast} {
    set path [find_timing_paths -path_delay min -through [get_nets count_clear_n] \
        -to [get_clocks csn] -corner $corner]
    if {[llength $path] != 1} {
        error "no timed path from the counter's clear into the commit register at $corner"
    }
    puts "commit path hold slack at $corner: [get_property $path slack] ns"
}

foreach corner {slow fast} {
    puts "corner $corner setup_slack_ns = [sta::worst_slack -corner $corner -max]"
    puts "corner $corner hold_slack_ns = [sta::worst_slack -corner $corner -min]"
}
