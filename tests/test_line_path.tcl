# ============================================================================
# test_line_path.tcl  -  unit tests of the lock point search
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench common.tcl]
source [file join $here .. bench line_path.tcl]

set period 1.25e-9

proc near {a b {tolerance 1e-15}} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# A step line as the search deck prints it, from a delay and four spacings
# in ps; every edge is relative to ref.
proc step_line {index vc delay spacings {period_ps 1250.0} {found 1}} {
    lassign $spacings s1 s2 s3
    set edges [list $period_ps [expr {$delay - 2 * $period_ps}] [expr {$delay - $period_ps}] $delay \
                   $s1 [expr {$s1 + $s2}] [expr {$s1 + $s2 + $s3}]]
    if {!$found} {
        set edges [lrepeat 7 0]
    }
    return "line_path step $index vc $vc found $found ref 9.45E-09 edges_ps [join $edges]"
}

proc search_log {lines} {
    return "Circuit: * line path\n line_path window 1.15023 0.55012\n[join $lines \n]\nline_path end\n"
}

set even {312.5 312.5 312.5 312.5}

# ----------------------------------------------------------------------------
# Circuit
# ----------------------------------------------------------------------------

set setup [dict create vdd 1.8 dir . corner tt_1v80_27c]

test circuit-band-bits {band 2 sets band1 high and band0 low} -body {
    set text [line_path::circuit $setup 2 vc $period]
    list [regexp {Vband0 band0_src 0 0(\.0)?\s} $text] [regexp {Vband1 band1_src 0 1.8\s} $text]
} -result {1 1}

test circuit-taps {five tap buffers, each with 50 fF and one gate, and vc on the bias} -body {
    set text [line_path::circuit $setup 0 vtop $period]
    list [regexp -all {dll_tap_buffer} $text] [regexp -all {cap_mim_m3_1 w=4.9 l=4.9} $text] \
        [regexp -all {sky130_fd_sc_hd__inv_1} $text] [regexp {Xbias vtop band0 band1 vbn vbp vtop vbot ipump itvc vdd 0 dll_bias} $text] \
        [regexp {Xtap_ref s0 ref } $text] [regexp {Xtap_0   s8 clk_0 } $text]
} -result {5 5 5 1 1 1}

test circuit-bad-band {a band outside 0 to 3 fails} -body {
    line_path::circuit $setup 4 vc $period
} -returnCodes error -match glob -result {*band must be 0 to 3*}

test circuit-window-hint {the bias's window taps get a hint at 23/36, 17/36 and 11/36 of the supply} -body {
    regexp -line {^\.nodeset v\(vtop\)=1\.1500 v\(xbias\.vmid\)=0\.8500 v\(vbot\)=0\.5500$} \
        [line_path::circuit $setup 1 vc $period]
} -result 1

test settle-edge {edge index from the settle time} -body {
    set line_path::settle_time 12.5e-9
    set at_800 [line_path::settle_edge 1.25e-9]
    set at_400 [line_path::settle_edge 2.5e-9]
    set line_path::settle_time 8.75e-9
    set short [line_path::settle_edge 1.25e-9]
    set line_path::settle_time 12.5e-9
    list $at_800 $at_400 $short
} -result {11 6 8}

# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

test parse-good {window, band tests, choice, steps and end are read} -body {
    set text "line_path window 1.15023 0.55012
line_path band 1 ref 7.00031E-10 first_ps 1202.65
line_path band 0 ref 6.57575E-10 first_ps 917.545
line_path chosen 0
[step_line 1 0.697316 1152.87 {287.49 289.76 286.86 288.76}]
line_path end"
    set parsed [line_path::parse_log $text]
    set step [lindex [dict get $parsed steps] 0]
    list [dict get $parsed window] [llength [dict get $parsed bands]] [dict get $parsed chosen] \
        [dict get $parsed ended] [dict get $step vc] [near [lindex [dict get $step edges] 3] 1152.87e-12]
} -result {{1.15023 0.55012} 2 0 1 0.697316 1}

