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

# ----------------------------------------------------------------------------
# Settled read
# ----------------------------------------------------------------------------

# A read as line_path::judge gives it, from four spacings in ps
proc read_at {edge spacings {clean 1}} {
    set seconds [lmap spacing $spacings {expr {$spacing * 1e-12}}]
    set delay [expr {[tcl::mathop::+ {*}$seconds]}]
    return [dict create clean $clean edge $edge delay $delay error [expr {$delay - 1.25e-9}] \
                spacings $seconds vc 0.8]
}

set settling [list \
    [read_at 6  {309.0 314.0 313.0 312.0}] \
    [read_at 14 {310.5 313.2 312.9 312.4}] \
    [read_at 22 {310.6 313.1 312.9 312.4}] \
    [read_at 30 {310.6 313.1 312.9 312.4}]]

test settled-known {the later read of the first agreeing pair is taken} -body {
    set read [taps::settled $settling 0.2e-12]
    list [dict get $read edge] [format %.2f [expr {[dict get $read change] * 1e12}]] \
        [rounded [lmap spacing [dict get $read spacings] {expr {$spacing * 1e12}}]]
} -result {22 0.10 {310.600 313.100 312.900 312.400}}

test settled-tolerance {a change of 0.3 ps does not agree within 0.2 ps, within 0.4 ps it does} -body {
    set reads [list [read_at 6 {312.5 312.5 312.5 312.5}] [read_at 14 {312.8 312.5 312.2 312.5}]]
    list [catch {taps::settled $reads 0.2e-12}] [dict get [taps::settled $reads 0.4e-12] edge]
} -result {1 14}

test settled-delay {a drift of the delay alone is a change} -body {
    set reads [list [read_at 6 {312.5 312.5 312.5 312.5}] [read_at 14 {312.6 312.6 312.6 312.6}] \
                   [read_at 22 {312.6 312.6 312.6 312.6}]]
    dict get [taps::settled $reads 0.2e-12] edge
} -result 22

test settled-orders {a large change first or last gives the agreeing pair's later read} -body {
    set a [read_at 6 {300.0 320.0 315.0 315.0}]
    set b [read_at 14 {312.5 312.5 312.5 312.5}]
    set c [read_at 22 {312.5 312.5 312.5 312.6}]
    set d [read_at 30 {320.0 300.0 315.0 315.0}]
    list [dict get [taps::settled [list $a $b $c] 0.2e-12] edge] \
        [dict get [taps::settled [list $b $c $d] 0.2e-12] edge]
} -result {22 22}

test settled-never {reads that keep moving fail with their changes} -body {
    set reads [list [read_at 6 {309.0 314.0 313.0 312.0}] [read_at 14 {310.0 313.5 313.0 312.0}] \
                   [read_at 22 {310.5 313.2 312.9 312.4}]]
    taps::settled $reads 0.2e-12
} -returnCodes error -match glob -result {*did not settle*edges 6 and 14: 1.00 ps*edges 14 and 22: 0.50 ps*}

test settled-lost {a read that lost edges does not count} -body {
    set reads [list [read_at 6 {312.5 312.5 312.5 312.5}] [dict create clean 0 edge 14] \
                   [read_at 22 {312.5 312.5 312.5 312.5}]]
    taps::settled $reads 0.2e-12
} -returnCodes error -match glob -result {*edges 6 and 14: lost edges*edges 14 and 22: lost edges*}

test settled-one {one read is not enough} -body {
    taps::settled [list [read_at 6 {312.5 312.5 312.5 312.5}]] 0.2e-12
} -returnCodes error -match glob -result {*two settled reads*}

test settled-garbled {a non-numeric spacing fails} -body {
    set bad [dict replace [read_at 14 {312.5 312.5 312.5 312.5}] spacings {312.5e-12 3l2.5e-12 312.5e-12 312.5e-12}]
    taps::settled [list [read_at 6 {312.5 312.5 312.5 312.5}] $bad] 0.2e-12
} -returnCodes error -match glob -result {*not a number*}

test settled-missing {a read without its edge fails} -body {
    taps::settled [list [read_at 6 {312.5 312.5 312.5 312.5}] [dict create clean 1]] 0.2e-12
} -returnCodes error -match glob -result {*has no edge*}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
if {$failed > 0} {
    exit 1
}
