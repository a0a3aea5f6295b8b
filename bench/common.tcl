# ============================================================================
# common.tcl  -  corner setup, deck writing and ngspice runs
# ============================================================================

set bench_dir [file dirname [file normalize [info script]]]
set root [file dirname $bench_dir]
source [file join $bench_dir measure.tcl]
source [file join $bench_dir corner.tcl]

namespace eval bench {
    variable leaf_cells {
        dll_input_buffer dll_tap_buffer dll_bias dll_pfd dll_charge_pump
        dll_fast_lock dll_lock_monitor dll_divider
    }
}

# ----------------------------------------------------------------------------
# Corner and netlist
# ----------------------------------------------------------------------------

# Under signoff the corner header, the cell netlist and the run folder come
# from its environment. Run by hand, the script writes both itself from
# bench/corner.tcl, spice/ and the drawn line's extracted netlist (make
# build/extracted/dll_delay_line.spice), so a bench can be tried at one
# corner alone.
proc bench::setup {name} {
    global env root
    set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "tt_1v80_27c"}]
    if {[info exists env(SIGNOFF_DIR)]} {
        set dir $env(SIGNOFF_DIR)
    } else {
        set dir [file join $root build $name $corner]
    }
    file mkdir $dir
    if {[info exists env(SIGNOFF_HEADER)] && [info exists env(SIGNOFF_NETLIST)]} {
        set header $env(SIGNOFF_HEADER)
        set netlist $env(SIGNOFF_NETLIST)
        set vdd $env(SIGNOFF_VDD)
    } else {
        set header [file join $dir header.spice]
        set handle [open $header w]
        puts $handle [::header $corner]
        close $handle
        set netlist [file join $dir cells.spice]
        set handle [open $netlist w]
        set line [file join $root build extracted dll_delay_line.spice]
        if {![file exists $line]} {
            error "$line is missing: make build/extracted/dll_delay_line.spice"
        }
        puts $handle "* cells of the $name bench, from spice/ and the extracted line"
        puts $handle ".include $line"
        foreach cell $bench::leaf_cells {
            puts $handle ".include [file join $root spice $cell.spice]"
        }
        close $handle
        set vdd [lindex [dict get $::corners $corner] 1]
    }
    foreach path [list $header $netlist] {
        if {![file exists $path]} {
            error "$path is missing"
        }
    }
    set stdcells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {![file exists $stdcells]} {
        error "kit standard cells not found at $stdcells"
    }
    return [dict create corner $corner dir $dir header $header netlist $netlist vdd $vdd stdcells $stdcells]
}

# ----------------------------------------------------------------------------
# Decks and runs
# ----------------------------------------------------------------------------

# The next stage of every tap buffer: 50 fF and one gate, as in dll_core
proc bench::tap_loads {} {
    return [string trim {
XCref ref     0 sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
XC90  clk_90  0 sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
XC180 clk_180 0 sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
XC270 clk_270 0 sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
XC0   clk_0   0 sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
Xgate_ref ref     0 0 vdd vdd gate_ref sky130_fd_sc_hd__inv_1
Xgate_90  clk_90  0 0 vdd vdd gate_90  sky130_fd_sc_hd__inv_1
Xgate_180 clk_180 0 0 vdd vdd gate_180 sky130_fd_sc_hd__inv_1
Xgate_270 clk_270 0 0 vdd vdd gate_270 sky130_fd_sc_hd__inv_1
Xgate_0   clk_0   0 0 vdd vdd gate_0   sky130_fd_sc_hd__inv_1}]
}

# Writes NAME.sp in the run folder: title, solver, models, cells, core, then
# the body. With solver klu the deck runs on KLU, which the benches of the
# line path take (Attempts at a cheaper CI run, section 5). The block decks
# of the model bench stay on the default solver, because on KLU one of them
# stopped at ss_1v71_125c and another crawled at ff_1v89_n40c and 125 C
# (design failures, 2.9). KLU also breaks .noise.
proc bench::write_deck {setup name title body {solver sparse}} {
    global root
    if {$solver ni {sparse klu}} {
        error "unknown solver '$solver'"
    }
    set path [file join [dict get $setup dir] $name.sp]
    set handle [open $path w]
    puts $handle "* $title"
    if {$solver eq "klu"} {
        puts $handle ".options klu"
    }
    puts $handle ".include [dict get $setup header]"
    puts $handle ".include [dict get $setup stdcells]"
    puts $handle ".include [dict get $setup netlist]"
    puts $handle ".include [file join $root spice dll_core.spice]"
    puts $handle $body
    puts $handle ".end"
    close $handle
    return $path
}

