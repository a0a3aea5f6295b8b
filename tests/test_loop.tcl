# ============================================================================
# test_loop.tcl  -  unit tests of the loop bench measurements
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench loop.tcl]

proc near {a b {tolerance 1e-9}} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# First-order response from a jump of size jump to the level final.
proc first_order {jump final beta cycles} {
    set errors {}
    for {set n 0} {$n < $cycles} {incr n} {
        lappend errors [expr {$final + $jump * pow(1 - $beta, $n)}]
    }
    return $errors
}

# Loop whose delay follows Vc through a bias pole: the static delay v moves
# by -beta x each cycle and the delay x keeps the share pole of its state.
proc with_pole {jump final beta pole cycles} {
    set x $jump
    set v $jump
    set errors {}
    for {set n 0} {$n < $cycles} {incr n} {
        lappend errors [expr {$final + $x}]
        set v [expr {$v - $beta * $x}]
        set x [expr {$pole * $x + (1 - $pole) * $v}]
    }
    return $errors
}

set scratch [makeDirectory loop_scratch]

# ----------------------------------------------------------------------------
# Cycle bookkeeping
# ----------------------------------------------------------------------------

test count-between {edges are counted in the half-open interval} -body {
    list [loop::count_between {1 2 3 4} 1 3] [loop::count_between {1 2 3 4} 0 10] [loop::count_between {} 0 1]
} -result {2 4 0}

test first-last {the neighbours of a time are found on each side} -body {
    list [loop::first_after {1 2 3} 2] [loop::last_before {1 2 3} 2] [loop::first_after {1 2 3} 3] \
        [loop::last_before {1 2 3} 1] [loop::first_after {1 2 3} 0.5] [loop::last_before {1 2 3} 2.5]
} -result {3 1 {} {} 1 2}

test trace-one-period {edges a quarter period apart at each tap arrive one period on} -body {
    set ref {0 1 2 3}
    set taps [list {0.25 1.25 2.25 3.25} {0.5 1.5 2.5 3.5} {0.75 1.75 2.75 3.75} {1.0 2.0 3.0 4.0}]
    set arrivals [loop::trace_edges $ref $taps 1.0]
    list $arrivals [loop::traced_errors $ref $arrivals 1.0]
} -result {{1.0 2.0 3.0 4.0} {0.0 0.0 0.0 {}}}

test trace-short {a short line gives negative errors} -body {
    set ref {0 1 2}
    set taps [list {0.2 1.2 2.2} {0.4 1.4 2.4} {0.6 1.6 2.6} {0.9 1.9 2.9}]
    loop::traced_errors $ref [loop::trace_edges $ref $taps 1.0] 1.0
} -result {-0.09999999999999998 -0.10000000000000009 {}}

test trace-harmonic {a line on two periods reads one period late} -body {
    set ref {0 1 2 3 4}
    set taps [list {0.5 1.5 2.5 3.5 4.5} {1.0 2.0 3.0 4.0 5.0} {1.5 2.5 3.5 4.5 5.5} {2.0 3.0 4.0 5.0 6.0}]
    loop::traced_errors $ref [loop::trace_edges $ref $taps 1.0] 1.0
} -result {1.0 1.0 1.0 1.0 {}}

test trace-swallowed {an edge lost inside the line has no arrival} -body {
    set ref {0 1 2}
    set taps [list {0.25 1.25 2.25} {0.5 2.5} {0.75 2.75} {1.0 3.0}]
    loop::trace_edges $ref $taps 1.0
} -result {1.0 {} 3.0}

test trace-gap {a reference edge after the line was closed has no error} -body {
    loop::traced_errors {0 1 5 6} {0.9 1.9 5.9 6.9} 1.0
} -result {-0.09999999999999998 {} -0.09999999999999964 {}}

test step-index {the edge after which the period first changes} -body {
    list [loop::step_index {0 1.25 2.5 3.725 4.95} 1.25 -0.025] [loop::step_index {0 1.25 2.5 3.775} 1.25 0.025]
} -result {2 2}

test step-index-none {a steady clock has no step} -body {
    loop::step_index {0 1.25 2.5 3.75 5.0} 1.25 -0.025
} -result -1

test step-index-small {a jitter under half the step is no step} -body {
    loop::step_index {0 1.25 2.51 3.75} 1.25 -0.025
} -result -1

