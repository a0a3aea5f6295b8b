#!/usr/bin/env tclsh
# ============================================================================
# blocks.tcl  -  block figures of one corner for the phase model
# ============================================================================

set bench_dir [file dirname [file normalize [info script]]]
source [file join $bench_dir common.tcl]
source [file join $bench_dir line_path.tcl]

namespace eval blocks {
    # Delay table
    # Vc points as shares of the window from vbot, vtop first, so each point
    # takes its clock period from the delays before it. band_ratio guesses
    # each band's vtop delay from the band before, and the second point of
    # a band is guessed from the band before (first_step for band 0). Four
    # points hold the lock delay of a dropped fifth at the 0.75 share to
    # 0.5 % (tt_1v80_27c), because 1/delay is near linear in Vc there.
    variable shares          {1.0 0.5 0.25 0.0}
    variable first_guess     0.7e-9
    variable first_step      1.1
    variable band_ratio      {1.25 1.45 1.7}

    # Lock delay and period slope of each point
    # The delay follows the period more steeply the further the period is
    # below lock, so every reading is taken within period_match of its
    # delay. The slope steps are those of the loop bench (2 % of the period)
    # and run at its 100 steps a cycle, because at 50 the slope reads about
    # a quarter low at tt.
    variable settle_time     2.5e-9
    variable period_match    0.01
    variable period_step     0.02
    variable slope_guess     0.2
    variable match_steps     4
    variable point_runs      3
    variable steps_a_cycle   100

    # Longest time from a clock source edge to ref (0.89 ns at ss_1v71_125c
    # in band 3 at vbot)
    variable edge_latency    0.9e-9

    # Bias pole, a Vc step with the clock stopped
    variable tau_step        0.05

    # The kit's poly resistor body overflows a power in an early Newton step
    # of some operating points (bias at ff). ngspice drops that step and
    # finishes with gmin stepping, so the message is not a failure.
    variable overflow        {{^Error: \S+, \S+ out of range for \^$}}

    # A delay point may miss an edge on its first run and is run again,
    # so the line deck expects these measure failures.
    variable line_misses     {{^Error: measure\s+(first|a|b|c)_(ref|clk_\d+)\s+when\(WHEN\) : out of interval$}
                              {^\s*meas tran (first|a|b|c)_(ref|clk_\d+) when .* failed!$}}

    # A precharge that never gets half way to vtop is read over the whole run
    variable filter_misses   {{^Error: measure\s+t1\s+when\(WHEN\) : out of interval$}
                              {^\s*meas tran t1 when .* failed!$}}

    # Pump sweep, wider than the window so the model can read past its ends,
    # and a Vc inside the window at every corner, on the sweep's grid
    variable sweep           {0.40 1.30 0.15}
    variable scale_vc        0.85

    # Detector, monitor and PFD at 800 MHz
    variable frequency       800e6
    variable fast_step       25e-12
    variable search_steps    6

    # Near window searched, in periods. A gap over about 0.5 T puts the fb
    # edge in the detector's clear pulse after the arming edge.
    variable detector_range  {near {0.1 0.6}}

    # Early thresholds, searched up to early_range of each band's test period.
    # The threshold is a few tens of ps, and at 25 ps time steps it read 5 ps
    # high at ff_1v89_n40c in band 1, while at 10 ps every decision and gap
    # of the search matched a run at 2 ps within 0.2 ps. The thresholds read
    # 0.012 to 0.040 of the test period at every corner and at 125 C, and six
    # steps close the search to 0.094 % of it (1.2 ps at 800 MHz). A threshold
    # beyond the range fails the bench.
    variable early_range     0.06
    variable early_steps     6
    variable early_step      10e-12

    # Monitor pulses: the one-sided width grows by slide a cycle from
    # slide_start, and both outputs then stay high for about the PFD's reset
    # overlap
    variable slide           2e-12
    variable slide_start     6e-12
    variable slide_cycles    26
    variable overlap_guess   290e-12
}

# ----------------------------------------------------------------------------
# Netlist ports
# ----------------------------------------------------------------------------

# Port list of a subcircuit, read from a netlist and the files it includes.
proc blocks::subckt_ports {path cell} {
    if {![file exists $path]} {
        error "netlist $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set text [regsub -all {\n\+} $text " "]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt" && [lindex $words 1] eq $cell} {
            return [lmap word [lrange $words 2 end] {
                if {[string first = $word] >= 0} break
                set word
            }]
        }
        if {$head eq ".include" || $head eq ".inc"} {
            set included [string trim [lindex $words 1] {"'}]
            if {[file pathtype $included] eq "relative"} {
                set included [file join [file dirname $path] $included]
            }
            if {![catch {subckt_ports $included $cell} ports]} {
                return $ports
            }
        }
    }
    error "subcircuit $cell is not in $path"
}

# Instance line with each port of the cell wired to the net the bench names
# for it. A port the bench does not know stops the bench, so a change of the
# block's ports shows at once instead of as a wrong figure.
proc blocks::instance {setup name cell nets} {
    set line $name
    foreach port [subckt_ports [dict get $setup netlist] $cell] {
        if {![dict exists $nets $port]} {
            error "$cell has a port '$port' that the block bench does not wire"
        }
        append line " " [dict get $nets $port]
    }
    return "$line $cell"
}

# The filter capacitor as dll_core holds it, on the given node.
proc blocks::filter_capacitor {name node} {
    global root
    set handle [open [file join $root spice dll_core.spice] r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^XCfilter\s+vc\s+vss\s+(\S+)\s+(.*)$} $text -> model parameters]} {
        error "the filter capacitor XCfilter is not in spice/dll_core.spice"
    }
    return "$name $node 0 $model [string trim $parameters]"
}

# Net on the D input of the kit flop that drives the given output of a
# cell, which is where a comparator ahead of that flop can be read in a DC
# sweep.
proc blocks::flop_input {setup cell output} {
    set text [subckt_body [dict get $setup netlist] $cell]
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]] && [lindex $words end-1] eq $output
            && [string match sky130_fd_sc_hd__df* [lindex $words end]]} {
            return [lindex $words 2]
        }
    }
    error "no kit flop drives $output in $cell"
}

# Body of a subcircuit, read from a netlist and the files it includes.
proc blocks::subckt_body {path cell} {
    if {![file exists $path]} {
        error "netlist $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set body {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$inside} {
            if {$head eq ".ends"} {
                return [join $body \n]
            }
            lappend body $line
        } elseif {$head eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
        }
    }
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] in {.include .inc}} {
            set included [string trim [lindex $words 1] {"'}]
            if {[file pathtype $included] eq "relative"} {
                set included [file join [file dirname $path] $included]
            }
            if {![catch {subckt_body $included $cell} body]} {
                return $body
            }
        }
    }
    error "subcircuit $cell is not in $path"
}

# ----------------------------------------------------------------------------
# Runs and their printed lines
# ----------------------------------------------------------------------------

# Runs one deck in the run folder and returns its log. Any ngspice error,
# a failed measure or a non-zero exit stops the bench, except lines that
# match one of the patterns in tolerated.
proc blocks::run {setup deck {tolerated {}}} {
    set log [file rootname $deck].log
    set here [pwd]
    cd [dict get $setup dir]
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    set handle [open $log r]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        set expected 0
        foreach pattern [concat $tolerated $blocks::overflow] {
            if {[regexp $pattern $line]} {
                set expected 1
            }
        }
        if {$expected} {
            continue
        }
        foreach pattern {{[Ee]rror} {aborted} {[Tt]imestep too small} {failed}} {
            if {[regexp $pattern $line]} {
                error "ngspice failed on [file tail $deck]: [string trim $line] (see $log)"
            }
        }
    }
    if {$status} {
        error "ngspice exited with an error on [file tail $deck]: $message (see $log)"
    }
    return $text
}

