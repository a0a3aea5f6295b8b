# ============================================================================
# test_taps.tcl  -  unit tests of the tap spacing figures
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench taps.tcl]

set period 1.25e-9

proc rounded {values} {
    return [lmap value $values {format %.3f $value}]
}

# ----------------------------------------------------------------------------
# Degrees
# ----------------------------------------------------------------------------

test degrees-even {four equal spacings are 90 degrees each} -body {
    rounded [taps::degrees {312.5e-12 312.5e-12 312.5e-12 312.5e-12} $period]
} -result {90.000 90.000 90.000 90.000}

test degrees-known {spacings of 300, 325, 310 and 315 ps at 800 MHz} -body {
    rounded [taps::degrees {300e-12 325e-12 310e-12 315e-12} $period]
} -result {86.400 93.600 89.280 90.720}

test degrees-other-period {the period scales the degrees} -body {
    rounded [taps::degrees {600e-12 650e-12 620e-12 630e-12} 2.5e-9]
} -result {86.400 93.600 89.280 90.720}

test degrees-three {three spacings fail} -body {
    taps::degrees {312.5e-12 312.5e-12 625e-12} $period
} -returnCodes error -match glob -result {*four spacings*}

test degrees-garbled {a non-numeric spacing fails} -body {
    taps::degrees {312.5e-12 3l2.5e-12 312.5e-12 312.5e-12} $period
} -returnCodes error -match glob -result {*not a positive number*}

test degrees-negative {a negative spacing fails} -body {
    taps::degrees {-312.5e-12 625e-12 625e-12 312.5e-12} $period
} -returnCodes error -match glob -result {*not a positive number*}

test degrees-extra-period {a spacing one period off (edges paired wrongly) fails} -body {
    taps::degrees {1562.5e-12 312.5e-12 312.5e-12 312.5e-12} $period
} -returnCodes error -match glob -result {*not one period*}

test degrees-sum-limit {a sum 1.5 % off passes, 3 % off fails} -body {
    set inside [catch {taps::degrees {317.2e-12 317.2e-12 317.2e-12 317.2e-12} $period}]
    set outside [catch {taps::degrees {321.9e-12 321.9e-12 321.9e-12 321.9e-12} $period}]
    list $inside $outside
} -result {0 1}

# ----------------------------------------------------------------------------
# Smallest and largest
# ----------------------------------------------------------------------------

test extremes-rising {extremes of a rising list} -body {
    taps::extremes {86.4 89.28 90.72 93.6}
} -result {86.4 93.6}

test extremes-falling {extremes of the same values falling} -body {
    taps::extremes {93.6 90.72 89.28 86.4}
} -result {86.4 93.6}

test extremes-inner {extremes in the middle of the list} -body {
    taps::extremes {90.1 85.9 94.2 89.8}
} -result {85.9 94.2}

test extremes-from-degrees {extremes of measured spacings, in both orders} -body {
    set forward [taps::extremes [taps::degrees {300e-12 325e-12 310e-12 315e-12} $period]]
    set backward [taps::extremes [taps::degrees {315e-12 310e-12 325e-12 300e-12} $period]]
    list [rounded $forward] [rounded $backward]
} -result {{86.400 93.600} {86.400 93.600}}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
if {$failed > 0} {
    exit 1
}
