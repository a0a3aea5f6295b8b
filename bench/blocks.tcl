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
    # takes its clock period from the delay of the one before.
    variable shares          {1.0 0.75 0.5 0.25 0.0}
    variable first_guess     {0 0.9e-9}

    # Bias pole, a Vc step with the clock stopped
    variable tau_step        0.05

    # The kit's poly resistor body overflows a power in an early Newton step
    # of some operating points (bias at ff). ngspice drops that step and
    # finishes with gmin stepping, so the message is not a failure.
    variable overflow        {{^Error: \S+, \S+ out of range for \^$}}

    # A delay point may miss an edge on its first run and is run again,
    # so the line deck expects these measure failures.
    variable line_misses     {{^Error: measure\s+[rf][12]\s+when\(WHEN\) : out of interval$}
                              {^\s*meas tran [rf][12] when .* failed!$}}

    # A precharge that never gets half way to vtop is read over the whole run
    variable filter_misses   {{^Error: measure\s+t1\s+when\(WHEN\) : out of interval$}
                              {^\s*meas tran t1 when .* failed!$}}

    # Pump sweep, wider than the window so the model can read past its ends,
    # and a Vc inside the window at every corner, on the sweep's grid
    variable sweep           {0.40 1.30 0.1}
    variable scale_vc        0.8

    # Detector, monitor and PFD at 800 MHz
    variable frequency       800e6
    variable fast_step       25e-12
    variable search_steps    6

    # Gaps searched, in periods. A gap over about 0.5 T puts the fb edge in
    # the detector's clear pulse after the arming edge.
    variable detector_range  {near {0.05 0.6} early {0.0 0.45}}

    # Monitor pulses: the one-sided width grows by slide a cycle from
    # slide_start, and both outputs then stay high for about the PFD's reset
    # overlap
    variable slide           1.5e-12
    variable slide_start     4e-12
    variable slide_cycles    40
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