# A finite number as ngspice prints it (Tcl would also take nan and inf).
proc blocks::is_number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# Records of the lines "blocks KIND v1 v2 ..." in a log, each a list of
# count numbers. A line of that kind with another count or a value that is
# not a number fails.
proc blocks::records {text kind count} {
    set records {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "blocks" || [lindex $words 1] ne $kind} {
            continue
        }
        set values [lrange $words 2 end]
        if {[llength $values] != $count} {
            error "garbled '$kind' line: $line"
        }
        foreach value $values {
            if {![is_number $value]} {
                error "garbled '$kind' line: $line"
            }
        }
        lappend records $values
    }
    if {[llength $records] == 0} {
        error "no '$kind' lines in the log"
    }
    return $records
}

# ----------------------------------------------------------------------------
# Reductions
# ----------------------------------------------------------------------------

# Tables of one band from records {band vc first delay period slope drift}:
# the delay at which the period equals the delay (lock delay), the slope of
# the delay against the period there, and the delay of the first edge into
# the empty line, each as points {vc value} sorted by rising Vc. The lock
# delay moves the delay read at the run's period along the slope, which is
# short because the run is within period_match of it.
# The first edge is taken at vtop, where band tests read it, and its ratio
# to the lock delay there is carried to the other points, because at a
# period near the delay the line can drop its first pulses. Where it drops
# the first pulse at vtop too (band 3 at ff_1v89_n40c, band 0 at
# ss_1v71_125c on the drawn line), the ratio of the highest point that
# passed it is taken.
# A point without a slope (-1), or whose drift over the two slope steps is
# more than half the delay change they measure, takes the slope of the
# nearest point that has one. Fails on a missing edge, a run too far from
# its period, a slope of one or more, a band without any slope, or a delay
# that does not fall as Vc rises.
proc blocks::lock_tables {records band} {
    variable period_match
    variable period_step
    set points {}
    foreach record $records {
        lassign $record tested vc first_delay delay period slope drift
        if {int($tested) != $band} {
            continue
        }
        if {$delay <= 0} {
            error "band $band at $vc V: an edge did not pass the line"
        }
        if {$period <= 0} {
            error "band $band at $vc V: the period $period is not positive"
        }
        if {abs($delay - $period) > 2 * $period_match * $period} {
            error "band $band at $vc V: the delay [format %.4g $delay] is too far from its period [format %.4g $period]"
        }
        if {$slope >= 1} {
            error "band $band at $vc V: the delay rises with the period by $slope"
        }

        # The long step is read three short periods after the short one
        if {$slope < -0.2 || 3 * (1 - $period_step) * abs($drift) > $period_step * abs($slope)} {
            set slope {}
        }
        lappend points [list $vc $first_delay $delay $period $slope]
    }
    if {[llength $points] < 2} {
        error "band $band: fewer than two delay points"
    }
    set points [lsort -real -index 0 $points]

    # A point without a slope takes that of the nearest point with one
    set known [lsearch -all -inline -not -index 4 $points {}]
    if {[llength $known] == 0} {
        error "band $band: no point gives the slope against the period"
    }
    set lock {}
    set slopes {}
    foreach point $points {
        lassign $point vc - delay period slope
        if {$slope eq {}} {
            set nearest [lindex [lsort -real -index 0 [lmap other $known {
                list [expr {abs([lindex $other 0] - $vc)}] [lindex $other 4]
            }]] 0 1]
            set slope $nearest
        }
        lappend lock [list $vc [expr {($delay - $slope * $period) / (1 - $slope)}]]
        lappend slopes [list $vc $slope]
    }

    # A lock delay that does not fall from the point below is left out,
    # the one with a borrowed slope first. At ff_1v89_n40c the delay is
    # pulled towards a period near it (slopes near 0.8), so the lock delay
    # of two close points can come out in the wrong order.
    set index 1
    while {$index < [llength $lock]} {
        lassign [lindex $lock [expr {$index - 1}]] v0 d0
        lassign [lindex $lock $index] v1 d1
        if {$d1 < $d0} {
            incr index
            continue
        }
        set drop $index
        if {[lindex $points [expr {$index - 1}] 4] eq {} && [lindex $points $index 4] ne {}} {
            set drop [expr {$index - 1}]
        }
        if {[llength $lock] <= 3} {
            error "band $band: the lock delay does not fall from $v0 V to $v1 V"
        }
        puts "band $band: the lock delay at [lindex $lock $drop 0] V is left out, because it does not fall from $v0 V to $v1 V"
        set lock [lreplace $lock $drop $drop]
        set slopes [lreplace $slopes $drop $drop]
        set points [lreplace $points $drop $drop]
        set index 1
    }

    # First edge against the lock delay, from the highest point where the
    # first pulse passed
    set ratio {}
    foreach point [lreverse $points] locked [lreverse $lock] {
        set share [expr {[lindex $point 1] / [lindex $locked 1]}]
        if {$share >= 0.8 && $share <= 1.5} {
            set ratio $share
            break
        }
    }
    if {$ratio eq {}} {
        error "band $band: the first edge is lost or far from the lock delay at every point"
    }
    set first [lmap point $lock {list [lindex $point 0] [expr {[lindex $point 1] * $ratio}]}]
    return [dict create lock $lock slopes $slopes first $first]
}

# Vc where a delay table {vc delay} (delay falling) meets delay, or {} when
# the delay is outside the table.
proc blocks::vc_for_delay {points delay} {
    foreach lower [lrange $points 0 end-1] upper [lrange $points 1 end] {
        lassign $lower v0 d0
        lassign $upper v1 d1
        if {$delay <= $d0 && $delay >= $d1} {
            return [expr {$v0 + ($delay - $d0) * ($v1 - $v0) / ($d1 - $d0)}]
        }
    }
    return {}
}

# Pump figures from records {band vc up dn leak_track leak_hold}: i_up and
# i_dn tables of band 0, the scale of each band (mean ratio to band 0 inside
# the window), and the leakage of largest magnitude inside the window.
proc blocks::pump_figures {records vbot vtop} {
    set up {}
    set dn {}
    set sums [dict create]
    set leak_track {}
    set leak_hold {}
    foreach band {0 1 2 3} {
        dict set sums $band {0.0 0}
    }
    set base [dict create]
    foreach record $records {
        lassign $record band vc current_up current_dn track hold
        set band [expr {int($band)}]
        if {$band == 0} {
            if {$current_up <= 0 || $current_dn <= 0} {
                error "band 0 pump current is not positive at $vc V (up $current_up, dn $current_dn)"
            }
            lappend up [list $vc $current_up]
            lappend dn [list $vc $current_dn]
            dict set base [format %.4f $vc] [expr {$current_up + $current_dn}]
        }
    }
    foreach record $records {
        lassign $record band vc current_up current_dn track hold
        set band [expr {int($band)}]
        if {$vc < $vbot - 1e-9 || $vc > $vtop + 1e-9} {
            continue
        }
        set key [format %.4f $vc]
        if {![dict exists $base $key]} {
            error "band $band at $vc V has no band 0 point to scale against"
        }
        lassign [dict get $sums $band] total count
        dict set sums $band [list [expr {$total + ($current_up + $current_dn) / [dict get $base $key]}] [expr {$count + 1}]]
        lappend leak_track $track
        lappend leak_hold $hold
    }
    set scale [dict create]
    foreach band {0 1 2 3} {
        lassign [dict get $sums $band] total count
        if {$count == 0} {
            error "band $band has no pump point inside the window"
        }
        dict set scale $band [expr {$total / $count}]
    }
    return [dict create i_up [lsort -real -index 0 $up] i_dn [lsort -real -index 0 $dn] pump_scale $scale \
                i_leak_track [measure::worst $leak_track] i_leak_hold [measure::worst $leak_hold]]
}

