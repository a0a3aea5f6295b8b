#!/usr/bin/env tclsh
# ============================================================================
# loop.tcl  -  closed transistor loop with the control logic
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval loop {
    variable frequency      800e6
    variable period         [expr {1.0 / 800e6}]
    variable tolerance      [expr {0.02 / 800e6}]
    variable window         64

    # Time steps
    # Trap needs 100 a cycle here. At 50 the edge times wander by up to 5 ps
    # at tt wherever the step control cuts steps around the logic's events,
    # which moved a fitted loop gain by 12 %, and at 64 the bias nodes ring
    # numerically at ff (vbn wanders by 20 mV and clk_0 periods jump by up to
    # 50 ps). At 100 the edges stay within 0.1 ps of a run at 200. KLU gives
    # the same edges as the default solver and factors faster.
    variable steps_a_cycle  100
    variable groups         {line clk bias pump pfd det}
    variable captured       {band0 band1 precharge line_en pfd_clear ramp_start hold monitor_clear detector_enable}

    # Schedule, in input cycles
    # The period steps once the lock flag has held for hold_cycles, and the
    # run stops a few cycles more than after_cycles later, so that the last
    # edge of the record has arrived, at max_cycles, or soon after cal_fail.
    # A hold of 48 left the loop settling through the first half of the lock
    # window at tt, because the flag rises while the error is still inside
    # the monitor's window on its way to the static error. The static error
    # is the mean of the last static_cycles of the window, and its drift is
    # the change between their two halves. A short reset is enough because Vc
    # starts at its preset and the logic's reset synchroniser adds two logic
    # cycles of precharge after release.
    variable first_edge     200e-12
    variable reset_cycles   2
    variable hold_cycles    64
    variable after_cycles   36
    variable tail_cycles    3
    variable max_cycles     290
    variable step_fraction  -0.02
    variable static_cycles  16
    variable final_cycles   16

    # Bridge timing
    # The d_cosim delay stands for the logic's clock tree, flops and output
    # cells, whose outputs change 0.5 to 1.2 ns after clk_logic at dll_ctrl's
    # clock pin. The bridges and the kit output buffers add about 0.1 ns, so
    # the controls reach dll_core inside that range (control_delay_min_ps,
    # control_delay_max_ps).
    variable logic_delay    700e-12
    variable bridge_delay   10e-12
    variable bridge_edge    40e-12
}

# ----------------------------------------------------------------------------
# Cycle bookkeeping
# ----------------------------------------------------------------------------

# Number of edges in (from, to].
proc loop::count_between {edges from to} {
    set count 0
    foreach edge $edges {
        if {$edge > $from && $edge <= $to} {
            incr count
        }
    }
    return $count
}

proc loop::first_after {edges time} {
    set index [expr {[lsearch -sorted -real -bisect $edges $time] + 1}]
    return [lindex $edges $index]
}

proc loop::last_before {edges time} {
    set index [lsearch -sorted -real -bisect $edges $time]
    if {$index >= 0 && [lindex $edges $index] >= $time} {
        incr index -1
    }
    return [expr {$index < 0 ? {} : [lindex $edges $index]}]
}

# Arrival at the last tap of each reference edge, followed tap by tap: from
# the edge to the first edge of the next tap after it, and so on. Each hop
# is a quarter of the line, so it stays under one period unless the line
# runs at four periods or swallows a pulse, and an edge whose hop exceeds
# one period has no arrival ({}). This pairs edges without counting them
# from the line's opening, which a band change or a lost pulse would upset.
proc loop::trace_edges {ref taps period} {
    set arrivals {}
    foreach edge $ref {
        set time $edge
        foreach tap $taps {
            set next [first_after $tap $time]
            if {$next eq {} || $next - $time > $period} {
                set time {}
                break
            }
            set time $next
        }
        lappend arrivals $time
    }
    return $arrivals
}

# Phase error of each traced edge against the reference edge one period
# after its own, as the PFD sees it, so a line on two periods reads +T.
# An edge without an arrival, or without a next reference edge within one
# and a half periods, has no error ({}).
proc loop::traced_errors {ref arrivals period} {
    set errors {}
    foreach edge $ref arrival $arrivals next [lrange $ref 1 end] {
        if {$arrival eq {} || $next eq {} || $next - $edge > 1.5 * $period} {
            lappend errors {}
        } else {
            lappend errors [expr {$arrival - $next}]
        }
    }
    return $errors
}

proc loop::check_numbers {name values} {
    foreach value $values {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$name: '$value' is not a number"
        }
    }
}

# Static error and its drift from the last count errors: their mean, and
# the mean of their second half less that of their first.
proc loop::static_error {errors count} {
    check_numbers "static error" $errors
    if {$count < 2 || $count % 2 || [llength $errors] < $count} {
        error "static error needs an even count of at least 2 and as many errors, got $count of [llength $errors]"
    }
    set tail [lrange $errors end-[expr {$count - 1}] end]
    set half [expr {$count / 2}]
    set drift [expr {[measure::mean [lrange $tail $half end]] - [measure::mean [lrange $tail 0 [expr {$half - 1}]]]}]
    return [list [measure::mean $tail] $drift]
}

# ----------------------------------------------------------------------------
# Step response
# ----------------------------------------------------------------------------

# Index of the first error that lies off the final level by more than half
# of the period step, which is where the loop first sees the new period.
proc loop::response_start {errors step final} {
    check_numbers "step response" $errors
    if {$step == 0} {
        error "the period step is zero"
    }
    set index 0
    foreach error $errors {
        if {abs($error - $final) > 0.5 * abs($step)} {
            return $index
        }
        incr index
    }
    error "no cycle departs from the final level by half the step"
}

