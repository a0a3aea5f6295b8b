# ============================================================================
# test_flow.tcl  -  unit tests of the flow report reading
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench flow.tcl]

set cases [file join $here cases]
set slow_worse [flow::read_text [file join $cases flow_report_slow_worse.rpt]]
set fast_worse [flow::read_text [file join $cases flow_report_fast_worse.rpt]]
set route_log  [flow::read_text [file join $cases flow_route.log]]

proc near {a b {tolerance 1e-9}} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

test report-known {slack, power, cells and area of one report} -body {
    set report [flow::parse_report $slow_worse]
    list [dict get $report slow setup slack] [dict get $report slow hold slack] \
        [dict get $report fast setup slack] [dict get $report fast hold slack] \
        [near [dict get $report power_mw] 0.63974] [near [dict get $report power_still_mw] 0.26085] \
        [dict get $report cells] [dict get $report area_um2]
} -result {1.3733 0.0857 3.2280 0.1189 1 1 270 2867.75}

test report-endpoints {the worst row of each kind names its endpoint} -body {
    set report [flow::parse_report $slow_worse]
    list [dict get $report slow setup endpoint] [dict get $report fast hold endpoint]
} -result {monitor_clear {vc_high_sampled$_DFF_PN0_/RESET_B}}

test report-groups {each path group keeps its own worst row} -body {
    set report [flow::parse_report $slow_worse]
    list [dict keys [dict get $report groups slow hold]] \
        [dict get $report groups slow hold core_capture slack] \
        [dict get $report groups fast setup clk_logic endpoint]
} -result {{asynchronous clk_logic core_capture} 5.9488 {registers.reg_rdata[3]$_DFFE_PN0P_/D}}

# ----------------------------------------------------------------------------
# Worst of the corners
# ----------------------------------------------------------------------------

test worst-slow {slow worse in setup and hold} -body {
    set report [flow::parse_report $slow_worse]
    list [flow::worst $report setup] [flow::worst $report hold]
} -result {{1.3733 slow monitor_clear} {0.0857 slow {registers.restart$_DFF_PN0_/RESET_B}}}

test worst-fast {fast worse in setup and hold, a violated hold read as negative} -body {
    set report [flow::parse_report $fast_worse]
    list [flow::worst $report setup] [flow::worst $report hold] [near [dict get $report power_mw] 0.9001] \
        [near [dict get $report power_still_mw] 0.3]
} -result {{1.2600 fast line_en} {-0.0420 fast {vc_high_sampled$_DFF_PN0_/RESET_B}} 1 1}

# ----------------------------------------------------------------------------
# Broken reports
# ----------------------------------------------------------------------------

test report-missing {a missing report fails} -body {
    flow::read_text [file join $cases flow_report_absent.rpt]
} -returnCodes error -match glob -result {no report at *}

test report-garbled {a row with a missing column fails} -body {
    flow::parse_report [flow::read_text [file join $cases flow_report_garbled.rpt]]
} -returnCodes error -match glob -result {unreadable endpoint row: monitor_clear*}

test report-truncated {a report cut before its end fails} -body {
    flow::parse_report [string range $slow_worse 0 [string first "power typical" $slow_worse]-1]
} -returnCodes error -result {the report ends before its end line}

test report-empty {an empty report fails} -body {
    flow::parse_report ""
} -returnCodes error -result {not a flow report of dll_ctrl}

test report-no-fast {a report without the fast corner fails} -body {
    set cut [string first "scene fast" $slow_worse]
    set power [string first "power typical" $slow_worse]
    flow::parse_report [string replace $slow_worse $cut $power-1]
} -returnCodes error -result {no setup paths at the fast corner}

test report-no-paths {a corner whose checks found no paths fails} -body {
    flow::parse_report [string map {"min_delay/hold group asynchronous" "No paths found."} $slow_worse]
} -returnCodes error -result {row outside a path group: No paths found.}

test report-swapped {required and actual swapped in a row fails} -body {
    flow::parse_report [string map {"4.2000    2.8267    1.3733" "2.8267    4.2000    1.3733"} $slow_worse]
} -returnCodes error -match glob -result {slack 1.3733 of monitor_clear disagrees*}

test report-sign {a positive slack marked violated fails} -body {
    flow::parse_report [string map {"1.3733 (MET)" "1.3733 (VIOLATED)"} $slow_worse]
} -returnCodes error -result {slack 1.3733 of monitor_clear is marked VIOLATED}

test report-power-corner {power at another library fails} -body {
    flow::parse_report [string map {"power typical" "power slow"} $slow_worse]
} -returnCodes error -result {power at the slow library instead of the typical one}

test report-power-total {a power total that does not add up fails} -body {
    flow::parse_report [string map {"6.3974e-04 100.0%" "3.1987e-04 100.0%"} $slow_worse]
} -returnCodes error -result {power total 3.1987e-04 W does not add up}

test report-no-still {a report without the power of still inputs fails} -body {
    set cut [string first "power typical inputs_still" $slow_worse]
    flow::parse_report [string replace $slow_worse $cut [string first "cells 270" $slow_worse]-1]
} -returnCodes error -result {the report has no single power total for power_still_mw}

test report-power-twice {a power section given twice fails} -body {
    flow::parse_report [string map {"power typical inputs_still" "power typical"} $slow_worse]
} -returnCodes error -result {two 'power typical' sections}

test report-no-cells {a report without its cell count fails} -body {
    flow::parse_report [string map {"cells 270\n" ""} $slow_worse]
} -returnCodes error -result {the report gives no cells}

# ----------------------------------------------------------------------------
# Router log
# ----------------------------------------------------------------------------

test route-known {the last count of the router is read} -body {
    flow::route_violations $route_log
} -result 0

test route-last {a last count of 3 after a 0 is read as 3} -body {
    flow::route_violations [string map {"Number of violations = 0." "Number of violations = 3."} $route_log]
} -result 3

test route-unfinished {a log cut before the end of routing fails} -body {
    flow::route_violations [string range $route_log 0 [string first "\[INFO DRT-0198\]" $route_log]-1]
} -returnCodes error -result {the router log ends before detailed routing completed}

test route-no-count {a log without a count fails} -body {
    flow::route_violations [regsub -all -line {^\[INFO DRT-0199\].*$} $route_log ""]
} -returnCodes error -result {the router log holds no violation count}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
if {$failed > 0} {
    exit 1
}
