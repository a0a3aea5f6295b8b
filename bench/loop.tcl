#!/usr/bin/env tclsh
# ============================================================================
# loop.tcl  -  closed transistor loop at 800 MHz from preset
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set frequency  800e6
set period     [expr {1.0 / $frequency}]
set tolerance  [expr {0.02 * $period}]
set window     64

# Control edges sit 0.2 of a period after a rising clock edge, where the
# logic's own outputs would change.
set open_time  [expr {0.2e-9 + 4.2 * $period}]
set ramp_time  [expr {0.2e-9 + 12.2 * $period}]
set cycles     150

# ----------------------------------------------------------------------------
# Bench circuit
# ----------------------------------------------------------------------------

proc bench_circuit {setup band controls stop step} {
    global period
    set vdd [dict get $setup vdd]
    set body [bench::drivers $vdd $period]
    append body "\n* controls\n"
    append body [bench::level_source band0 [expr {$band & 1}] $vdd] \n
    append body [bench::level_source band1 [expr {($band >> 1) & 1}] $vdd] \n
    foreach {name points} $controls {
        append body [bench::control_source $name $points $vdd] \n
    }
    append body "
* core
Xcore clk_in band0 band1 precharge line_en pfd_clear ramp_start hold monitor_clear
+ clk_0 clk_90 clk_180 clk_270 clk_logic near early miss vc_high vc_low
+ vdd vdd vdd vdd vdd vdd 0 dll_core

* loads: 50 fF on each clock, one logic gate on each flag and on clk_logic
XC0   clk_0   0 sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
XC90  clk_90  0 sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
XC180 clk_180 0 sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
XC270 clk_270 0 sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
"
    foreach pin {clk_logic near early miss vc_high vc_low} {
        append body "Xload_$pin $pin 0 0 vdd_tb vdd_tb load_$pin sky130_fd_sc_hd__inv_1\n"
    }
    append body "
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
tran [format %.4e $step] [format %.4e $stop] 0 [format %.4e $step]
wrdata wave.txt v(xcore.ref) v(clk_0) v(xcore.vc) v(xcore.busy) v(xcore.ramp) i(Vdd_ip)
.endc
"
    return $body
}

# ----------------------------------------------------------------------------
# Band pick
# ----------------------------------------------------------------------------

# Delay of buffered S0 to buffered S8 with Vc held at vtop by the pump's
# precharge, in a run of its own for the band.
proc band_delay {setup band} {
    global open_time period
    set stop [expr {$open_time + 14 * $period}]
    set controls [list precharge [list 0 1] pfd_clear [list 0 1] line_en [list $open_time 1] \
                      ramp_start {} hold {} monitor_clear [list 0 1]]
    set deck [bench::write_deck $setup band$band "band $band delay at vtop" \
                  [bench_circuit $setup $band $controls $stop [expr {$period / 100}]]]
    set dir [dict get $setup dir]
    set data [bench::run $setup $deck [file join $dir wave.txt]]
    file rename -force [file join $dir wave.txt] [file join $dir band$band.txt]
    set vdd [dict get $setup vdd]
    set times [measure::column $data time]
    set ref [measure::crossings $times [measure::column $data v(xcore.ref)] [expr {$vdd / 2}] rise $open_time]
    set fb [measure::crossings $times [measure::column $data v(clk_0)] [expr {$vdd / 2}] rise $open_time]
    set delays [measure::edge_delays $ref $fb]
    if {[llength $delays] < 6} {
        error "band $band: only [llength $delays] edges passed the line"
    }

    # A band too slow for the input swallows pulses, which shows as a gap of
    # about two periods between feedback edges; it reads as late.
    if {[measure::lost_edges $fb $period]} {
        puts "band $band loses edges at vtop, read as late"
        bench::figure band${band}_lost_edges 1
        return [expr {2 * $period}]
    }
    set delay [measure::mean [lrange $delays 3 end]]
    bench::figure band${band}_delay_vtop_ns [expr {$delay * 1e9}]
    return $delay
}

# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------

