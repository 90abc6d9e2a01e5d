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

foreach corner {slow fast} {
    puts "corner $corner setup_slack_ns = [sta::worst_slack -corner $corner -max]"
    puts "corner $corner hold_slack_ns = [sta::worst_slack -corner $corner -min]"
}