# Response of the loop to a unit jump: Vc moves by beta x[n] each cycle in
# units of delay, and the delay follows Vc through a bias pole p, the share
# of the last cycle's state that remains.
#   v[n+1] = v[n] - beta x[n]        x[n+1] = p x[n] + (1 - p) v[n+1]
proc loop::unit_response {beta pole count} {
    set x 1.0
    set v 1.0
    set response {}
    for {set n 0} {$n < $count} {incr n} {
        lappend response $x
        set v [expr {$v - $beta * $x}]
        set x [expr {$pole * $x + (1 - $pole) * $v}]
    }
    return $response
}

# Final level and squared error of the best fit of errors by
# final + (first - final) h[n], for the unit response h.
proc loop::fit_final {errors unit} {
    set first [lindex $errors 0]
    set num 0.0
    set den 0.0
    foreach error $errors h $unit {
        set num [expr {$num + ($error - $first * $h) * (1 - $h)}]
        set den [expr {$den + (1 - $h) ** 2}]
    }
    if {$den <= 0} {
        return [list $first inf]
    }
    set final [expr {$num / $den}]
    set sum 0.0
    foreach error $errors h $unit {
        set sum [expr {$sum + ($error - $final - ($first - $final) * $h) ** 2}]
    }
    return [list $final $sum]
}

# Per-cycle loop gain, bias pole and final level fitted to a step response
# that starts at the jump. The final level is fitted too, because at a low
# gain the response has not settled by the end of the record. A coarse grid
# over gain and pole is refined by a pattern search. A response that the
# loop cannot describe (a residual over a quarter of the jump) fails, and
# so does one that covers less than half of the way to its final level.
proc loop::fit_gain {errors} {
    check_numbers "gain fit" $errors
    set count [llength $errors]
    if {$count < 8} {
        error "gain fit needs at least 8 cycles, got $count"
    }
    set spread [expr {[tcl::mathfunc::max {*}$errors] - [tcl::mathfunc::min {*}$errors]}]
    if {$spread == 0} {
        error "gain fit: the response does not move"
    }

    set best {}
    foreach beta {0.005 0.01 0.02 0.03 0.05 0.07 0.1 0.15 0.2 0.3 0.5 0.7 1.0} {
        foreach pole {0.0 0.2 0.4 0.6 0.7 0.8 0.9 0.95} {
            lassign [fit_final $errors [unit_response $beta $pole $count]] final sum
            if {$best eq {} || $sum < [lindex $best 3]} {
                set best [list $beta $pole $final $sum]
            }
        }
    }
    set steps [list [expr {0.5 * [lindex $best 0]}] 0.1]
    while {[lindex $steps 0] > 1e-6 * [lindex $best 0] || [lindex $steps 1] > 1e-6} {
        set moved 0
        foreach {dbeta dpole} [list [lindex $steps 0] 0 -[lindex $steps 0] 0 0 [lindex $steps 1] 0 -[lindex $steps 1]] {
            set beta [expr {[lindex $best 0] + $dbeta}]
            set pole [expr {[lindex $best 1] + $dpole}]
            if {$beta <= 0 || $beta > 2 || $pole < 0 || $pole > 0.99} {
                continue
            }
            lassign [fit_final $errors [unit_response $beta $pole $count]] final sum
            if {$sum < [lindex $best 3]} {
                set best [list $beta $pole $final $sum]
                set moved 1
            }
        }
        if {!$moved} {
            set steps [list [expr {0.5 * [lindex $steps 0]}] [expr {0.5 * [lindex $steps 1]}]]
        }
    }

    lassign $best beta pole final sum
    set jump [expr {[lindex $errors 0] - $final}]
    if {$jump == 0 || sqrt($sum / $count) > 0.25 * abs($jump)
        || ([lindex $errors 0] - [lindex $errors end]) / $jump < 0.5} {
        error "gain fit: the response does not settle as a loop does"
    }
    return [dict create beta $beta pole $pole final $final]
}

# Overshoot in percent: how far the response passes its final level, as a
# share of its whole change from the first value.
proc loop::overshoot {errors final} {
    check_numbers "overshoot" $errors
    if {[llength $errors] < 2} {
        error "overshoot needs a response of two cycles or more"
    }
    set change [expr {$final - [lindex $errors 0]}]
    if {$change == 0} {
        error "overshoot: the response has no change"
    }
    set sign [expr {$change > 0 ? 1.0 : -1.0}]
    set worst 0.0
    foreach error $errors {
        set beyond [expr {$sign * ($error - $final)}]
        if {$beyond > $worst} {
            set worst $beyond
        }
    }
    return [expr {100.0 * $worst / abs($change)}]
}

# Figures of one step response, measured alike for transistors and model:
# the response from the jump on, its fitted gain, pole and final level, and
# its overshoot against that level. The mean of the last cycles only serves
# to find the jump.
proc loop::step_figures {errors step final_cycles} {
    check_numbers "step response" $errors
    if {[llength $errors] < $final_cycles + 8} {
        error "step response of [llength $errors] cycles is too short"
    }
    set tail [measure::mean [lrange $errors end-[expr {$final_cycles - 1}] end]]
    set start [response_start $errors $step $tail]
    set response [lrange $errors $start end]
    set fit [fit_gain $response]
    dict set fit start $start
    dict set fit jump [expr {[lindex $response 0] - [dict get $fit final]}]
    dict set fit overshoot [overshoot $response [dict get $fit final]]
    return $fit
}

# ----------------------------------------------------------------------------
# Timing margins
# ----------------------------------------------------------------------------

# Hand-over: from the sampling ref edge (the last one before busy falls) to
# the fall, and from the fall to the next fb edge, which the freed PFD must
# see.
proc loop::handover_margins {ref fb busy_fall} {
    set sample [last_before $ref $busy_fall]
    set next [first_after $fb $busy_fall]
    if {$sample eq {}} {
        error "no ref edge before busy falls"
    }
    if {$next eq {}} {
        error "no fb edge after busy falls"
    }
    return [list [expr {$busy_fall - $sample}] [expr {$next - $busy_fall}]]
}