test parse-band-missing-edge {a band test without a feedback edge reads -1} -body {
    set parsed [line_path::parse_log "line_path band 2 ref 7.65E-10 first_ps -1\n"]
    lindex [dict get $parsed bands] 0
} -result {2 7.65E-10 -1}

test parse-garbled-number {a garbled number fails} -body {
    line_path::parse_log "line_path step 1 vc 0.6x found 1 ref 9E-09 edges_ps 1 2 3 4 5 6 7\n"
} -returnCodes error -match glob -result {*garbled*}

test parse-short-line {a step line cut short fails} -body {
    line_path::parse_log "line_path step 1 vc 0.6 found 1 ref 9E-09 edges_ps 1 2 3 4 5 6\n"
} -returnCodes error -match glob -result {*garbled*}

test parse-unknown {an unknown search line fails} -body {
    line_path::parse_log "line_path stride 1\n"
} -returnCodes error -match glob -result {*unknown*}

test parse-starts {the window levels at the start of each run are kept in order} -body {
    dict get [line_path::parse_log "line_path start 1.0923 0.5229\nline_path start 1.0921 0.5228\n"] starts
} -result {{1.0923 0.5229} {1.0921 0.5228}}

test parse-start-garbled {a start line with one level fails} -body {
    line_path::parse_log "line_path start 1.0923\n"
} -returnCodes error -match glob -result {*garbled search line*}

test starts-good {runs that all start inside the window pass} -body {
    line_path::check_starts [line_path::parse_log "line_path start 1.0923 0.5229\nline_path start 1.0921 0.5228\n"] 1.71
} -result {}

test starts-dead-either-order {a dead start fails, first or last} -body {
    set good "line_path start 1.0923 0.5229"
    set dead "line_path start -2.241e+08 4.582e+08"
    list [catch {line_path::check_starts [line_path::parse_log "$good\n$dead\n"] 1.71} first] \
        [catch {line_path::check_starts [line_path::parse_log "$dead\n$good\n"] 1.71} last] \
        [string match "*not in order*" $first] [string match "*not in order*" $last]
} -result {1 1 1 1}

test starts-missing {a search that printed no start levels fails} -body {
    line_path::check_starts [line_path::parse_log [search_log {}]] 1.71
} -returnCodes error -match glob -result {*no window levels*}

test parse-ignores-other {ngspice's own lines are left alone} -body {
    set parsed [line_path::parse_log "Error: measure  ref_k  when(WHEN) : out of interval\nNote: done\n"]
    list [llength [dict get $parsed steps]] [dict get $parsed ended]
} -result {0 0}

# ----------------------------------------------------------------------------
# Step figures
# ----------------------------------------------------------------------------

test step-figures {error, delay and spacings of a known step} -body {
    set parsed [line_path::parse_log [step_line 1 0.6 1252.0 {300 320 310 322}]]
    set figures [line_path::step_figures [lindex [dict get $parsed steps] 0] $period]
    list [dict get $figures clean] [near [dict get $figures error] 2.0e-12] [near [dict get $figures delay] 1252e-12] \
        [lmap spacing [dict get $figures spacings] {format %.1f [expr {$spacing * 1e12}]}]
} -result {1 1 1 {300.0 320.0 310.0 322.0}}

test step-figures-short {a short line gives a negative error} -body {
    set parsed [line_path::parse_log [step_line 1 0.9 1100.0 $even]]
    set figures [line_path::step_figures [lindex [dict get $parsed steps] 0] $period]
    format %.1f [expr {[dict get $figures error] * 1e12}]
} -result {-150.0}

test step-figures-lost {a clk_0 period of two periods reads as a lost edge} -body {
    set line "line_path step 1 vc 0.5 found 1 ref 9E-09 edges_ps 1250 -3700 -1200 1300 325 650 975"
    set parsed [line_path::parse_log $line]
    dict get [line_path::step_figures [lindex [dict get $parsed steps] 0] $period] clean
} -result 0

