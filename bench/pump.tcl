#!/usr/bin/env tclsh
# ============================================================================
# pump.tcl  -  line delay shift from Vc droop in standby hold
# ============================================================================

set bench_dir [file dirname [file normalize [info script]]]
source [file join $bench_dir common.tcl]
source [file join $bench_dir line_path.tcl]

namespace eval pump {
    variable frequencies {800e6 400e6}
    variable hold_time   10e-6
    variable hold_step   20e-9

    # Standby is held at 125 C. Run by hand, the corner header gets this
    # temperature; under signoff the row sets it.
    variable hold_temp   125

    # The operating point must put Vc on the lock point to within this.
    variable start_tolerance 1e-3

    # Up and dn pulses of a PFD in lock, for the pump's power
    variable overlap      290e-12
    variable power_cycles 16
}

# ----------------------------------------------------------------------------
# Hold circuit
# ----------------------------------------------------------------------------

# Deck lines of the pump in hold on the filter, with the bias and the lock
# monitor's comparator inputs on Vc as in dll_core. The PFD outputs come
# from kit buffers at the levels of a cleared PFD. A second filter MIM on a
# slow ramp gives the corner's filter capacitance.
proc pump::hold_circuit {setup band vc} {
    variable hold_time
    if {$band ni {0 1 2 3}} {
        error "band must be 0 to 3, not $band"
    }
    set vdd [dict get $setup vdd]
    return "
* supplies
Vdd_ip vdd    0 $vdd
Vdd_tb vdd_tb 0 $vdd

* band code and pump modes through kit buffers
[bench::level_source band0 [expr {$band & 1}] $vdd]
[bench::level_source band1 [expr {($band >> 1) & 1}] $vdd]
[bench::level_source hold 1 $vdd]
[bench::level_source precharge 0 $vdd]
[bench::level_source ramp 0 $vdd]

* PFD outputs as a cleared PFD holds them
[bench::level_source up 0 $vdd]
[bench::level_source upb 1 $vdd]
[bench::level_source dn 0 $vdd]
[bench::level_source dnb 1 $vdd]

* bias, pump and filter as in dll_core
Xbias vc band0 band1 vbn vbp vtop vbot ipump itvc vdd 0 dll_bias
Xpump up upb dn dnb vc vtop ipump precharge hold ramp vdd 0 dll_charge_pump
XCfilter vc 0 sky130_fd_pr__cap_mim_m3_1 w=34 l=34
Cw_vc vc 0 2f

* detector input diode on itvc
XMtvc itvc itvc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Lock monitor inputs
* The comparator input devices, each on a diode load. The kit models carry
* no gate tunnelling current, so these add only capacitance to Vc.
XMmon_high vdd vc mon_high 0 sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMmon_htail mon_high mon_high 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMmon_low 0 vc mon_low vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmon_ltail mon_low mon_low vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* filter capacitance reference, 0.1 V/us
XCref cref 0 sky130_fd_pr__cap_mim_m3_1 w=34 l=34
Vcref cref 0 PWL(0 0 [format %.4e $hold_time] 1)

.ic v(vc)=[format %.6f $vc]
"
}

proc pump::hold_deck {setup name band vc} {
    variable hold_time
    variable hold_step
    set step [format %.4e $hold_step]
    # The operating point goes straight to source stepping, because the
    # default Newton start took the bias's poly resistor model out of range.
    set body "[hold_circuit $setup $band $vc]
.options method=trap
.control
set num_threads=1
option noinit
option noopiter
option gminsteps=-1
set wr_singlescale
set wr_vecnames
tran $step [format %.4e $hold_time] 0 $step
wrdata hold.txt v(vc) i(vcref)
.endc
"
    return [bench::write_deck $setup $name "pump hold on the filter, band $band, Vc [format %.4f $vc] V" $body klu]
}

# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

# Value of a sampled signal at time, linearly interpolated.
proc pump::value_at {times values time} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "value_at needs two samples or more of equal length"
    }
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time is outside the waveform \[[lindex $times 0], [lindex $times end]\]"
    }
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach sample_time $times value $values {
        if {$sample_time >= $time} {
            if {$sample_time == $previous_time} {
                return $value
            }
            set fraction [expr {($time - $previous_time) / double($sample_time - $previous_time)}]
            return [expr {$previous_value + $fraction * ($value - $previous_value)}]
        }
        set previous_time $sample_time
        set previous_value $value
    }
}