# Data edges against edges that time them: numbers, neither list empty, and
# the timing edges in time order.
proc loop::check_edge_lists {edges timing name} {
    check_numbers "data edges" $edges
    check_numbers $name $timing
    if {[llength $edges] == 0 || [llength $timing] == 0} {
        error "the data edges and the $name must not be empty"
    }
    if {[lsort -real $timing] ne $timing} {
        error "the $name are not in time order"
    }
}

# Setup and hold of data edges at a clock pin: the time from each edge to
# the first clock edge at or after it, and from the last clock edge at or
# before it, each the smallest over the edges. An edge without a clock edge
# on one side leaves that side open, and a side that no edge bounds is {}.
proc loop::edge_margins {edges clock_edges} {
    check_edge_lists $edges $clock_edges "clock edges"
    set setup {}
    set hold {}
    foreach edge $edges {
        set index [lsearch -sorted -real -bisect $clock_edges $edge]
        if {$index >= 0} {
            set margin [expr {$edge - [lindex $clock_edges $index]}]
            if {$hold eq {} || $margin < $hold} {
                set hold $margin
            }
            if {$margin == 0} {
                set setup 0.0
                continue
            }
        }
        set next [lindex $clock_edges $index+1]
        if {$next ne {}} {
            set margin [expr {$next - $edge}]
            if {$setup eq {} || $margin < $setup} {
                set setup $margin
            }
        }
    }
    return [list $setup $hold]
}

# Smallest and largest delay of the edges from the last reference edge
# before each, such as a capturing edge or a control's change after
# clk_logic. An edge ahead of every reference edge fails.
proc loop::delay_range {edges references} {
    check_edge_lists $edges $references "reference edges"
    set delays {}
    foreach edge $edges {
        set reference [last_before $references $edge]
        if {$reference eq {}} {
            error "no reference edge before the edge at $edge"
        }
        lappend delays [expr {$edge - $reference}]
    }
    set delays [lsort -real $delays]
    return [list [lindex $delays 0] [lindex $delays end]]
}

# Intervals where a signal is above threshold, clipped to [from, to].
proc loop::high_intervals {times values threshold from to} {
    set rises [measure::crossings $times $values $threshold rise]
    set falls [measure::crossings $times $values $threshold fall]
    set edges {}
    foreach edge $rises {
        lappend edges [list $edge 1]
    }
    foreach edge $falls {
        lappend edges [list $edge 0]
    }
    set edges [lsort -real -index 0 $edges]
    set high [expr {[lindex $values 0] >= $threshold}]
    set start [lindex $times 0]
    set intervals {}
    foreach item $edges {
        lassign $item time rising
        if {$rising && !$high} {
            set start $time
            set high 1
        } elseif {!$rising && $high} {
            lappend intervals [list $start $time]
            set high 0
        }
    }
    if {$high} {
        lappend intervals [list $start [lindex $times end]]
    }
    set clipped {}
    foreach interval $intervals {
        lassign $interval left right
        set left [expr {max($left, $from)}]
        set right [expr {min($right, $to)}]
        if {$right > $left} {
            lappend clipped [list $left $right]
        }
    }
    return $clipped
}

# Total time that two interval lists overlap.
proc loop::overlap_time {first second} {
    set total 0.0
    foreach a $first {
        lassign $a a0 a1
        foreach b $second {
            lassign $b b0 b1
            set left [expr {max($a0, $b0)}]
            set right [expr {min($a1, $b1)}]
            if {$right > $left} {
                set total [expr {$total + $right - $left}]
            }
        }
    }
    return $total
}

# ----------------------------------------------------------------------------
# Power by block group
# ----------------------------------------------------------------------------