test step-figures-period-limit {clk_0 periods 5 % off pass, either one 20 % off reads as lost} -body {
    set inside "line_path step 1 vc 0.6 found 1 ref 9E-09 edges_ps 1250 -1262.5 -50 1262.5 315 630 945"
    set first_off "line_path step 1 vc 0.6 found 1 ref 9E-09 edges_ps 1250 -1500 0 1250 315 630 945"
    set second_off "line_path step 1 vc 0.6 found 1 ref 9E-09 edges_ps 1250 -1250 0 1500 315 630 945"
    lmap line [list $inside $first_off $second_off] {
        dict get [line_path::step_figures [lindex [dict get [line_path::parse_log $line] steps] 0] $period] clean
    }
} -result {1 0 0}

test step-figures-missing {a step with a missing edge is not clean} -body {
    set parsed [line_path::parse_log [step_line 1 0.5 1300 $even 1250.0 0]]
    dict get [line_path::step_figures [lindex [dict get $parsed steps] 0] $period] clean
} -result 0

# ----------------------------------------------------------------------------
# Edge measurement in ngspice
# ----------------------------------------------------------------------------

# Runs the step's edge lines on pulse sources for ref and the four clocks.
# Each clock rises at ref plus its offset in ps, and skips the first pulses
# listed in its entry of swallowed. Returns the parsed step.
proc run_edges {offsets swallowed} {
    global here period
    set dir [file join $here .. build tests line_path]
    file mkdir $dir
    set deck [file join $dir edges.sp]
    set lines [list "* edge following on pulse sources"]
    foreach name {ref clk_90 clk_180 clk_270 clk_0} offset [concat 0 $offsets] skip [concat 0 $swallowed] {
        set delay [expr {0.3e-9 + $offset * 1e-12 + $skip * $period}]
        lappend lines "V$name $name 0 PULSE(0 1.8 $delay 20p 20p [expr {$period / 2 - 20e-12}] $period)"
    }
    set map [list @VH@ 0.9 @K@ 4 @K1@ 5 @T@ $period]
    lappend lines ".control" "set num_threads=1" "let step_count = 1" "let vc_now = 0.7" \
        "tran 2p 9n" [string map $map [line_path::step_edges]] ".endc" ".end"
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle
    set text [exec ngspice -b $deck 2>@1]
    return [lindex [dict get [line_path::parse_log $text] steps] 0]
}

test edges-followed {edges of a known line are read in ps from ref} -body {
    set figures [line_path::step_figures [run_edges {300 610 925 1240} {0 0 0 0}] $period]
    list [dict get $figures clean] [format %.1f [expr {[dict get $figures delay] * 1e12}]] \
        [format %.1f [expr {[dict get $figures error] * 1e12}]] \
        [lmap spacing [dict get $figures spacings] {format %.1f [expr {$spacing * 1e12}]}]
} -result {1 1240.0 -10.0 {300.0 310.0 315.0 315.0}}

test edges-first-pulse-swallowed {a first pulse lost after clk_90 still pairs each edge with its own ref edge} -body {
    set figures [line_path::step_figures [run_edges {300 610 925 1240} {0 1 1 1}] $period]
    list [dict get $figures clean] [format %.1f [expr {[dict get $figures delay] * 1e12}]] \
        [lmap spacing [dict get $figures spacings] {format %.1f [expr {$spacing * 1e12}]}]
} -result {1 1240.0 {300.0 310.0 315.0 315.0}}

test edges-long-line {a line longer than one period reads a positive error} -body {
    set figures [line_path::step_figures [run_edges {330 660 990 1320} {0 0 0 0}] $period]
    list [dict get $figures clean] [format %.1f [expr {[dict get $figures error] * 1e12}]]
} -result {1 70.0}

test edges-late-pulse-lost {a clk_0 pulse lost one period before the read edge is not clean} -body {
    set figures [line_path::step_figures [run_edges {300 610 925 1240} {0 0 0 2}] $period]
    dict get $figures clean
} -result 0

# ----------------------------------------------------------------------------
# Slope
# ----------------------------------------------------------------------------

