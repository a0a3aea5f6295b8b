# ============================================================================
# report.tcl  -  slack, power and size of the routed dll_ctrl
# ============================================================================

set results $env(FLOW_RESULTS)
set report  $env(FLOW_REPORT)
set sdc     $env(FLOW_SDC)
set kit_lib [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]

proc note {text} {
    set handle [open $::report a]
    puts $handle $text
    close $handle
}

# ----------------------------------------------------------------------------
# Design and corners
# ----------------------------------------------------------------------------

# The flow's own slow and fast libraries, and the typical one for power
set libraries {
    slow    sky130_fd_sc_hd__ss_100C_1v60.lib
    fast    sky130_fd_sc_hd__ff_n40C_1v95.lib
    typical sky130_fd_sc_hd__tt_025C_1v80.lib
}

define_corners {*}[dict keys $libraries]
dict for {corner library} $libraries {
    read_liberty -corner $corner [file join $kit_lib $library]
}
read_db [file join $results 6_final.odb]
read_sdc $sdc
set_propagated_clock [get_clocks clk_logic]

# OpenRCX's one extraction of the routed nets serves every corner
foreach corner [dict keys $libraries] {
    read_spef -corner $corner [file join $results 6_final.spef]
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

file delete -force $report
note "flow report of dll_ctrl"

foreach corner {slow fast} {
    note "scene $corner"
    report_checks -path_delay min_max -scenes $corner -format end -digits 4 >> $report
}

# Power at 100 MHz with OpenSTA's default activity (0.1 transitions a clock
# cycle on every input, propagated through the logic), then with every input
# but the clock still, as in lock
note "power typical"
report_power -scene typical -digits 4 >> $report

note "power typical inputs_still"
set_power_activity -input -activity 0
set_power_activity -input_ports [get_ports clk] -activity 2 -duty 0.5
report_power -scene typical -digits 4 >> $report

# Standard cells without fill and well taps
set cells 0
set area 0.0
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getType] eq "CORE"} {
        incr cells
        set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
    }
}
note "cells $cells"
note [format "area_um2 %.2f" $area]
note "end"