# Delay table of one band from records {band vc first second period}: points
# {vc delay} sorted by rising Vc, the delay of the second edge, or of the
# first with edge first. Fails on a missing edge, a lost pulse or a delay
# that does not fall as Vc rises.
proc blocks::delay_table {records band {edge second}} {
    if {$edge ni {first second}} {
        error "edge must be first or second, not $edge"
    }
    set points {}
    foreach record $records {
        lassign $record tested vc first second period
        if {int($tested) != $band} {
            continue
        }
        if {$first <= 0 || $second <= 0 || $period <= 0} {
            error "band $band at $vc V: an edge did not pass the line"
        }
        if {abs($second - $first) > 0.1 * $second} {
            error "band $band at $vc V: the two edges differ by more than 10 % ($first, $second)"
        }
        lappend points [list $vc [set $edge]]
    }
    if {[llength $points] < 2} {
        error "band $band: fewer than two delay points"
    }
    set points [lsort -real -index 0 $points]
    foreach lower [lrange $points 0 end-1] upper [lrange $points 1 end] {
        if {[lindex $upper 1] >= [lindex $lower 1]} {
            error "band $band: the delay does not fall from [lindex $lower 0] V to [lindex $upper 0] V"
        }
    }
    return $points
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

# Line path at every band: the delay of the first and second edge at each
# Vc point, each run with a period 1.2 times the delay of the point before,
# so the second edge sees the bias as the running loop does. Then the bias
# pole of every band from a Vc step with the clock stopped.
proc blocks::line_deck {setup} {
    variable shares
    variable first_guess
    variable tau_step
    set vdd [dict get $setup vdd]
    set half [expr {$vdd / 2.0}]

    set control "
.control
set num_threads=1
op
let top = v(vtop)
let bot = v(vbot)
echo \"blocks window \$&top \$&bot\"
set top_text = \"\$&top\"
set bot_text = \"\$&bot\"
"
    # A probe edge at band 0 and vtop gives the first guess. Each point then
    # runs at 1.1 times the guess, which is 1.15 times the delay before it,
    # and each band starts from 1.4 times the vtop delay of the band before.
    # A point whose second edge is not out by the end of the run is run
    # again at three times the guess. A missing edge reads -1.
    set edges "let r1 = -1
let f1 = -1
let r2 = -1
let f2 = -1
meas tran r1 when v(ref)=$half rise=1
meas tran f1 when v(clk_0)=$half rise=1
meas tran r2 when v(ref)=$half rise=2
meas tran f2 when v(clk_0)=$half rise=2"
    set point "
let per = max(1.1 * \$guess_text, 0.8e-9)
let high = per / 2 - 40e-12
let stop = 1e-9 + per + 1.5 * \$guess_text
let tstep = min(max(\$guess_text / 50, 5e-12), 40e-12)
set per_text = \"\$&per\"
set high_text = \"\$&high\"
set stop_text = \"\$&stop\"
set step_text = \"\$&tstep\"
alter vvc dc = \$vc_text
alter @vclk\[pulse\] = \[ 0 $vdd 0.2n 40p 40p \$high_text \$per_text \]
tran \$step_text \$stop_text 0 \$step_text
$edges
if f2 < 0
  let per = 3 * \$guess_text
  let high = per / 2 - 40e-12
  let stop = 1e-9 + per + 4 * \$guess_text
  set per_text = \"\$&per\"
  set high_text = \"\$&high\"
  set stop_text = \"\$&stop\"
  alter @vclk\[pulse\] = \[ 0 $vdd 0.2n 40p 40p \$high_text \$per_text \]
  tran \$step_text \$stop_text 0 \$step_text
$edges
end
let d1 = f1 - r1
let d2 = f2 - r2
let pr = r2 - r1
let next = 1.15 * d2
set next_text = \"\$&next\"
"
    append control "
* probe
[band_control $vdd 0]
set guess_text = [dict get $first_guess 0]
set vc_text = \$top_text
$point
set guess_text = \$next_text
"
    foreach band {0 1 2 3} {
        append control "
* band $band
[band_control $vdd $band]
"
        if {$band > 0} {
            append control "let start = 1.4 * \$top_delay_text / 1.15\nset guess_text = \"\$&start\"\n"
        }
        foreach share $shares {
            append control "
let vcx = \$bot_text + $share * (\$top_text - \$bot_text)
set vc_text = \"\$&vcx\"
$point
echo \"blocks delay $band \$vc_text \$&d1 \$&d2 \$&pr\"
set guess_text = \$next_text
"
            if {$share == [lindex $shares 0]} {
                append control "set top_delay_text = \$next_text\n"
            }
        }
    }

    foreach band {0 1 2 3} {
        append control "
* bias pole, band $band
[band_control $vdd $band]
alter @vclk\[pulse\] = \[ 0 $vdd 1 40p 40p 1n 2n \]
let vcx = \$bot_text + 0.5 * (\$top_text - \$bot_text)
set vc_text = \"\$&vcx\"
alter vvc dc = \$vc_text
alter @vstep\[pulse\] = \[ 0 $tau_step 10n 20p 20p 1 2 \]
tran 50p 40n 0 50p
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
    set body "[line_path::circuit $setup 0 vc [expr {2 * [dict get $first_guess 0]}]]
* control voltage and its step, bench stimuli
Vvc vcd 0 DC 0.85
Vstep vc vcd PULSE(0 0 1 20p 20p 1 2)
.options method=trap
$control"
    return [bench::write_deck $setup blocks_line "line delay against Vc at every band, bias pole" $body]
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
    set stop [expr {3e-9 + 5.5 * $period}]
    set lines [list [supplies $vdd] [levels $vdd 0] [bench::control_source clear {0 1 3e-9 0} $vdd] \
        "* reference and feedback" [clock ref $vdd $period 0.2e-9] [clock fb $vdd $period 0.2e-9] \
        "* PFD and its loads" \
        [block $setup Xpfd dll_pfd [dict create ref ref fb fb clear clear ramp low up up upb upb dn dn dnb dnb]] \
        [bias $setup p vcp] [diode p itvc_p] \
        [block $setup Xpump dll_charge_pump [dict create up up upb upb dn dn dnb dnb vc vcp vtop vtop_p \
            ipump ipump_p precharge low hold low ramp low]] \
        [block $setup Xmon dll_lock_monitor [dict create ref ref up up dn dn vc vcp vtop vtop_p vbot vbot_p \
            clear clear miss miss vc_high vc_high vc_low vc_low]] \
        "* Vc held at mid window, a bench stimulus" "Vvcp vcp 0 DC 0.85" ".options method=trap"]
    set control "
.control
set num_threads=1
tran [format %.4e $fast_step] [format %.6e $stop] 0 [format %.4e $fast_step]
"
    foreach edge {2 3 4 5} {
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
proc blocks::monitor_deck {setup} {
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
    set lines [list [supplies $vdd] [levels $vdd 0] \
        [bench::control_source clear [list 0 1 [expr {$start + 2.5 * $period}] 0] $vdd] \
        [clock ref $vdd $period $start] \
        "* window levels" [bias $setup m vtop_m] [diode m itvc_m] [diode pm ipump_m] \
        "* up leading (a) and dn leading (b)" \
        [pulses up_a $vdd $leading] [pulses dn_a $vdd $lagging] \
        [pulses dn_b $vdd $leading] [pulses up_b $vdd $lagging] \
        "* Vc of each monitor across its trip and back, bench stimuli" \
        "Vvca vc_a vtop_m PWL(0 -0.06 1u 0.10 2u -0.06)" \
        "Vvcb vc_b vbot_m PWL(0 0.06 1u -0.10 2u 0.06)"]
    foreach side {a b} {
        lappend lines [block $setup Xmon_$side dll_lock_monitor [dict create ref ref up up_$side dn dn_$side \
            vc vc_$side vtop vtop_m vbot vbot_m clear clear miss miss_$side vc_high vc_high_$side vc_low vc_low_$side]]
        foreach flag {miss vc_high vc_low} {
            lappend lines "Xload_${flag}_$side ${flag}_$side 0 0 vdd vdd n${flag}_$side sky130_fd_sc_hd__inv_1"
        }
    }
    lappend lines ".options method=trap" "
.control
set num_threads=1
alter @vref\[pulse\] = \[ 0 $vdd 1 40p 40p 1n 2n \]
tran 5n 2u 0 5n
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
# ref edge: the near window with the bias at vc_window, then the early
# threshold at vc_early, both at the given band. start rises after the first
# ref edge, the second arms the detector and the third decides.
proc blocks::detector_deck {setup band vc_window vc_early} {
    variable frequency
    variable search_steps
    variable fast_step
    set period [expr {1.0 / $frequency}]
    set vdd [dict get $setup vdd]
    set half [expr {$vdd / 2.0}]
    set start 0.2e-9
    set stop [expr {$start + 2 * $period + min(0.9 * $period, 1.2e-9)}]
    set sample [format %.6e [expr {$stop - 0.05e-9}]]
    set high [format %.6e [expr {$period / 2 - 40e-12}]]
    set lines [list [supplies $vdd] [levels $vdd $band] \
        [bench::control_source start [list 0 0 [expr {$start + 0.5 * $period}] 1] $vdd] \
        [clock ref $vdd $period $start] [clock fb $vdd $period [expr {$start + 0.6 * $period}]] \
        "Vvc vc 0 DC [format %.5f $vc_window]" [bias $setup d vc] [diode d ipump_d] \
        [block $setup Xfast dll_fast_lock [dict create ref ref fb fb itvc itvc_d start start ramp ramp \
            busy busy near near early early]]]
    foreach flag {ramp busy near early} {
        lappend lines "Xload_$flag $flag 0 0 vdd vdd n$flag sky130_fd_sc_hd__inv_1"
    }
    set control "
.control
set num_threads=1
"
    variable detector_range
    foreach {flag vc rising} [list near $vc_window 0 early $vc_early 1] {
        lassign [dict get $detector_range $flag] gap_low gap_high
        set when_set [expr {$rising ? "hi" : "lo"}]
        set when_clear [expr {$rising ? "lo" : "hi"}]
        append control "
* $flag threshold
alter vvc dc = [format %.5f $vc]
set lo = $gap_low
set hi = $gap_high
repeat $search_steps
  let mid = (\$lo + \$hi) / 2
  let delay = $start + $period * (2 - mid)
  set mid_text = \"\$&mid\"
  set delay_text = \"\$&delay\"
  alter @vfb\[pulse\] = \[ 0 $vdd \$delay_text 40p 40p $high $period \]
  tran [format %.4e $fast_step] [format %.6e $stop] 0 [format %.4e $fast_step]
  meas tran flag find v($flag) at=$sample
  meas tran r when v(ref)=$half rise=3
  meas tran f when v(fb)=$half rise=1
  let gap = (r - f) / $period
  let bit = flag gt $half
  echo \"blocks $flag \$&gap \$&bit\"
  if bit
    set $when_set = \"\$mid_text\"
  else
    set $when_clear = \"\$mid_text\"
  end
end
"
    }
    append control ".endc\n"
    lappend lines ".options method=trap" $control
    return [bench::write_deck $setup blocks_detector "fast-lock detector window and early threshold" [join $lines \n]]
}

# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

# Measures every block figure at the setup's corner and writes figures.json
# in its folder. generator names the command that runs this, for the file.
# Returns the path of the file. Each figure is printed as it is found.
proc blocks::measure {setup generator} {
    variable frequency
    variable line_misses
    variable filter_misses
    variable detector_range
    set period [expr {1.0 / $frequency}]
    set corner [dict get $setup corner]
    set vdd [dict get $setup vdd]
    set half [expr {$vdd / 2.0}]
    puts "block figures at $corner, [format %.3g $vdd] V, schematic netlist [dict get $setup netlist]"

    # Line delay and bias pole
    set text [run $setup [line_deck $setup] $line_misses]
    lassign [lindex [records $text window 2] 0] vtop vbot
    set delays [records $text delay 5]
    set table [dict create]
    set first_table [dict create]
    foreach band {0 1 2 3} {
        dict set table $band [delay_table $delays $band]
        dict set first_table $band [delay_table $delays $band first]
        bench::figure band${band}_vtop_first_delay_ns [expr {[lindex [dict get $first_table $band] end 1] * 1e9}]
        bench::figure band${band}_vtop_delay_ns [expr {[lindex [dict get $table $band] end 1] * 1e9}]
        bench::figure band${band}_vbot_delay_ns [expr {[lindex [dict get $table $band] 0 1] * 1e9}]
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

    # Lock monitor
    set text [run $setup [monitor_deck $setup]]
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

    # Detector at the lock point and at vtop of the band that holds one period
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
    set text [run $setup [detector_deck $setup $band $lock $vtop]]
    foreach {name flag rising} {window_fraction near 0 early_fraction early 1} {
        lassign [dict get $detector_range $flag] low high
        lassign [threshold [records $text $flag 2] $rising $low $high] value clipped
        if {$clipped} {
            puts [format "%s: the threshold lies beyond the gaps searched (%.2f to %.2f of the period),\
                          so the end of that range is taken" $name $low $high]
        }
        bench::figure $name $value
        set $name $value
    }

    # Figures file
    set path [file join [dict get $setup dir] figures.json]
    write_figures $path [dict create \
        corner $corner generator $generator \
        source "schematic: hand-written netlists with junction areas and estimated wire loads" \
        vtop $vtop vbot $vbot vc_high_trip $high_trip vc_low_trip $low_trip \
        delay_table $table first_delay_table $first_table i_up [dict get $pump i_up] i_dn [dict get $pump i_dn] \
        pump_scale [dict get $pump pump_scale] t_rst $t_rst \
        i_leak_hold [dict get $pump i_leak_hold] i_leak_track [dict get $pump i_leak_track] \
        c_filter $capacitance tau_bias $tau tau_band $tau_band window_fraction $window_fraction \
        early_fraction $early_fraction miss_fraction $miss_fraction precharge_slew $slew]
    puts "block figures written to $path"
    return $path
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
    foreach key {corner generator source} {
        lappend lines "  \"$key\": \"[string map {\\ \\\\ \" \\\"} [dict get $figures $key]]\""
    }
    foreach key {vtop vbot vc_high_trip vc_low_trip t_rst i_leak_hold i_leak_track c_filter tau_bias
                 window_fraction early_fraction miss_fraction precharge_slew} {
        lappend lines "  \"$key\": [json_number [dict get $figures $key]]"
    }
    foreach key {delay_table first_delay_table} {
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

if {[info script] eq $argv0} {
    if {[catch {
        set setup [bench::setup blocks_measure]
        blocks::measure $setup "SIGNOFF_CORNER=[dict get $setup corner] tclsh bench/blocks.tcl"
    } message]} {
        puts stderr "block measurements failed: $message"
        exit 1
    }
}