# Mean power of each group's supply over [from, to], as a dict in watts.
proc loop::group_power {data groups vdd from to} {
    set times [measure::column $data time]
    set powers [dict create]
    foreach group $groups {
        set currents [measure::column $data i(vdd_$group)]
        dict set powers $group [measure::supply_power $times $currents $vdd $from $to]
    }
    return $powers
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# Index of the source edge after which the period first departs from the
# given one by more than half the step, or -1 when it never does.
proc loop::step_index {edges period step} {
    set index 0
    foreach earlier [lrange $edges 0 end-1] later [lrange $edges 1 end] {
        if {abs($later - $earlier - $period) > 0.5 * abs($step)} {
            return $index
        }
        incr index
    }
    return -1
}

proc loop::supplies {vdd} {
    variable groups
    set lines ""
    foreach group $groups {
        append lines [format "Vdd_%-5s vdd_%-5s 0 %s\n" $group $group $vdd]
    }
    append lines "Vdd_tb    vdd_tb    0 $vdd\n"
    return $lines
}

# The logic through XSPICE bridges: flags and clk_logic in, controls out
# into kit buffers on the bench supply, as the logic's output cells drive
# dll_core. The bench clock leaves the same simulation through a bridge
# with 40 ps edges into 50 ohm and a kit clock buffer.
proc loop::logic {vdd vvp} {
    variable logic_delay
    variable bridge_delay
    variable bridge_edge
    variable first_edge
    variable period
    variable step_fraction
    variable reset_cycles
    variable hold_cycles
    variable after_cycles
    variable tail_cycles
    variable max_cycles
    set inputs {clk_logic near early miss vc_high vc_low}
    set controls {band0 band1 precharge line_en pfd_clear ramp_start hold monitor_clear detector_enable}
    set status {locked cal_fail}
    set half [expr {$vdd / 2}]
    set digital [lmap name [concat $controls $status clock done] {string cat d_$name}]
    set arguments [list $vvp \
        +first_ps=[expr {round($first_edge * 1e12)}] \
        +period_ps=[expr {round($period * 1e12)}] \
        +step_ps=[expr {round($period * $step_fraction * 1e12)}] \
        +release_ps=[expr {round(($first_edge + ($reset_cycles + 0.3) * $period) * 1e12)}] \
        +hold_cycles=$hold_cycles +after_cycles=[expr {$after_cycles + $tail_cycles}] +max_cycles=$max_cycles]

    set lines "aflags \[[join $inputs]\] \[[join [lmap name $inputs {string cat d_$name}]]\] flag_bridge\n"
    append lines "acontrol \[[join [lmap name $inputs {string cat d_$name}]]\]\n"
    append lines "+ \[[join $digital]\] dll_ctrl\n"
    append lines "aout \[[join [lrange $digital 0 end-2]]\]\n"
    append lines "+ \[[join [lmap name $controls {string cat ${name}_src}]] [join $status]\] control_bridge\n"
    append lines "aclock \[d_clock d_done\] \[clk_src done\] control_bridge\n"
    append lines [format ".model flag_bridge adc_bridge in_low=%g in_high=%g rise_delay=%g fall_delay=%g\n" \
                      $half $half $bridge_delay $bridge_delay]
    append lines [format ".model dll_ctrl d_cosim simulation=\"ivlng\" delay=%g\n" $logic_delay]
    append lines "+ sim_args=\[[join [lmap argument $arguments {string cat \"$argument\"}]]\]\n"
    append lines [format ".model control_bridge dac_bridge out_low=0 out_high=%g t_rise=%g t_fall=%g\n" \
                      $vdd $bridge_edge $bridge_edge]
    foreach name $controls {
        append lines "X${name}_drv ${name}_src 0 0 vdd_tb vdd_tb $name sky130_fd_sc_hd__buf_2\n"
    }
    append lines "Rsource clk_src clk_pad 50\n"
    append lines "Xclk_drv clk_pad 0 0 vdd_tb vdd_tb clk_in sky130_fd_sc_hd__clkbuf_4\n"
    return $lines
}

proc loop::probes {} {
    variable groups
    set probes {
        v(clk_src) v(done) v(xcore.vtop) v(xcore.vbot) v(xcore.clk_buf) v(xcore.ref) v(clk_90) v(clk_180) v(clk_270) v(clk_0) v(xcore.vc) v(xcore.busy) v(xcore.ramp)
        v(xcore.up) v(xcore.dn) v(xcore.en_latched) v(clk_logic) v(xcore.capture) v(xcore.clk_capture)
        v(xcore.line_en_rt) v(xcore.pfd_clear_rt)
        v(band0) v(band1) v(precharge) v(line_en) v(pfd_clear) v(ramp_start) v(hold) v(monitor_clear) v(detector_enable)
        v(locked) v(cal_fail)
        v(near) v(early) v(miss) v(vc_high) v(vc_low)
    }
    foreach group $groups {
        lappend probes i(vdd_$group)
    }
    return $probes
}

proc loop::deck_body {setup vvp} {
    variable period
    variable steps_a_cycle
    variable first_edge
    variable max_cycles
    set vdd [dict get $setup vdd]
    set step [expr {$period / $steps_a_cycle}]
    set stop [expr {$first_edge + ($max_cycles + 4) * $period}]
    set body "
* supplies, one a block group
[supplies $vdd]
* logic and bench clock
[logic $vdd $vvp]
* core
Xcore clk_in band0 band1 precharge line_en pfd_clear ramp_start hold monitor_clear
+ detector_enable clk_0 clk_90 clk_180 clk_270 clk_logic near early miss vc_high vc_low
+ vdd_line vdd_clk vdd_bias vdd_pump vdd_pfd vdd_det 0 dll_core

* Preset Vc
* The bridges hold every control low in the operating point, so Vc is set
* there to the planned vtop, where precharge in reset will hold it.
.ic v(xcore.vc)=1.15

* Window divider hint
* Without it the transient's operating point at ss_1v71_125c once settled
* with vbot near 1e9 V, where the kit's poly resistor model turns negative,
* and the bias stood dead. The hint is the divider's own taps.
[bench::window_nodeset $vdd xcore.]

* loads, 50 fF on each clock and one logic gate on each flag and clk_logic
XC0   clk_0   0 sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
XC90  clk_90  0 sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
XC180 clk_180 0 sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
XC270 clk_270 0 sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
"
    foreach pin {clk_logic near early miss vc_high vc_low} {
        append body "Xload_$pin $pin 0 0 vdd_tb vdd_tb load_$pin sky130_fd_sc_hd__inv_1\n"
    }
    set saves [lmap probe [probes] {
        expr {[string match i(* $probe] ? "[string range $probe 2 end-1]#branch" : $probe}
    }]

    # The transient's operating point at ff_1v89_n40c failed on the resized
    # line, gmin and source stepping alike. 1 Tohm on every node lets gmin
    # stepping finish, and draws about 1 pA from Vc.
    append body "
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
option klu
option rshunt=1e12
set xtrtol=7
save [join $saves]
stop when v(done) > [expr {$vdd / 2}]
tran [format %.4e $step] [format %.4e $stop] 0 [format %.4e $step]
wrdata wave.txt [join [probes]]
.endc
"
    return $body
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

# Checks an ngspice log of the loop deck. Every error fails it, except the
# kit's poly resistor overflowing a power in an early Newton step of the
# operating point, which ngspice drops before it finishes by gmin stepping.
# That overflow is accepted only ahead of the transient, and only when gmin
# stepping completes after it.
proc loop::check_log {text} {
    set transient 0
    set unresolved {}
    foreach line [split $text \n] {
        if {[string match "Initial Transient Solution*" $line]} {
            if {$unresolved ne {}} {
                error "[string trim $unresolved] (the operating point did not recover)"
            }
            set transient 1
            continue
        }
        if {!$transient} {
            if {[regexp {^Error: \S+, \S+ out of range for \^$} $line]} {
                set unresolved $line
                continue
            }
            if {[string match "*Dynamic gmin stepping completed*" $line]} {
                set unresolved {}
            }
        }
        foreach pattern {{[Ee]rror} {aborted} {[Tt]imestep too small}} {
            if {[regexp $pattern $line]} {
                error [string trim $line]
            }
        }
    }
    if {!$transient} {
        error "the log holds no transient"
    }
}

# ----------------------------------------------------------------------------
# Logic build
# ----------------------------------------------------------------------------

proc loop::compile_logic {setup} {
    global root
    set sources [lsort [glob -nocomplain [file join $root rtl *.sv]]]
    if {[llength $sources] == 0} {
        error "no logic sources in rtl/"
    }
    set wrapper [file join $root bench dll_ctrl_cosim.sv]
    set vvp [file join [dict get $setup dir] dll_ctrl.vvp]
    file delete -force $vvp
    if {[catch {exec iverilog -g2012 -s dll_ctrl_cosim -o $vvp $wrapper {*}$sources 2>@1} message]} {
        error "iverilog failed on the logic: $message"
    }
    if {![file exists $vvp]} {
        error "iverilog wrote no $vvp"
    }
    return $vvp
}

# Events of the logic from the file that the wrapper writes: a list of
# {time tag fields}.
proc loop::logic_events {path} {
    if {![file exists $path]} {
        error "the logic wrote no event file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set events {}
    foreach line [split $text \n] {
        if {[string trim $line] eq {}} {
            continue
        }
        if {![regexp {^(logic_out|logic_in|bench) (\d+) (.*)$} [string trim $line] -> tag time fields]} {
            error "garbled logic event '$line'"
        }
        set pairs {}
        foreach field $fields {
            if {![regexp {^(\w+)=(\S+)$} $field -> name value]} {
                error "garbled logic event '$line'"
            }
            lappend pairs $name $value
        }
        lappend events [list [expr {$time * 1e-12}] $tag $pairs]
    }
    return $events
}

# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

# Per-cycle error of the phase model after the same period step, at the
# block figures of this corner.
proc loop::model_step {figures band step cycles} {
    global root
    variable frequency
    set script [file join $root model dll_model.py]
    if {[catch {exec python3 $script step $figures --frequency $frequency --step=$step \
                    --cycles $cycles --band $band 2>@1} output]} {
        error "phase model step failed: $output"
    }
    set errors {}
    foreach line [split [string trim $output] \n] {
        if {[llength $line] != 2 || ![string is integer -strict [lindex $line 0]]
            || ![string is double -strict [lindex $line 1]]} {
            error "phase model step printed '$line'"
        }
        lappend errors [lindex $line 1]
    }
    if {[llength $errors] != $cycles} {
        error "phase model step gave [llength $errors] cycles, not $cycles"
    }
    return $errors
}

# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------

proc loop::value_at {times values time} {
    set index [lsearch -sorted -real -bisect $times $time]
    return [lindex $values [expr {max($index, 0)}]]
}

proc loop::level_at {data name time threshold} {
    set times [measure::column $data time]
    return [expr {[value_at $times [measure::column $data $name] $time] > $threshold}]
}

# Miss flag rises, from a list that starts at the lock flag, before until
proc loop::misses_before {misses until} {
    set count 0
    foreach time $misses {
        if {$time >= $until} {
            break
        }
        incr count
    }
    return $count
}

# The input frequency, from the command line; 800 MHz by default.
proc loop::set_frequency {text} {
    variable frequency
    variable period
    variable tolerance
    if {![string is double -strict $text] || $text < 400e6 || $text > 800e6} {
        error "the input frequency must lie from 400e6 to 800e6 Hz, not '$text'"
    }
    set frequency [expr {double($text)}]
    set period [expr {1.0 / $frequency}]
    set tolerance [expr {0.02 / $frequency}]
}

# Runs the loop from reset through band search, ramp, tracking and lock,
# steps the input period and writes the per-cycle records. Returns a dict
# of what the step comparison and the plots need.
proc loop::closed_loop {setup vvp} {
    variable frequency
    variable period
    variable tolerance
    variable window
    variable static_cycles
    variable first_edge
    variable reset_cycles
    variable hold_cycles
    variable after_cycles
    variable step_fraction
    variable groups

    set vdd [dict get $setup vdd]
    set half [expr {$vdd / 2}]
    set dir [dict get $setup dir]
    set release [expr {$first_edge + ($reset_cycles + 0.3) * $period}]
    set step [expr {round($period * $step_fraction * 1e12) * 1e-12}]

    set title "closed loop with the logic at [format %.0f [expr {$frequency / 1e6}]] MHz, period step of [expr {100 * $step_fraction}] % after lock"
    set deck [bench::write_deck $setup loop $title [deck_body $setup [file tail $vvp]]]
    file delete -force [file join $dir logic_events.txt]
    set started [clock milliseconds]
    set data [bench::run $setup $deck [file join $dir wave.txt] loop::check_log]
    set times [measure::column $data time]
    bench::check_window [lindex [measure::column $data v(xcore.vtop)] 0] \
        [lindex [measure::column $data v(xcore.vbot)] 0] $vdd
    set source [measure::crossings $times [measure::column $data v(clk_src)] $half rise]
    puts [format "loop run: %.0f s of ngspice with Icarus, %d input cycles, %d time points" \
              [expr {([clock milliseconds] - $started) / 1000.0}] [llength $source] [llength $times]]

    # Edges
    set clock [measure::column $data v(xcore.clk_buf)]
    set clock_rises [measure::crossings $times $clock $half rise]
    set clock_falls [measure::crossings $times $clock $half fall]
    set logic [logic_events [file join $dir logic_events.txt]]
    report_logic $logic $clock_rises $release
    set cal_fail [expr {[llength [measure::crossings $times [measure::column $data v(cal_fail)] $half rise]] > 0}]
    bench::figure cal_fail $cal_fail

    # The lock window ends at the period step, or at the end of a run in
    # which the lock flag never held long enough for one.
    set index [step_index $source $period $step]
    if {$index < 0} {
        puts "no period step: the lock flag never held for $hold_cycles cycles"
        set step_edge {}
        set until [lindex $times end]
    } else {
        set step_edge [lindex $source $index]
        set until $step_edge
    }

    # Control capture, measured whether or not the loop locks
    capture_timing $data $vdd $release $clock_rises

    # Monitor misses from the first rise of the lock flag to the step
    set locked_rises [measure::crossings $times [measure::column $data v(locked)] $half rise $release]
    if {[llength $locked_rises]} {
        set misses [measure::crossings $times [measure::column $data v(miss)] $half rise [lindex $locked_rises 0]]
        bench::figure misses_after_lock [misses_before $misses $until]
    }
    set enable [measure::column $data v(xcore.en_latched)]

    set open [last_before [measure::crossings $times $enable $half rise $release] $until]
    if {$open eq {} || ![level_at $data v(xcore.en_latched) $until $half]} {
        puts "the line is not open at the end of the lock window"
        bench::figure locked 0
        return {}
    }
    set ref [measure::crossings $times [measure::column $data v(xcore.ref)] $half rise $open]
    set fb [measure::crossings $times [measure::column $data v(clk_0)] $half rise $open]
    set taps [lmap pin {clk_90 clk_180 clk_270 clk_0} {
        measure::crossings $times [measure::column $data v($pin)] $half rise $open
    }]
    set arrivals [trace_edges $ref $taps $period]
    set errors [traced_errors $ref $arrivals $period]
    set delays [lmap edge $ref arrival $arrivals {
        expr {$arrival eq {} ? {} : $arrival - $edge}
    }]
    write_records $dir $data $vdd $ref $errors $delays $clock_rises $release
    if {$step_edge eq {}} {
        set k_step [expr {[llength $errors] - 1}]
    } else {
        set k_step [expr {[lsearch -sorted -real -bisect $ref $step_edge] + 1}]
    }
    if {$k_step < $window} {
        puts "only $k_step cycles of phase error before the end of the lock window"
        bench::figure locked 0
        return {}
    }
    set untraced [llength [lsearch -all -exact [lrange $errors 0 [expr {$k_step - 1}]] {}]]
    bench::figure untraced_edges $untraced

    # Acquisition
    # An untraced edge counts as outside every window.
    set before [lmap error [lrange $errors 0 [expr {$k_step - 1}]] {
        expr {$error eq {} ? 1.0 : $error}
    }]
    set precharge_falls [measure::crossings $times [measure::column $data v(precharge)] $half fall $release]
    set ramp [last_before $precharge_falls $until]
    set busy_falls [measure::crossings $times [measure::column $data v(xcore.busy)] $half fall]
    set cycle_of [list count_between $clock_rises $release]

    set settle [measure::settle_index $before $tolerance]
    set band [expr {[level_at $data v(band0) $until $half] + 2 * [level_at $data v(band1) $until $half]}]
    bench::figure band $band
    bench::figure ramp_cycle [expr {$ramp eq {} ? -1 : [{*}$cycle_of $ramp]}]
    if {$ramp ne {}} {
        set handover [first_after $busy_falls $ramp]
    } else {
        set handover {}
    }
    if {$handover ne {}} {
        bench::figure handover_cycle [{*}$cycle_of $handover]
        lassign [handover_margins $ref $fb $handover] ref_to_busy busy_to_fb
        bench::figure handover_ref_to_busy_ps [expr {$ref_to_busy * 1e12}]
        bench::figure handover_busy_to_fb_ps [expr {$busy_to_fb * 1e12}]
    } else {
        puts "busy never fell after the ramp started"
        bench::figure handover_cycle -1
    }
    bench::figure lock_cycle [expr {$settle < 0 ? -1 : [{*}$cycle_of [lindex $ref $settle+1]]}]
    bench::figure lock_flag_cycle [expr {[llength $locked_rises] ? [{*}$cycle_of [lindex $locked_rises 0]] : -1}]
    bench::figure lock_flag_at_step [level_at $data v(locked) $until $half]
    if {$ramp ne {}} {
        set first_ramp [lsearch -sorted -real -bisect $ref $ramp]
        if {$first_ramp + 1 < [llength $before]} {
            bench::figure start_gap_periods [expr {-[lindex $before $first_ramp+1] / $period}]
        }
    }


    # Lock
    set last [lrange $before end-[expr {$window - 1}] end]
    set last_delays [lrange $delays [expr {$k_step - $window}] [expr {$k_step - 1}]]
    set traced [expr {[lsearch -exact $last_delays {}] < 0}]
    set from [lindex $ref [expr {$k_step - $window}]]
    set to [lindex $ref $k_step]
    if {$traced} {
        bench::figure phase_error_mean_ps [expr {[measure::mean $last] * 1e12}]
        lassign [static_error $last $static_cycles] mean_error drift
        bench::figure static_drift_ps [expr {$drift * 1e12}]
        bench::figure phase_error_worst_last_ps [expr {[measure::worst $last] * 1e12}]
        bench::figure settled_delay_periods [expr {[measure::mean $last_delays] / $period}]
    } else {
        puts "the lock window holds edges that cannot be traced through the line"
    }
    bench::figure vc_lock_v [measure::mean [lmap time [lrange $ref [expr {$k_step - $window}] $k_step] {
        value_at $times [measure::column $data v(xcore.vc)] $time
    }]]
    set up [high_intervals $times [measure::column $data v(xcore.up)] $half $from $to]
    set dn [high_intervals $times [measure::column $data v(xcore.dn)] $half $from $to]
    bench::figure pfd_overlap_ps [expr {[overlap_time $up $dn] / $window * 1e12}]

    # Power in lock
    set powers [group_power $data $groups $vdd $from $to]
    set total 0.0
    foreach group $groups {
        bench::figure power_${group}_mw [expr {[dict get $powers $group] * 1e3}]
        set total [expr {$total + [dict get $powers $group]}]
    }
    bench::figure power_mw [expr {$total * 1e3}]
    bench::figure locked [measure::locked $before $tolerance $window]
    if {$traced} {
        bench::figure static_phase_error_ps [expr {abs($mean_error) * 1e12}]
    }

    # A lock lost at the step sends the logic back through precharge, and
    # the record then shows a new acquisition rather than the loop's response.
    if {$step_edge eq {}} {
        return {}
    }
    set precharge_rises [measure::crossings $times [measure::column $data v(precharge)] $half rise $step_edge]
    set reacquired [expr {[llength $precharge_rises] > 0}]
    bench::figure reacquired_after_step $reacquired
    bench::figure step_cycle [count_between $clock_rises $release $step_edge]
    set after [lrange $errors [expr {$k_step - 1}] [expr {$k_step + $after_cycles - 1}]]
    if {[llength $after] < $after_cycles + 1 || [lsearch -exact $after {}] >= 0} {
        puts "the step record holds [llength [lsearch -all -not -exact $after {}]] traced cycles of [expr {$after_cycles + 1}]"
        set after {}
    }
    return [dict create band $band locked [measure::locked $before $tolerance $window] reacquired $reacquired \
                step $step after $after]
}

# Setup and hold of every captured control against its clock pin, printed
# a check each with the smallest over them all, and the capture window: the
# capturing edge's delay from clk_logic at dll_ctrl's clock pin. The checks
# are the capture flops (controls at dll_core's pins against the gated
# clock), the latch in front of S0, which closes on the clk_buf rise, and
# the release of pfd_clear on a falling ref edge. Only the release's falling
# D counts there, because the logic's own pfd_clear already holds the flop
# set when the captured D rises.
# The clock gate's enable is printed apart and left out of the smallest.
# It is the divider's own path from one clk_buf rise to the next, whose
# hold need is the kit latch's, a few tens of ps, not the logic's spread.
proc loop::capture_timing {data vdd release clock_rises} {
    variable captured
    set half [expr {$vdd / 2}]
    set capture [signal_edges $data xcore.clk_capture $half $release rise]
    set logic [signal_edges $data clk_logic $half 0 rise]
    if {[llength $capture] < 2} {
        error "the capture clock gave [llength $capture] edges after reset release"
    }
    lassign [delay_range $capture $logic] earliest latest
    bench::figure capture_skew_min_ps [expr {$earliest * 1e12}]
    bench::figure capture_skew_max_ps [expr {$latest * 1e12}]

    # Capture flops
    set checks {}
    set changes {}
    foreach name $captured {
        set edges [signal_edges $data $name $half $release]
        if {[llength $edges] == 0} {
            puts "capture of $name: no edge after reset release, not judged"
            continue
        }
        lappend changes {*}$edges
        set late 0
        foreach edge $edges {
            if {$edge > [lindex $capture end]} {
                incr late
            }
        }
        if {$late} {
            puts "capture of $name: $late edges after the last capturing edge of the record"
        }
        lappend checks capture_$name $edges $capture
    }
    if {[llength $changes] == 0} {
        error "no control changed after reset release"
    }
    lassign [delay_range [lsort -real $changes] $logic] fastest slowest
    bench::figure control_delay_min_ps [expr {$fastest * 1e12}]
    bench::figure control_delay_max_ps [expr {$slowest * 1e12}]

    # Clock gate
    lassign [edge_margins [signal_edges $data xcore.capture $half $release] $clock_rises] setup hold
    bench::figure capture_enable_setup_ps [expr {$setup * 1e12}]
    bench::figure capture_enable_hold_ps [expr {$hold * 1e12}]

    # Latch and release
    lappend checks latch_line_en [signal_edges $data xcore.line_en_rt $half $release] $clock_rises
    lappend checks release_pfd_clear [signal_edges $data xcore.pfd_clear_rt $half $release fall] \
        [signal_edges $data xcore.ref $half 0 fall]

    set margins [capture_margins $checks]
    dict for {name margin} $margins {
        if {$margin eq {}} {
            puts "[string range $name 0 end-3]: no clock edge bounds this side"
        } else {
            bench::figure $name [expr {$margin * 1e12}]
        }
    }
}

# Setup and hold of each check, a list of name, data edges and clock edges,
# as a dict from NAME_setup_ps and NAME_hold_ps to the margin in seconds
# ({} for a side that no clock edge bounds), ending with capture_margin_ps,
# the smallest of them all.
proc loop::capture_margins {checks} {
    if {[llength $checks] == 0 || [llength $checks] % 3} {
        error "capture checks come as name, edges and clock edges"
    }
    set margins [dict create]
    set smallest {}
    foreach {name edges clocks} $checks {
        if {[llength $edges] == 0} {
            error "$name: no edge to judge"
        }
        lassign [edge_margins $edges $clocks] setup hold
        dict set margins ${name}_setup_ps $setup
        dict set margins ${name}_hold_ps $hold
        foreach margin [list $setup $hold] {
            if {$margin ne {} && ($smallest eq {} || $margin < $smallest)} {
                set smallest $margin
            }
        }
    }
    if {$smallest eq {}} {
        error "no capture check is bounded by a clock edge"
    }
    dict set margins capture_margin_ps $smallest
    return $margins
}

# Crossings of one probed node from a time on, rising, falling or both in
# time order.
proc loop::signal_edges {data name threshold from {directions {rise fall}}} {
    set times [measure::column $data time]
    set values [measure::column $data v($name)]
    set edges {}
    foreach direction $directions {
        lappend edges {*}[measure::crossings $times $values $threshold $direction $from]
    }
    return [lsort -real $edges]
}

# Band search, ramp and lock as the logic saw them, one line an event.
proc loop::report_logic {events clock_rises release} {
    set previous {}
    foreach event $events {
        lassign $event time tag fields
        set cycle [expr {$time < $release ? 0 : [count_between $clock_rises $release $time]}]
        puts [format "%s cycle %4d: %s" [expr {$tag eq "logic_out" ? "controls" : "flags   "}] $cycle \
                  [join [lmap {name value} $fields {string cat $name=$value}]]]
    }
}

proc loop::write_records {dir data vdd ref errors delays clock_rises release} {
    set times [measure::column $data time]
    set vc [measure::column $data v(xcore.vc)]
    set handle [open [file join $dir loop_cycles.txt] w]
    puts $handle "cycle time_ns phase_error_ps delay_ps vc_v"
    foreach error $errors delay $delays time [lrange $ref 1 end] {
        if {$error eq {} || $time eq {}} {
            continue
        }
        puts $handle [format "%d %.4f %.2f %.2f %.4f" [count_between $clock_rises $release $time] \
                          [expr {$time * 1e9}] [expr {$error * 1e12}] [expr {$delay * 1e12}] \
                          [value_at $times $vc $time]]
    }
    close $handle

    # one line an input cycle from reset release, for the plot
    set handle [open [file join $dir loop_trace.txt] w]
    puts $handle "cycle time_ns period_ps vc_v band precharge ramp_start busy locked"
    set half [expr {$vdd / 2}]
    set cycle 0
    foreach time [lrange $clock_rises 0 end-1] next [lrange $clock_rises 1 end] {
        if {$time <= $release} {
            continue
        }
        incr cycle
        set band [expr {[level_at $data v(band0) $time $half] + 2 * [level_at $data v(band1) $time $half]}]
        puts $handle [format "%d %.4f %.1f %.4f %d %d %d %d %d" $cycle [expr {$time * 1e9}] \
                          [expr {($next - $time) * 1e12}] [value_at $times $vc $time] $band \
                          [level_at $data v(precharge) $time $half] [level_at $data v(ramp_start) $time $half] \
                          [level_at $data v(xcore.busy) $time $half] [level_at $data v(locked) $time $half]]
    }
    close $handle
}

# ----------------------------------------------------------------------------
# Step against the model
# ----------------------------------------------------------------------------

# Block figures of this corner for the phase model, measured by the model
# bench's own script in the folder blocks/ of the run folder, once the
# transient has shown the band in which the step is taken. The model's step
# holds its controls in that band, so the monitor, the detector and the
# delay tables of the other bands are not measured. Returns the path of
# the figures.
proc loop::measure_blocks {setup band} {
    global bench_dir
    set script [file join $bench_dir blocks.tcl]
    if {![file exists $script]} {
        error "bench/blocks.tcl is missing, so the model has no block figures"
    }
    set dir [file join [dict get $setup dir] blocks]
    file mkdir $dir
    set path [file join $dir figures.json]
    file delete -force $path
    set log [file join $dir blocks.log]
    if {[catch {exec env SIGNOFF_DIR=$dir SIGNOFF_CORNER=[dict get $setup corner] \
                    tclsh $script tracking $band > $log 2>@1} message]} {
        error "block measurements failed: $message (see $log)"
    }
    if {![file exists $path]} {
        error "block measurements wrote no $path"
    }
    return $path
}

proc loop::compare_step {setup result figures} {
    variable after_cycles
    variable final_cycles

    set step [dict get $result step]
    set transistor [step_figures [dict get $result after] $step $final_cycles]
    bench::figure step_overshoot_pct [dict get $transistor overshoot]
    bench::figure step_jump_ps [expr {[dict get $transistor jump] * 1e12}]
    bench::figure loop_gain [dict get $transistor beta]
    bench::figure loop_pole [dict get $transistor pole]

    set errors [model_step $figures [dict get $result band] $step [expr {$after_cycles + 1}]]
    set model [step_figures $errors $step $final_cycles]
    bench::figure model_step_jump_ps [expr {[dict get $model jump] * 1e12}]
    bench::figure model_gain [dict get $model beta]
    bench::figure model_pole [dict get $model pole]
    bench::figure model_step_overshoot_pct [dict get $model overshoot]
    set ratio [expr {[dict get $model beta] / [dict get $transistor beta] - 1}]
    bench::figure model_gain_error_pct [expr {100 * abs($ratio)}]

    write_step [dict get $setup dir] [dict get $result after] $transistor $errors $model
}

# Both responses from their jump, less their final levels, for the plot.
proc loop::write_step {dir transistor_errors transistor model_errors model} {
    set handle [open [file join $dir step_response.txt] w]
    puts $handle "cycle transistor_ps model_ps"
    set cycle 0
    foreach a [lrange $transistor_errors [dict get $transistor start] end] \
            b [lrange $model_errors [dict get $model start] end] {
        if {$a eq {} || $b eq {}} {
            break
        }
        puts $handle [format "%d %.2f %.2f" $cycle [expr {($a - [dict get $transistor final]) * 1e12}] \
                          [expr {($b - [dict get $model final]) * 1e12}]]
        incr cycle
    }
    close $handle
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc loop::main {arguments} {
    variable frequency
    if {[llength $arguments] > 1} {
        error "usage: tclsh bench/loop.tcl ?frequency in Hz?"
    }
    if {[llength $arguments]} {
        set_frequency [lindex $arguments 0]
    }
    set setup [bench::setup loop]
    puts "loop bench at [dict get $setup corner], [dict get $setup vdd] V, [format %.0f [expr {$frequency / 1e6}]] MHz, transistor netlist [dict get $setup netlist], logic from rtl/ in Icarus"
    set vvp [compile_logic $setup]
    set result [closed_loop $setup $vvp]
    if {$result eq {} || ![dict get $result locked]} {
        puts "step response not measured: no period step, or the loop was not in lock before it"
        return
    }
    if {[dict get $result reacquired]} {
        puts "step response not measured: the logic reacquired after the step"
        return
    }
    if {[llength [dict get $result after]] == 0} {
        puts "step response not measured: the run ended before the step record was whole"
        return
    }
    # The step against the model is the 800 MHz bench's. At 400 MHz the run
    # shows lock and the monitor's misses only.
    if {$frequency != 800e6} {
        puts "step response not compared with the model at [format %.0f [expr {$frequency / 1e6}]] MHz"
        return
    }
    set started [clock milliseconds]
    set figures [measure_blocks $setup [dict get $result band]]
    puts [format "block figures for the model in band %d: %s (%.0f s)" [dict get $result band] $figures \
              [expr {([clock milliseconds] - $started) / 1000.0}]]
    compare_step $setup $result $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {loop::main $argv} message]} {
        puts stderr "loop bench failed: $message"
        exit 1
    }
}