# D = 2 ns - 1.5 ns/V * vc + 0.8 ns/V^2 * vc^2, so dD/dVc = -1.5 + 1.6 vc ns/V.
proc parabola {vc} {
    return [expr {2e-9 - 1.5e-9 * $vc + 0.8e-9 * $vc * $vc}]
}

test slope-parabola {three points give the exact slope of a parabola} -body {
    set points [lmap vc {0.9 0.7 0.6 0.62} {list $vc [parabola $vc]}]
    format %.4e [line_path::slope $points 0.6]
} -result {-5.4000e-10}

test slope-order {the order of the points does not matter} -body {
    set points [lmap vc {0.62 0.6 0.9 0.7} {list $vc [parabola $vc]}]
    format %.4e [line_path::slope $points 0.6]
} -result {-5.4000e-10}

test slope-secant {two points give the secant} -body {
    format %.4e [line_path::slope {{0.6 1.3e-9} {0.7 1.2e-9}} 0.6]
} -result {-1.0000e-09}

test slope-close-points {points closer than 2 mV are skipped} -body {
    set points [list [list 0.6 [parabola 0.6]] [list 0.6015 1e-9] [list 0.7 [parabola 0.7]] [list 0.9 [parabola 0.9]]]
    format %.4e [line_path::slope $points 0.6]
} -result {-5.4000e-10}

test slope-one-point {one point gives no slope} -body {
    line_path::slope {{0.6 1.25e-9} {0.6002 1.2499e-9}} 0.6
} -returnCodes error -match glob -result {*two points*}

# ----------------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------------

test judge-converged {the closest clean step is the lock point} -body {
    set log [search_log [list \
        [step_line 1 1.15023 921.0 $even] \
        [step_line 2 0.70 1150.0 $even] \
        [step_line 3 0.56 1305.0 $even] \
        [step_line 4 0.605 1250.1 {310.9 314.9 311.4 312.9}]]]
    set result [line_path::judge [line_path::parse_log $log] 0 $period]
    list [dict get $result band] [dict get $result vc] [format %.1f [expr {[dict get $result delay] * 1e12}]] \
        [dict get $result runs] [expr {[dict get $result kdl] < 0}] \
        [lmap spacing [dict get $result spacings] {format %.1f [expr {$spacing * 1e12}]}]
} -result {0 0.605 1250.1 4 1 {310.9 314.9 311.4 312.9}}

test judge-vc-tolerance {an error above 0.2 ps passes when it is under 0.5 mV of Vc} -body {
    set log [search_log [list \
        [step_line 1 1.15023 1192.4 $even] \
        [step_line 2 1.0898 1230.5 $even] \
        [step_line 3 1.0603 1250.3 $even]]]
    dict get [line_path::judge [line_path::parse_log $log] 1 $period] vc
} -result 1.0603

test judge-not-closed {an error of 0.3 ps on a shallow slope fails} -body {
    set log [search_log [list \
        [step_line 1 1.15023 1240.0 $even] \
        [step_line 2 1.0 1249.7 $even]]]
    line_path::judge [line_path::parse_log $log] 1 $period
} -returnCodes error -match glob -result {*did not close*}

# Steps 2 to 4 of taps sample 20 at ss_1v71_125c, whose deck closed on an
# error that its printed edges put at 0.50 ps
proc print_case {last_delay} {
    return [search_log [list \
        [step_line 1 0.647017 1356.55 $::even 1250.06] \
        [step_line 2 0.785677 1234.59 $::even 1250.03] \
        [step_line 3 0.763252 $last_delay $::even 1250.03]]]
}

test judge-print-resolution {an error at the tolerance by its printed edges passes, 0.03 ps more fails} -body {
    set line_path::tolerance_delay 0.5e-12
    set at [catch {line_path::judge [line_path::parse_log [print_case 1250.53]] 1 $period} result]
    set beyond [catch {line_path::judge [line_path::parse_log [print_case 1250.56]] 1 $period} message]
    set line_path::tolerance_delay 0.2e-12
    list $at [dict get $result vc] $beyond [string match "*did not close*" $message]
} -result {0 0.763252 1 1}