# ----------------------------------------------------------------------------
# Static error
# ----------------------------------------------------------------------------

test static-settled {a settled tail gives its level and no drift} -body {
    lassign [loop::static_error {-40 -30 -14 -14 -14 -14} 4] mean drift
    list [near $mean -14] [near $drift 0]
} -result {1 1}

test static-drift {a drifting tail gives the mean of its last cycles and the change between halves} -body {
    lassign [loop::static_error {5 -10 -12 -14 -16} 4] mean drift
    list [near $mean -13] [near $drift -4]
} -result {1 1}

test static-drift-sign {a tail drifting the other way gives a drift of the other sign} -body {
    lassign [loop::static_error {5 -16 -14 -12 -10} 4] mean drift
    list [near $mean -13] [near $drift 4]
} -result {1 1}

test static-short {fewer errors than the count fail} -body {
    loop::static_error {1 2 3} 4
} -returnCodes error -match glob -result {*even count*}

test static-odd {an odd count fails} -body {
    loop::static_error {1 2 3 4 5} 3
} -returnCodes error -match glob -result {*even count*}

test static-garbled {a garbled error fails} -body {
    loop::static_error {1 2 x 4} 4
} -returnCodes error -match glob -result {*not a number*}

# ----------------------------------------------------------------------------
# Step response
# ----------------------------------------------------------------------------

test start-found {the response starts where the jump first shows} -body {
    loop::response_start {-1e-12 -38e-12 -30e-12 -20e-12 -2e-12} -37.5e-12 -1e-12
} -result 1

test start-positive {a jump of either sign is found} -body {
    loop::response_start {0 0 37e-12 20e-12} 37.5e-12 0
} -result 2

test start-none {a response that never leaves its final level fails} -body {
    loop::response_start {0 1e-12 -1e-12} 37.5e-12 0
} -returnCodes error -match glob -result {*half the step*}

test start-garbled {a garbled error fails} -body {
    loop::response_start {0 nan 1e-12} 37.5e-12 0
} -returnCodes error -match glob -result {*not a number*}

test start-text {a word in place of an error fails} -body {
    loop::response_start {0 none 1e-12} 37.5e-12 0
} -returnCodes error -match glob -result {*not a number*}

test unit-response {a first-order loop decays by one less the gain each cycle} -body {
    set response [loop::unit_response 0.1 0 3]
    list [near [lindex $response 1] 0.9] [near [lindex $response 2] 0.81]
} -result {1 1}

test fit-first-order {a first-order response gives its gain back and no pole} -body {
    set fit [loop::fit_gain [first_order -37.5e-12 5e-12 0.1 40]]
    list [near [dict get $fit beta] 0.1 1e-4] [near [dict get $fit pole] 0 1e-3] \
        [near [dict get $fit final] 5e-12 1e-15]
} -result {1 1 1}

test fit-half-gain {half the gain is told apart from the gain} -body {
    set fit [loop::fit_gain [first_order -37.5e-12 0 0.05 40]]
    near [dict get $fit beta] 0.05 1e-4
} -result 1

test fit-sign {a step of the other sign gives the same gain} -body {
    set fit [loop::fit_gain [first_order 37.5e-12 -2e-12 0.1 40]]
    near [dict get $fit beta] 0.1 1e-4
} -result 1

test fit-pole {a loop with a bias pole gives its gain and pole back} -body {
    set fit [loop::fit_gain [with_pole -37.5e-12 3e-12 0.08 0.3 64]]
    list [near [dict get $fit beta] 0.08 1e-4] [near [dict get $fit pole] 0.3 1e-3]
} -result {1 1}

test fit-slow-pole {a slow pole that makes the loop ring leaves gain and pole} -body {
    set fit [loop::fit_gain [with_pole 25e-12 -5e-12 0.05 0.75 64]]
    list [near [dict get $fit beta] 0.05 1e-4] [near [dict get $fit pole] 0.75 1e-3]
} -result {1 1}

test fit-unsettled {a record that ends before the loop settles gives its final level} -body {
    set fit [loop::fit_gain [first_order 25e-12 -5e-12 0.03 64]]
    list [near [dict get $fit beta] 0.03 1e-4] [near [dict get $fit final] -5e-12 1e-15]
} -result {1 1}

