#!/usr/bin/env tclsh
# ============================================================================
# stages.tcl  -  tap spacing of the delay line alone
# ============================================================================

set bench_dir [file dirname [file normalize [info script]]]
source [file join $bench_dir common.tcl]

namespace eval stages {
    variable frequency        800e6
    variable nodes            {s0 tap90 tap180 tap270 tap0}
    variable names            {s0_90 90_180 180_270 270_0}
    variable steps_a_cycle    200

    # Edges are read from the first s0 edge after settle_time. The bench bias
    # and the line's decoupling settle with a time constant of about 2 ns once
    # the line switches, and the previous cycle must agree with the read one
    # within settle_limit.
    variable settle_time      20e-9
    variable settle_limit     0.2e-12

    # Current search
    # It starts above every corner's lock point, because well below one the
    # line can shrink the pulse until it vanishes (seen at 40 uA at
    # ss_1v71_125c with an earlier S0).
    variable first_current    52e-6
    variable tolerance        0.5e-12
    variable max_runs         8

    # Period checks, falling and rising s0 edges
    variable sum_limit        0.02
    variable pairing_limit    0.25
}

# ----------------------------------------------------------------------------
# Spacing figures
# ----------------------------------------------------------------------------

# Times of one edge as it passes the five nodes: the first s0 edge at or
# after start, then on each node the first edge after the one before. The
# lists hold edges of one direction, and every spacing must be shorter
# than a period for the pairing to hold.
proc stages::follow {edges start} {
    variable nodes
    if {[llength $edges] != [llength $nodes]} {
        error "expected edges of [llength $nodes] nodes, got [llength $edges]"
    }
    foreach node $nodes list $edges {
        foreach time $list {
            if {![string is double -strict $time]} {
                error "edge '$time' of $node is not a number"
            }
        }
    }
    set times {}
    set after $start
    set first 1
    foreach node $nodes list $edges {
        set found {}
        foreach time $list {
            if {($first && $time >= $after) || (!$first && $time > $after)} {
                set found $time
                break
            }
        }
        if {$found eq {}} {
            error [format "no %s edge after %.4f ns" $node [expr {$after * 1e9}]]
        }
        lappend times $found
        set after $found
        set first 0
    }
    return $times
}

proc stages::spacings {times} {
    if {[llength $times] != 5} {
        error "expected five edge times, got [llength $times]"
    }
    return [lmap earlier [lrange $times 0 end-1] later [lrange $times 1 end] {
        expr {$later - $earlier}
    }]
}

# Largest |spacing - 90| over the four spacings of one edge direction.
proc stages::spacing_error {angles} {
    if {[llength $angles] != 4} {
        error "expected four spacings to judge, got [llength $angles]"
    }
    set worst 0.0
    foreach angle $angles {
        if {![string is double -strict $angle]} {
            error "angle '$angle' is not a number"
        }
        set worst [expr {max($worst, abs($angle - 90.0))}]
    }
    return $worst
}

# Checks both edge directions of a run and returns spacing_error_deg.
proc stages::judge {result period} {
    variable sum_limit
    variable pairing_limit
    set spacings [dict get $result fall spacings]
    if {[catch {measure::check_spacings $spacings $period $sum_limit} message]} {
        error "falling s0 edges: $message"
    }

    # The line shrinks pulses, so rising edges cross it tens of ps faster.
    # Their sum is held only to pairing_limit, which catches edges paired wrongly.
    if {[catch {measure::check_spacings [dict get $result rise spacings] $period $pairing_limit} message]} {
        error "rising s0 edges: $message"
    }

    # Falling s0 edges only: the inverting tap buffers turn them into the
    # rising ref and clk_0 edges that the phase detector locks.
    return [spacing_error [measure::spacing_degrees $spacings $period]]
}

proc stages::settled {previous current limit} {
    return [expr {abs($current - $previous) <= $limit}]
}