# Figures of one hold run from its waveform: droop (V, end less start),
# capacitance of the filter (F, from the ramped copy, whose source current
# is negative while it charges the MIM at slope V/s) and leakage (A, net
# current into Vc, positive raises Vc). start_vc is the lock point that the
# run was started on.
proc pump::hold_figures {data hold_time slope start_vc tolerance} {
    set times [measure::column $data time]
    set vc [measure::column $data v(vc)]
    set ramp_current [measure::column $data i(vcref)]
    foreach value [concat $times $vc $ramp_current] {
        if {![string is double -strict $value] || $value != $value} {
            error "hold waveform value '$value' is not a number"
        }
    }
    if {$hold_time <= 0 || $slope <= 0} {
        error "hold time and ramp slope must be positive"
    }
    set start [value_at $times $vc 0.0]
    set end [value_at $times $vc $hold_time]
    if {abs($start - $start_vc) > $tolerance} {
        error [format "Vc starts at %.4f V, not on the lock point %.4f V" $start $start_vc]
    }

    # Capacitance over the middle half, clear of the ramp's start
    set samples {}
    foreach time $times current $ramp_current {
        if {$time >= 0.25 * $hold_time && $time <= 0.75 * $hold_time} {
            lappend samples $current
        }
    }
    if {[llength $samples] < 2} {
        error "too few samples of the reference current"
    }
    set capacitance [expr {-[measure::mean $samples] / $slope}]
    if {$capacitance <= 0} {
        error "the reference MIM reads a capacitance of $capacitance F"
    }
    set droop [expr {$end - $start}]
    return [dict create start $start end $end droop $droop capacitance $capacitance \
                leakage [expr {$capacitance * $droop / $hold_time}]]
}

# Delay shift from a droop through the line's gain at the lock point. The
# delay falls as Vc rises, so a gain that is not negative is refused.
proc pump::delay_shift {droop kdl} {
    if {![string is double -strict $kdl] || ![string is double -strict $droop]} {
        error "delay shift needs numbers, got droop '$droop' and gain '$kdl'"
    }
    if {$kdl >= 0} {
        error "line gain $kdl s/V is not negative"
    }
    return [expr {$kdl * $droop}]
}

# Worst delay shift of the lock points, a dict from frequency to shift (s),
# as a magnitude with the frequency that gave it.
proc pump::worst_shift {shifts} {
    if {[dict size $shifts] == 0} {
        error "no lock point has a delay shift"
    }
    set worst {}
    dict for {frequency shift} $shifts {
        if {![string is double -strict $shift]} {
            error "shift at $frequency is '$shift'"
        }
        if {$worst eq {} || abs($shift) > [lindex $worst 1]} {
            set worst [list $frequency [expr {abs($shift)}]]
        }
    }
    return $worst
}

# ----------------------------------------------------------------------------
# Loop gain at the lock points
# ----------------------------------------------------------------------------