test fit-stairs {a response that stalls and steps keeps the gain of its envelope} -body {
    set stairs {}
    foreach x [first_order 25e-12 0 0.05 64] {
        if {[llength $stairs] % 4 == 0} {
            set held $x
        }
        lappend stairs $held
    }
    set fit [loop::fit_gain $stairs]
    expr {abs([dict get $fit beta] / 0.05 - 1) < 0.15}
} -result 1

test fit-noise {noise on a first-order response leaves its gain} -body {
    expr {srand(7)}
    set errors [lmap error [first_order -37.5e-12 0 0.1 48] {expr {$error + 0.3e-12 * (rand() - 0.5)}}]
    set fit [loop::fit_gain $errors]
    list [near [dict get $fit beta] 0.1 0.002] [expr {[dict get $fit pole] < 0.05}]
} -result {1 1}

test fit-short {a response of a few cycles fails} -body {
    loop::fit_gain {1 0.5 0.25}
} -returnCodes error -match glob -result {*at least 8*}

test fit-flat {a response that does not move fails} -body {
    loop::fit_gain [lrepeat 20 1e-12]
} -returnCodes error -match glob -result {*does not move*}

test fit-diverging {a growing response fails} -body {
    loop::fit_gain [first_order -1e-12 0 -0.1 30]
} -returnCodes error -match glob -result {*does not settle*}

test fit-garbled {a garbled error fails} -body {
    loop::fit_gain {1 2 3 x 5 6 7 8 9}
} -returnCodes error -match glob -result {*not a number*}

test overshoot-none {a monotone response has no overshoot} -body {
    loop::overshoot [first_order -30 0 0.2 30] 0
} -result 0.0

test overshoot-known {passing the final level by a fifth of the change is 20 %} -body {
    loop::overshoot {-30 -10 6 3 0} 0
} -result 20.0

test overshoot-sign {a step of the other sign gives the same overshoot} -body {
    loop::overshoot {30 10 -6 -3 0} 0
} -result 20.0

test overshoot-orders {the larger peak wins in either order} -body {
    list [loop::overshoot {-30 6 0 3 0} 0] [loop::overshoot {-30 3 0 6 0} 0]
} -result {20.0 20.0}

test overshoot-final {the overshoot is taken against the final level given} -body {
    loop::overshoot {-20 0 16 12 10} 10
} -result 20.0

test overshoot-undershoot {a swing away from the final level is not overshoot} -body {
    loop::overshoot {-30 -36 -10 0} 0
} -result 0.0

test overshoot-empty {no response fails} -body {
    loop::overshoot {} 0
} -returnCodes error -match glob -result {*two cycles*}

test overshoot-garbled {a garbled error fails} -body {
    loop::overshoot {-30 abc 0} 0
} -returnCodes error -match glob -result {*not a number*}

test step-figures {the jump, gain and overshoot of a whole record} -body {
    set record [concat {-1e-12} [first_order -37.5e-12 -1e-12 0.1 80]]
    set fit [loop::step_figures $record -37.5e-12 16]
    list [dict get $fit start] [near [dict get $fit beta] 0.1 1e-4] [near [dict get $fit overshoot] 0 1e-3] \
        [near [dict get $fit jump] -37.5e-12 1e-13]
} -result {1 1 1 1}

test step-short {a record too short for its final level fails} -body {
    loop::step_figures [first_order -37.5e-12 0 0.1 20] -37.5e-12 16
} -returnCodes error -match glob -result {*too short*}

# ----------------------------------------------------------------------------
# Timing margins
# ----------------------------------------------------------------------------

test handover-known {margins on each side of busy's fall} -body {
    lassign [loop::handover_margins {0 1.25 2.5} {1.2 2.45} 1.8] first second
    list [near $first 0.55] [near $second 0.65]
} -result {1 1}

test handover-order {an fb edge before the fall is not the next one} -body {
    lassign [loop::handover_margins {0 1.25} {1.3 1.7 2.9} 1.5] first second
    list [near $first 0.25] [near $second 0.2]
} -result {1 1}

test handover-no-ref {busy falling before any ref edge fails} -body {
    loop::handover_margins {2 3} {2.5} 1.0
} -returnCodes error -match glob -result {*no ref edge*}