# Threshold of a bisection from records {gap decision}: the middle of the
# largest gap decided 0 and the smallest decided 1 when decision grows with
# the gap (rising 1), or the other way round (rising 0). When every run fell
# on one side, the threshold lies beyond the range searched, and the end of
# that range is returned with clipped set. Decisions that overlap fail.
# Returns {threshold clipped}.
proc blocks::threshold {records rising low high} {
    set below {}
    set above {}
    foreach record $records {
        lassign $record gap decision
        set set [expr {$decision > 0.5}]
        if {$set == ($rising ? 1 : 0)} {
            lappend above $gap
        } else {
            lappend below $gap
        }
    }
    if {[llength $records] == 0} {
        error "the search made no run"
    }
    if {[llength $above] == 0} {
        return [list $high 1]
    }
    if {[llength $below] == 0} {
        return [list $low 1]
    }
    set top_below [lindex [lsort -real $below] end]
    set bottom_above [lindex [lsort -real $above] 0]
    if {$top_below >= $bottom_above} {
        error "the decisions overlap: $top_below is below and $bottom_above above"
    }
    return [list [expr {0.5 * ($top_below + $bottom_above)}] 0]
}

# Window of the miss flag from the rising edges of the leading and lagging
# PFD outputs and the first rise of miss: the mean of the one-sided widths
# of the pulse that set it and the one before. The pulse that sets the flag
# starts at least a quarter period before miss rises.
proc blocks::miss_window {leading lagging miss_time period} {
    set widths {}
    foreach lead $leading {
        if {$lead > $miss_time - 0.25 * $period} {
            break
        }
        set lag {}
        foreach edge $lagging {
            if {$edge >= $lead} {
                set lag $edge
                break
            }
        }
        if {$lag eq {} || $lag - $lead > 0.5 * $period} {
            error "no lagging edge follows the leading edge at $lead"
        }
        lappend widths [expr {$lag - $lead}]
    }
    if {[llength $widths] < 2} {
        error "miss rose before two pulses had passed"
    }
    set hit [lindex $widths end]
    set before [lindex $widths end-1]
    if {$before >= $hit} {
        error "the pulse widths do not grow towards the miss ($before, $hit)"
    }
    return [expr {0.5 * ($before + $hit)}]
}

# ----------------------------------------------------------------------------
# Deck parts
# ----------------------------------------------------------------------------

proc blocks::supplies {vdd} {
    return "* supplies
Vdd_ip vdd    0 $vdd
Vdd_tb vdd_tb 0 $vdd"
}

# A clock of the given period from a 50 ohm source with 40 ps edges into a
# kit clock buffer, its first rising edge at delay.
proc blocks::clock {name vdd period delay} {
    set high [expr {$period / 2 - 40e-12}]
    return "V$name ${name}_src 0 PULSE(0 $vdd [format %.6e $delay] 40p 40p [format %.6e $high] [format %.6e $period])
R$name ${name}_src ${name}_pad 50
X${name}_drv ${name}_pad 0 0 vdd_tb vdd_tb $name sky130_fd_sc_hd__clkbuf_4"
}

# A pulse train from a PWL source through a kit buffer, as the PFD's output
# drivers give it. pulses is a list of {rise fall} times.
proc blocks::pulses {name vdd pulses} {
    set pwl "0 0"
    foreach pulse $pulses {
        lassign $pulse rise fall
        append pwl [format " %.6e 0 %.6e %s %.6e %s %.6e 0" $rise [expr {$rise + 20e-12}] $vdd \
                        $fall $vdd [expr {$fall + 20e-12}]]
    }
    return "V$name ${name}_src 0 PWL($pwl)
X${name}_drv ${name}_src 0 0 vdd_tb vdd_tb $name sky130_fd_sc_hd__buf_2"
}

# Bias with its pump and detector current outputs loaded by the input
# diodes of those blocks, as in the line path. A block that takes one of the
# currents itself replaces its diode.
proc blocks::bias {setup tag vc {band0 band0} {band1 band1}} {
    set nets [dict create vc $vc band0 $band0 band1 $band1 vbn vbn_$tag vbp vbp_$tag vtop vtop_$tag \
                  vbot vbot_$tag ipump ipump_$tag itvc itvc_$tag vdd vdd vss 0]
    return [instance $setup Xbias_$tag dll_bias $nets]
}

proc blocks::diode {tag node} {
    return "XMdiode_$tag $node $node vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58"
}

# The line current's diode as the fast-lock detector holds it in dll_core,
# for benches whose block mirrors itvc.
proc blocks::line_diode {tag node} {
    return "XMline_$tag $node $node vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58"
}

proc blocks::block {setup name cell nets} {
    return [instance $setup $name $cell [dict merge [dict create vdd vdd vss 0] $nets]]
}

proc blocks::levels {vdd band} {
    return "* band code and fixed levels through kit buffers
[bench::level_source band0 [expr {$band & 1}] $vdd]
[bench::level_source band1 [expr {($band >> 1) & 1}] $vdd]
[bench::level_source high 1 $vdd]
[bench::level_source low 0 $vdd]"
}

