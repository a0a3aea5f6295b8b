#!/usr/bin/env tclsh
# ============================================================================
# model.tcl  -  phase model with the logic at one corner's block figures
# ============================================================================

source [file join [file dirname [file normalize [info script]]] blocks.tcl]

namespace eval model_bench {
    variable figures {bandwidth_pct acquire_cycles_800 acquire_cycles_400 harmonic_locks relock_cycles}
}

# Runs a Python command from the project's root with the given environment
# added, and returns its output. A non-zero exit stops the bench.
proc model_bench::python {arguments environment log} {
    global env root
    set saved [dict create]
    foreach {name value} $environment {
        if {[info exists env($name)]} {
            dict set saved $name $env($name)
        }
        set env($name) $value
    }
    set here [pwd]
    cd $root
    set status [catch {exec python3 {*}$arguments > $log 2>@1} message]
    cd $here

    # Variables are put back one by one, because unsetting the whole env
    # array cuts its link to the process environment.
    foreach {name value} $environment {
        if {[dict exists $saved $name]} {
            set env($name) [dict get $saved $name]
        } else {
            unset env($name)
        }
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {$status} {
        error "python3 [lindex $arguments 0] failed: $message (see $log)"
    }
    return $text
}

# Figures "name = number" in a report, as a dict. Other lines are passed
# over; a figure line whose value is not a finite number fails.
proc model_bench::figures_of {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (.*)$} [string trim $line] -> name value]} {
            if {![blocks::is_number $value]} {
                error "figure $name is not a number: '$value'"
            }
            dict set result $name $value
        }
    }
    return $result
}

# Checks that every figure the rows read was printed.
proc model_bench::check_complete {printed} {
    variable figures
    foreach name $figures {
        if {![dict exists $printed $name]} {
            error "the model printed no $name"
        }
    }
}

proc model_bench::main {} {
    global env
    set setup [bench::setup model]
    set corner [dict get $setup corner]
    set dir [dict get $setup dir]
    if {[info exists env(SIGNOFF_DIR)]} {
        set generator "signoff bench model at $corner, $env(SIGNOFF_TEMP) C (tclsh bench/model.tcl)"
    } else {
        set generator "SIGNOFF_CORNER=$corner tclsh bench/model.tcl"
    }

    # Block figures from this run's simulations
    set figures [blocks::measure $setup $generator]

    # Bandwidth from beta and the bias pole at the lock points
    set text [python [list model/dll_model.py worst-bandwidth $figures] {} [file join $dir bandwidth.log]]
    puts [string trim $text]
    set printed [figures_of $text]

    # Acquisition, harmonic locks and relock with dll_ctrl in cocotb
    set results [file join $dir model_results.json]
    file delete -force $results
    python [list model/run_cocotb.py scenarios [file join $dir cocotb]] \
        [list DLL_FIGURES $figures DLL_RESULTS $results] [file join $dir cocotb.log]
    set text [python [list model/scenarios.py report $results] {} [file join $dir report.log]]
    puts [string trim $text]
    check_complete [dict merge $printed [figures_of $text]]
}

if {[info script] eq $argv0} {
    if {[catch model_bench::main message]} {
        puts stderr "model bench failed: $message"
        exit 1
    }
}
