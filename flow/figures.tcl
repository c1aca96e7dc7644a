# Figures of the routed neuron_ctrl, run by `make run` inside ORFS

set results $::env(RESULTS_DIR)

# slack at the flow's slow and fast corners, power at typical
define_corners slow fast typical
foreach corner {slow fast} {
    foreach lib $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $lib
    }
}
read_liberty -corner typical $::env(TYPICAL_LIB_FILE)

read_db $results/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# timing
report_checks -path_delay min_max -format full_clock_expanded -fields {slew cap fanout} -digits 3
set setup {}
set hold {}
foreach corner {slow fast} {
    lappend setup [sta::worst_slack -max -corner $corner]
    lappend hold [sta::worst_slack -min -corner $corner]
}
set setup [tcl::mathfunc::min {*}$setup]
set hold [tcl::mathfunc::min {*}$hold]
foreach slack [list $setup $hold] {
    if {abs($slack) > 1e6} { error "no constrained path: worst slack $slack" }
}
puts [format "figure setup_slack_ns %.4f" $setup]
puts [format "figure hold_slack_ns %.4f" $hold]

# Power at 5 MHz assumes spike_latch toggles in one cycle of ten, which is
# above the firing rate of a working neuron, and a static rst_n. Every other
# node takes the activity propagated from these and from the registers.
set_power_activity -input -activity 0.1
set_power_activity -input_ports rst_n -activity 0 -duty 1
report_power -corner typical -digits 6 > $results/power.rpt
set report [read [open $results/power.rpt]]
puts $report
if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $report -> total]} {
    error "no total in report_power"
}
puts [format "figure power_uw %.4f" [expr {$total * 1e6}]]

# cells without fill, decap and taps
set cells 0
set area 0.0
set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[regexp {__(fill|decap|tapvpwrvgnd)} [$master getName]]} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set die [$block getDieArea]
puts "figure cells $cells"
puts "figure flip_flops [llength [all_registers -cells -edge_triggered]]"
puts [format "figure cell_area_um2 %.1f" $area]
puts [format "figure die_area_um2 %.1f" [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]]
