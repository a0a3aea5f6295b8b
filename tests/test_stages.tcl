# ============================================================================
# test_stages.tcl  -  unit tests of the drawn line spacing bench
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench stages.tcl]

set period 1.25e-9

proc rounded {values {digits 3}} {
    return [lmap value $values {format %.${digits}f $value}]
}

proc picoseconds {values} {
    return [lmap value $values {format %.2f [expr {$value * 1e12}]}]
}

# Falling edges of three cycles, 1.25 ns apart, with spacings of 300, 310,
# 320 and 320 ps from s0 at 9.0, 10.25 and 11.5 ns.
proc cycle_edges {} {
    set edges {}
    foreach offset {0 300e-12 610e-12 930e-12 1250e-12} {
        lappend edges [lmap start {9.0e-9 10.25e-9 11.5e-9} {expr {$start + $offset}}]
    }
    return $edges
}

# ----------------------------------------------------------------------------
# Following an edge
# ----------------------------------------------------------------------------

test follow-known {an edge is followed from the first s0 edge after start} -body {
    picoseconds [stages::follow [cycle_edges] 10e-9]
} -result {10250.00 10550.00 10860.00 11180.00 11500.00}

test follow-at-start {an s0 edge exactly at start is taken} -body {
    picoseconds [stages::follow [cycle_edges] 9.0e-9]
} -result {9000.00 9300.00 9610.00 9930.00 10250.00}

test follow-spacings {spacings of the followed edge, unequal and in order} -body {
    picoseconds [stages::spacings [stages::follow [cycle_edges] 10e-9]]
} -result {300.00 310.00 320.00 320.00}

test follow-next-cycle {a tap edge ahead of s0 is skipped for the one after it} -body {
    set edges [cycle_edges]
    lset edges 1 0 10.2e-9
    lset edges 1 1 10.6e-9
    picoseconds [stages::spacings [stages::follow $edges 10e-9]]
} -result {350.00 260.00 320.00 320.00}

test follow-missing {a node with no edge after the one before fails} -body {
    set edges [cycle_edges]
    lset edges 3 [lrange [lindex $edges 3] 0 1]
    stages::follow $edges 11e-9
} -returnCodes error -match glob -result {no tap270 edge after *}

test follow-no-s0 {no s0 edge after start fails} -body {
    stages::follow [cycle_edges] 12e-9
} -returnCodes error -match glob -result {no s0 edge after 12.0000 ns}

test follow-garbled {a non-numeric edge fails} -body {
    set edges [cycle_edges]
    lset edges 2 1 1O.86e-9
    stages::follow $edges 10e-9
} -returnCodes error -match glob -result {*of tap180 is not a number}

test follow-four-nodes {edges of four nodes fail} -body {
    stages::follow [lrange [cycle_edges] 0 3] 10e-9
} -returnCodes error -match glob -result {expected edges of 5 nodes*}

test spacings-count {four edge times fail} -body {
    stages::spacings {1e-9 2e-9 3e-9 4e-9}
} -returnCodes error -match glob -result {expected five edge times*}

# ----------------------------------------------------------------------------
# Period check and degrees
# ----------------------------------------------------------------------------

test period-sum {the check returns the sum of the spacings} -body {
    format %.2f [expr {[measure::check_spacings {300e-12 310e-12 320e-12 320e-12} $period 0.02] * 1e12}]
} -result {1250.00}

test period-limit {sums 1.5 % off pass and 3 % off fail, long and short} -body {
    set results {}
    foreach spacing {317.19e-12 307.81e-12 321.88e-12 303.13e-12} {
        lappend results [catch {measure::check_spacings [lrepeat 4 $spacing] $period 0.02}]
    }
    set results
} -result {0 0 1 1}

test period-extra {a tap0 edge one period late (edges paired wrongly) fails} -body {
    measure::check_spacings {300e-12 310e-12 320e-12 1570e-12} $period 0.02
} -returnCodes error -match glob -result {spacings add up to 2500.00 ps, not one period*}

