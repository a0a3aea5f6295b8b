# ============================================================================
# flow.tcl  -  route, slack and power of the routed dll_ctrl
# ============================================================================

set bench_dir [file dirname [file normalize [info script]]]
source [file join $bench_dir common.tcl]

namespace eval flow {
    variable number {-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
    variable scenes {slow fast}
}

proc flow::read_text {path} {
    if {![file exists $path]} {
        error "no report at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ----------------------------------------------------------------------------
# Router log
# ----------------------------------------------------------------------------

# The violations that the detailed router left: the last count it printed,
# which must be followed by the end of routing and of the step.
proc flow::route_violations {text} {
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.$} $text]
    if {[llength $counts] == 0} {
        error "the router log holds no violation count"
    }
    set last [string last "Number of violations =" $text]
    set rest [string range $text $last end]
    if {![regexp -line {^\[INFO DRT-0198\] Complete detail routing\.$} $rest]} {
        error "the router log ends before detailed routing completed"
    }
    if {![regexp -line {^Elapsed time: } $rest]} {
        error "the router log ends before its step completed"
    }
    return [lindex $counts end]
}

# ----------------------------------------------------------------------------
# Flow report
# ----------------------------------------------------------------------------

# One endpoint row of report_checks -format end. The slack must agree with
# the required and actual delays to the report's four digits, and its
# verdict with its sign, so a garbled or shifted row fails.
proc flow::endpoint {line kind} {
    variable number
    if {![regexp "^(\\S+)(?: \\(\\S+\\))?\\s+($number)\\s+($number)\\s+($number) \\((MET|VIOLATED)\\)\$" \
              $line -> endpoint required actual slack verdict]} {
        error "unreadable endpoint row: $line"
    }
    if {$kind eq "setup"} {
        set expected [expr {$required - $actual}]
    } else {
        set expected [expr {$actual - $required}]
    }
    if {abs($expected - $slack) > 1.5e-4} {
        error "slack $slack of $endpoint disagrees with required $required and actual $actual"
    }
    if {($slack < 0) != ($verdict eq "VIOLATED")} {
        error "slack $slack of $endpoint is marked $verdict"
    }
    return [list $endpoint $slack]
}

# Reads the report that flow/report.tcl writes. Returns a dict: for each
# scene, setup and hold with the worst slack and its endpoint; the same for
# each path group under groups; power_mw and power_still_mw; cells;
# area_um2. A missing scene, group, row, section or end fails.
proc flow::parse_report {text} {
    variable number
    variable scenes
    set lines [split $text \n]
    if {[string trim [lindex $lines 0]] ne "flow report of dll_ctrl"} {
        error "not a flow report of dll_ctrl"
    }
    set result [dict create]
    set section {}
    set kind {}
    set totals [dict create]
    set finished 0
    foreach line [lrange $lines 1 end] {
        set line [string trimright $line]
        if {$finished && $line ne {}} {
            error "text after the end of the report: $line"
        }
        if {[regexp {^scene (\S+)$} $line -> scene]} {
            if {[dict exists $result $scene]} {
                error "scene $scene appears twice"
            }
            dict set result $scene [dict create]
            set section scene
            set kind {}
        } elseif {[regexp {^power (\S+)( inputs_still)?$} $line -> library still]} {
            if {$library ne "typical"} {
                error "power at the $library library instead of the typical one"
            }
            set section [expr {$still eq {} ? "power_mw" : "power_still_mw"}]
            if {[dict exists $totals $section]} {
                error "two '$line' sections"
            }
            dict set totals $section {}
        } elseif {[regexp {^cells ([0-9]+)$} $line -> cells]} {
            dict set result cells $cells
            set section {}
        } elseif {[regexp "^area_um2 ($number)\$" $line -> area]} {
            dict set result area_um2 $area
            set section {}
        } elseif {$line eq "end"} {
            set finished 1
        } elseif {$section eq "scene"} {
            if {[regexp {^(min_delay/hold|max_delay/setup) group (\S+)$} $line -> check group]} {
                set kind [expr {$check eq "max_delay/setup" ? "setup" : "hold"}]
                if {[dict exists $result groups $scene $kind $group]} {
                    error "group $group appears twice for $kind at the $scene corner"
                }
            } elseif {$line eq {} || [regexp {^\s*Required\s+Actual$} $line] ||
                      [regexp {^Endpoint\s+Delay\s+Delay\s+Slack$} $line] || [regexp {^-+$} $line]} {
                continue
            } elseif {$kind eq {}} {
                error "row outside a path group: $line"
            } else {
                lassign [endpoint $line $kind] endpoint slack
                if {![dict exists $result $scene $kind] || $slack < [dict get $result $scene $kind slack]} {
                    dict set result $scene $kind [dict create slack $slack endpoint $endpoint]
                }
                if {![dict exists $result groups $scene $kind $group] ||
                    $slack < [dict get $result groups $scene $kind $group slack]} {
                    dict set result groups $scene $kind $group [dict create slack $slack endpoint $endpoint]
                }
            }
        } elseif {$section in {power_mw power_still_mw}} {
            if {[regexp "^Total\\s+($number)\\s+($number)\\s+($number)\\s+($number)\\s+\[0-9.\]+%\$" \
                     $line -> internal switching leakage total]} {
                dict lappend totals $section [list $internal $switching $leakage $total]
            }
        } elseif {$line ne {}} {
            error "unreadable line: $line"
        }
    }
    if {!$finished} {
        error "the report ends before its end line"
    }

    foreach scene $scenes {
        foreach kind {setup hold} {
            if {![dict exists $result $scene $kind]} {
                error "no $kind paths at the $scene corner"
            }
        }
    }
    foreach key {power_mw power_still_mw} {
        if {![dict exists $totals $key] || [llength [dict get $totals $key]] != 1} {
            error "the report has no single power total for $key"
        }
        lassign [lindex [dict get $totals $key] 0] internal switching leakage total
        if {$total <= 0 || abs($internal + $switching + $leakage - $total) > 1e-3 * $total} {
            error "power total $total W does not add up"
        }
        dict set result $key [expr {$total * 1e3}]
    }
    foreach key {cells area_um2} {
        if {![dict exists $result $key]} {
            error "the report gives no $key"
        }
    }
    return $result
}

# Worst slack of one kind over the scenes, with the scene and endpoint
proc flow::worst {report kind} {
    variable scenes
    set worst {}
    foreach scene $scenes {
        set slack [dict get $report $scene $kind slack]
        if {$worst eq {} || $slack < [lindex $worst 0]} {
            set worst [list $slack $scene [dict get $report $scene $kind endpoint]]
        }
    }
    return $worst
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

proc flow::main {} {
    global root
    set work [file join $root build flow]
    set report_path [file join $work dll_ctrl.rpt]
    set route_log [file join $work logs sky130hd dll_ctrl base 5_2_route.log]

    # Every run routes again, because benches share no results.
    if {[catch {exec bash [file join $root flow flow.sh] 2>@1} message]} {
        error "flow/flow.sh failed: $message"
    }
    puts $message

    set violations [route_violations [read_text $route_log]]
    set report [parse_report [read_text $report_path]]
    lassign [worst $report setup] setup setup_scene setup_endpoint
    lassign [worst $report hold] hold hold_scene hold_endpoint

    puts "dll_ctrl on sky130hd through the stock OpenROAD flow, clk_logic at 100 MHz, 5 % derate"
    puts "  worst slack of each path group; core_capture holds the controls against the core's window"
    foreach scene $flow::scenes {
        foreach kind {setup hold} {
            dict for {group worst} [dict get $report groups $scene $kind] {
                puts [format "  %-5s %-5s %-13s %8.4f ns at %s" $scene $kind $group \
                          [dict get $worst slack] [dict get $worst endpoint]]
            }
        }
    }
    puts "  worst setup at $setup_scene, worst hold at $hold_scene"
    puts "  power from OpenSTA at the typical library with OpenRCX parasitics: power_mw at the"
    puts "  default activity of 0.1 on every input, power_still_mw with every input but clk still"
    bench::figure route_violations $violations
    bench::figure setup_slack_ns $setup
    bench::figure hold_slack_ns $hold
    bench::figure power_mw [dict get $report power_mw]
    bench::figure power_still_mw [dict get $report power_still_mw]
    bench::figure cells [dict get $report cells]
    bench::figure area_um2 [dict get $report area_um2]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch flow::main message]} {
        puts stderr "flow bench: $message"
        exit 1
    }
}
