# ============================================================================
# test_psr.tcl  -  unit tests of the psr bench's measurements
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench psr.tcl]

set period 1.25e-9
set pi [expr {acos(-1)}]

proc near {a b {tolerance 1e-15}} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# Start edges every period from t0, and end edges a delay later that moves
# as sensitivity * amplitude * sin(2 pi f t) at the middle of the delay.
proc rippled_edges {count delay sensitivity amplitude frequency {t0 20e-9}} {
    global period pi
    set starts {}
    set ends {}
    for {set k 0} {$k < $count} {incr k} {
        set start [expr {$t0 + $k * $period}]
        set ripple [expr {$amplitude * sin(2 * $pi * $frequency * ($start + 0.5 * $delay))}]
        lappend starts $start
        lappend ends [expr {$start + $delay + $sensitivity * $ripple}]
    }
    return [list $starts $ends]
}

# ----------------------------------------------------------------------------
# Section delays
# ----------------------------------------------------------------------------

test delays-known {each start pairs with the first end after it} -body {
    set pairs [psr::section_delays {1e-9 2.25e-9 3.5e-9} {1.3e-9 2.5e-9 3.9e-9} $period]
    list [llength $pairs] [near [lindex $pairs 0 1] 0.3e-9] [near [lindex $pairs 1 1] 0.25e-9] \
        [near [lindex $pairs 2 1] 0.4e-9]
} -result {3 1 1 1}

test delays-whole-period {a delay near one period is not split between 0 and T} -body {
    # ends alternate a little before and after the next start
    set starts {0 1.25e-9 2.5e-9 3.75e-9}
    set ends {1.249e-9 2.501e-9 3.749e-9 5.001e-9}
    set delays [lmap pair [psr::section_delays $starts $ends $period] {lindex $pair 1}]
    expr {[psr::peak_to_peak $delays] < 3e-12}
} -result 1

test delays-late-end-dropped {a start without an end after it is dropped} -body {
    llength [psr::section_delays {1e-9 2e-9 3e-9} {1.5e-9 2.5e-9} $period]
} -result 2

test delays-too-few {one edge at an end fails} -body {
    psr::section_delays {1e-9} {1.5e-9 2.5e-9} $period
} -returnCodes error -match glob -result {*at least two edges*}

# ----------------------------------------------------------------------------
# Peak to peak and ripple slope
# ----------------------------------------------------------------------------

test pp-known {peak to peak of unequal values in both orders} -body {
    list [psr::peak_to_peak {3 -2 7 1}] [psr::peak_to_peak {7 1 3 -2}]
} -result {9 9}

test pp-empty {peak to peak of one value fails} -body {
    psr::peak_to_peak {4}
} -returnCodes error -match glob -result {*fewer than two*}

test slope-known {a delay that rises 0.4 ps per mV reads 0.4 ns/V, and 10 ps per 25 mV} -body {
    lassign [rippled_edges 40 0.3e-9 0.4e-9 12.5e-3 100e6] starts ends
    set pairs [psr::section_delays $starts $ends $period]
    set slope [psr::ripple_slope $pairs 12.5e-3 100e6]
    set delays [lmap pair $pairs {lindex $pair 1}]
    list [near $slope 0.4e-9 1e-13] [near [psr::peak_to_peak $delays] 10e-12 0.3e-12]
} -result {1 1}

test slope-sign {a delay that falls with the supply reads a negative slope} -body {
    lassign [rippled_edges 40 0.3e-9 -0.4e-9 12.5e-3 100e6] starts ends
    expr {[psr::ripple_slope [psr::section_delays $starts $ends $period] 12.5e-3 100e6] < -0.39e-9}
} -result 1

test slope-quadrature {a delay a quarter period out of phase with the ripple reads no slope} -body {
    global pi
    set pairs {}
    for {set k 0} {$k < 40} {incr k} {
        set start [expr {20e-9 + $k * $period}]
        lappend pairs [list $start [expr {0.3e-9 + 5e-12 * cos(2 * $pi * 100e6 * ($start + 0.15e-9))}]]
    }
    expr {abs([psr::ripple_slope $pairs 12.5e-3 100e6]) < 1e-12}
} -result 1

test slope-one-phase {edges that sample the ripple at one phase fail} -body {
    set pairs {}
    for {set k 0} {$k < 5} {incr k} {
        lappend pairs [list [expr {20e-9 + $k * 10e-9}] 0.3e-9]
    }
    psr::ripple_slope $pairs 12.5e-3 100e6
} -returnCodes error -match glob -result {*one phase*}

# ----------------------------------------------------------------------------
# Sections from a waveform
# ----------------------------------------------------------------------------

# A waveform with linear edges for clk_in, clk_buf, s8 (falling) and clk_0,
# each a fixed delay after clk_in, sampled every 5 ps.
proc section_waveform {buffer line tap} {
    global period
    set rise 20e-12
    set data [dict create time {} v(clk_in) {} v(clk_buf) {} v(s8) {} v(clk_0) {}]
    for {set t 0.0} {$t <= 12e-9} {set t [expr {$t + 5e-12}]} {
        dict lappend data time $t
        foreach {name delay invert} [list v(clk_in) 0 0 v(clk_buf) $buffer 0 v(s8) [expr {$buffer + $line}] 1 \
                                         v(clk_0) [expr {$buffer + $line + $tap}] 0] {
            set phase [expr {fmod($t - $delay + 10 * $period, $period)}]
            set level [expr {$phase < $rise ? $phase / $rise : ($phase < 0.5 * $period ? 1.0 : \
                             ($phase < 0.5 * $period + $rise ? 1.0 - ($phase - 0.5 * $period) / $rise : 0.0))}]
            if {$invert} {
                set level [expr {1.0 - $level}]
            }
            dict lappend data $name [expr {1.8 * $level}]
        }
    }
    return $data
}

test sections-known {section delays from a waveform of known delays, less whole periods} -body {
    set result [psr::sections [section_waveform 60e-12 1.31e-9 150e-12] 1.8 $period 2e-9 8e-9]
    set means {}
    foreach section {input line tap total} {
        lappend means [format %.1f [expr {[psr::mean_delay [dict get $result $section]] * 1e12}]]
    }
    set means
} -result {60.0 60.0 150.0 270.0}

test sections-missing-signal {a waveform without s8 fails} -body {
    set data [section_waveform 60e-12 1.31e-9 150e-12]
    dict unset data v(s8)
    psr::sections $data 1.8 $period 2e-9 8e-9
} -returnCodes error -match glob -result {*v(s8)*}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

test deck-run-lengths {the ripple run reads 30 ns, the DC runs 10 ns, each after 15 ns} -body {
    set setup [dict create vdd 1.8]
    regexp -all -inline {tran \S+ \S+} [psr::deck_body $setup 1 0.9]
} -result {{tran 5.0000e-12 4.7500e-08} {tran 5.0000e-12 2.7500e-08} {tran 5.0000e-12 2.7500e-08}}

cleanupTests
if {$::tcltest::numTests(Failed) > 0} {
    exit 1
}