# The .control lines that set the band code.
proc blocks::band_control {vdd band} {
    return "alter vband0 dc = [expr {($band & 1) * $vdd}]
alter vband1 dc = [expr {(($band >> 1) & 1) * $vdd}]"
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

# Line path at every band. Each Vc point starts with the clock at a period
# guessed from the points before it, and after settle_time the delay of one
# edge (a) gives a lock delay estimate. Without ending the run, the clock
# then moves to that period, less period_step for three cycles, plus
# period_step for three, and back for a last reading (c). In each the
# second edge after a changed low phase is read, because the delay of an
# edge follows the low time before it. The bias is still settling from the
# idle line, so the drift of c against the mean of the two steps is taken
# out of the slope.
# When c is more than period_match away from its period, the steps repeat
# around a new estimate from c and the slope, up to match_steps times. An
# edge that is lost or more than 60 % late lengthens the period by 30 %
# instead. A point that ends unmatched runs again from its last reading.
# A point whose steps lost an edge prints its slope as -1. The clock is
# altered only in its low phase, and a reading waits for edge_latency and
# up to 1.3 periods of delay (about one period for c) before it is taken.
# The first edge into the empty line is read in the same run. Then the
# bias pole of every band from a Vc step with the clock stopped.
# Each band takes its first two guesses from the band below, and the
# readings of a point move with the guess it starts from (up to 0.7 ps at
# ff_1v89_n40c). So a band below the highest of bands that is not in bands
# still runs its first two points, which only seed the guesses.
proc blocks::line_deck {setup {bands {0 1 2 3}}} {
    variable shares
    variable first_guess
    variable first_step
    variable band_ratio
    variable settle_time
    variable period_match
    variable period_step
    variable slope_guess
    variable match_steps
    variable point_runs
    variable steps_a_cycle
    variable edge_latency
    variable tau_step
    set vdd [dict get $setup vdd]
    set half [expr {$vdd / 2.0}]

    # Operating points go straight to source stepping, as in line_path
    set control "
.control
set num_threads=1
option noinit
option noopiter
option gminsteps=-1
save ref clk_90 clk_180 clk_270 clk_0 vbn vbp vtop vbot
op
let top = v(vtop)
let bot = v(vbot)
echo \"blocks window \$&top \$&bot\"
set top_text = \"\$&top\"
set bot_text = \"\$&bot\"
"

    # A run is left paused once its last read edge has left the line, and
    # the next point starts a new one. ngspice then warns that the first
    # stop of the new run lies in the past, but the stop still holds. The
    # plots of a point are dropped after its record, because paused runs
    # keep their vectors (1.3 GB over the deck at tt, against 0.3 GB).
    set point [string map [list @VDD@ $vdd @SETTLE@ $settle_time @MATCH@ $period_match \
        @STEP@ $period_step @MATCHES@ $match_steps @RUNS@ $point_runs @STEPS@ $steps_a_cycle \
        @LATENCY@ $edge_latency \
        @TRACE_FIRST@ [trace_edge first {} $half] @TRACE_A@ [trace_edge a {$a_text} $half] \
        @TRACE_B@ [trace_edge b {$b_text} $half] @TRACE_C@ [trace_edge c {$c_text} $half]] {
let vcx = $bot_text + @SHARE@ * ($top_text - $bot_text)
set vc_text = "$&vcx"
alter vvc dc = $vc_text
set per_text = $guess_text
set again_text = 1
repeat @RUNS@
if $again_text
let per = $per_text
let count = floor(@SETTLE@ / per) + 1
if count lt 3
  let count = 3
end
let t_a = 0.2e-9 + count * per
let t_stop = t_a + (floor(@LATENCY@ / per + 1.45) + 0.75) * per
let t_end = t_stop + 100 * per
let high = per / 2 - 40e-12
let tstep = per / @STEPS@
set high_text = "$&high"
set a_text = "$&t_a"
set stop_text = "$&t_stop"
set end_text = "$&t_end"
set step_text = "$&tstep"
alter @vclk[pulse] = [ 0 @VDD@ 0.2n 40p 40p $high_text $per_text ]
delete all
stop when time = $stop_text
tran $step_text $end_text 0 $step_text
@TRACE_FIRST@
@TRACE_A@
let p_now = $per_text
let d_now = delay_a
let p_last = -1
let d_last = -1
let slope = -1
let drift = 0
let next = $stop_text + 0.25 * p_now
let matched = 0
repeat @MATCHES@
if matched eq 0
  let target = 1.3 * p_now
  if (d_now gt 0) and (d_now lt 1.6 * p_now)
    let known = $slope_guess_text
    if slope gt -0.5
      let known = slope
    else
      if (p_last gt 0) and (abs(p_now - p_last) gt 0.002 * p_now)
        let known = (d_now - d_last) / (p_now - p_last)
      end
    end
    if known lt 0
      let known = 0
    end
    if known gt 0.8
      let known = 0.8
    end
    let target = (d_now - known * p_now) / (1 - known)
    let p_last = p_now
    let d_last = d_now
  end
  let per = target
  let p_short = per * (1 - @STEP@)
  let p_long = per * (1 + @STEP@)
  let next_long = next + 3 * p_short
  let next_back = next_long + 3 * p_long
  let switch_long = next_long - 0.25 * p_short
  let switch_back = next_back - 0.25 * p_long
  let t_short = next + 2 * p_short
  let t_long = next_long + 2 * p_long
  let t_back = next_back + 2 * per
  let t_stop = t_back + (floor(@LATENCY@ / per + 1.15) + 0.75) * per
  let high = per / 2 - 40e-12
  let high_short = p_short / 2 - 40e-12
  let high_long = p_long / 2 - 40e-12
  set per_text = "$&per"
  set short_text = "$&p_short"
  set long_text = "$&p_long"
  set high_text = "$&high"
  set high_short_text = "$&high_short"
  set high_long_text = "$&high_long"
  set next_text = "$&next"
  set next_long_text = "$&next_long"
  set next_back_text = "$&next_back"
  set switch_long_text = "$&switch_long"
  set switch_back_text = "$&switch_back"
  set stop_text = "$&t_stop"
  set a_text = "$&t_short"
  set b_text = "$&t_long"
  set c_text = "$&t_back"
  alter @vclk[pulse] = [ 0 @VDD@ $next_text 40p 40p $high_short_text $short_text ]
  delete all
  stop when time = $switch_long_text
  resume
  alter @vclk[pulse] = [ 0 @VDD@ $next_long_text 40p 40p $high_long_text $long_text ]
  delete all
  stop when time = $switch_back_text
  resume
  alter @vclk[pulse] = [ 0 @VDD@ $next_back_text 40p 40p $high_text $per_text ]
  delete all
  stop when time = $stop_text
  resume
@TRACE_A@
@TRACE_B@
@TRACE_C@
  let p_now = per
  let d_now = delay_c
  let next = t_stop + 0.25 * per
  let slope = -1
  let drift = 0
  let clean = (delay_a gt 0) and (delay_b gt 0) and (delay_c gt 0)
  let clean = clean and (abs(delay_a - p_short) lt 0.3 * p_short) and (abs(delay_b - p_long) lt 0.3 * p_long)
  if clean
    let drift = (delay_a + delay_b - 2 * delay_c) / (a_ref + b_ref - 2 * c_ref)
    let slope = (delay_b - delay_a - drift * (b_ref - a_ref)) / (p_long - p_short)
  end
  let matched = (d_now gt 0) and (abs(d_now - per) le @MATCH@ * per)
end
end
echo "blocks try @BAND@ $vc_text $&delay_first $&d_now $&p_now $&slope $&drift"
let again = 1 - matched
let target = 1.3 * p_now
if (d_now gt 0) and (d_now lt 1.6 * p_now)
  let target = d_now
end
if slope gt -0.5
  set slope_guess_text = "$&slope"
end
set again_text = "$&again"
set per_text = "$&target"
set first_text = "$&delay_first"
set delay_text = "$&d_now"
set run_text = "$&p_now"
set slope_text = "$&slope"
set drift_text = "$&drift"
end
end
echo "blocks delay @BAND@ $vc_text $first_text $delay_text $run_text $slope_text $drift_text"
destroy all
}]

    # Guesses of the next period: 1/delay carried on along a straight line
    # in Vc from the last two points, which holds to a few percent because
    # the delay goes with one over the line current.
    set predict {
let back = 1 / $last_text
let here = 1 / $delay_text
let ahead = here + (here - back) * @SCALE@
if ahead lt 0.5 * here
  let ahead = 0.5 * here
end
let guess = 1 / ahead
set last_text = $delay_text
set guess_text = "$&guess"
}
    for {set band 0} {$band <= [tcl::mathfunc::max {*}$bands]} {incr band} {
        set points [expr {$band in $bands ? [llength $shares] : 2}]
        append control "
* band $band, [expr {$points < [llength $shares] ? "seed points" : "delay table"}]
[band_control $vdd $band]
set slope_guess_text = $slope_guess
"
        if {$band == 0} {
            append control "set guess_text = $first_guess\nset ratio_text = $first_step\n"
        } else {
            append control "let guess = [lindex $band_ratio [expr {$band - 1}]] * \$top_delay_text\nset guess_text = \"\$&guess\"\n"
        }
        set index 0
        foreach share [lrange $shares 0 [expr {$points - 1}]] {
            append control [string map [list @SHARE@ $share @BAND@ $band] $point]
            if {$index == 0} {
                append control "set top_delay_text = \$delay_text\nset last_text = \$delay_text\nlet guess = \$ratio_text * \$delay_text\nset guess_text = \"\$&guess\"\n"
            } else {
                if {$index == 1} {
                    append control "let ratio = \$delay_text / \$top_delay_text\nset ratio_text = \"\$&ratio\"\n"
                }
                if {$index + 1 < [llength $shares]} {
                    set spacing [expr {double([lindex $shares $index] - [lindex $shares [expr {$index + 1}]])
                                       / ([lindex $shares [expr {$index - 1}]] - [lindex $shares $index])}]
                    append control [string map [list @SCALE@ $spacing] $predict]
                }
            }
            incr index
        }
    }

    foreach band {0 1 2 3} {
        append control "
* bias pole, band $band
[band_control $vdd $band]
delete all
alter @vclk\[pulse\] = \[ 0 $vdd 1 40p 40p 1n 2n \]
let vcx = \$bot_text + 0.5 * (\$top_text - \$bot_text)
set vc_text = \"\$&vcx\"
alter vvc dc = \$vc_text
alter @vstep\[pulse\] = \[ 0 $tau_step 10n 20p 20p 1 2 \]
tran 200p 40n 0 200p
meas tran n0 avg v(vbn) from=8n to=10n
meas tran n1 avg v(vbn) from=36n to=40n
meas tran p0 avg v(vbp) from=8n to=10n
meas tran p1 avg v(vbp) from=36n to=40n
let n63 = n0 + 0.632 * (n1 - n0)
let p63 = p0 + 0.632 * (p1 - p0)
meas tran tn when v(vbn)=n63 cross=1 td=10n
meas tran tp when v(vbp)=p63 cross=1 td=10n
let taun = tn - 10.01e-9
let taup = tp - 10.01e-9
let stepn = n1 - n0
let stepp = p1 - p0
echo \"blocks tau $band \$&taun \$&taup \$&stepn \$&stepp\"
alter @vstep\[pulse\] = \[ 0 0 10n 20p 20p 1 2 \]
"
    }
    append control ".endc\n"
    set body "[line_path::circuit $setup 0 vc 1e-9]
* control voltage and its step, bench stimuli
Vvc vcd 0 DC 0.85
Vstep vc vcd PULSE(0 0 1 20p 20p 1 2)
.options method=trap
$control"
    return [bench::write_deck $setup blocks_line "line delay against Vc and period at every band, bias pole" $body]
}

# The .control lines that follow one edge through the line, from the first
# ref edge after time from (the run's start when empty) tap by tap to
# clk_0, and leave its delay in delay_NAME, or -1 when an edge is missing.
# Each tap is the first edge after the one before, which holds while the
# spacings are shorter than a period.
proc blocks::trace_edge {name from half} {
    set text "let delay_$name = -1\n"
    set previous {}
    foreach node {ref clk_90 clk_180 clk_270 clk_0} {
        set vector ${name}_$node
        append text "let $vector = -1\n"
        if {$previous ne {}} {
            append text "if $previous gt 0\n  set from_text = \"\$&$previous\"\n  meas tran $vector when v($node)=$half rise=1 td=\$from_text\nend\n"
        } elseif {$from eq {}} {
            append text "meas tran $vector when v($node)=$half rise=1\n"
        } else {
            append text "meas tran $vector when v($node)=$half rise=1 td=$from\n"
        }
        set previous $vector
    }
    append text "if ${name}_clk_0 gt 0\n  let delay_$name = ${name}_clk_0 - ${name}_ref\nend"
    return $text
}

# Pump currents and Vc leakage against a forced Vc: up held on, dn held on,
# both off, and hold. The bias of each pump sees the same Vc, as in
# dll_core. Band 0 is swept, and the other bands are read at one Vc inside
# the window, since their currents are fixed ratios of band 0's.
proc blocks::pump_deck {setup} {
    variable sweep
    variable scale_vc
    set vdd [dict get $setup vdd]
    set lines [list [supplies $vdd] [levels $vdd 0]]
    set cases {
        u {up high upb low  dn low  dnb high hold low}
        d {up low  upb high dn high dnb low  hold low}
        t {up low  upb high dn low  dnb high hold low}
        h {up low  upb high dn low  dnb high hold high}
    }
    foreach {tag switches} $cases {
        lappend lines "* pump $tag" [bias $setup $tag vc$tag] [diode $tag itvc_$tag] \
            [block $setup Xpump_$tag dll_charge_pump [dict merge $switches [dict create \
                vc vc$tag vtop vtop_$tag ipump ipump_$tag precharge low ramp low]]]
    }
    lappend lines "* Vc of every pump, a bench stimulus" "Vvcu vcu 0 DC 0.85" \
        "Evcd vcd 0 vcu 0 1" "Evct vct 0 vcu 0 1" "Evch vch 0 vcu 0 1" ".options method=trap"
    lassign $sweep from to by
    set control "
.control
set num_threads=1
"
    append control "
[band_control $vdd 0]
dc vvcu $from $to $by
let k = 0
while k < length(v(vcu))
  let x = v(vcu)\[k\]
  let cup = i(vvcu)\[k\]
  let cdn = -i(evcd)\[k\]
  let ctrack = i(evct)\[k\]
  let chold = i(evch)\[k\]
  echo \"blocks pump 0 \$&x \$&cup \$&cdn \$&ctrack \$&chold\"
  let k = k + 1
end
alter vvcu dc = $scale_vc
"
    foreach band {1 2 3} {
        append control "
[band_control $vdd $band]
op
let x = v(vcu)
let cup = i(vvcu)
let cdn = -i(evcd)
let ctrack = i(evct)
let chold = i(evch)
echo \"blocks pump $band \$&x \$&cup \$&cdn \$&ctrack \$&chold\"
"
    }
    append control ".endc\n"
    lappend lines $control
    return [bench::write_deck $setup blocks_pump "pump current and Vc leakage against Vc" [join $lines \n]]
}

# PFD at zero phase offset, loaded by the pump and the monitor as in
# dll_core. Both inputs come from one source through identical buffers.
proc blocks::overlap_deck {setup} {
    variable frequency
    variable fast_step
    set period [expr {1.0 / $frequency}]
    set vdd [dict get $setup vdd]
    set half [expr {$vdd / 2.0}]
    set stop [expr {3e-9 + 3.5 * $period}]
    set lines [list [supplies $vdd] [levels $vdd 0] [bench::control_source clear {0 1 3e-9 0} $vdd] \
        "* reference and feedback" [clock ref $vdd $period 0.2e-9] [clock fb $vdd $period 0.2e-9] \
        "* PFD and its loads" \
        [block $setup Xpfd dll_pfd [dict create ref ref fb fb clear clear ramp low up up upb upb dn dn dnb dnb]] \
        [bias $setup p vcp] [diode p itvc_p] \
        [block $setup Xpump dll_charge_pump [dict create up up upb upb dn dn dnb dnb vc vcp vtop vtop_p \
            ipump ipump_p precharge low hold low ramp low]] \
        [block $setup Xmon dll_lock_monitor [dict create ref ref up up dn dn vc vcp vtop vtop_p vbot vbot_p vbn vbn_p \
            clear clear miss miss vc_high vc_high vc_low vc_low]] \
        "* Vc held at mid window, a bench stimulus" "Vvcp vcp 0 DC 0.85" ".options method=trap"]
    set control "
.control
set num_threads=1
tran [format %.4e $fast_step] [format %.6e $stop] 0 [format %.4e $fast_step]
"
    foreach edge {2 3} {
        append control "meas tran ur$edge when v(up)=$half rise=$edge
meas tran uf$edge when v(up)=$half fall=$edge
meas tran dr$edge when v(dn)=$half rise=$edge
meas tran df$edge when v(dn)=$half fall=$edge
let wu = uf$edge - ur$edge
let wd = df$edge - dr$edge
echo \"blocks overlap $edge \$&wu \$&wd\"
"
    }
    append control ".endc\n"
    lappend lines $control
    return [bench::write_deck $setup blocks_overlap "PFD reset overlap at zero phase offset" [join $lines \n]]
}

# Precharge of the filter from below the window, and the capacitance of the
# whole Vc node in hold against a Vc ramp. The pump holds dn until 2 ns, so
# the operating point starts the filter near ground without an initial
# condition, then precharge takes over. The bias of that pump sits at mid
# window, because a bias input near ground stalls its operating point. The
# slew is read to half way to vtop, or over the whole run when Vc never
# gets there.
proc blocks::filter_deck {setup} {
    set vdd [dict get $setup vdd]
    set lines [list [supplies $vdd] [levels $vdd 0] [bench::control_source precharge {0 0 2e-9 1} $vdd] \
        [bench::control_source dn {0 1 2e-9 0} $vdd] [bench::control_source dnb {0 0 2e-9 1} $vdd] \
        "* precharge onto the filter" "Vvcb vcb 0 DC 0.85" [bias $setup c vcb] [diode c itvc_c] \
        [block $setup Xpump_c dll_charge_pump [dict create up low upb high dn dn dnb dnb vc vcc \
            vtop vtop_c ipump ipump_c precharge precharge hold low ramp low]] \
        [filter_capacitor XCfilter_c vcc] "Cw_vcc vcc 0 2f" \
        "* Vc node in hold, driven by a ramp" [bias $setup k vck] [diode k itvc_k] \
        [block $setup Xpump_k dll_charge_pump [dict create up low upb high dn low dnb high vc vck \
            vtop vtop_k ipump ipump_k precharge low hold high ramp low]] \
        [filter_capacitor XCfilter_k vck] "Cw_vck vck 0 2f" \
        "Vck vck 0 PWL(0 0.6 10n 0.6 30n 1.0 60n 1.0)" \
        ".options method=trap" "
.control
set num_threads=1
tran 50p 60n 0 50p
meas tran v0 find v(vcc) at=2.2e-9
meas tran vend find v(vcc) at=59e-9
meas tran top find v(vtop_c) at=59e-9
let half = v0 + 0.5 * (top - v0)
let t1 = -1
meas tran t1 when v(vcc)=half rise=1
let reached = t1 gt 0
let slew = (vend - v0) / 56.8e-9
if reached
  let slew = (half - v0) / (t1 - 2.2e-9)
end
echo \"blocks precharge \$&slew \$&reached\"
meas tran icap avg i(vck) from=15n to=25n
let cap = -icap / (0.4 / 20e-9)
echo \"blocks capacitance \$&cap\"
.endc
"]
    return [bench::write_deck $setup blocks_filter "precharge slew and Vc node capacitance" [join $lines \n]]
}

# Miss window on both sides: buffered up and dn pulses whose one-sided
# width grows by slide a cycle, starting at ref edges as the PFD's do. The
# vc_high and vc_low trips come first, read at the inputs of the flops that
# re-time them while Vc ramps across each trip and back, with the clock
# stopped. The mean of the two crossings cancels the comparator's lag.
# A DC sweep would do, but every point of one needs gmin stepping in the
# simulator's HSPICE-compatible mode.
proc blocks::monitor_deck {setup band vc} {
    variable frequency
    variable slide
    variable slide_start
    variable slide_cycles
    variable fast_step
    variable overlap_guess
    set period [expr {1.0 / $frequency}]
    set vdd [dict get $setup vdd]
    set half [expr {$vdd / 2.0}]
    set start 0.2e-9
    set first 3
    set stop [expr {$start + ($first + $slide_cycles + 2) * $period}]
    set leading {}
    set lagging {}
    for {set k $first} {$k < $first + $slide_cycles} {incr k} {
        set edge [expr {$start + $k * $period + 0.15e-9}]
        set width [expr {$slide_start + ($k - $first) * $slide}]
        set fall [expr {$edge + $width + $overlap_guess}]
        lappend leading [list $edge $fall]
        lappend lagging [list [expr {$edge + $width}] $fall]
    }
    set high_net [flop_input $setup dll_lock_monitor vc_high]
    set low_net [flop_input $setup dll_lock_monitor vc_low]
    set lines [list [supplies $vdd] [levels $vdd $band] \
        [bench::control_source clear [list 0 1 [expr {$start + 2.5 * $period}] 0] $vdd] \
        [clock ref $vdd $period $start] \
        "* window levels and line current at the lock point" "Vvcm vc_m 0 DC [format %.5f $vc]" \
        [bias $setup m vc_m] [line_diode m itvc_m] [diode pm ipump_m] \
        "* up leading (a) and dn leading (b)" \
        [pulses up_a $vdd $leading] [pulses dn_a $vdd $lagging] \
        [pulses dn_b $vdd $leading] [pulses up_b $vdd $lagging] \
        "* Vc of each monitor across its trip and back, bench stimuli" \
        "Vvca vc_a vtop_m PWL(0 -0.06 250n 0.10 500n -0.06)" \
        "Vvcb vc_b vbot_m PWL(0 0.06 250n -0.10 500n 0.06)"]
    foreach side {a b} {
        lappend lines [block $setup Xmon_$side dll_lock_monitor [dict create ref ref up up_$side dn dn_$side \
            vc vc_$side vtop vtop_m vbot vbot_m vbn vbn_m clear clear miss miss_$side vc_high vc_high_$side \
            vc_low vc_low_$side]]
        foreach flag {miss vc_high vc_low} {
            lappend lines "Xload_${flag}_$side ${flag}_$side 0 0 vdd vdd n${flag}_$side sky130_fd_sc_hd__inv_1"
        }
    }
    # The operating point goes straight to source stepping, as in the line
    # deck, because the default path left a point from which the first time
    # step failed at tt with the monitor's Vc near the band 1 lock point.
    lappend lines ".options method=trap" "
.control
set num_threads=1
option noinit
option noopiter
option gminsteps=-1
alter @vref\[pulse\] = \[ 0 $vdd 1 40p 40p 1n 2n \]
tran 1n 500n 0 1n
meas tran up when v(xmon_a.$high_net)=$half cross=1
meas tran down when v(xmon_a.$high_net)=$half cross=2
meas tran trip_up find v(vc_a) at=up
meas tran trip_down find v(vc_a) at=down
let trip = (trip_up + trip_down) / 2
echo \"blocks high_trip \$&trip\"
meas tran down when v(xmon_b.$low_net)=$half cross=1
meas tran up when v(xmon_b.$low_net)=$half cross=2
meas tran trip_down find v(vc_b) at=down
meas tran trip_up find v(vc_b) at=up
let trip = (trip_up + trip_down) / 2
echo \"blocks low_trip \$&trip\"
alter @vref\[pulse\] = \[ 0 $vdd $start 40p 40p [format %.6e [expr {$period / 2 - 40e-12}]] [format %.6e $period] \]
set wr_singlescale
set wr_vecnames
tran [format %.4e $fast_step] [format %.6e $stop] 0 [format %.4e $fast_step]
wrdata monitor.txt v(ref) v(up_a) v(dn_a) v(up_b) v(dn_b) v(miss_a) v(miss_b)
.endc
"
    return [bench::write_deck $setup blocks_monitor "lock monitor window and trips" [join $lines \n]]
}

# Detector thresholds by bisection on the gap from an fb edge to the next
# ref edge: the near window at 800 MHz with the bias at vc_window in the
# given band, then the early threshold of each band with the bias at
# vc_early, at the period in early_periods. start rises half a period after
# the first ref edge, the second arms the detector and the third decides.
# fb runs from before the arming edge, as it does in the loop, because the
# early clamp holds its state from the fb edge of the cycle before. The
# gaps are read at the detector's pins, which the line's tap buffers drive
# in the core, because the drivers here are loaded unequally by the block.
# The flags are read 1.4 ns after the deciding edge, once the slow corner's
# flops have settled.
proc blocks::detector_deck {setup band vc_window vc_early early_periods} {
    variable frequency
    variable search_steps
    variable fast_step
    variable early_step
    variable early_steps
    variable early_range
    variable detector_range
    set period [expr {1.0 / $frequency}]
    set vdd [dict get $setup vdd]
    set start 0.2e-9
    set lines [list [supplies $vdd] [levels $vdd $band] \
        "Vstart start_src 0 PULSE(0 $vdd [format %.6e [expr {$start + 0.5 * $period}]] 40p 40p 1u 2u)" \
        "Xstart_drv start_src 0 0 vdd_tb vdd_tb start sky130_fd_sc_hd__buf_2" \
        [clock ref $vdd $period $start] [clock fb $vdd $period [expr {$start + 0.6 * $period}]] \
        "Vvc vc 0 DC [format %.5f $vc_window]" [bias $setup d vc] [diode d ipump_d] \
        [block $setup Xfast dll_fast_lock [dict create ref ref fb fb itvc itvc_d start start enable high \
            ramp ramp busy busy near near early early]]]
    foreach flag {ramp busy near early} {
        lappend lines "Xload_$flag $flag 0 0 vdd vdd n$flag sky130_fd_sc_hd__inv_1"
    }
    set control "
.control
set num_threads=1
"

    # Near window, as a share of the period
    lassign [dict get $detector_range near] gap_low gap_high
    append control [detector_search near $vdd $period $start $fast_step $search_steps $gap_low $gap_high 0 \
        "alter vvc dc = [format %.5f $vc_window]"]

    # Early threshold of each band, in seconds
    foreach early_band {0 1 2 3} {
        set band_period [dict get $early_periods $early_band]
        append control [detector_search early$early_band $vdd $band_period $start $early_step $early_steps \
            0 $early_range 1 \
            "alter vvc dc = [format %.5f $vc_early]\n[band_control $vdd $early_band]"]
    }
    append control ".endc\n"
    lappend lines ".options method=trap" $control
    return [bench::write_deck $setup blocks_detector "fast-lock detector window and early thresholds" [join $lines \n]]
}

# The .control lines of one bisection on the gap, as a share of period
# from gap_low to gap_high. Each run prints the gap read at the pins in
# seconds (early) or as a share of the period (near) and the flag.
proc blocks::detector_search {kind vdd period start step steps gap_low gap_high rising settings} {
    set flag [expr {[string match early* $kind] ? "early" : "near"}]
    set stop [expr {$start + 2 * $period + 1.45e-9}]
    set sample [format %.6e [expr {$stop - 0.05e-9}]]
    set high [format %.6e [expr {$period / 2 - 40e-12}]]
    set when_set [expr {$rising ? "hi" : "lo"}]
    set when_clear [expr {$rising ? "lo" : "hi"}]
    set scale [expr {$flag eq "near" ? "/ [format %.6e $period]" : ""}]
    return "
* $kind threshold
$settings
alter @vref\[pulse\] = \[ 0 $vdd [format %.6e $start] 40p 40p $high [format %.6e $period] \]
alter @vstart\[pulse\] = \[ 0 $vdd [format %.6e [expr {$start + 0.5 * $period}]] 40p 40p 1u 2u \]
set lo = $gap_low
set hi = $gap_high
repeat $steps
  let mid = (\$lo + \$hi) / 2
  let delay = $start + [format %.6e $period] * (1 - mid)
  set mid_text = \"\$&mid\"
  set delay_text = \"\$&delay\"
  alter @vfb\[pulse\] = \[ 0 $vdd \$delay_text 40p 40p $high [format %.6e $period] \]
  tran [format %.4e $step] [format %.6e $stop] 0 [format %.4e $step]
  meas tran flag find v($flag) at=$sample
  meas tran r when v(ref)=[expr {$vdd / 2.0}] rise=3
  meas tran f when v(fb)=[expr {$vdd / 2.0}] rise=2
  let gap = (r - f) $scale
  let bit = flag gt [expr {$vdd / 2.0}]
  echo \"blocks $kind \$&gap \$&bit\"
  if bit
    set $when_set = \"\$mid_text\"
  else
    set $when_clear = \"\$mid_text\"
  end
end
"
}

# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

# Measures the block figures at the setup's corner and writes figures.json
# in its folder. generator names the command that runs this, for the file.
# Returns the path of the file. Each figure is printed as it is found.
# Without flags the monitor and detector are left out, for a model that
# tracks with its controls held, and bands may then name the bands whose
# delay tables are measured.
proc blocks::measure {setup generator {flags 1} {bands {0 1 2 3}}} {
    variable frequency
    variable line_misses
    variable filter_misses
    if {[llength $bands] == 0 || [lsort -integer -unique $bands] ne $bands
        || [lindex $bands 0] < 0 || [lindex $bands end] > 3} {
        error "bands must be a rising list of 0 to 3, not '$bands'"
    }
    if {$flags && $bands ne {0 1 2 3}} {
        error "the monitor and detector need the delay table of every band"
    }
    set period [expr {1.0 / $frequency}]
    set corner [dict get $setup corner]
    set vdd [dict get $setup vdd]
    puts "block figures at $corner, [format %.3g $vdd] V, transistor netlist [dict get $setup netlist]"

    # Line delay and bias pole
    set text [run $setup [line_deck $setup $bands] $line_misses]
    lassign [lindex [records $text window 2] 0] vtop vbot
    set delays [records $text delay 7]
    set table [dict create]
    set first_table [dict create]
    set slope_table [dict create]
    foreach band $bands {
        set tables [lock_tables $delays $band]
        dict set table $band [dict get $tables lock]
        dict set first_table $band [dict get $tables first]
        dict set slope_table $band [dict get $tables slopes]
        bench::figure band${band}_vtop_first_delay_ns [expr {[lindex [dict get $first_table $band] end 1] * 1e9}]
        bench::figure band${band}_vtop_delay_ns [expr {[lindex [dict get $table $band] end 1] * 1e9}]
        bench::figure band${band}_vbot_delay_ns [expr {[lindex [dict get $table $band] 0 1] * 1e9}]
        bench::figure band${band}_period_slope_max [measure::worst [lmap point [dict get $slope_table $band] {lindex $point 1}]]
    }
    set tau 0.0
    set tau_band [dict create]
    foreach record [records $text tau 5] {
        lassign $record band tau_n tau_p step_n step_p
        set band [expr {int($band)}]
        if {$tau_n <= 0 || $tau_p <= 0 || abs($step_n) < 1e-3 || abs($step_p) < 1e-3} {
            error "band $band bias step gave no clean response ($record)"
        }
        bench::figure tau_vbn_b${band}_ns [expr {$tau_n * 1e9}]
        bench::figure tau_vbp_b${band}_ns [expr {$tau_p * 1e9}]
        dict set tau_band $band [expr {max($tau_n, $tau_p)}]
        set tau [expr {max($tau, $tau_n, $tau_p)}]
    }
    if {[lsort [dict keys $tau_band]] ne {0 1 2 3}} {
        error "the bias pole was measured at bands [dict keys $tau_band], not at every band"
    }
    bench::figure vtop_v $vtop
    bench::figure vbot_v $vbot
    bench::figure tau_bias_ns [expr {$tau * 1e9}]

    # Pump and leakage
    set text [run $setup [pump_deck $setup]]
    set pump [pump_figures [records $text pump 6] $vbot $vtop]
    foreach band {0 1 2 3} {
        bench::figure pump_scale_b$band [dict get $pump pump_scale $band]
    }
    bench::figure i_up_vtop_ua [expr {[interpolate [dict get $pump i_up] $vtop] * 1e6}]
    bench::figure i_dn_vtop_ua [expr {[interpolate [dict get $pump i_dn] $vtop] * 1e6}]
    bench::figure i_leak_track_na [expr {[dict get $pump i_leak_track] * 1e9}]
    bench::figure i_leak_hold_na [expr {[dict get $pump i_leak_hold] * 1e9}]

    # PFD overlap
    set text [run $setup [overlap_deck $setup]]
    set widths {}
    foreach record [records $text overlap 3] {
        lassign $record - up dn
        if {$up <= 0 || $dn <= 0 || $up > $period || $dn > $period} {
            error "PFD pulse widths at zero offset are out of range ($record)"
        }
        lappend widths $up $dn
    }
    set t_rst [measure::mean $widths]
    bench::figure t_rst_ps [expr {$t_rst * 1e12}]

    # Precharge and filter
    set text [run $setup [filter_deck $setup] $filter_misses]
    lassign [lindex [records $text precharge 2] 0] slew reached
    if {!$reached} {
        puts "precharge: Vc never got half way to vtop in 57 ns, so the slew is its mean rate over the run"
    }
    lassign [lindex [records $text capacitance 1] 0] capacitance
    if {$slew <= 0 || $capacitance <= 0} {
        error "precharge slew ($slew) or Vc capacitance ($capacitance) is not positive"
    }
    bench::figure precharge_slew_mv_ns [expr {$slew * 1e-6}]
    bench::figure c_filter_pf [expr {$capacitance * 1e12}]

    set figures [dict create \
        corner $corner generator $generator \
        source "transistors: the drawn line extracted by Magic, the other blocks hand-written with junction areas and estimated wire loads" \
        vtop $vtop vbot $vbot \
        delay_table $table first_delay_table $first_table period_slope $slope_table interpolation reciprocal i_up [dict get $pump i_up] i_dn [dict get $pump i_dn] \
        pump_scale [dict get $pump pump_scale] t_rst $t_rst \
        i_leak_hold [dict get $pump i_leak_hold] i_leak_track [dict get $pump i_leak_track] \
        c_filter $capacitance tau_bias $tau tau_band $tau_band precharge_slew $slew]
    if {$flags} {
        set figures [dict merge $figures [flag_figures $setup $table $first_table $vtop]]
    }

    set path [file join [dict get $setup dir] figures.json]
    write_figures $path $figures
    puts "block figures written to $path"
    return $path
}

# Monitor and detector figures at the 800 MHz lock point, as a dict.
proc blocks::flag_figures {setup table first_table vtop} {
    variable frequency
    variable detector_range
    set period [expr {1.0 / $frequency}]
    set half [expr {[dict get $setup vdd] / 2.0}]

    # Lock point of the band that holds one period
    set lock {}
    foreach band {0 1 2 3} {
        set lock [vc_for_delay [dict get $table $band] $period]
        if {$lock ne {}} {
            break
        }
    }
    if {$lock eq {}} {
        error "no band holds a delay of one period at [expr {$frequency / 1e6}] MHz"
    }

    # Lock monitor at the lock point's line current
    set text [run $setup [monitor_deck $setup $band $lock]]
    set data [measure::read_wrdata [file join [dict get $setup dir] monitor.txt]]
    set times [measure::column $data time]
    set windows {}
    foreach side {a b} lead {up dn} lag {dn up} {
        set miss [measure::crossings $times [measure::column $data v(miss_$side)] $half rise]
        if {[llength $miss] == 0} {
            error "miss never rose with $lead leading"
        }
        set leading [measure::crossings $times [measure::column $data v(${lead}_$side)] $half rise]
        set lagging [measure::crossings $times [measure::column $data v(${lag}_$side)] $half rise]
        set window [miss_window $leading $lagging [lindex $miss 0] $period]
        bench::figure miss_window_${lead}_leading_ps [expr {$window * 1e12}]
        lappend windows $window
    }
    set miss_fraction [expr {min([lindex $windows 0], [lindex $windows 1]) / $period}]
    lassign [lindex [records $text high_trip 1] 0] high_trip
    lassign [lindex [records $text low_trip 1] 0] low_trip
    bench::figure miss_fraction $miss_fraction
    bench::figure vc_high_trip_v $high_trip
    bench::figure vc_low_trip_v $low_trip

    # Detector: the near window at the lock point, and the early threshold of
    # each band at vtop. A band test reads early when its first edge leads the
    # next ref edge by the threshold, so each band is searched at a period
    # that its first edge leaves about 5 % early, and at least 800 MHz's,
    # for which the detector's sample and clear timing is made.
    set early_periods {}
    foreach early_band {0 1 2 3} {
        set first [interpolate [dict get $first_table $early_band] $vtop]
        dict set early_periods $early_band [expr {max($period, $first / 0.95)}]
    }
    set text [run $setup [detector_deck $setup $band $lock $vtop $early_periods]]
    lassign [dict get $detector_range near] low high
    lassign [threshold [records $text near 2] 0 $low $high] window_fraction clipped
    if {$clipped} {
        puts [format "window_fraction: the threshold lies beyond the gaps searched (%.2f to %.2f of the period),\
                      so the end of that range is taken" $low $high]
    }
    bench::figure window_fraction $window_fraction
    variable early_range
    set early_threshold {}
    foreach early_band {0 1 2 3} {
        set high [expr {$early_range * [dict get $early_periods $early_band]}]
        lassign [threshold [records $text early$early_band 2] 1 0 $high] value clipped
        if {$clipped} {
            error [format "band %d: the early threshold lies beyond the gaps searched (0 to %.1f ps)" \
                       $early_band [expr {$high * 1e12}]]
        }
        bench::figure early_threshold_ps_b$early_band [expr {$value * 1e12}]
        dict set early_threshold $early_band $value
    }

    return [dict create vc_high_trip $high_trip vc_low_trip $low_trip window_fraction $window_fraction \
                early_threshold $early_threshold miss_fraction $miss_fraction]
}

proc blocks::interpolate {points x} {
    if {$x <= [lindex $points 0 0]} {
        return [lindex $points 0 1]
    }
    foreach lower [lrange $points 0 end-1] upper [lrange $points 1 end] {
        lassign $lower x0 y0
        lassign $upper x1 y1
        if {$x <= $x1} {
            return [expr {$y0 + ($x - $x0) * ($y1 - $y0) / ($x1 - $x0)}]
        }
    }
    return [lindex $points end 1]
}

# ----------------------------------------------------------------------------
# Figures file
# ----------------------------------------------------------------------------

proc blocks::json_number {value} {
    if {![is_number $value]} {
        error "'$value' is not a finite number"
    }
    return [format %.6e $value]
}

proc blocks::json_points {points} {
    return "\[[join [lmap point $points {
        format {[%s, %s]} [json_number [lindex $point 0]] [json_number [lindex $point 1]]
    }] {, }]\]"
}