# Time average of a sampled signal over [from, to], by trapezoids.
proc stages::window_mean {times values from to} {
    if {$to <= $from} {
        error "averaging window is empty"
    }
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "averaging needs two or more samples of equal time and value lists"
    }
    if {[lindex $times 0] > $from || [lindex $times end] < $to} {
        error "averaging window \[$from, $to\] is outside the waveform"
    }
    set area 0.0
    foreach time0 [lrange $times 0 end-1] time1 [lrange $times 1 end] \
            value0 [lrange $values 0 end-1] value1 [lrange $values 1 end] {
        if {$time1 <= $from || $time0 >= $to || $time1 <= $time0} {
            continue
        }
        set slope [expr {($value1 - $value0) / ($time1 - $time0)}]
        set left [expr {max($time0, $from)}]
        set right [expr {min($time1, $to)}]
        set left_value [expr {$value0 + $slope * ($left - $time0)}]
        set right_value [expr {$value0 + $slope * ($right - $time0)}]
        set area [expr {$area + 0.5 * ($left_value + $right_value) * ($right - $left)}]
    }
    return [expr {$area / ($to - $from)}]
}

# ----------------------------------------------------------------------------
# Current search
# ----------------------------------------------------------------------------

# Next starving current from the runs so far, each {current error} with
# error = delay - period. The delay goes nearly with one over the current,
# so the secant works on x = 1/I. With one run the delay is taken as
# inversely proportional to the current. A guess outside the bracket of
# short and long runs is replaced by its middle, and without a bracket no
# guess moves the current by more than a factor of two.
proc stages::next_current {points period} {
    if {[llength $points] == 0} {
        error "no run to go on from"
    }
    foreach point $points {
        lassign $point current error
        if {![string is double -strict $current] || $current <= 0 || ![string is double -strict $error]} {
            error "run '$point' is not a positive current and an error"
        }
    }
    lassign [lindex $points end] current error
    set x [expr {1.0 / $current}]
    if {[llength $points] == 1} {
        set next [expr {$x * $period / ($error + $period)}]
    } else {
        lassign [lindex $points end-1] earlier_current earlier_error
        set earlier_x [expr {1.0 / $earlier_current}]
        if {$error == $earlier_error} {
            set next [expr {$error < 0 ? 2 * $x : 0.5 * $x}]
        } else {
            set next [expr {$x - $error * ($x - $earlier_x) / ($error - $earlier_error)}]
        }
    }

    # Bracket
    set short_x {}
    set long_x {}
    foreach point $points {
        lassign $point point_current point_error
        set point_x [expr {1.0 / $point_current}]
        if {$point_error < 0 && ($short_x eq {} || $point_x > $short_x)} {
            set short_x $point_x
        }
        if {$point_error > 0 && ($long_x eq {} || $point_x < $long_x)} {
            set long_x $point_x
        }
    }
    if {$short_x ne {} && $long_x ne {}} {
        if {$next <= $short_x || $next >= $long_x} {
            set next [expr {0.5 * ($short_x + $long_x)}]
        }
    } else {
        set next [expr {min(max($next, 0.5 * $x), 2.0 * $x)}]
    }
    return [expr {1.0 / $next}]
}

