#!/usr/bin/env tclsh
# ============================================================================
# psr.tcl  -  supply ripple jitter of the clock path at 800 MHz
# ============================================================================

set bench_dir [file dirname [file normalize [info script]]]
source [file join $bench_dir common.tcl]
source [file join $bench_dir line_path.tcl]

namespace eval psr {
    variable frequency    800e6
    variable ripple_pp    25e-3
    variable ripple_freq  100e6
    variable settle_time  15e-9
    variable measure_time 30e-9
    variable steps_a_cycle 250
    variable filter_r     10e6

    # The DC runs hold the supply still, so their delay has settled by
    # settle_time and a shorter read gives the same mean.
    variable dc_time      10e-9
}

# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

# Delay from each start edge to the first end edge at or after it, so a
# section longer than a period reads short by whole periods, which its peak
# to peak, its slope and a difference of two runs do not see. Edges at the
# end without a partner are dropped. When the delays straddle a whole
# period, as a path locked near a multiple of one would, the short ones are
# moved up by a period so that a few ps of jitter never read as a period.
# Returns a list of {start delay} pairs.
proc psr::section_delays {starts ends period} {
    if {[llength $starts] < 2 || [llength $ends] < 2} {
        error "a section needs at least two edges at each end ([llength $starts] and [llength $ends] found)"
    }
    set pairs {}
    set index 0
    set count [llength $ends]
    foreach start $starts {
        while {$index < $count && [lindex $ends $index] < $start} {
            incr index
        }
        if {$index == $count} {
            break
        }
        lappend pairs [list $start [expr {[lindex $ends $index] - $start}]]
    }
    if {[llength $pairs] < 2} {
        error "fewer than two edge pairs in a section"
    }
    set delays [lmap pair $pairs {lindex $pair 1}]
    set low [lindex [lsort -real $delays] 0]
    set high [lindex [lsort -real $delays] end]
    if {$high - $low > 0.5 * $period} {
        set pairs [lmap pair $pairs {
            lassign $pair start delay
            if {$delay < 0.5 * $period} {
                set delay [expr {$delay + $period}]
            }
            list $start $delay
        }]
    }
    return $pairs
}

# Peak-to-peak of a list of numbers.
proc psr::peak_to_peak {values} {
    if {[llength $values] < 2} {
        error "peak to peak of fewer than two values"
    }
    set sorted [lsort -real $values]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}

# Least-squares slope of the delays against the supply ripple at the middle
# of each delay, v(t) = amplitude * sin(2 pi f t), in seconds per volt. A
# positive slope means the section slows as the supply rises.
proc psr::ripple_slope {pairs amplitude frequency} {
    if {[llength $pairs] < 3} {
        error "a ripple slope needs at least three delays"
    }
    if {$amplitude <= 0} {
        error "the ripple amplitude must be positive"
    }
    set pi [expr {acos(-1)}]
    set sum_x 0.0
    set sum_y 0.0
    set sum_xx 0.0
    set sum_xy 0.0
    set count 0
    foreach pair $pairs {
        lassign $pair start delay
        set x [expr {$amplitude * sin(2 * $pi * $frequency * ($start + 0.5 * $delay))}]
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $delay}]
        set sum_xx [expr {$sum_xx + $x * $x}]
        set sum_xy [expr {$sum_xy + $x * $delay}]
        incr count
    }
    # A sine sampled at many phases has a variance of half its amplitude
    # squared; a tenth of that means the edges see one phase only.
    set spread [expr {$count * $sum_xx - $sum_x * $sum_x}]
    if {$spread < 0.05 * $amplitude * $amplitude * $count * $count} {
        error "the edges sample the ripple at one phase only"
    }
    return [expr {($count * $sum_xy - $sum_x * $sum_y) / $spread}]
}

# Mean delay of a list of pairs.
proc psr::mean_delay {pairs} {
    return [measure::mean [lmap pair $pairs {lindex $pair 1}]]
}