test handover-no-fb {no fb edge after the fall fails} -body {
    loop::handover_margins {0 1} {0.5} 1.2
} -returnCodes error -match glob -result {*no fb edge*}

# Capture clock once a logic cycle of 10, the first at 4.6
set capture_edges {4.6 14.6 24.6}

test capture-known {a control changing once a cycle gives its setup and hold} -body {
    lassign [loop::edge_margins {10.8 20.8} $capture_edges] setup hold
    list [near $setup 3.8] [near $hold 6.2]
} -result {1 1}

test capture-orders {the worst edge wins on each side in either order} -body {
    set forward [loop::edge_margins {10.8 21.5} $capture_edges]
    set backward [loop::edge_margins {21.5 10.8} $capture_edges]
    list [near [lindex $forward 0] 3.1] [near [lindex $forward 1] 6.2] \
        [near [lindex $backward 0] 3.1] [near [lindex $backward 1] 6.2]
} -result {1 1 1 1}

test capture-swapped {an edge just after the capturing edge is short of hold, not setup} -body {
    lassign [loop::edge_margins {14.65} $capture_edges] setup hold
    list [near $setup 9.95] [near $hold 0.05]
} -result {1 1}

test capture-on-edge {an edge on the capturing edge has no margin on either side} -body {
    loop::edge_margins {14.6} $capture_edges
} -result {0.0 0.0}

test capture-open-side {a side with no clock edge is not bounded} -body {
    lassign [loop::edge_margins {2.0} {4.6}] setup hold
    list [near $setup 2.6] $hold
} -result {1 {}}

test capture-no-edges {no data edge fails} -body {
    loop::edge_margins {} $capture_edges
} -returnCodes error -match glob -result {*data edges and the clock edges must not be empty*}

test capture-no-clock {no clock edge fails} -body {
    loop::edge_margins {10.8} {}
} -returnCodes error -match glob -result {*data edges and the clock edges must not be empty*}

test capture-garbled {a garbled edge fails} -body {
    loop::edge_margins {10.8 2O.8} $capture_edges
} -returnCodes error -match glob -result {*not a number*}

test capture-unsorted {clock edges out of time order fail} -body {
    loop::edge_margins {10.8} {14.6 4.6 24.6}
} -returnCodes error -match glob -result {*not in time order*}

test margins-known {each check's sides and the smallest of all} -body {
    set margins [loop::capture_margins [list capture_line_en {10.8} $capture_edges latch {5.0 6.0} {4.9 6.1}]]
    list [near [dict get $margins capture_line_en_setup_ps] 3.8] [near [dict get $margins latch_hold_ps] 0.1] \
        [near [dict get $margins capture_margin_ps] 0.1]
} -result {1 1 1}

test margins-orders {the smallest is found whichever check comes first} -body {
    set first [list tight {4.55} $capture_edges loose {9.0} $capture_edges]
    set second [list loose {9.0} $capture_edges tight {4.55} $capture_edges]
    list [near [dict get [loop::capture_margins $first] capture_margin_ps] 0.05] \
        [near [dict get [loop::capture_margins $second] capture_margin_ps] 0.05]
} -result {1 1}

test margins-open-side {a side that no clock edge bounds stays empty and out of the smallest} -body {
    set margins [loop::capture_margins [list release {2.0} {4.6}]]
    list [dict get $margins release_hold_ps] [near [dict get $margins capture_margin_ps] 2.6]
} -result {{} 1}

test margins-no-edges {a check without edges fails} -body {
    loop::capture_margins [list capture_hold {} $capture_edges]
} -returnCodes error -match glob -result {*no edge to judge*}

test margins-garbled {a check without its clock edges fails} -body {
    loop::capture_margins [list capture_hold {10.8}]
} -returnCodes error -match glob -result {*name, edges and clock edges*}

test delay-known {the earliest and latest delay from the last reference edge} -body {
    lassign [loop::delay_range {4.6 14.9 24.4} {0 10 20}] earliest latest
    list [near $earliest 4.4] [near $latest 4.9]
} -result {1 1}

test delay-orders {the extremes are found whatever the order of the edges} -body {
    lassign [loop::delay_range {24.4 14.9 4.6} {0 10 20}] earliest latest
    list [near $earliest 4.4] [near $latest 4.9]
} -result {1 1}