test judge-vtop-long {a band longer than one period at vtop fails} -body {
    set log [search_log [list [step_line 1 1.15023 1310.0 $even]]]
    line_path::judge [line_path::parse_log $log] 2 $period
} -returnCodes error -match glob -result {*cannot reach one period: at vtop*longer than*}

test judge-vtop-lost {a band with no clean edge at vtop fails} -body {
    set log [search_log [list [step_line 1 1.15023 0 $even 1250.0 0]]]
    line_path::judge [line_path::parse_log $log] 3 $period
} -returnCodes error -match glob -result {*cannot reach one period: at vtop*no clean*}

test judge-vbot-short {a band still short at vbot fails} -body {
    set log [search_log [list \
        [step_line 1 1.15023 927.7 $even 2500.0] \
        [step_line 2 0.55012 1394.3 $even 2500.0]]]
    line_path::judge [line_path::parse_log $log] 0 2.5e-9
} -returnCodes error -match glob -result {*cannot reach one period: at 0.5501 V (vbot 0.5501 V)*}

test judge-lost-long {a step that loses edges counts as too long, and is never the result} -body {
    set log [search_log [list \
        [step_line 1 1.15023 1000.0 $even] \
        [step_line 2 0.60 0 $even 1250.0 0] \
        [step_line 3 0.80 1240.0 $even] \
        [step_line 4 0.70 1250.05 $even]]]
    dict get [line_path::judge [line_path::parse_log $log] 0 $period] vc
} -result 0.70

test judge-all-lost {a search that never passes every edge fails} -body {
    set log [search_log [list \
        [step_line 1 0.9 0 $even 1250.0 0] \
        [step_line 2 0.8 0 $even 1250.0 0]]]
    line_path::judge [line_path::parse_log $log] 0 $period
} -returnCodes error -match glob -result {*loses edges at every step*}

test judge-no-end {a log that stops early fails} -body {
    set text "line_path window 1.15023 0.55012\n[step_line 1 0.6 1250.0 $even]\n"
    line_path::judge [line_path::parse_log $text] 0 $period
} -returnCodes error -match glob -result {*before its end*}

test judge-no-window {a log without the window levels fails} -body {
    line_path::judge [line_path::parse_log "[step_line 1 0.6 1250.0 $even]\nline_path end\n"] 0 $period
} -returnCodes error -match glob -result {*vtop and vbot*}

test judge-no-steps {a log without steps fails} -body {
    line_path::judge [line_path::parse_log [search_log {}]] 0 $period
} -returnCodes error -match glob -result {*no step*}

# ----------------------------------------------------------------------------
# Band tests
# ----------------------------------------------------------------------------

proc band_log {tests chosen steps} {
    set lines {}
    foreach {band first} $tests {
        lappend lines "line_path band $band ref 7E-10 first_ps $first"
    }
    lappend lines "line_path chosen $chosen"
    return [search_log [concat $lines $steps]]
}

set lock_steps [list [step_line 1 0.70 1150.0 $even] [step_line 2 0.56 1305.0 $even] [step_line 3 0.605 1250.1 $even]]

test bands-late-one {band 1 late and band 0 early give band 0} -body {
    set log [band_log {1 1202.65 0 917.5} 0 $lock_steps]
    set result [line_path::judge [line_path::parse_log $log] search $period]
    list [dict get $result band] [dict get $result runs] [dict get $result first_delays]
} -result {0 5 {1 1.20265e-9 0 9.175e-10}}

test bands-early-two {band 1 and band 2 early and band 3 late give band 2} -body {
    set log [band_log {1 900 2 1100 3 1200} 2 $lock_steps]
    dict get [line_path::judge [line_path::parse_log $log] search $period] band
} -result 2

test bands-threshold {a first edge just inside 0.95 T is early, just outside is late} -body {
    set early [band_log {1 1187.4 2 1300} 1 $lock_steps]
    set late [band_log {1 1187.6 0 1000} 0 $lock_steps]
    list [dict get [line_path::judge [line_path::parse_log $early] search $period] band] \
        [dict get [line_path::judge [line_path::parse_log $late] search $period] band]
} -result {1 0}