# Section delays of one run from its waveform data: input buffer (clk_in to
# clk_buf, rising), gate and line (clk_buf rising to s8 falling), tap buffer
# (s8 falling to clk_0 rising) and the whole path (clk_in to clk_0).
proc psr::sections {data vdd period from to} {
    set times [measure::column $data time]
    set half [expr {$vdd / 2.0}]
    set edges [dict create]
    foreach {name signal direction} {in v(clk_in) rise buf v(clk_buf) rise s8 v(s8) fall out v(clk_0) rise} {
        dict set edges $name [measure::crossings $times [measure::column $data $signal] $half $direction $from]
    }
    set result [dict create]
    foreach {section start end} {input in buf line buf s8 tap s8 out total in out} {
        set starts {}
        foreach edge [dict get $edges $start] {
            if {$edge <= $to} {
                lappend starts $edge
            }
        }
        dict set result $section [section_delays $starts [dict get $edges $end] $period]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# The line path at the lock point, with Vc on the filter capacitor charged
# through 10 Mohm from a bench source, and the IP's supply as the source
# given. Three runs: ripple, and the supply 12.5 mV low and high at DC, the
# last two dc_time long after settle_time.
proc psr::deck_body {setup band vc} {
    variable frequency
    variable ripple_pp
    variable ripple_freq
    variable settle_time
    variable measure_time
    variable dc_time
    variable steps_a_cycle
    variable filter_r
    set vdd [dict get $setup vdd]
    set period [expr {1.0 / $frequency}]
    set circuit [line_path::circuit $setup $band vc $period]
    set ripple "Vdd_ip vdd 0 DC $vdd SIN($vdd [expr {$ripple_pp / 2}] [format %.4e $ripple_freq])"
    if {![regsub -line {^Vdd_ip vdd\s+0\s+\S+\s*$} $circuit $ripple circuit]} {
        error "the line path has no IP supply line to ripple"
    }
    set step [format %.4e [expr {$period / $steps_a_cycle}]]
    set stop [format %.4e [expr {$settle_time + $measure_time + 2 * $period}]]
    set dc_stop [format %.4e [expr {$settle_time + $dc_time + 2 * $period}]]
    set low [expr {$vdd - $ripple_pp / 2}]
    set high [expr {$vdd + $ripple_pp / 2}]
    return "$circuit
* filter capacitor as in dll_core, charged from a bench source
Vvc_src vc_src 0 DC [format %.6f $vc]
Rvc vc_src vc [format %.4g $filter_r]
XCfilter vc 0 sky130_fd_pr__cap_mim_m3_1 w=34 l=34

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
option noopiter
option gminsteps=-1
save clk_in clk_buf s8 clk_0 vc vdd
tran $step $stop 0 $step
wrdata psr_ripple.txt v(clk_in) v(clk_buf) v(s8) v(clk_0) v(vc) v(vdd)
alter Vdd_ip dc = $low
alter @Vdd_ip\[sin\] = \[ $low 0 [format %.4e $ripple_freq] \]
tran $step $dc_stop 0 $step
wrdata psr_low.txt v(clk_in) v(clk_buf) v(s8) v(clk_0) v(vc) v(vdd)
alter Vdd_ip dc = $high
alter @Vdd_ip\[sin\] = \[ $high 0 [format %.4e $ripple_freq] \]
tran $step $dc_stop 0 $step
wrdata psr_high.txt v(clk_in) v(clk_buf) v(s8) v(clk_0) v(vc) v(vdd)
.endc
"
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

if {!([info exists argv0] && [file normalize $argv0] eq [file normalize [info script]])} {
    return
}

if {[catch {
    set setup [bench::setup psr]
    set vdd [dict get $setup vdd]
    set period [expr {1.0 / $psr::frequency}]
    puts "psr bench at [dict get $setup corner], [dict get $setup vdd] V, transistor netlist [dict get $setup netlist]"

    # Lock point
    set lock [line_path::find_vc $setup search $psr::frequency]
    set band [dict get $lock band]
    set vc [dict get $lock vc]
    puts [format "lock point: band %d, Vc %.4f V, delay %.2f ps (line_path::find_vc)" $band $vc [expr {[dict get $lock delay] * 1e12}]]
    bench::figure lock_band $band
    bench::figure lock_vc_v $vc

    # Runs
    set deck [bench::write_deck $setup psr "supply ripple, band $band, Vc $vc" [psr::deck_body $setup $band $vc] klu]
    set dir [dict get $setup dir]
    set ripple [bench::run $setup $deck [file join $dir psr_ripple.txt]]
    set runs [dict create ripple $ripple]
    foreach name {low high} {
        dict set runs $name [measure::read_wrdata [file join $dir psr_$name.txt]]
    }
    set from $psr::settle_time
    dict for {name data} $runs {
        set length [expr {$name eq "ripple" ? $psr::measure_time : $psr::dc_time}]
        dict set sections $name [psr::sections $data $vdd $period $from [expr {$from + $length}]]
    }

    # Ripple
    set amplitude [expr {$psr::ripple_pp / 2}]
    foreach section {input line tap total} {
        set pairs [dict get $sections ripple $section]
        set delays [lmap pair $pairs {lindex $pair 1}]
        set name [expr {$section eq "total" ? "jitter_pp_ps" : "jitter_${section}_pp_ps"}]
        bench::figure $name [expr {[psr::peak_to_peak $delays] * 1e12}]
        set slope [psr::ripple_slope $pairs $amplitude $psr::ripple_freq]
        bench::figure ripple_${section}_ps [expr {$slope * $psr::ripple_pp * 1e12}]
    }

    # DC steps
    foreach section {input line tap total} {
        set low [psr::mean_delay [dict get $sections low $section]]
        set high [psr::mean_delay [dict get $sections high $section]]
        bench::figure dc_${section}_ps [expr {($high - $low) * 1e12}]
    }

    # Vc stays where the filter holds it
    set vc_column [measure::column $ripple v(vc)]
    bench::figure vc_pp_mv [expr {[psr::peak_to_peak [lrange $vc_column end-[expr {[llength $vc_column] / 2}] end]] * 1e3}]
} message]} {
    puts stderr "psr bench failed: $message"
    exit 1
}