# Runs measure with a current until its delay is one period within
# tolerance, for at most max_runs runs. measure returns a dict holding
# delay. Returns that dict with current and runs added.
proc stages::search {measure period first tolerance max_runs} {
    set points {}
    set current $first
    for {set run 1} {$run <= $max_runs} {incr run} {
        set result [{*}$measure $current]
        set error [expr {[dict get $result delay] - $period}]
        puts [format "search run %d: %.4f uA, delay %.3f ps, %+.3f ps from one period" \
                  $run [expr {$current * 1e6}] [expr {[dict get $result delay] * 1e12}] [expr {$error * 1e12}]]
        flush stdout
        lappend points [list $current $error]
        if {abs($error) <= $tolerance} {
            return [dict merge $result [dict create current $current runs $run]]
        }
        set current [next_current $points $period]
    }
    set best [lindex [lsort -real -index 1 [lmap point $points {
        list [lindex $point 0] [expr {abs([lindex $point 1])}]
    }]] 0]
    error [format "the current search did not converge in %d runs (best %.3f ps off at %.4f uA)" \
               $max_runs [expr {[lindex $best 1] * 1e12}] [expr {[lindex $best 0] * 1e6}]]
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# Cells the deck must include beside the netlist under test. A netlist that
# already defines or includes one, as the hand-run cell list does, keeps it.
proc stages::missing_cells {netlist_text} {
    set missing {}
    foreach cell {dll_input_buffer dll_tap_buffer} {
        set defined [regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s" $netlist_text]
        set included [regexp -nocase -line "^\\s*\\.include\\s+\\S*$cell\\.spice" $netlist_text]
        if {!$defined && !$included} {
            lappend missing $cell
        }
    }
    return $missing
}

proc stages::deck {setup run current} {
    variable frequency
    variable settle_time
    variable steps_a_cycle
    global root

    set period [expr {1.0 / $frequency}]
    set vdd [dict get $setup vdd]
    set step [format %.4e [expr {$period / $steps_a_cycle}]]
    set start [format %.4e [expr {$settle_time - 2 * $period}]]
    set stop [format %.4e [expr {$settle_time + 3 * $period}]]

    set handle [open [dict get $setup netlist] r]
    set netlist_text [read $handle]
    close $handle
    set includes [list [dict get $setup header] [dict get $setup stdcells] [dict get $setup netlist]]
    foreach cell [missing_cells $netlist_text] {
        lappend includes [file join $root spice $cell.spice]
    }

    set path [file join [dict get $setup dir] stages_run$run.sp]
    set handle [open $path w]
    puts $handle "* delay line alone, run $run, starving current [format %.4f [expr {$current * 1e6}]] uA"
    foreach include $includes {
        puts $handle ".include $include"
    }
    puts $handle "[bench::drivers $vdd $period]
* line enable through a kit buffer
[bench::level_source line_en 1 $vdd]

* input buffer and line under test
Xinput clk_in line_en clk_buf en_latched vdd 0 dll_input_buffer
Xline  clk_buf en_latched s0 tap90 tap180 tap270 tap0 vbn vbp vdd 0 dll_delay_line

* tap buffers
Xtap_ref s0     ref     vdd 0 dll_tap_buffer
Xtap_90  tap90  clk_90  vdd 0 dll_tap_buffer
Xtap_180 tap180 clk_180 vdd 0 dll_tap_buffer
Xtap_270 tap270 clk_270 vdd 0 dll_tap_buffer
Xtap_0   tap0   clk_0   vdd 0 dll_tap_buffer

* Tap loads
* 50 fF and one gate on each output as in dll_core and the loop bench, and
* the core's 4 fF wires from ref and clk_0 to the phase detector
[bench::tap_loads]
Cw_ref    ref     0 4f
Cw_clk0   clk_0   0 4f

* Starving bias
* The set current is a bench stimulus. Its diode is sized like the bias's
* nfet replica half, and a copy of it pulls the same current through a diode
* sized like its pfet replica half, so each stage carries 1.5 times the set
* current, as in the IP.
Iset   vdd_tb vbn DC [format %.6e $current]
XMbn   vbn vbn 0   0   sky130_fd_pr__nfet_01v8 w=3 l=0.6 ad=0.87 as=0.87 pd=6.58  ps=6.58
XMcopy vbp vbn 0   0   sky130_fd_pr__nfet_01v8 w=3 l=0.6 ad=0.87 as=0.87 pd=6.58  ps=6.58
XMbp   vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
save s0 tap90 tap180 tap270 tap0 vbn vbp
tran $step $stop $start $step
wrdata stages_run$run.txt v(s0) v(tap90) v(tap180) v(tap270) v(tap0) v(vbn) v(vbp)
.endc
.end"
    close $handle
    return $path
}

# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

# Simulates the line at one current and reads its edges. delay is s0 to tap0
# for falling s0 edges, which the search sets to one period: the phase
# detector compares rising edges of ref and clk_0, and the inverting tap
# buffers take those from falling edges of s0 and tap0.
proc stages::measure_run {setup current} {
    variable frequency
    variable nodes
    variable settle_time
    variable settle_limit
    variable run_count

    set run [incr run_count]
    set period [expr {1.0 / $frequency}]
    set deck [deck $setup $run $current]
    set data [bench::run $setup $deck [file join [dict get $setup dir] stages_run$run.txt]]
    set times [measure::column $data time]
    set threshold [expr {[dict get $setup vdd] / 2.0}]

    set result [dict create]
    foreach direction {fall rise} {
        set edges [lmap node $nodes {
            measure::crossings $times [measure::column $data v($node)] $threshold $direction
        }]
        set read [follow $edges $settle_time]
        set s0_edges [lindex $edges 0]
        set index [lsearch -exact -real $s0_edges [lindex $read 0]]
        if {$index < 1} {
            error "no $direction s0 edge in the cycle before [format %.4f [expr {[lindex $read 0] * 1e9}]] ns"
        }
        set earlier [follow $edges [lindex $s0_edges [expr {$index - 1}]]]
        set delay [expr {[lindex $read end] - [lindex $read 0]}]
        set earlier_delay [expr {[lindex $earlier end] - [lindex $earlier 0]}]
        # Only the locked direction must have settled; the other one is
        # printed with its drift.
        if {$direction eq "fall" && ![settled $earlier_delay $delay $settle_limit]} {
            error [format "%s delay still moves %.3f ps a cycle at %.4f ns" $direction \
                       [expr {($delay - $earlier_delay) * 1e12}] [expr {[lindex $read 0] * 1e9}]]
        }
        dict set result $direction [dict create times $read delay $delay spacings [spacings $read] \
                                        drift [expr {$delay - $earlier_delay}]]
    }

    set from [lindex [dict get $result fall times] 0]
    set to [expr {$from + $period}]
    foreach bias {vbn vbp} {
        dict set result $bias [window_mean $times [measure::column $data v($bias)] $from $to]
    }
    dict set result delay [dict get $result fall delay]
    return $result
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

proc stages::run {} {
    variable frequency
    variable names
    variable first_current
    variable tolerance
    variable max_runs
    variable run_count

    set setup [bench::setup stages]
    puts "stages bench at [dict get $setup corner], [dict get $setup vdd] V, line netlist [dict get $setup netlist]"
    set period [expr {1.0 / $frequency}]

    set run_count 0
    set result [search [list stages::measure_run $setup] $period \
                    $first_current $tolerance $max_runs]

    bench::figure current_ua [expr {[dict get $result current] * 1e6}]
    bench::figure vbn_v [dict get $result vbn]
    bench::figure vbp_v [dict get $result vbp]
    bench::figure search_runs [dict get $result runs]

    # Falling s0 edges
    set spacings [dict get $result fall spacings]
    set angles [measure::spacing_degrees $spacings $period]
    bench::figure delay_ps [expr {[dict get $result fall delay] * 1e12}]
    foreach name $names spacing $spacings angle $angles {
        bench::figure spacing_${name}_ps [expr {$spacing * 1e12}]
        bench::figure spacing_${name}_deg $angle
    }

    # Rising s0 edges
    set rising_spacings [dict get $result rise spacings]
    bench::figure rising_delay_ps [expr {[dict get $result rise delay] * 1e12}]
    bench::figure rising_drift_ps [expr {[dict get $result rise drift] * 1e12}]
    foreach name $names spacing $rising_spacings angle [measure::spacing_degrees $rising_spacings $period] {
        bench::figure rising_spacing_${name}_ps [expr {$spacing * 1e12}]
        bench::figure rising_spacing_${name}_deg $angle
    }

    bench::figure spacing_error_deg [judge $result $period]
}

if {[info script] eq $argv0} {
    if {[catch {stages::run} message]} {
        puts stderr "stages bench failed: $message"
        exit 1
    }
}
