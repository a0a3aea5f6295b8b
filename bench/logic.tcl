# ============================================================================
# logic.tcl  -  dll_ctrl against the phase model in cocotb
# ============================================================================

set bench_dir [file dirname [file normalize [info script]]]
set root [file dirname $bench_dir]

namespace eval logic {}

# ----------------------------------------------------------------------------
# Runner output and result files
# ----------------------------------------------------------------------------

# Reads the lines of model/run_cocotb.py: "case NAME pass", "case NAME FAIL:
# reason" and the summary "N cases, M failed". Returns a dict of cases (name
# to pass or fail), reasons, the order of the cases, total and failed. Output
# that does not add up is an error.
proc logic::parse_cases {text} {
    set cases [dict create]
    set reasons [dict create]
    set order {}
    set summary {}
    foreach line [split $text \n] {
        set reason {}
        if {[regexp {^case (\S+) pass$} $line -> name]} {
            set status pass
        } elseif {[regexp {^case (\S+) FAIL(?:: (.*))?$} $line -> name reason]} {
            set status fail
        } elseif {[regexp {^(\d+) cases, (\d+) failed$} $line -> total failed]} {
            set summary [list $total $failed]
            continue
        } elseif {[regexp {^case } $line]} {
            error "unreadable case line: $line"
        } else {
            continue
        }
        if {[dict exists $cases $name]} {
            error "case $name reported twice"
        }
        dict set cases $name $status
        dict set reasons $name $reason
        lappend order $name
    }
    if {$summary eq {}} {
        error "no summary line in the runner's output"
    }
    lassign $summary total failed
    set counted [llength $order]
    set failing [llength [lsearch -all -exact [dict values $cases] fail]]
    if {$counted == 0 || $counted != $total || $failing != $failed} {
        error "summary says $total cases and $failed failed, the lines show $counted and $failing"
    }
    return [dict create cases $cases reasons $reasons order $order total $total failed $failed]
}

# Reads the reset case's file: "complete 1" and "outputs NAME ...". Returns
# the number of outputs left unknown. A missing, garbled or unfinished file is
# an error, because the reset case then did not run to its end.
proc logic::read_unknown {path} {
    if {![file exists $path]} {
        error "no reset result at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set complete {}
    set outputs {}
    set seen 0
    foreach line [split [string trim $text] \n] {
        if {[regexp {^complete ([01])$} $line -> complete]} {
            continue
        } elseif {[regexp {^outputs((?: \S+)*)$} $line -> names]} {
            set outputs [string trim $names]
            set seen 1
        } else {
            error "unreadable line in $path: $line"
        }
    }
    if {$complete eq {} || !$seen} {
        error "$path lacks its complete or outputs line"
    }
    if {!$complete} {
        error "the reset case stopped before its end (see $path)"
    }
    return [llength $outputs]
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

proc logic::main {} {
    global env root
    if {[info exists env(SIGNOFF_DIR)]} {
        set dir $env(SIGNOFF_DIR)
    } else {
        set dir [file join $root build logic]
    }
    file mkdir $dir
    set results [file join $dir results]
    file delete -force $results [file join $dir results.xml]
    set env(DLL_RESULTS) $results

    set runner [file join $root model run_cocotb.py]
    set log [file join $dir logic.log]
    set status [catch {exec python3 $runner test_logic [file join $dir cocotb] > $log 2>@1} message options]
    set handle [open $log r]
    set text [read $handle]
    close $handle

    # Exit status 1 means cases failed; anything else but 0 is a broken run.
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS" || $code != 1} {
            error "logic bench did not run: $message (see $log)"
        }
    }
    set summary [parse_cases $text]
    if {($code == 1) != ([dict get $summary failed] > 0)} {
        error "runner status $code disagrees with [dict get $summary failed] failed cases"
    }
    set unknown [read_unknown [file join $results unknown_outputs.txt]]

    puts "logic bench: dll_ctrl RTL in Icarus against the phase model, figures from tests/cases"
    foreach name [dict get $summary order] {
        set line [format "  %-44s %s" $name [dict get $summary cases $name]]
        if {[dict get $summary reasons $name] ne {}} {
            append line ": " [dict get $summary reasons $name]
        }
        puts $line
    }
    puts "failures = [dict get $summary failed]"
    puts "unknown_outputs = $unknown"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch logic::main message]} {
        puts stderr "logic bench: $message"
        exit 1
    }
}