test delay-before {an edge before every reference edge fails} -body {
    loop::delay_range {4.6} {5 15}
} -returnCodes error -match glob -result {*no reference edge*}

test delay-missing {no reference edges fail} -body {
    loop::delay_range {4.6} {}
} -returnCodes error -match glob -result {*data edges and the reference edges must not be empty*}

test delay-garbled {a garbled reference edge fails} -body {
    loop::delay_range {4.6} {0 1O}
} -returnCodes error -match glob -result {*not a number*}

test intervals {high intervals of a pulse, clipped to the window} -body {
    set intervals [loop::high_intervals {0 1 2 3 4 5} {0 0 1 1 0 0} 0.5 0 3.2]
    set intervals
} -result {{1.5 3.2}}

test overlap-known {two pulses overlapping for 0.1} -body {
    near [loop::overlap_time {{0.1 0.4}} {{0.3 0.5}}] 0.1
} -result 1

test overlap-double {twice the overlap reads twice} -body {
    near [loop::overlap_time {{0.1 0.4} {1.1 1.4}} {{0.3 0.5} {1.3 1.5}}] 0.2
} -result 1

test overlap-none {pulses apart do not overlap} -body {
    loop::overlap_time {{0.1 0.2}} {{0.3 0.5}}
} -result 0.0

# ----------------------------------------------------------------------------
# Power by block group
# ----------------------------------------------------------------------------

test group-power {each group's current gives its own power} -body {
    set data [dict create time {0 1e-9 2e-9} i(vdd_line) {-1e-3 -1e-3 -1e-3} i(vdd_pump) {-2e-3 -2e-3 -2e-3}]
    set powers [loop::group_power $data {line pump} 1.8 0 2e-9]
    list [near [dict get $powers line] 1.8e-3 1e-12] [near [dict get $powers pump] 3.6e-3 1e-12]
} -result {1 1}

test group-power-missing {a group without its supply current fails} -body {
    set data [dict create time {0 1e-9} i(vdd_line) {-1e-3 -1e-3}]
    loop::group_power $data {line bias} 1.8 0 1e-9
} -returnCodes error -match glob -result {*i(vdd_bias)*}

test group-power-garbled {a garbled current file fails when read} -body {
    set path [makeFile "time i(vdd_line)\n0 -1e-3\n1e-9 x\n2e-9 -1e-3\n" garbled_power.txt $scratch]
    loop::group_power [measure::read_wrdata $path] {line} 1.8 0 2e-9
} -returnCodes error -match glob -result {*not a number*}

# ----------------------------------------------------------------------------
# ngspice log
# ----------------------------------------------------------------------------

set overflow "Error: 4.98924e+178, 2 out of range for ^\n    in line b.xcore.xbias.xrf.x0.brbody\n"
set recovered "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
set transient "Initial Transient Solution\n--------------------------\n35: condition met: stop  when v(done) > 0.9\n"

test log-clean {a log without errors passes} -body {
    loop::check_log "Circuit: loop\n$recovered$transient"
} -result {}

test log-overflow-recovered {an overflow in the operating point that gmin stepping recovers passes} -body {
    loop::check_log "$overflow$recovered$transient"
} -result {}

test log-overflow-unrecovered {an overflow that no completed gmin stepping follows fails} -body {
    loop::check_log "$recovered${overflow}$transient"
} -returnCodes error -match glob -result {*out of range*did not recover*}

test log-overflow-transient {an overflow during the transient fails} -body {
    loop::check_log "$recovered$transient$overflow"
} -returnCodes error -match glob -result {*out of range*}

test log-other-error {any other error in the operating point fails} -body {
    loop::check_log "Error: no such vector v(x)\n$recovered$transient"
} -returnCodes error -match glob -result {*no such vector*}

test log-timestep {a time step too small fails} -body {
    loop::check_log "$recovered${transient}doAnalyses: TRAN:  Timestep too small\n"
} -returnCodes error -match glob -result {*Timestep too small*}

test log-no-transient {a log that stops before the transient fails} -body {
    loop::check_log "$overflow$recovered"
} -returnCodes error -match glob -result {*no transient*}

# ----------------------------------------------------------------------------
# Logic events
# ----------------------------------------------------------------------------

