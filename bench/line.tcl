#!/usr/bin/env tclsh
# ============================================================================
# line.tcl  -  band span and overlap of the delay line
# ============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval line_bench {}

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
XCref ref     0 sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
XC90  clk_90  0 sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
XC180 clk_180 0 sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
XC270 clk_270 0 sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
XC0   clk_0   0 sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
Xgate_ref ref     0 0 vdd vdd gate_ref sky130_fd_sc_hd__inv_1
Xgate_90  clk_90  0 0 vdd vdd gate_90  sky130_fd_sc_hd__inv_1
Xgate_180 clk_180 0 0 vdd vdd gate_180 sky130_fd_sc_hd__inv_1
Xgate_270 clk_270 0 0 vdd vdd gate_270 sky130_fd_sc_hd__inv_1
Xgate_0   clk_0   0 0 vdd vdd gate_0   sky130_fd_sc_hd__inv_1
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
                  [line_circuit $setup $band $level]]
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
# Wire loads of the drawn line
# ----------------------------------------------------------------------------

# Text of a netlist with every .include replaced by the file it names,
# relative paths taken from the including file's folder.
proc line_bench::flatten {path {depth 0}} {
    if {$depth > 8} {
        error "includes nested deeper than 8 at $path"
    }
    if {![file exists $path]} {
        error "netlist $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> name]} {
            if {[file pathtype $name] ne "absolute"} {
                set name [file join [file dirname $path] $name]
            }
            lappend lines [flatten $name [expr {$depth + 1}]]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# Multiplies the value of every wire load (an element named Cw...) inside
# the subcircuits dll_delay_line and dll_delay_stage by scale. Values are
# plain numbers with an optional f or p suffix. Both subcircuits must be
# found, and at least one wire load in each, or the text is not the line.
proc line_bench::scale_wires {text scale} {
    set out {}
    set inside {}
    set counts [dict create dll_delay_line 0 dll_delay_stage 0]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set inside [string tolower $name]
        } elseif {[regexp -nocase {^\s*\.ends} $line]} {
            set inside {}
        } elseif {[dict exists $counts $inside] && [regexp -nocase {^(\s*Cw\S*\s+\S+\s+\S+\s+)([0-9.eE+-]+)([fp]?)(\s*)$} $line -> head value unit tail]} {
            if {![string is double -strict $value]} {
                error "wire load value '$value' in $inside is not a number"
            }
            set line "$head[format %.6g [expr {$value * $scale}]]$unit$tail"
            dict incr counts $inside
        }
        lappend out $line
    }
    dict for {name count} $counts {
        if {$count == 0} {
            error "no wire load found in $name"
        }
    }
    return [join $out \n]
}

# Writes the bench's netlist with the line's wire loads scaled into the run
# folder and returns the setup pointing at it.
proc line_bench::scaled_setup {setup scale} {
    set text [scale_wires [flatten [dict get $setup netlist]] $scale]
    set path [file join [dict get $setup dir] cells_wires_x$scale.spice]
    set handle [open $path w]
    puts $handle "* cells with the line's wire loads times $scale"
    puts $handle $text
    close $handle
    dict set setup netlist $path
    return $setup
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

if {!([info exists argv0] && [file normalize $argv0] eq [file normalize [info script]])} {
    return
}

if {[catch {
    set setup [bench::setup line]
    # LINE_WIRE_SCALE runs the bench by hand with the line's wire loads
    # scaled, as an allowance for the drawn line; CI never sets it.
    if {[info exists env(LINE_WIRE_SCALE)]} {
        set scale $env(LINE_WIRE_SCALE)
        if {![string is double -strict $scale] || $scale <= 0} {
            error "LINE_WIRE_SCALE must be a positive number, not '$scale'"
        }
        set setup [line_bench::scaled_setup $setup $scale]
        puts "line wire loads times $scale, netlist [dict get $setup netlist]"
    }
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
