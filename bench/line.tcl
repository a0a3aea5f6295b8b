#!/usr/bin/env tclsh
# ============================================================================
# line.tcl  -  band span and overlap of the delay line
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

# A starved stage swallows pulses once it takes more than about a sixth of
# the period, so bands 0 and 1 run from a 200 MHz input and bands 2 and 3
# from 100 MHz, which their vbot ends still pass whole. Edges are paired by
# count.
set periods    {0 5e-9 1 5e-9 2 10e-9 3 10e-9}
set cycles     5

# Vc is tied to the bias's own vtop or vbot output, so no bench source sets
# the window ends. The pump's and the detector's input diodes are stood in
# for by one kit pfet each.
proc line_circuit {setup band level} {
    global periods cycles
    set period [dict get $periods $band]
    set open_time [expr {0.2e-9 + 2.2 * $period}]
    set vdd [dict get $setup vdd]
    set stop [expr {$open_time + $cycles * $period}]
    set step [expr {$period / 400}]
    return "[bench::drivers $vdd $period]
* controls through kit buffers
[bench::level_source band0 [expr {$band & 1}] $vdd]
[bench::level_source band1 [expr {($band >> 1) & 1}] $vdd]
[bench::control_source line_en [list $open_time 1] $vdd]

* blocks
Xinput clk_in line_en clk_buf en_latched vdd 0 dll_input_buffer
Xline clk_buf en_latched s0 s2 s4 s6 s8 vbn vbp vdd 0 dll_delay_line
Xtap_ref s0 ref     vdd 0 dll_tap_buffer
Xtap_90  s2 clk_90  vdd 0 dll_tap_buffer
Xtap_180 s4 clk_180 vdd 0 dll_tap_buffer
Xtap_270 s6 clk_270 vdd 0 dll_tap_buffer
Xtap_0   s8 clk_0   vdd 0 dll_tap_buffer
Xbias $level band0 band1 vbn vbp vtop vbot ipump itvc vdd 0 dll_bias

* loads: 50 fF and one gate on each tap, input diodes on the current outputs
[bench::tap_loads]
XMpump ipump ipump vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtvc  itvc  itvc  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran [format %.4e $step] [format %.4e $stop] 0 [format %.4e $step]
wrdata wave.txt v(ref) v(clk_0) v(vtop) v(vbot)
.endc
"
}

proc line_delay {setup band level} {
    global periods
    set open_time [expr {0.2e-9 + 2.2 * [dict get $periods $band]}]
    set name line_b${band}_$level
    set deck [bench::write_deck $setup $name "line delay, band $band, Vc at $level" \
                  [line_circuit $setup $band $level] klu]
    set dir [dict get $setup dir]
    set data [bench::run $setup $deck [file join $dir wave.txt]]
    file rename -force [file join $dir wave.txt] [file join $dir $name.txt]
    set vdd [dict get $setup vdd]
    set times [measure::column $data time]
    set ref [measure::crossings $times [measure::column $data v(ref)] [expr {$vdd / 2}] rise $open_time]
    set fb [measure::crossings $times [measure::column $data v(clk_0)] [expr {$vdd / 2}] rise $open_time]
    set delays [measure::edge_delays $ref $fb]
    if {[llength $delays] < 4} {
        error "band $band at $level: only [llength $delays] edges passed the line"
    }
    set delay [measure::mean [lrange $delays 1 end]]
    bench::figure band${band}_${level}_ns [expr {$delay * 1e9}]
    bench::figure ${level}_v [lindex [measure::column $data v($level)] end]
    return $delay
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

if {!([info exists argv0] && [file normalize $argv0] eq [file normalize [info script]])} {
    return
}

if {[catch {
    set setup [bench::setup line]
    puts "line bench at [dict get $setup corner], [dict get $setup vdd] V, transistor netlist [dict get $setup netlist]"
    set ranges [dict create]
    foreach band {0 1 2 3} {
        dict set ranges $band [list [line_delay $setup $band vtop] [line_delay $setup $band vbot]]
    }
    set result [measure::band_ranges $ranges]
    foreach band {0 1 2} overlap [dict get $result overlaps] {
        bench::figure overlap_b${band}_b[expr {$band + 1}]_pct $overlap
    }
    bench::figure span_low_ns [expr {[dict get $result span_low] * 1e9}]
    bench::figure span_high_ns [expr {[dict get $result span_high] * 1e9}]
    bench::figure overlap_min_pct [dict get $result overlap_min]
} message]} {
    puts stderr "line bench failed: $message"
    exit 1
}