test events-read {events are read with their time in seconds} -body {
    set path [makeFile "logic_in 0 rst_n=0 near=0\nlogic_out 12500 band=1 locked=0\n" events.txt $scratch]
    set events [loop::logic_events $path]
    list [llength $events] [lindex $events 1 1] [lindex $events 1 2] [near [lindex $events 1 0] 12.5e-9 1e-15]
} -result {2 logic_out {band 1 locked 0} 1}

test events-garbled {a garbled event line fails} -body {
    set path [makeFile "logic_in 0 rst_n=0\nlogic_out 12 band 1\n" events_bad.txt $scratch]
    loop::logic_events $path
} -returnCodes error -match glob -result {*garbled*}

test events-missing {a missing event file fails} -body {
    loop::logic_events [file join $scratch no_events.txt]
} -returnCodes error -match glob -result {*no event file*}

set failed $::tcltest::numTests(Failed)
# ----------------------------------------------------------------------------
# Model step
# ----------------------------------------------------------------------------

# A first-order loop of known gain, Kdl Icp / C = 0.05
set figures [file join $here cases loop_figures.json]

test model-sign {a shorter period makes the line late, a longer one early} -body {
    set shorter [loop::model_step $figures 0 -25e-12 4]
    set longer [loop::model_step $figures 0 25e-12 4]
    list [expr {[lindex $shorter 0] > 20e-12}] [expr {[lindex $longer 0] < -20e-12}] [llength $shorter]
} -result {1 1 4}

test model-gain {the fit of the model's step gives its known gain} -body {
    set fit [loop::step_figures [loop::model_step $figures 0 -25e-12 65] -25e-12 16]
    near [dict get $fit beta] 0.05 0.001
} -result 1

test model-missing {a missing figures file fails} -body {
    loop::model_step [file join $scratch no_figures.json] 0 -25e-12 4
} -returnCodes error -match glob -result {*phase model step failed*}

# ----------------------------------------------------------------------------
# Plain log check of the other benches
# ----------------------------------------------------------------------------

test bench-log-clean {a log without errors passes} -body {
    bench::check_log "Circuit: x\nWarning: singular matrix\nInitial Transient Solution\n"
} -result {}

test bench-log-error {an error line anywhere fails, named} -body {
    bench::check_log "Circuit: x\nError: unknown subckt: xfoo\n"
} -returnCodes error -result {Error: unknown subckt: xfoo}

test bench-log-timestep {a time step too small fails} -body {
    bench::check_log "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n"
} -returnCodes error -match glob -result {*Timestep too small*}

test misses-before {miss rises before the period step are counted, later ones are not} -body {
    list [loop::misses_before {1e-9 2e-9 5e-9} 3e-9] [loop::misses_before {} 3e-9] \
        [loop::misses_before {4e-9} 3e-9] [loop::misses_before {1e-9 3e-9} 3e-9]
} -result {2 0 0 1}

test frequency-400 {400 MHz sets a period of 2.5 ns and a 2 % tolerance of 50 ps} -body {
    loop::set_frequency 400e6
    set result [list $loop::period $loop::tolerance]
    loop::set_frequency 800e6
    set result
} -result {2.5e-9 5e-11}

test frequency-garbled {a frequency outside the range or not a number fails} -body {
    set rejected 0
    foreach text {4e8x 300e6 1.6e9 {}} {
        incr rejected [catch {loop::set_frequency $text}]
    }
    list $rejected $loop::frequency
} -result {4 800000000.0}

test operating-point {window levels in order between the rails pass, a dead bias, swapped levels and garbage fail} -body {
    set results [list [catch {bench::check_window 1.0923 0.5229 1.71}]]
    foreach pair {{-0.9716 8.9e8} {0.5229 1.0923} {1.0923 -0.01} {1.75 0.5229} {{} 0.5229} {1.0923 nan1}} {
        lappend results [catch {bench::check_window {*}$pair 1.71}]
    }
    set results
} -result {0 1 1 1 1 1 1}

test window-nodeset {the hint puts the window taps at 23/36, 17/36 and 11/36 of the supply} -body {
    bench::window_nodeset 1.8 xcore.
} -result {.nodeset v(xcore.vtop)=1.1500 v(xcore.xbias.vmid)=0.8500 v(xcore.vbot)=0.5500}

cleanupTests
if {$failed > 0} {
    exit 1
}
