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

    # Two reads eight periods apart must agree this closely
    variable agreement 0.2e-12
}

# The search reads its steps at edge 6 (6.45 ns) to keep a sample inside
# 30 s of CPU, though the bias settles 7.5 to 8.8 ns after a step and a
# line that loses pulses at ff takes about 20 ns. The spacings are therefore
# read again at edges 6, 14 and 22 at the found Vc (line_path settle_reads).
# The settled delay was 1.5 to 1.8 ps longer than at edge 6 without
# mismatch, and settled_error_ps prints it; a second run at a corrected Vc
# took a nominal sample at tt_1v80_27c to 29.7 s of CPU.
set line_path::settle_time  6.25e-9
set line_path::settle_reads 3
set line_path::settle_apart 8

# The search closes at 0.5 ps rather than 0.2 ps. A step of 0.2 to 0.5 ps
# at edge 6 otherwise cost one more long step, which took samples at
# ff_1v89_n40c past 30 s of CPU, for a lock point that the settled read
# moves by 1.5 ps anyway.
set line_path::tolerance_delay 0.5e-12

# ----------------------------------------------------------------------------
# Spacing figures
# ----------------------------------------------------------------------------

# Degrees of the period from the four spacings in seconds (ref to clk_90 to
# clk_180 to clk_270 to clk_0), whose sum the search has set to one period.
proc taps::degrees {spacings period} {
    measure::check_spacings $spacings $period 0.02
    return [measure::spacing_degrees $spacings $period]
}

# The settled read from reads in edge order, each a dict with clean, edge,
# delay, error and spacings as line_path::judge gives them: the later of the
# first two neighbouring reads whose delays and spacings agree within
# tolerance. Returns that read with change, the largest difference of the
# pair. Fails when no pair agrees.
proc taps::settled {reads tolerance} {
    if {[llength $reads] < 2} {
        error "two settled reads are needed, got [llength $reads]"
    }
    foreach read $reads {
        foreach key {clean edge} {
            if {![dict exists $read $key]} {
                error "a settled read has no $key"
            }
        }
        if {[dict get $read clean]} {
            foreach value [list [dict get $read delay] {*}[dict get $read spacings]] {
                if {![string is double -strict $value]} {
                    error "settled read at edge [dict get $read edge]: '$value' is not a number"
                }
            }
            if {[llength [dict get $read spacings]] != 4} {
                error "settled read at edge [dict get $read edge]: expected four spacings"
            }
        }
    }

    set changes {}
    foreach earlier [lrange $reads 0 end-1] later [lrange $reads 1 end] {
        set pair "[dict get $earlier edge] and [dict get $later edge]"
        if {![dict get $earlier clean] || ![dict get $later clean]} {
            lappend changes "edges $pair: lost edges"
            continue
        }
        set change [expr {abs([dict get $later delay] - [dict get $earlier delay])}]
        foreach a [dict get $earlier spacings] b [dict get $later spacings] {
            set change [expr {max($change, abs($b - $a))}]
        }
        if {$change <= $tolerance} {
            return [dict merge $later [dict create change $change]]
        }
        lappend changes [format "edges %s: %.2f ps" $pair [expr {$change * 1e12}]]
    }
    error [format "the spacings did not settle within the run: no two reads eight periods apart agree within %.2f ps (%s)" \
               [expr {$tolerance * 1e12}] [join $changes ", "]]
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

    variable agreement
    set read [settled [dict get $result settled_reads] $agreement]
    bench::figure settled_vc_v [dict get $read vc]
    bench::figure settled_edge [dict get $read edge]
    bench::figure settled_change_ps [expr {[dict get $read change] * 1e12}]
    bench::figure settled_error_ps [expr {[dict get $read error] * 1e12}]

    set degrees [degrees [dict get $read spacings] $period]
    foreach name $names spacing [dict get $read spacings] angle $degrees {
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