# Deck of the pump at a lock point: up held on and dn held on into Vc forced
# at the lock point, each pump with its own bias as in dll_core; a third pump
# on the filter, on its own supply, driven by up and dn pulses together as a
# PFD in lock gives them; and the filter MIM alone for its capacitance.
proc pump::gain_deck {setup name band vc period} {
    variable overlap
    variable power_cycles
    if {$band ni {0 1 2 3}} {
        error "band must be 0 to 3, not $band"
    }
    set vdd [dict get $setup vdd]
    set edge 40e-12
    set width [format %.4e [expr {$overlap - $edge}]]
    set period_text [format %.4e $period]
    set step [format %.4e [expr {$period / 200}]]
    set stop [format %.4e [expr {($power_cycles + 4) * $period}]]
    set from [format %.4e [expr {4 * $period}]]
    set lines [list "
* supplies
Vdd_ip   vdd    0 $vdd
Vdd_pump vddp   0 $vdd
Vdd_tb   vdd_tb 0 $vdd

* band code, held levels and PFD pulses through kit buffers
[bench::level_source band0 [expr {$band & 1}] $vdd]
[bench::level_source band1 [expr {($band >> 1) & 1}] $vdd]
[bench::level_source on 1 $vdd]
[bench::level_source off 0 $vdd]
Vup  up_src  0 PULSE(0 $vdd 1n $edge $edge $width $period_text)
Vupb upb_src 0 PULSE($vdd 0 1n $edge $edge $width $period_text)
Vdn  dn_src  0 PULSE(0 $vdd 1n $edge $edge $width $period_text)
Vdnb dnb_src 0 PULSE($vdd 0 1n $edge $edge $width $period_text)
Xup_drv  up_src  0 0 vdd_tb vdd_tb up  sky130_fd_sc_hd__buf_2
Xupb_drv upb_src 0 0 vdd_tb vdd_tb upb sky130_fd_sc_hd__buf_2
Xdn_drv  dn_src  0 0 vdd_tb vdd_tb dn  sky130_fd_sc_hd__buf_2
Xdnb_drv dnb_src 0 0 vdd_tb vdd_tb dnb sky130_fd_sc_hd__buf_2

* lock point Vc, a bench stimulus
Vvc vcs 0 [format %.6f $vc]
"]
    foreach {tag switches supply} {
        up   {on off off on}  vdd
        dn   {off on on off}  vdd
        lock {up upb dn dnb}  vddp
    } {
        set output [expr {$tag eq "lock" ? "vc_lock" : "vc_$tag"}]
        lappend lines "* pump $tag" \
            "Xbias_$tag vcs band0 band1 vbn_$tag vbp_$tag vtop_$tag vbot_$tag ipump_$tag itvc_$tag vdd 0 dll_bias" \
            "XMtvc_$tag itvc_$tag itvc_$tag vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58" \
            "Vipump_$tag ipump_${tag}_p ipump_$tag 0" \
            "Xpump_$tag $switches $output vtop_$tag ipump_${tag}_p off off off $supply 0 dll_charge_pump"
    }
    lappend lines "Vam_up vcs vc_up 0" "Vam_dn vcs vc_dn 0" \
        "XCfilter vc_lock 0 sky130_fd_pr__cap_mim_m3_1 w=34 l=34" "Cw_vc vc_lock 0 2f" \
        ".ic v(vc_lock)=[format %.6f $vc]" "" \
        "* filter capacitance" "XCac cac 0 sky130_fd_pr__cap_mim_m3_1 w=34 l=34" "Vac cac 0 DC 0 AC 1" ""
    lappend lines ".options method=trap" "
.control
set num_threads=1
option noinit
option noopiter
option gminsteps=-1
op
let i_up = -i(vam_up)
let i_dn = i(vam_dn)
let ipump = i(vipump_up)
echo \"pump_gain i_up \$&i_up\"
echo \"pump_gain i_dn \$&i_dn\"
echo \"pump_gain ipump \$&ipump\"
ac lin 1 1e6 1e6
let capacitance = -imag(i(vac)) / (2 * pi * 1e6)
echo \"pump_gain capacitance \$&capacitance\"
tran $step $stop 0 $step
meas tran supply avg i(vdd_pump) from=$from to=$stop
let power = -supply * $vdd
echo \"pump_gain power \$&power\"
.endc
"
    return [bench::write_deck $setup $name "pump gain at the lock point, band $band, Vc [format %.4f $vc] V" [join $lines \n] klu]
}

# Runs a deck that prints its figures and returns its log. Any ngspice error
# or a non-zero exit stops the bench.
proc pump::run_log {setup deck} {
    set log [file rootname $deck].log
    set here [pwd]
    cd [dict get $setup dir]
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    set handle [open $log r]
    set text [read $handle]
    close $handle
    foreach pattern {{[Ee]rror} {aborted} {[Tt]imestep too small}} {
        if {[regexp -line "^.*$pattern.*\$" $text line]} {
            error "ngspice failed on [file tail $deck]: $line (see $log)"
        }
    }
    if {$status} {
        error "ngspice exited with an error on [file tail $deck]: $message (see $log)"
    }
    return $text
}

# Figures printed by the gain deck, as a dict. Every name must be there once
# and be a number.
proc pump::parse_gain {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp {^pump_gain\s+(\S+)\s+(\S+)\s*$} [string trim $line] -> name value]} {
            continue
        }
        if {![string is double -strict $value] || $value != $value} {
            error "pump_gain $name is '$value'"
        }
        if {[dict exists $result $name]} {
            error "pump_gain $name is printed twice"
        }
        dict set result $name $value
    }
    foreach name {i_up i_dn ipump capacitance power} {
        if {![dict exists $result $name]} {
            error "pump_gain $name is missing"
        }
    }
    return $result
}

# Loop gain a cycle, beta = Kdl Icp / C, with Icp the mean of the up and
# down currents at the lock point.
proc pump::loop_gain {kdl i_up i_dn capacitance} {
    foreach {name value} [list gain $kdl "up current" $i_up "down current" $i_dn capacitance $capacitance] {
        if {![string is double -strict $value]} {
            error "loop gain: $name is '$value'"
        }
    }
    if {$kdl >= 0} {
        error "line gain $kdl s/V is not negative"
    }
    if {$i_up <= 0 || $i_dn <= 0 || $capacitance <= 0} {
        error "loop gain needs positive currents and capacitance"
    }
    return [expr {-$kdl * 0.5 * ($i_up + $i_dn) / $capacitance}]
}

