# Derated timing and antennas of the routed search logic
set results $::env(FLOW_RESULTS)
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# load both corners and the final layout
define_corners slow fast
read_liberty -corner slow $liberty/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

# constraints as built, with the 5% derate on cells and nets
set ::clock_tree_built 1
read_sdc $::env(SEARCH_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# worst slack at each corner
foreach corner {slow fast} {
    puts "setup_slack_ns_$corner = [format %.4f [sta::worst_slack -max -corner $corner]]"
    puts "hold_slack_ns_$corner = [format %.4f [sta::worst_slack -min -corner $corner]]"
}

# antennas of the final design
check_antennas -verbose

# cells and area, leaving out taps, fill and decaps
set cells 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {[regexp {tapvpwrvgnd|__fill_|__decap_} [$master getName]]} {
        continue
    }
    incr cells
    set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
puts "cells = $cells"
puts "area_um2 = [format %.1f $area]"