test period-rising {a rising sum 4 % short passes the pairing limit, 30 % off fails either way} -body {
    set results {}
    foreach spacing {300.0e-12 218.75e-12 406.25e-12} {
        lappend results [catch {measure::check_spacings [lrepeat 4 $spacing] $period 0.25}]
    }
    lappend results [catch {measure::check_spacings [lrepeat 4 300.0e-12] $period 0.02}]
} -result {0 1 1 1}

test period-rising-limit {sums 24 % off pass and 26 % off fail, long and short} -body {
    set results {}
    foreach spacing {387.5e-12 237.5e-12 393.75e-12 231.25e-12} {
        lappend results [catch {measure::check_spacings [lrepeat 4 $spacing] $period 0.25}]
    }
    set results
} -result {0 0 1 1}

test period-rising-extra {a rising tap0 edge one period late fails the pairing limit} -body {
    measure::check_spacings {290e-12 300e-12 305e-12 1555e-12} $period 0.25
} -returnCodes error -match glob -result {spacings add up to 2450.00 ps, not one period (1250.00 ps) within 25 %}

test period-rising-negative {a negative rising spacing fails} -body {
    measure::check_spacings {300e-12 -10e-12 610e-12 300e-12} $period 0.25
} -returnCodes error -match glob -result {*not a positive number*}

test period-three {three spacings fail} -body {
    measure::check_spacings {400e-12 430e-12 420e-12} $period 0.02
} -returnCodes error -match glob -result {*four spacings*}

test period-negative {a negative spacing fails} -body {
    measure::check_spacings {-300e-12 610e-12 620e-12 320e-12} $period 0.02
} -returnCodes error -match glob -result {*not a positive number*}

test period-garbled {a non-numeric spacing fails} -body {
    measure::check_spacings {300e-12 3l0e-12 320e-12 320e-12} $period 0.02
} -returnCodes error -match glob -result {*not a positive number*}

test degrees-known {spacings of 300, 325, 310 and 315 ps at 800 MHz} -body {
    rounded [measure::spacing_degrees {300e-12 325e-12 310e-12 315e-12} $period]
} -result {86.400 93.600 89.280 90.720}

test degrees-other-period {the period scales the degrees} -body {
    rounded [measure::spacing_degrees {600e-12 650e-12 620e-12 630e-12} 2.5e-9]
} -result {86.400 93.600 89.280 90.720}

test degrees-garbled {a non-numeric spacing fails} -body {
    measure::spacing_degrees {300e-12 32S e-12 310e-12} $period
} -returnCodes error -match glob -result {*is not a number}

test degrees-period {a zero period fails} -body {
    measure::spacing_degrees {300e-12 325e-12 310e-12 315e-12} 0
} -returnCodes error -match glob -result {*not a positive number}

# ----------------------------------------------------------------------------
# Worst spacing
# ----------------------------------------------------------------------------

test error-known {the worst of one list} -body {
    format %.3f [stages::spacing_error {86.4 93.6 89.28 90.72}]
} -result {3.600}

test error-short-worst {a short spacing worse than a long one, in both orders} -body {
    list [format %.2f [stages::spacing_error {85.0 94.0 90.5 90.5}]] \
        [format %.2f [stages::spacing_error {90.5 90.5 94.0 85.0}]]
} -result {5.00 5.00}

test error-long-worst {a long spacing worse than a short one, in both orders} -body {
    list [format %.2f [stages::spacing_error {86.5 94.5 89.5 89.5}]] \
        [format %.2f [stages::spacing_error {89.5 89.5 94.5 86.5}]]
} -result {4.50 4.50}

test error-first-list {the worst spacing first in the list} -body {
    format %.2f [stages::spacing_error {96.25 90.1 88.0 85.65}]
} -result {6.25}

test error-three {three spacings fail} -body {
    stages::spacing_error {86.4 93.6 89.28}
} -returnCodes error -match glob -result {expected four spacings to judge, got 3}