test bands-missing-edge {a band test with no feedback edge is late} -body {
    set log [band_log {1 -1 0 1100} 0 $lock_steps]
    dict get [line_path::judge [line_path::parse_log $log] search $period] band
} -result 0

test bands-disagree {a choice in the deck that the tests do not give fails} -body {
    set log [band_log {1 900 2 1100 3 1200} 3 $lock_steps]
    line_path::judge [line_path::parse_log $log] search $period
} -returnCodes error -match glob -result {*chose '3', the tests give 2*}

test bands-none {a late band 0 fails} -body {
    set log [band_log {1 1300 0 1200} -1 {}]
    line_path::judge [line_path::parse_log $log] search $period
} -returnCodes error -match glob -result {*no band is early*}

test bands-no-ref {a band test without a reference edge fails} -body {
    set log "line_path window 1.15 0.55\nline_path band 1 ref -1 first_ps -1\nline_path chosen 0\nline_path end\n"
    line_path::judge [line_path::parse_log $log] search $period
} -returnCodes error -match glob -result {*no reference edge*}

# ----------------------------------------------------------------------------
# Settled reads
# ----------------------------------------------------------------------------

# A settle line as the deck prints it, from a step line of the same edges
proc settle_line {run edge vc delay spacings {found 1}} {
    set step [step_line 1 $vc $delay $spacings 1250.0 $found]
    return [string map [list "line_path step 1 " "line_path settle $run $edge "] $step]
}

set converged [list \
    [step_line 1 1.15023 921.0 $even] \
    [step_line 2 0.605 1250.1 $even]]

test settle-parse {a settle line gives its run, edge, Vc and edges} -body {
    set parsed [line_path::parse_log [search_log [list [settle_line 2 14 0.6051 1250.0 {310.0 315.0 312.0 313.0}]]]]
    set read [lindex [dict get $parsed settles] 0]
    list [dict get $read run] [dict get $read edge] [dict get $read vc] [dict get $read found] \
        [format %.1f [expr {[lindex [dict get $read edges] 4] * 1e12}]]
} -result {2 14 0.6051 1 310.0}

test settle-garbled {a settle line cut short fails} -body {
    line_path::parse_log "line_path settle 1 6 vc 0.6 found 1 ref 7e-9 edges_ps 1250 0 0\n"
} -returnCodes error -match glob -result {*garbled search line*}

test settle-reads {the judge returns the reads of the run that the deck names, in order} -body {
    set line_path::settle_reads 2
    set log [search_log [concat $converged [list \
        [settle_line 2 6 0.605 1249.0 {310.0 315.0 312.0 312.0}] \
        [settle_line 2 14 0.605 1251.5 {310.5 315.5 312.5 313.0}] \
        [settle_line 3 6 0.6049 1251.0 $even] \
        [settle_line 3 14 0.6049 1252.0 $even] \
        "line_path settled 2"]]]
    set result [line_path::judge [line_path::parse_log $log] 0 $period]
    set line_path::settle_reads 0
    list [dict get $result runs] [lmap read [dict get $result settled_reads] {
        list [dict get $read edge] [dict get $read vc] [format %.1f [expr {[dict get $read delay] * 1e12}]] \
            [format %.1f [expr {[dict get $read error] * 1e12}]]
    }]
} -result {2 {{6 0.605 1249.0 -1.0} {14 0.605 1251.5 1.5}}}

test settle-extra-run {reads of the run after the search count that run} -body {
    set line_path::settle_reads 2
    set log [search_log [concat $converged [list \
        [settle_line 0 6 0.605 1250.0 $even] [settle_line 0 14 0.605 1250.1 $even] "line_path settled 0"]]]
    set result [line_path::judge [line_path::parse_log $log] 0 $period]
    set line_path::settle_reads 0
    list [dict get $result runs] [llength [dict get $result settled_reads]]
} -result {3 2}

test settle-missing {settled reads asked for but not printed fail} -body {
    set line_path::settle_reads 2
    set code [catch {line_path::judge [line_path::parse_log [search_log $converged]] 0 $period} message]
    set line_path::settle_reads 0
    list $code $message
} -match glob -result {1 *names no settled run*}