# Errors that stop a bench when they appear anywhere in an ngspice log. A
# singular matrix warning alone is not fatal: ngspice reports one at the
# kit's divider nodes in ss before dynamic gmin stepping finds the operating
# point.
proc bench::check_log {text} {
    foreach pattern {{[Ee]rror} {aborted} {[Tt]imestep too small}} {
        if {[regexp -line "^.*$pattern.*\$" $text line]} {
            error $line
        }
    }
}

# Runs one deck in the run folder. A line that check rejects in the log, a
# non-zero exit or a missing waveform file stops the bench with a non-zero
# exit.
proc bench::run {setup deck waveform {check bench::check_log}} {
    set dir [dict get $setup dir]
    set log [file rootname $deck].log
    file delete -force $waveform
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {[catch {{*}$check $text} line]} {
        error "ngspice failed on [file tail $deck]: $line (see $log)"
    }
    if {$status} {
        error "ngspice exited with an error on [file tail $deck]: $message (see $log)"
    }
    if {![file exists $waveform]} {
        error "ngspice wrote no waveform for [file tail $deck] (see $log)"
    }
    return [measure::read_wrdata $waveform]
}

# ----------------------------------------------------------------------------
# Drivers
# ----------------------------------------------------------------------------

# The IP's supply and the bench's are separate sources, so the IP's power can
# be read alone. The clock comes from a 50 ohm source with 40 ps edges into a
# kit clock buffer.
proc bench::drivers {vdd period} {
    set high [expr {$period / 2 - 40e-12}]
    return "
* supplies
Vdd_ip vdd    0 $vdd
Vdd_tb vdd_tb 0 $vdd

* clock source, 50 ohm, 40 ps edges, into a kit clock buffer
Vclk clk_src 0 PULSE(0 $vdd 0.2n 40p 40p [format %.4e $high] [format %.4e $period])
Rsource clk_src clk_pad 50
Xclk_drv clk_pad 0 0 vdd_tb vdd_tb clk_in sky130_fd_sc_hd__clkbuf_4
"
}

# A control from a PWL source through a kit buffer on the bench supply, as
# the logic's output buffers would drive it. points is a list of time and
# level (0 or 1) pairs; a pair at time 0 sets the starting level.
proc bench::control_source {name points vdd} {
    set level 0
    if {[llength $points] > 0 && [lindex $points 0] == 0} {
        set level [lindex $points 1]
        set points [lrange $points 2 end]
    }
    set pwl "0 [expr {$level * $vdd}]"
    foreach {time value} $points {
        set edge [expr {$time + 40e-12}]
        append pwl " [format %.4e $time] [expr {$level * $vdd}] [format %.4e $edge] [expr {$value * $vdd}]"
        set level $value
    }
    set lines "V$name ${name}_src 0 PWL($pwl)\n"
    append lines "X${name}_drv ${name}_src 0 0 vdd_tb vdd_tb $name sky130_fd_sc_hd__buf_2"
    return $lines
}

proc bench::level_source {name value vdd} {
    set lines "V$name ${name}_src 0 [expr {$value * $vdd}]\n"
    append lines "X${name}_drv ${name}_src 0 0 vdd_tb vdd_tb $name sky130_fd_sc_hd__buf_2"
    return $lines
}

# ----------------------------------------------------------------------------
# Bias operating point
# ----------------------------------------------------------------------------

# .nodeset of the bias's window divider taps at 23/36, 17/36 and 11/36 of the
# supply, prefix being the path down to the bias's ports (xcore. in dll_core).
# Without it a transient's operating point can settle with the taps near
# 1e8 V or more, where the kit's poly resistor model turns negative, and the
# bias stands dead.
proc bench::window_nodeset {vdd {prefix ""}} {
    return [format ".nodeset v(%svtop)=%.4f v(%sxbias.vmid)=%.4f v(%svbot)=%.4f" \
                $prefix [expr {$vdd * 23 / 36.0}] $prefix [expr {$vdd * 17 / 36.0}] \
                $prefix [expr {$vdd * 11 / 36.0}]]
}

# Fails unless the window levels lie in order between the rails, which a
# dead bias from a false operating point does not.
proc bench::check_window {vtop vbot vdd} {
    if {![string is double -strict $vtop] || ![string is double -strict $vbot]} {
        error "operating point: window levels '$vtop' and '$vbot' are not numbers"
    }
    if {!(0 < $vbot && $vbot < $vtop && $vtop < $vdd)} {
        error [format "operating point: vtop %.4g V and vbot %.4g V are not in order between 0 and %.3g V" \
                   $vtop $vbot $vdd]
    }
}

# Prints one figure in the form signoff reads.
proc bench::figure {name value} {
    puts [format "%s = %.6g" $name $value]
    flush stdout
}
