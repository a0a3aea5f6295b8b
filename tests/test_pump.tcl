# ============================================================================
# test_pump.tcl  -  unit tests of the pump bench measurements
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench pump.tcl]

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# Hold waveform as bench::run returns it: Vc falling linearly by droop over
# the hold time, and the reference MIM charged at 1 V over the hold time.
proc hold_data {start droop capacitance hold_time {stop {}}} {
    if {$stop eq {}} {
        set stop $hold_time
    }
    set data [dict create time {} v(vc) {} i(vcref) {}]
    set current [expr {-$capacitance / $hold_time}]
    for {set k 0} {$k <= 50} {incr k} {
        set time [expr {$stop * $k / 50.0}]
        dict lappend data time $time
        dict lappend data v(vc) [expr {$start + $droop * $time / $hold_time}]
        dict lappend data i(vcref) $current
    }
    return $data
}

# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------

test value-between {a value between samples is interpolated} -body {
    pump::value_at {0 1 2} {0 10 30} 1.5
} -result 20.0

test value-ends {both ends of the waveform are reached} -body {
    list [expr {[pump::value_at {0 1 2} {5 10 30} 0] == 5}] [expr {[pump::value_at {0 1 2} {5 10 30} 2] == 30}]
} -result {1 1}

test value-outside {a time past the waveform fails} -body {
    pump::value_at {0 1 2} {0 10 30} 2.5
} -returnCodes error -match glob -result {*outside the waveform*}

test value-short {a single sample fails} -body {
    pump::value_at {0} {0} 0
} -returnCodes error -match glob -result {*two samples*}

# ----------------------------------------------------------------------------
# Hold figures
# ----------------------------------------------------------------------------

test hold-falling {droop, capacitance and leakage of a falling Vc} -body {
    set figures [pump::hold_figures [hold_data 0.8 -3e-3 2.33e-12 10e-6] 10e-6 1e5 0.8 1e-3]
    list [near [dict get $figures droop] -3e-3 1e-9] \
         [near [dict get $figures capacitance] 2.33e-12 1e-16] \
         [near [dict get $figures leakage] -6.99e-10 1e-14]
} -result {1 1 1}

test hold-rising {a rising Vc gives a positive leakage} -body {
    set figures [pump::hold_figures [hold_data 0.6 2e-3 2.07e-12 10e-6] 10e-6 1e5 0.6 1e-3]
    list [near [dict get $figures droop] 2e-3 1e-9] [near [dict get $figures leakage] 4.14e-10 1e-14]
} -result {1 1}

test hold-start-off {a run that does not start on the lock point fails} -body {
    pump::hold_figures [hold_data 0.8 -3e-3 2.33e-12 10e-6] 10e-6 1e5 0.81 1e-3
} -returnCodes error -match glob -result {*not on the lock point*}

test hold-short {a waveform that stops before the hold time fails} -body {
    pump::hold_figures [hold_data 0.8 -3e-3 2.33e-12 10e-6 5e-6] 10e-6 1e5 0.8 1e-3
} -returnCodes error -match glob -result {*outside the waveform*}

test hold-missing-column {a waveform without the reference current fails} -body {
    set data [hold_data 0.8 -3e-3 2.33e-12 10e-6]
    dict unset data i(vcref)
    pump::hold_figures $data 10e-6 1e5 0.8 1e-3
} -returnCodes error -match glob -result {*i(vcref) is not in the waveform*}

test hold-capacitance-sign {a reference current of the wrong sign fails} -body {
    pump::hold_figures [hold_data 0.8 -3e-3 -2.33e-12 10e-6] 10e-6 1e5 0.8 1e-3
} -returnCodes error -match glob -result {*capacitance*}

test hold-file-garbled {a garbled waveform file fails before any figure} -body {
    set path [makeFile "time v(vc) i(vcref)\n0 0.8 -2e-7\n5e-6 nan -2e-7\n1e-5 0.79 -2e-7\n" garbled_hold.txt]
    pump::hold_figures [measure::read_wrdata $path] 10e-6 1e5 0.8 1e-3
} -returnCodes error -match glob -result {*not a number*}

# ----------------------------------------------------------------------------
# Delay shift
# ----------------------------------------------------------------------------

test shift-falling {a falling Vc lengthens the delay} -body {
    near [pump::delay_shift -3e-3 -2e-9] 6e-12 1e-18
} -result 1

test shift-rising {a rising Vc shortens the delay} -body {
    near [pump::delay_shift 1e-3 -1.5e-9] -1.5e-12 1e-18
} -result 1

test shift-gain-sign {a gain that is not negative fails} -body {
    pump::delay_shift -3e-3 2e-9
} -returnCodes error -match glob -result {*not negative*}