test settle-short {a settled run with fewer reads than asked fails} -body {
    set line_path::settle_reads 3
    set log [search_log [concat $converged [list [settle_line 0 6 0.605 1250.0 $even] \
        [settle_line 0 14 0.605 1250.0 $even] "line_path settled 0"]]]
    set code [catch {line_path::judge [line_path::parse_log $log] 0 $period} message]
    set line_path::settle_reads 0
    list $code $message
} -match glob -result {1 *printed 2 reads, not 3*}

test settle-garbled-run {a settled line without its run fails} -body {
    line_path::parse_log "line_path settled\n"
} -returnCodes error -match glob -result {*garbled search line*}

test settle-deck {the deck reads the edges at the settle edge and every eight periods after it} -body {
    set line_path::settle_reads 3
    set line_path::settle_time 6.25e-9
    set text [line_path::search_control [dict create vdd 1.8] $period 1]
    set line_path::settle_reads 0
    set line_path::settle_time 12.5e-9
    set settling [string range $text [string first "let settle_run = 0" $text] end]
    list [regexp -all {line_path settle \$&settle_run \d+ } $settling] \
        [lmap {match edge} [regexp -inline -all {v\(ref\)=0.9 rise=(\d+)} $settling] {set edge}] \
        [regexp {settle_stop = stop_now \+ 2\.0000e-08} $text]
} -result {3 {6 7 14 15 22 23} 1}

test settle-long {a step after one within 10 ps of one period runs to the last settled read} -body {
    set line_path::settle_reads 3
    set text [line_path::search_control [dict create vdd 1.8] $period 1]
    set line_path::settle_reads 0
    list [regexp {if \(last_abs lt 1\.000e-11\) and \(slope_step eq 0\)} $text] \
        [regexp {let long_stop = stop_now \+ 2\.0000e-08} $text] \
        [regexp -all {line_path settle \$&settle_run} $text]
} -result {1 1 6}

test deck-starts {every run of the deck prints its window levels at its start} -body {
    set line_path::settle_reads 3
    set text [line_path::search_control [dict create vdd 1.8] $period 1]
    set line_path::settle_reads 0
    set runs [regexp -all -line {^\s*tran } $text]
    list [expr {$runs >= 3}] [expr {[regexp -all {echo "line_path start \$&start_top \$&start_bot"} $text] == $runs}] \
        [regexp {let start_top = v\(vtop\)\[0\]} $text] [regexp {let start_bot = v\(vbot\)\[0\]} $text]
} -result {1 1 1 1}

test settle-off {without settled reads the deck has no settled run} -body {
    regexp {settle} [line_path::search_control [dict create vdd 1.8] $period 1]
} -result 0

# ----------------------------------------------------------------------------
# Deck and solver
# ----------------------------------------------------------------------------

set deck_dir [makeDirectory decks]
set deck_setup [dict create dir $deck_dir header h.spice stdcells s.spice netlist n.spice]

proc deck_lines {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return [split [string trim $text] \n]
}

test deck-klu {a deck on KLU names the solver under its title} -body {
    lrange [deck_lines [bench::write_deck $deck_setup klu_deck "title" "* body" klu]] 0 2
} -result [list "* title" ".options klu" ".include h.spice"]

test deck-default-solver {a deck without a solver stays on the default one} -body {
    set lines [deck_lines [bench::write_deck $deck_setup sparse_deck "title" "* body"]]
    list [lindex $lines 1] [lsearch -glob $lines "*klu*"]
} -result [list ".include h.spice" -1]

test deck-unknown-solver {an unknown solver fails} -body {
    bench::write_deck $deck_setup bad_deck "title" "* body" umfpack
} -returnCodes error -result "unknown solver 'umfpack'"

test search-shunt {the search deck's operating point has 1 Tohm on every node} -body {
    regexp -line {^option rshunt=1e12$} [line_path::search_control $setup $period 1]
} -result 1

removeDirectory decks

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
if {$failed > 0} {
    exit 1
}