proc closed_loop {setup band} {
    global open_time ramp_time period cycles tolerance window
    set stop [expr {$ramp_time + $cycles * $period}]

    # reset with precharge, release the line, then precharge off and ramp
    set controls [list \
        precharge     [list 0 1 $ramp_time 0] \
        pfd_clear     [list 0 1 $ramp_time 0] \
        line_en       [list $open_time 1] \
        ramp_start    [list $ramp_time 1] \
        hold          {} \
        monitor_clear [list 0 1 $ramp_time 0]]
    set deck [bench::write_deck $setup loop "closed loop at 800 MHz, band $band" \
                  [bench_circuit $setup $band $controls $stop [expr {$period / 100}]]]
    set dir [dict get $setup dir]
    set data [bench::run $setup $deck [file join $dir wave.txt]]

    set vdd [dict get $setup vdd]
    set times [measure::column $data time]
    set ref [measure::crossings $times [measure::column $data v(xcore.ref)] [expr {$vdd / 2}] rise $open_time]
    set fb [measure::crossings $times [measure::column $data v(clk_0)] [expr {$vdd / 2}] rise $open_time]
    set errors [measure::phase_errors $ref $fb]
    if {[llength $errors] < $window} {
        error "only [llength $errors] cycles of phase error in the loop run"
    }

    # cycles counted from the ramp start
    set first 0
    while {$first < [llength $ref] && [lindex $ref $first] < $ramp_time} {
        incr first
    }
    set busy_falls [measure::crossings $times [measure::column $data v(xcore.busy)] [expr {$vdd / 2}] fall $ramp_time]
    set ramp_rises [measure::crossings $times [measure::column $data v(xcore.ramp)] [expr {$vdd / 2}] rise $ramp_time]
    if {[llength $busy_falls] == 0} {
        set handover -1
    } else {
        set handover [cycle_of $ref [lindex $busy_falls 0] $first]
    }
    set settle [measure::settle_index $errors $tolerance]
    set lock_cycle [expr {$settle < 0 ? -1 : $settle + 1 - $first}]

    # per-cycle record for the lock transient plot
    set vc [measure::column $data v(xcore.vc)]
    set handle [open [file join $dir loop_cycles.txt] w]
    puts $handle "cycle time_ns phase_error_ps vc_v"
    set index 0
    foreach error $errors {
        set time [lindex $ref [expr {$index + 1}]]
        puts $handle [format "%d %.4f %.2f %.4f" [expr {$index + 1 - $first}] [expr {$time * 1e9}] \
                          [expr {$error * 1e12}] [value_at $times $vc $time]]
        incr index
    }
    close $handle

    set last [lrange $errors end-[expr {$window - 1}] end]
    set mean_error [measure::mean $last]
    set delays [measure::edge_delays $ref $fb]
    set settled_delay [measure::mean [lrange $delays end-[expr {$window - 1}] end]]
    set power [measure::supply_power $times [measure::column $data i(Vdd_ip)] $vdd \
                   [lindex $ref end-$window] [lindex $ref end]]

    bench::figure ramp_asserted [expr {[llength $ramp_rises] > 0}]
    bench::figure handover_cycle $handover
    bench::figure lock_cycle $lock_cycle
    bench::figure cycles_run [expr {[llength $errors] - $first}]
    bench::figure phase_error_first_ps [expr {[lindex $errors $first] * 1e12}]
    bench::figure phase_error_worst_last_ps [expr {[measure::worst $last] * 1e12}]
    bench::figure phase_error_mean_ps [expr {$mean_error * 1e12}]
    bench::figure vc_final_v [lindex $vc end]
    bench::figure start_gap_periods [expr {-[lindex $errors $first] / $period}]
    bench::figure settled_delay_periods [expr {$settled_delay / $period}]
    bench::figure locked [measure::locked $errors $tolerance $window]
    bench::figure static_phase_error_ps [expr {abs($mean_error) * 1e12}]
    bench::figure power_mw [expr {$power * 1e3}]
}

# Number of ref edges from index first up to the given time.
proc cycle_of {ref time first} {
    set count 0
    for {set k $first} {$k < [llength $ref]} {incr k} {
        if {[lindex $ref $k] > $time} {
            break
        }
        incr count
    }
    return $count
}

proc value_at {times values time} {
    set index [lsearch -sorted -real -bisect $times $time]
    return [lindex $values [expr {max($index, 0)}]]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

if {[catch {
    set setup [bench::setup loop]
    puts "loop bench at [dict get $setup corner], [dict get $setup vdd] V, transistor netlist [dict get $setup netlist]"
    set band [measure::band_search [list band_delay $setup] $period]
    bench::figure band $band
    if {$band < 0} {
        puts "band search: no band is early at vtop, the input is too fast"
        bench::figure locked 0
        exit 0
    }
    closed_loop $setup $band
} message]} {
    puts stderr "loop bench failed: $message"
    exit 1
}
