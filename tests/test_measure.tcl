# ============================================================================
# test_measure.tcl  -  unit tests of the bench measurements
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench measure.tcl]

proc near {a b {tolerance 1e-9}} {
    return [expr {abs($a - $b) <= $tolerance}]
}

proc all_near {list expected {tolerance 1e-9}} {
    if {[llength $list] != [llength $expected]} {
        return 0
    }
    foreach a $list b $expected {
        if {![near $a $b $tolerance]} {
            return 0
        }
    }
    return 1
}

# Square wave of the given period and duty, with linear edges of width rise.
proc square {period duty rise cycles step} {
    set times {}
    set values {}
    set end [expr {$period * $cycles}]
    for {set time 0.0} {$time <= $end} {set time [expr {$time + $step}]} {
        set phase [expr {fmod($time, $period)}]
        set high_end [expr {$duty * $period}]
        if {$phase < $rise} {
            set value [expr {$phase / $rise}]
        } elseif {$phase < $high_end} {
            set value 1.0
        } elseif {$phase < $high_end + $rise} {
            set value [expr {1.0 - ($phase - $high_end) / $rise}]
        } else {
            set value 0.0
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

set scratch [makeDirectory measure_scratch]

# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

test wrdata-good {columns are read by name} -body {
    set path [makeFile "time v(ref) v(fb)\n0 0 1.8\n1e-9 1.8 0\n2e-9 0.9 0.9\n" good.txt $scratch]
    set data [measure::read_wrdata $path]
    list [measure::column $data v(ref)] [measure::column $data v(fb)]
} -result {{0 1.8 0.9} {1.8 0 0.9}}

test wrdata-missing {a missing file fails} -body {
    measure::read_wrdata [file join $scratch no_such_file.txt]
} -returnCodes error -match glob -result {*missing*}

test wrdata-garbled {a non-numeric value fails} -body {
    set path [makeFile "time v(ref)\n0 0\n1e-9 nan(x)\n2e-9 1\n" garbled.txt $scratch]
    measure::read_wrdata $path
} -returnCodes error -match glob -result {*not a number*}

test wrdata-short-row {a row cut short fails} -body {
    set path [makeFile "time v(ref) v(fb)\n0 0 0\n1e-9 1\n2e-9 1 1\n" short.txt $scratch]
    measure::read_wrdata $path
} -returnCodes error -match glob -result {*expected 3 values*}

test wrdata-empty {a file with a header only fails} -body {
    set path [makeFile "time v(ref)\n" empty.txt $scratch]
    measure::read_wrdata $path
} -returnCodes error -match glob -result {*no data*}

test column-missing {asking for an absent probe fails} -body {
    measure::column [dict create time {0 1}] v(clk_0)
} -returnCodes error -match glob -result {*not in the waveform*}

# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

test crossing-ramp {a ramp crosses its midpoint at the middle} -body {
    measure::crossings {0 1e-9} {0 1.8} 0.9 rise
} -result 5e-10

test crossing-rise-fall {rising and falling edges of a 1 ns square wave are told apart} -body {
    lassign [square 1.0 0.5 0.1 3 0.01] times values
    set rises [measure::crossings $times $values 0.5 rise]
    set falls [measure::crossings $times $values 0.5 fall]
    list [all_near $rises {0.05 1.05 2.05} 1e-6] [all_near $falls {0.55 1.55 2.55} 1e-6]
} -result {1 1}

test crossing-period {edge spacing follows the period, so a factor of two shows} -body {
    lassign [square 2.0 0.5 0.1 3 0.01] times values
    set rises [measure::crossings $times $values 0.5 rise]
    near [expr {[lindex $rises 1] - [lindex $rises 0]}] 2.0 1e-6
} -result 1

test crossing-start {edges before the start time are dropped} -body {
    lassign [square 1.0 0.5 0.1 3 0.01] times values
    llength [measure::crossings $times $values 0.5 rise 1.0]
} -result 2

test crossing-direction {an unknown direction fails} -body {
    measure::crossings {0 1} {0 1} 0.5 both
} -returnCodes error -match glob -result {*rise or fall*}

# ----------------------------------------------------------------------------
# Phase error
# ----------------------------------------------------------------------------

test phase-short-line {a short line gives negative errors} -body {
    all_near [measure::phase_errors {0 1 2 3} {0.9 1.9 2.9}] {-0.1 -0.1 -0.1}
} -result 1

test phase-long-line {a long line gives positive errors} -body {
    all_near [measure::phase_errors {0 1 2 3} {1.2 2.2 3.2}] {0.2 0.2 0.2}
} -result 1

test phase-harmonic {a line settled on two periods reads one period, not zero} -body {
    all_near [measure::phase_errors {0 1 2 3 4} {2 3 4}] {1 1 1}
} -result 1

test delays {edge delay is fb minus the ref edge that launched it} -body {
    all_near [measure::edge_delays {0 1 2} {0.8 1.8 2.8}] {0.8 0.8 0.8}
} -result 1

test lost-none {evenly spaced edges lose nothing} -body {
    measure::lost_edges {0 1.0 2.01 2.99 4.0} 1.0
} -result 0

test lost-one {a missing edge leaves a gap of two periods} -body {
    list [measure::lost_edges {0 1.0 3.0 4.0} 1.0] [measure::lost_edges {0 2.0 3.0} 1.0] [measure::lost_edges {0 1.0 2.0 4.0} 1.0]
} -result {1 1 1}

test lost-period {the gap is judged against the period given} -body {
    list [measure::lost_edges {0 2.0 4.0} 2.0] [measure::lost_edges {0 2.0 4.0} 1.0]
} -result {0 1}

test settle {the first cycle from which every error stays inside} -body {
    measure::settle_index {-0.5 -0.3 0.01 -0.2 0.01 -0.01 0.0} 0.02
} -result 4

test settle-never {an error still outside at the end gives -1} -body {
    measure::settle_index {0.0 0.01 0.5} 0.02
} -result -1

test locked-yes {every one of the last window cycles inside} -body {
    measure::locked {0.5 0.01 -0.01 0.0} 0.02 3
} -result 1

test locked-no {one cycle outside the window breaks lock} -body {
    measure::locked {0.01 0.05 -0.01 0.0} 0.02 3
} -result 0

test locked-short {fewer cycles than the window is no lock} -body {
    measure::locked {0.0 0.0} 0.02 3
} -result 0

test worst-orders {the largest magnitude wins in every order} -body {
    list [measure::worst {1 -3 2}] [measure::worst {-3 2 1}] [measure::worst {2 1 -3}] [measure::worst {3 -2}] [measure::worst {-2 3}]
} -result {-3 -3 -3 3 3}

test mean {mean of known values} -body {
    measure::mean {1 2 3 6}
} -result 3.0

# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

test power-constant {1 mA from 1.8 V is 1.8 mW} -body {
    near [measure::supply_power {0 1e-9 2e-9} {-1e-3 -1e-3 -1e-3} 1.8 0 2e-9] 1.8e-3 1e-12
} -result 1

test power-double {twice the current is twice the power} -body {
    near [measure::supply_power {0 1e-9 2e-9} {-2e-3 -2e-3 -2e-3} 1.8 0 2e-9] 3.6e-3 1e-12
} -result 1

test power-window {a window over a current step averages only its part} -body {
    set times {0 1e-9 1.000001e-9 3e-9}
    set currents {0 0 -3e-3 -3e-3}
    near [measure::supply_power $times $currents 1.0 2e-9 3e-9] 3e-3 1e-9
} -result 1

test power-outside {a window outside the waveform fails} -body {
    measure::supply_power {0 1e-9} {-1e-3 -1e-3} 1.8 0 2e-9
} -returnCodes error -match glob -result {*outside*}

# ----------------------------------------------------------------------------
# Bands
# ----------------------------------------------------------------------------

proc delay_of {delays band} {
    lappend ::asked $band
    return [dict get $delays $band]
}

test band-slowest-early {the slowest early band is chosen} -body {
    set ::asked {}
    set chosen [measure::band_search [list delay_of {0 0.5 1 0.8 2 1.0 3 1.5}] 1.25]
    list $chosen $::asked
} -result {2 {1 2 3}}

test band-all-early {band 3 when every band is early} -body {
    measure::band_search [list delay_of {0 0.3 1 0.5 2 0.7 3 1.0}] 1.25
} -result 3

test band-zero {band 0 when band 1 is late and band 0 early} -body {
    set ::asked {}
    set chosen [measure::band_search [list delay_of {0 1.0 1 1.3 2 2.0 3 3.0}] 1.25]
    list $chosen $::asked
} -result {0 {1 0}}

test band-fail {FAIL when band 0 is late too} -body {
    measure::band_search [list delay_of {0 1.2 1 1.8 2 2.5 3 3.5}] 1.25
} -result -1

test band-margin {a band within 5 % of the period is late} -body {
    measure::band_search [list delay_of {0 0.9 1 1.2 2 2.0 3 3.0}] 1.25
} -result 0

test band-one {band 1 when band 2 is late, and band 3 is never tried} -body {
    set ::asked {}
    set chosen [measure::band_search [list delay_of {0 0.8 1 1.1 2 1.6 3 2.4}] 1.25]
    list $chosen $::asked
} -result {1 {1 2}}

test ranges-known {spans and overlaps of a known set} -body {
    set result [measure::band_ranges {0 {1.0 2.0} 1 {1.5 3.0} 2 {2.5 4.5} 3 {4.0 7.0}}]
    list [dict get $result span_low] [dict get $result span_high] \
        [all_near [dict get $result overlaps] [list [expr {50/1.75}] [expr {50/2.75}] [expr {50/4.25}]] 1e-9]
} -result {1.0 7.0 1}

test ranges-min-orders {the smallest overlap is found wherever it sits} -body {
    set first [measure::band_ranges {0 {1.0 1.55} 1 {1.5 3.0} 2 {2.0 4.0} 3 {3.0 6.0}}]
    set last [measure::band_ranges {0 {1.0 2.0} 1 {1.5 3.0} 2 {2.0 4.0} 3 {3.95 6.0}}]
    list [expr {[dict get $first overlap_min] < 5}] [expr {[dict get $last overlap_min] < 5}]
} -result {1 1}

test ranges-gap {a gap between bands is a negative overlap} -body {
    set result [measure::band_ranges {0 {1.0 1.4} 1 {1.5 3.0} 2 {2.0 4.0} 3 {3.0 6.0}}]
    expr {[dict get $result overlap_min] < 0}
} -result 1

test ranges-missing {a band with no range fails} -body {
    measure::band_ranges {0 {1.0 2.0} 1 {1.5 3.0} 3 {3.0 6.0}}
} -returnCodes error -match glob -result {*band 2*}

test ranges-swapped {vtop and vbot swapped fails} -body {
    measure::band_ranges {0 {2.0 1.0} 1 {1.5 3.0} 2 {2.0 4.0} 3 {3.0 6.0}}
} -returnCodes error -match glob -result {*not longer*}

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

removeDirectory measure_scratch
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
if {$failed > 0} {
    exit 1
}