# Writes the figures dict in the layout that model/figures.py reads.
proc blocks::write_figures {path figures} {
    set lines {}
    foreach key {corner generator source interpolation} {
        lappend lines "  \"$key\": \"[string map {\\ \\\\ \" \\\"} [dict get $figures $key]]\""
    }
    foreach key {vtop vbot t_rst i_leak_hold i_leak_track c_filter tau_bias precharge_slew} {
        lappend lines "  \"$key\": [json_number [dict get $figures $key]]"
    }
    foreach key {vc_high_trip vc_low_trip window_fraction miss_fraction} {
        if {[dict exists $figures $key]} {
            lappend lines "  \"$key\": [json_number [dict get $figures $key]]"
        }
    }
    if {[dict exists $figures early_threshold]} {
        set bands {}
        dict for {band value} [dict get $figures early_threshold] {
            lappend bands "\"$band\": [json_number $value]"
        }
        lappend lines "  \"early_threshold\": \{[join $bands {, }]\}"
    }
    foreach key {delay_table first_delay_table period_slope} {
        set bands {}
        dict for {band points} [dict get $figures $key] {
            lappend bands "    \"$band\": [json_points $points]"
        }
        lappend lines "  \"$key\": \{\n[join $bands ",\n"]\n  \}"
    }
    lappend lines "  \"i_up\": [json_points [dict get $figures i_up]]"
    lappend lines "  \"i_dn\": [json_points [dict get $figures i_dn]]"
    set scales {}
    dict for {band scale} [dict get $figures pump_scale] {
        lappend scales "\"$band\": [json_number $scale]"
    }
    lappend lines "  \"pump_scale\": \{[join $scales {, }]\}"
    set taus {}
    dict for {band tau} [dict get $figures tau_band] {
        lappend taus "\"$band\": [json_number $tau]"
    }
    lappend lines "  \"tau_band\": \{[join $taus {, }]\}"
    set handle [open $path w]
    puts $handle "\{\n[join $lines ",\n"]\n\}"
    close $handle
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

# With the argument "tracking", the monitor and detector are left out, and
# the bands that follow it are the only ones whose delay is measured.
if {[info script] eq $argv0} {
    if {[catch {
        set bands [lrange $argv 1 end]
        if {!([llength $argv] == 0 || [lindex $argv 0] eq "tracking")
            || [lsearch -not -regexp $bands {^[0-3]$}] >= 0} {
            error "usage: tclsh bench/blocks.tcl ?tracking ?band ...??"
        }
        if {[llength $bands] == 0} {
            set bands {0 1 2 3}
        }
        set setup [bench::setup blocks_measure]
        set command [string trim "tclsh bench/blocks.tcl $argv"]
        blocks::measure $setup "SIGNOFF_CORNER=[dict get $setup corner] $command" [expr {$argv eq {}}] \
            [lsort -integer -unique $bands]
    } message]} {
        puts stderr "block measurements failed: $message"
        exit 1
    }
}