test error-two-lists {falling and rising lists passed together fail} -body {
    stages::spacing_error {92.82 89.40 88.13 89.65} {86.90 87.37 85.94 85.63}
} -returnCodes error -match glob -result {wrong # args*}

test error-empty {no spacing fails} -body {
    stages::spacing_error {}
} -returnCodes error -match glob -result {expected four spacings to judge, got 0}

test error-garbled {a non-numeric angle fails} -body {
    stages::spacing_error {90.1 9O.2 89.7 90.0}
} -returnCodes error -match glob -result {*is not a number}

# ----------------------------------------------------------------------------
# Judging a run
# ----------------------------------------------------------------------------

# Falling spacings of 87.12, 90.72, 92.16 and 90.00 degrees, worst 2.88;
# rising ones of 86.40, 87.12, 86.40 and 85.68 degrees (1200 ps), worst 4.32.
proc run_result {{fall {302.5e-12 315e-12 320e-12 312.5e-12}} {rise {300e-12 302.5e-12 300e-12 297.5e-12}}} {
    return [dict create fall [dict create spacings $fall] rise [dict create spacings $rise]]
}

test judge-falling {only the falling spacings are judged, the rising ones worse} -body {
    format %.3f [stages::judge [run_result] $period]
} -result {2.880}

test judge-falling-worse {falling spacings worse than the rising ones, in both orders} -body {
    list [format %.3f [stages::judge [run_result {285e-12 320e-12 322.5e-12 322.5e-12}] $period]] \
        [format %.3f [stages::judge [run_result {322.5e-12 322.5e-12 320e-12 285e-12}] $period]]
} -result {7.920 7.920}

test judge-rising-order {the rising spacings do not move the figure, in either order} -body {
    list [format %.3f [stages::judge [run_result {302.5e-12 315e-12 320e-12 312.5e-12} {250e-12 330e-12 310e-12 310e-12}] $period]] \
        [format %.3f [stages::judge [run_result {302.5e-12 315e-12 320e-12 312.5e-12} {310e-12 310e-12 330e-12 250e-12}] $period]]
} -result {2.880 2.880}

test judge-falling-sum {a falling sum 3 % short fails} -body {
    stages::judge [run_result {300e-12 300e-12 303e-12 309.5e-12}] $period
} -returnCodes error -match glob -result {falling s0 edges: spacings add up to 1212.50 ps*within 2 %}

test judge-rising-pairing {a rising tap0 edge one period late fails} -body {
    stages::judge [run_result [lrepeat 4 312.5e-12] {300e-12 302.5e-12 300e-12 1547.5e-12}] $period
} -returnCodes error -match glob -result {rising s0 edges: spacings add up to 2450.00 ps*within 25 %}

test judge-rising-negative {a negative rising spacing fails} -body {
    stages::judge [run_result [lrepeat 4 312.5e-12] {300e-12 -5e-12 605e-12 300e-12}] $period
} -returnCodes error -match glob -result {rising s0 edges:*not a positive number*}

test judge-rising-missing {a run without rising edges fails} -body {
    stages::judge [dict create fall [dict create spacings [lrepeat 4 312.5e-12]]] $period
} -returnCodes error -match glob -result {*rise*}

test judge-falling-garbled {a garbled falling spacing fails} -body {
    stages::judge [run_result {302.5e-12 3l5e-12 320e-12 312.5e-12}] $period
} -returnCodes error -match glob -result {falling s0 edges:*not a positive number*}

# ----------------------------------------------------------------------------
# Settling and averages
# ----------------------------------------------------------------------------

test settled-limit {delays 0.1 ps apart settle, 0.3 ps either way do not} -body {
    list [stages::settled 1250.0e-12 1250.1e-12 0.2e-12] \
        [stages::settled 1250.0e-12 1250.3e-12 0.2e-12] \
        [stages::settled 1250.3e-12 1250.0e-12 0.2e-12]
} -result {1 0 0}

test mean-ramp {the mean of a ramp over an inner window} -body {
    format %.4f [stages::window_mean {0 1e-9 2e-9} {0.0 1.0 2.0} 0.25e-9 0.75e-9]
} -result {0.5000}

test mean-uneven {the mean weighs samples by time, not by count} -body {
    format %.4f [stages::window_mean {0 0.1e-9 0.2e-9 2e-9} {0.8 0.8 0.9 0.9} 0 2e-9]
} -result {0.8925}

test mean-outside {a window past the waveform fails} -body {
    stages::window_mean {0 1e-9 2e-9} {0.0 1.0 2.0} 1e-9 3e-9
} -returnCodes error -match glob -result {*outside the waveform}

test mean-empty {an empty window fails} -body {
    stages::window_mean {0 1e-9 2e-9} {0.0 1.0 2.0} 1e-9 1e-9
} -returnCodes error -match glob -result {*window is empty}

# ----------------------------------------------------------------------------
# Current search
# ----------------------------------------------------------------------------

# A line whose delay is 100 ps plus 1.15 ns at 36 uA, going with 1/I, so
# one period needs exactly 36 uA.
proc line_delay {current} {
    return [dict create delay [expr {100e-12 + 1.15e-9 * 36e-6 / $current}] tag line]
}

proc stepped_delay {current} {
    return [dict create delay [expr {$current > 36e-6 ? 1.2e-9 : 1.3e-9}]]
}

test next-one-run {one run scales the current by its delay over the period} -body {
    format %.4f [expr {[stages::next_current {{40e-6 -125e-12}} $period] * 1e6}]
} -result {36.0000}

test next-secant {two runs on a line exact in 1/I give its answer} -body {
    set points [list [list 40e-6 [expr {[dict get [line_delay 40e-6] delay] - $period}]] \
                    [list 30e-6 [expr {[dict get [line_delay 30e-6] delay] - $period}]]]
    format %.4f [expr {[stages::next_current $points $period] * 1e6}]
} -result {36.0000}

test next-bracket {a secant outside the bracket is replaced by its middle} -body {
    format %.4f [expr {[stages::next_current {{30e-6 50e-12} {40e-6 -100e-12} {38e-6 -99e-12}} $period] * 1e6}]
} -result {33.5294}

test next-limit {without a bracket the current moves by at most a factor of two} -body {
    list [format %.4f [expr {[stages::next_current {{40e-6 -1000e-12}} $period] * 1e6}]] \
        [format %.4f [expr {[stages::next_current {{40e-6 2500e-12}} $period] * 1e6}]]
} -result {20.0000 80.0000}

test next-garbled {a run without a positive current fails} -body {
    stages::next_current {{0 -100e-12}} $period
} -returnCodes error -match glob -result {*not a positive current*}

test next-none {no run fails} -body {
    stages::next_current {} $period
} -returnCodes error -match glob -result {no run*}

test search-converges {the search finds 36 uA within 0.5 ps and keeps the run's figures} -body {
    set result [stages::search line_delay $period 40e-6 0.5e-12 8]
    list [format %.3f [expr {[dict get $result current] * 1e6}]] \
        [expr {abs([dict get $result delay] - $period) <= 0.5e-12}] \
        [expr {[dict get $result runs] <= 4}] [dict get $result tag]
} -output {search run 1: 40.0000 uA*} -match glob -result {36.0?? 1 1 line}

test search-first-hit {a first run inside the tolerance ends the search} -body {
    dict get [stages::search line_delay $period 36e-6 0.5e-12 8] runs
} -output {*search run 1:*} -match glob -result 1

test search-no-convergence {a delay that jumps past one period fails after max_runs} -body {
    stages::search stepped_delay $period 40e-6 0.5e-12 8
} -output {*search run 8:*} -returnCodes error -match glob -result {*did not converge in 8 runs*}

test search-failed-run {a run that fails stops the search} -body {
    stages::search {apply {{current} {error "no tap0 edge after 13.0000 ns"}}} $period 40e-6 0.5e-12 8
} -returnCodes error -result {no tap0 edge after 13.0000 ns}

# ----------------------------------------------------------------------------
# Deck includes
# ----------------------------------------------------------------------------

test cells-extracted {a netlist of the line alone gets both buffers} -body {
    stages::missing_cells "* dll_tap_buffer loads each tap\n.subckt dll_delay_line in en s0 tap90 tap180 tap270 tap0 vbn vbp vdd vss\n.ends"
} -result {dll_input_buffer dll_tap_buffer}

test cells-hand {the hand-run cell list already includes both} -body {
    stages::missing_cells ".include /work/spice/dll_input_buffer.spice\n.include /work/spice/dll_tap_buffer.spice"
} -result {}

test cells-defined {a netlist that defines the tap buffer keeps it} -body {
    stages::missing_cells ".SUBCKT dll_tap_buffer in out vdd vss\n.ends"
} -result {dll_input_buffer}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
if {$failed > 0} {
    exit 1
}
