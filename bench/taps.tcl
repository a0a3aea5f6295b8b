#!/usr/bin/env tclsh
# ============================================================================
# taps.tcl  -  output clock spacing at 800 MHz under mismatch
# ============================================================================

set bench_dir [file dirname [file normalize [info script]]]
source [file join $bench_dir common.tcl]
source [file join $bench_dir line_path.tcl]

namespace eval taps {
    variable frequency 800e6
    variable names {ref_90 90_180 180_270 270_0}
}

# Spacings are read at edge 6 (6.45 ns) to keep a sample inside 20 s of CPU.
# In the schematic without mismatch, band 2 (commit c69ceac), they are
# within 0.11 ps at tt_1v80_27c and 0.08 ps at ff_1v89_n40c of those read at
# edge 14, though the lock point is 2.4 and 2.1 mV lower (line_path::find_vc).
set line_path::settle_time 6.25e-9

# ----------------------------------------------------------------------------
# Spacing figures
# ----------------------------------------------------------------------------

# Degrees of the period from the four spacings in seconds (ref to clk_90 to
# clk_180 to clk_270 to clk_0), whose sum the search has set to one period.
proc taps::degrees {spacings period} {
    measure::check_spacings $spacings $period 0.02
    return [measure::spacing_degrees $spacings $period]
}

# Smallest and largest of a list of degrees.
proc taps::extremes {degrees} {
    set sorted [lsort -real $degrees]
    return [list [lindex $sorted 0] [lindex $sorted end]]
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

proc taps::run {} {
    variable frequency
    variable names
    global env

    set setup [bench::setup taps]
    set seed [expr {[info exists env(SIGNOFF_SEED)] ? $env(SIGNOFF_SEED) : "none"}]
    puts "taps bench at [dict get $setup corner], [dict get $setup vdd] V, seed $seed, transistor netlist [dict get $setup netlist]"

    set period [expr {1.0 / $frequency}]
    set result [line_path::find_vc $setup search $frequency]
    dict for {band delay} [dict get $result first_delays] {
        bench::figure band${band}_first_delay_ps [expr {$delay * 1e12}]
    }
    bench::figure band [dict get $result band]
    bench::figure vc_v [dict get $result vc]
    bench::figure delay_ps [expr {[dict get $result delay] * 1e12}]
    bench::figure error_ps [expr {[dict get $result error] * 1e12}]
    bench::figure kdl_ns_per_v [expr {[dict get $result kdl] * 1e9}]
    bench::figure search_runs [dict get $result runs]

    set degrees [degrees [dict get $result spacings] $period]
    foreach name $names spacing [dict get $result spacings] angle $degrees {
        bench::figure spacing_${name}_ps [expr {$spacing * 1e12}]
        bench::figure spacing_${name}_deg $angle
    }
    lassign [extremes $degrees] smallest largest
    bench::figure spacing_min_deg $smallest
    bench::figure spacing_max_deg $largest
}

if {[info script] eq $argv0} {
    if {[catch {taps::run} message]} {
        puts stderr "taps bench failed: $message"
        exit 1
    }
}