proc pump::gain_point {setup frequency} {
    set tag [expr {round($frequency / 1e6)}]
    set point [line_path::find_vc $setup search $frequency]
    set band [dict get $point band]
    set vc [dict get $point vc]
    set kdl [dict get $point kdl]
    set deck [gain_deck $setup pump_gain_$tag $band $vc [expr {1.0 / $frequency}]]
    set figures [parse_gain [run_log $setup $deck]]
    set beta [loop_gain $kdl [dict get $figures i_up] [dict get $figures i_dn] [dict get $figures capacitance]]
    bench::figure band_$tag $band
    bench::figure vc_${tag}_v $vc
    bench::figure kdl_${tag}_ns_per_v [expr {$kdl * 1e9}]
    bench::figure ipump_${tag}_ua [expr {[dict get $figures ipump] * 1e6}]
    bench::figure i_up_${tag}_ua [expr {[dict get $figures i_up] * 1e6}]
    bench::figure i_dn_${tag}_ua [expr {[dict get $figures i_dn] * 1e6}]
    bench::figure ratio_${tag} [expr {[dict get $figures i_up] / [dict get $figures ipump]}]
    bench::figure c_filter_${tag}_pf [expr {[dict get $figures capacitance] * 1e12}]
    bench::figure beta_${tag} $beta
    bench::figure power_${tag}_uw [expr {[dict get $figures power] * 1e6}]
    return $beta
}

# Run by hand at the corner's own temperature: tclsh bench/pump.tcl gain
proc pump::gain_main {} {
    variable frequencies
    set setup [bench::setup pump]
    puts "pump gain at [dict get $setup corner], [dict get $setup vdd] V, transistor netlist [dict get $setup netlist]"
    foreach frequency $frequencies {
        gain_point $setup $frequency
    }
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

# Lock point of one frequency and its droop over the hold time.
proc pump::hold_point {setup frequency} {
    variable hold_time
    variable start_tolerance
    set tag [expr {round($frequency / 1e6)}]
    set point [line_path::find_vc $setup search $frequency]
    set band [dict get $point band]
    set vc [dict get $point vc]
    set kdl [dict get $point kdl]
    set deck [hold_deck $setup pump_hold_$tag $band $vc]
    set dir [dict get $setup dir]
    set data [bench::run $setup $deck [file join $dir hold.txt]]
    file rename -force [file join $dir hold.txt] [file join $dir pump_hold_$tag.txt]
    set figures [hold_figures $data $hold_time [expr {1.0 / $hold_time}] $vc $start_tolerance]
    set shift [delay_shift [dict get $figures droop] $kdl]
    bench::figure band_$tag $band
    bench::figure vc_${tag}_v $vc
    bench::figure kdl_${tag}_ns_per_v [expr {$kdl * 1e9}]
    bench::figure droop_${tag}_mv [expr {[dict get $figures droop] * 1e3}]
    bench::figure leak_${tag}_na [expr {[dict get $figures leakage] * 1e9}]
    bench::figure c_filter_${tag}_pf [expr {[dict get $figures capacitance] * 1e12}]
    bench::figure shift_${tag}_ps [expr {$shift * 1e12}]
    return [dict merge $figures [dict create shift $shift]]
}

# Run by hand, the header written by bench::setup carries the corner's own
# temperature, so it is rewritten at the hold temperature.
proc pump::hold_setup {} {
    global env
    variable hold_temp
    set setup [bench::setup pump]
    if {[info exists env(SIGNOFF_HEADER)]} {
        set temp [expr {[info exists env(SIGNOFF_TEMP)] ? $env(SIGNOFF_TEMP) : "unknown"}]
    } else {
        set path [dict get $setup header]
        set handle [open $path r]
        set text [read $handle]
        close $handle
        if {[regsub -line {^\.temp\s+\S+$} $text ".temp $hold_temp" text] != 1} {
            error "no .temp line in $path"
        }
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
        set temp $hold_temp
    }
    dict set setup temp $temp
    return $setup
}

proc pump::main {} {
    variable frequencies
    set setup [hold_setup]
    puts "pump bench at [dict get $setup corner], [dict get $setup vdd] V, [dict get $setup temp] C,\
          transistor netlist [dict get $setup netlist]"
    set shifts [dict create]
    set leaks {}
    foreach frequency $frequencies {
        set result [hold_point $setup $frequency]
        dict set shifts [expr {round($frequency / 1e6)}] [dict get $result shift]
        lappend leaks [dict get $result leakage]
    }
    bench::figure leak_max_na [expr {abs([measure::worst $leaks]) * 1e9}]
    lassign [worst_shift $shifts] worst_tag worst
    puts "worst lock point: $worst_tag MHz"
    bench::figure hold_shift_ps [expr {$worst * 1e12}]
}

if {[info script] eq $argv0} {
    set command [expr {[lindex $argv 0] eq "gain" ? "pump::gain_main" : "pump::main"}]
    if {[catch {$command} message]} {
        puts stderr "pump bench failed: $message"
        exit 1
    }
}