test shift-garbled {a gain that is not a number fails} -body {
    pump::delay_shift -3e-3 abc
} -returnCodes error -match glob -result {*needs numbers*}

# ----------------------------------------------------------------------------
# Worst lock point
# ----------------------------------------------------------------------------

test worst-second {the larger magnitude wins when it comes second} -body {
    pump::worst_shift {800 5e-12 400 -9e-12}
} -result {400 9e-12}

test worst-first {the larger magnitude wins when it comes first} -body {
    pump::worst_shift {400 -9e-12 800 5e-12}
} -result {400 9e-12}

test worst-other {the other lock point wins when it is larger} -body {
    pump::worst_shift {400 5e-12 800 -9e-12}
} -result {800 9e-12}

test worst-empty {no lock point fails} -body {
    pump::worst_shift {}
} -returnCodes error -match glob -result {*no lock point*}

test worst-garbled {a shift that is not a number fails} -body {
    pump::worst_shift {800 5e-12 400 {}}
} -returnCodes error -match glob -result {*shift at 400*}

# ----------------------------------------------------------------------------
# Hold circuit
# ----------------------------------------------------------------------------

test circuit-hold {the pump is held, the PFD cleared and Vc started on the lock point} -body {
    set text [pump::hold_circuit [dict create vdd 1.71] 2 0.812345]
    list [regexp {Vhold hold_src 0 1\.71\n} $text] [regexp {Vup up_src 0 0(\.0)?\n} $text] \
         [regexp {Vdnb dnb_src 0 1\.71\n} $text] [regexp {Vband1 band1_src 0 1\.71\n} $text] \
         [regexp {Vband0 band0_src 0 0(\.0)?\n} $text] \
         [regexp {Xpump up upb dn dnb vc vtop ipump precharge hold ramp vdd 0 dll_charge_pump} $text] \
         [regexp {\.ic v\(vc\)=0\.812345} $text]
} -result {1 1 1 1 1 1 1}

test circuit-band {a band outside 0 to 3 fails} -body {
    pump::hold_circuit [dict create vdd 1.8] 4 0.8
} -returnCodes error -match glob -result {*band must be 0 to 3*}

# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

test gain-known {beta from the line gain, the mean pump current and C} -body {
    near [pump::loop_gain -1.2e-9 150e-6 146e-6 2.33e-12] 0.076223 1e-6
} -result 1

test gain-currents {the mean of unequal currents is used in both orders} -body {
    list [near [pump::loop_gain -1e-9 100e-6 120e-6 2e-12] 0.055 1e-9] \
         [near [pump::loop_gain -1e-9 120e-6 100e-6 2e-12] 0.055 1e-9]
} -result {1 1}

test gain-sign {a line gain that is not negative fails} -body {
    pump::loop_gain 1.2e-9 150e-6 146e-6 2.33e-12
} -returnCodes error -match glob -result {*not negative*}

test gain-current-sign {a current of the wrong sign fails} -body {
    pump::loop_gain -1.2e-9 -150e-6 146e-6 2.33e-12
} -returnCodes error -match glob -result {*positive*}

test gain-garbled {a capacitance that is not a number fails} -body {
    pump::loop_gain -1.2e-9 150e-6 146e-6 {}
} -returnCodes error -match glob -result {*capacitance is ''*}

test parse-gain {every printed figure is read} -body {
    set text "Circuit: x\npump_gain i_up 1.5e-04\npump_gain i_dn 1.46e-04\npump_gain ipump 2.9e-05\n"
    append text "pump_gain capacitance 2.33e-12\nsupply = 1\npump_gain power 6.3e-04\n"
    dict get [pump::parse_gain $text] i_dn
} -result 1.46e-04

test parse-gain-missing {a figure that was not printed fails} -body {
    pump::parse_gain "pump_gain i_up 1.5e-04\npump_gain i_dn 1.46e-04\npump_gain ipump 2.9e-05\npump_gain power 1e-3\n"
} -returnCodes error -match glob -result {*capacitance is missing*}

test parse-gain-garbled {a figure that is not a number fails} -body {
    pump::parse_gain "pump_gain i_up 1.5e-04\npump_gain i_dn nan\npump_gain ipump 2.9e-05\npump_gain capacitance 2e-12\npump_gain power 1e-3\n"
} -returnCodes error -match glob -result {*i_dn is 'nan'*}

test parse-gain-twice {a figure printed twice fails} -body {
    pump::parse_gain "pump_gain i_up 1e-4\npump_gain i_up 2e-4\npump_gain i_dn 1e-4\npump_gain ipump 2e-5\npump_gain capacitance 2e-12\npump_gain power 1e-3\n"
} -returnCodes error -match glob -result {*twice*}

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
if {$failed > 0} {
    exit 1
}
