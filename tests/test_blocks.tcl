# ============================================================================
# test_blocks.tcl  -  unit tests of the block figure measurements
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench blocks.tcl]
source [file join $here .. bench model.tcl]

set scratch [makeDirectory blocks_scratch]

proc near {a b {tolerance 1e-15}} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# ----------------------------------------------------------------------------
# Printed records
# ----------------------------------------------------------------------------

test records-read {lines of one kind are read, others skipped} -body {
    blocks::records "noise\nblocks delay 0 1.15 9.2E-10 9.3E-10 2E-09\nblocks tau 0 1 2 3 4\n" delay 5
} -result {{0 1.15 9.2E-10 9.3E-10 2E-09}}

test records-short {a line with a missing value fails} -body {
    blocks::records "blocks delay 0 1.15 9.2E-10 2E-09\n" delay 5
} -returnCodes error -match glob -result {garbled 'delay' line*}

test records-text {a value that is not a number fails} -body {
    blocks::records "blocks delay 0 1.15 9.2E-10 nan 2E-09\n" delay 5
} -returnCodes error -match glob -result {garbled 'delay' line*}

test records-missing {a log without the kind fails} -body {
    blocks::records "blocks tau 0 1 2 3 4\n" delay 5
} -returnCodes error -result {no 'delay' lines in the log}

# ----------------------------------------------------------------------------
# Delay table
# ----------------------------------------------------------------------------

# Records {band vc first delay period slope drift}. At 0.85 V the delay
# equals its period, so it is the lock delay. At 0.55 V the delay is 0.02 ns
# over its period with a slope of 0.2, so the lock delay is 0.025 ns over.
set delays {
    {0 1.15 0.90e-9 0.92e-9 0.92e-9 0.2 0}
    {0 0.55 1.36e-9 1.40e-9 1.38e-9 0.2 2e-5}
    {0 0.85 1.03e-9 1.05e-9 1.05e-9 0.2 -2e-5}
    {1 1.15 1.20e-9 1.22e-9 1.22e-9 0.2 0}
}

proc rounded {points} {
    return [lmap point $points {list [lindex $point 0] [format %.5g [lindex $point 1]]}]
}

test lock-tables-sorted {lock delays sorted by rising Vc, moved along the period slope} -body {
    rounded [dict get [blocks::lock_tables $delays 0] lock]
} -result {{0.55 1.405e-09} {0.85 1.05e-09} {1.15 9.2e-10}}

test lock-tables-order {the tables do not depend on the order of the records} -body {
    expr {[blocks::lock_tables $delays 0] eq [blocks::lock_tables [lreverse $delays] 0]}
} -result 1

test lock-tables-slope {slope of the delay against the period at each point} -body {
    rounded [dict get [blocks::lock_tables $delays 0] slopes]
} -result {{0.55 0.2} {0.85 0.2} {1.15 0.2}}

test lock-tables-first {first edges at the vtop ratio to the lock delay} -body {
    rounded [dict get [blocks::lock_tables $delays 0] first]
} -result {{0.55 1.3745e-09} {0.85 1.0272e-09} {1.15 9e-10}}

test lock-tables-first-lost {a first edge lost at vtop takes the ratio of the next point down} -body {
    rounded [dict get [blocks::lock_tables [lreplace $delays 0 0 {0 1.15 2.0e-9 0.92e-9 0.92e-9 0.2 0}] 0] first]
} -result {{0.55 1.3782e-09} {0.85 1.03e-09} {1.15 9.0248e-10}}

test lock-tables-first-never {a band whose first edge is lost everywhere fails} -body {
    blocks::lock_tables [lmap record $delays {lreplace $record 2 2 5e-9}] 0
} -returnCodes error -result {band 0: the first edge is lost or far from the lock delay at every point}

test lock-tables-band {another band's points stay out} -body {
    blocks::lock_tables $delays 1
} -returnCodes error -result {band 1: fewer than two delay points}

test lock-tables-lost-edge {a missing edge fails} -body {
    blocks::lock_tables [linsert $delays 0 {0 0.7 1.2e-9 -1 1.2e-9 0.2 0}] 0
} -returnCodes error -match glob -result {band 0 at 0.7 V: an edge did not pass*}

test lock-tables-first-missing {a first edge missing at vtop takes the ratio of the next point down} -body {
    rounded [dict get [blocks::lock_tables [lreplace $delays 0 0 {0 1.15 -1 0.92e-9 0.92e-9 0.2 0}] 0] first]
} -result {{0.55 1.3782e-09} {0.85 1.03e-09} {1.15 9.0248e-10}}

test lock-tables-lost-slope {a point without a slope takes the nearest slope} -body {
    set lost [lreplace $delays 1 1 {0 0.55 1.36e-9 1.40e-9 1.38e-9 -1 0}]
    lset lost 2 5 0.1
    list [rounded [dict get [blocks::lock_tables $lost 0] slopes]] \
         [rounded [dict get [blocks::lock_tables [lreverse $lost] 0] slopes]]
} -result {{{0.55 0.1} {0.85 0.1} {1.15 0.2}} {{0.55 0.1} {0.85 0.1} {1.15 0.2}}}

test lock-tables-drift {a slope whose drift over the steps is more than half its own change is not used} -body {
    set drifting [lreplace $delays 1 1 {0 0.55 1.36e-9 1.40e-9 1.38e-9 0.3 3e-3}]
    lset drifting 2 5 0.1
    rounded [dict get [blocks::lock_tables $drifting 0] slopes]
} -result {{0.55 0.1} {0.85 0.1} {1.15 0.2}}

test lock-tables-drop-borrowed {a lock delay out of order with a borrowed slope is left out} -body {
    set records [linsert $delays 0 {0 0.7 1.0e-9 1.0e-9 1.0e-9 -1 0}]
    list [rounded [dict get [blocks::lock_tables $records 0] lock]] \
         [rounded [dict get [blocks::lock_tables [lreverse $records] 0] lock]]
} -result {{{0.55 1.405e-09} {0.85 1.05e-09} {1.15 9.2e-10}} {{0.55 1.405e-09} {0.85 1.05e-09} {1.15 9.2e-10}}}

test lock-tables-no-slope {a band where every slope was lost fails} -body {
    blocks::lock_tables [lmap record $delays {lreplace $record 5 5 -1}] 0
} -returnCodes error -result {band 0: no point gives the slope against the period}

test lock-tables-far {a delay more than twice period_match from its period fails} -body {
    blocks::lock_tables [linsert $delays 0 {0 0.7 1.3e-9 1.25e-9 1.22e-9 0.2 0}] 0
} -returnCodes error -match glob -result {band 0 at 0.7 V: the delay * is too far from its period*}

test lock-tables-steep {a delay that grows as fast as the period fails} -body {
    blocks::lock_tables [linsert $delays 0 {0 0.7 1.2e-9 1.2e-9 1.2e-9 1.0 0}] 0
} -returnCodes error -match glob -result {band 0 at 0.7 V: the delay rises with the period*}

test lock-tables-rising {a lock delay out of order is left out} -body {
    rounded [dict get [blocks::lock_tables [linsert $delays 0 {0 0.7 1.5e-9 1.5e-9 1.5e-9 0.2 0}] 0] lock]
} -result {{0.55 1.405e-09} {0.85 1.05e-09} {1.15 9.2e-10}}

test lock-tables-rising-few {a band left with three points whose delay rises fails} -body {
    blocks::lock_tables [lreplace $delays 2 2 {0 0.85 1.5e-9 1.5e-9 1.5e-9 0.2 0}] 0
} -returnCodes error -match glob -result {band 0: the lock delay does not fall*}

test vc-for-delay {Vc of a delay between two points, linear} -body {
    set vc [blocks::vc_for_delay {{0.55 1.4e-9} {0.85 1.1e-9} {1.15 0.9e-9}} 1.25e-9]
    near $vc 0.70 1e-12
} -result 1

test vc-for-delay-outside {a delay beyond both ends gives nothing} -body {
    list [blocks::vc_for_delay {{0.55 1.4e-9} {1.15 0.9e-9}} 0.8e-9] \
         [blocks::vc_for_delay {{0.55 1.4e-9} {1.15 0.9e-9}} 1.5e-9]
} -result {{} {}}

# Line deck: one record line for each point of each band, and the guess
# of each point after the second carried on in 1/delay at the spacing of the
# shares (half the step before it after the 0.5 share, a whole step after
# the 0.25 share)
set deck_setup [dict create dir $scratch header header.spice stdcells stdcells.spice \
                    netlist cells.spice vdd 1.8]

proc deck_text {} {
    global deck_setup
    set handle [open [blocks::line_deck $deck_setup] r]
    set text [read $handle]
    close $handle
    return $text
}

test line-deck-points {four points a band, each from vtop down} -body {
    set text [deck_text]
    list [llength [regexp -all -inline {echo "blocks delay 0 } $text]] \
         [llength [regexp -all -inline {echo "blocks delay 3 } $text]] \
         [llength [regexp -all -inline {let vcx = \$bot_text \+ 0\.25 \*} $text]]
} -result {4 4 4}

test line-deck-guesses {guesses carried on at the spacing of the shares} -body {
    regexp -all -inline {let ahead = here \+ \(here - back\) \* \S+} [deck_text]
} -match glob -result {{let ahead = here + (here - back) * 0.5} {let ahead = here + (here - back) * 1.0} *}

# One band alone: its four points after the first two of every band below,
# which seed its guesses as in the whole deck, and the bias pole at every band
test line-deck-one-band {the table of one band, two seed points below it, the bias pole of all} -body {
    set handle [open [blocks::line_deck $deck_setup 2] r]
    set text [read $handle]
    close $handle
    list [lmap band {0 1 2 3} {llength [regexp -all -inline "echo \"blocks delay $band " $text]}] \
         [llength [regexp -all -inline {echo \"blocks tau [0-3] } $text]] \
         [regexp -all -inline {let guess = \S+ \* \$top_delay_text} $text]
} -result {{2 2 4 0} 4 {{let guess = 1.25 * $top_delay_text} {let guess = 1.45 * $top_delay_text}}}

test measure-bands-garbled {a band list out of order, out of range or empty fails} -body {
    lmap bands {{2 1} {1 4} {} {1 1}} {
        catch {blocks::measure $deck_setup test 0 $bands} message
        set message
    }
} -match glob -result {{bands must be a rising list*} {bands must be a rising list*} {bands must be a rising list*} {bands must be a rising list*}}

test measure-bands-flags {the monitor and detector need every band} -body {
    blocks::measure $deck_setup test 1 {1}
} -returnCodes error -result {the monitor and detector need the delay table of every band}

# ----------------------------------------------------------------------------
# Pump
# ----------------------------------------------------------------------------

# band vc up dn leak_track leak_hold
set pump_records {
    {0 0.4 100e-6 90e-6  1e-12 2e-12}
    {0 0.6 120e-6 110e-6 3e-12 -8e-12}
    {0 0.8 140e-6 130e-6 -5e-12 4e-12}
    {0 1.2 180e-6 170e-6 9e-12 9e-12}
    {1 0.6 60e-6  55e-6  0 0}
    {1 0.8 70e-6  65e-6  0 0}
    {2 0.6 30e-6  27.5e-6 0 0}
    {2 0.8 35e-6  32.5e-6 0 0}
    {3 0.6 12e-6  11e-6  0 0}
    {3 0.8 14e-6  13e-6  0 0}
}

test pump-tables {band 0 gives the tables} -body {
    set figures [blocks::pump_figures $pump_records 0.5 1.0]
    list [dict get $figures i_up] [dict get $figures i_dn]
} -result {{{0.4 100e-6} {0.6 120e-6} {0.8 140e-6} {1.2 180e-6}} {{0.4 90e-6} {0.6 110e-6} {0.8 130e-6} {1.2 170e-6}}}

test pump-scale {each band against band 0 inside the window} -body {
    set scale [dict get [blocks::pump_figures $pump_records 0.5 1.0] pump_scale]
    list [near [dict get $scale 0] 1.0 1e-12] [near [dict get $scale 1] 0.5 1e-12] \
         [near [dict get $scale 2] 0.25 1e-12] [near [dict get $scale 3] 0.1 1e-12]
} -result {1 1 1 1}

test pump-leak-worst {the largest leak inside the window, with its sign, either order} -body {
    set forward [blocks::pump_figures $pump_records 0.5 1.0]
    set backward [blocks::pump_figures [lreverse $pump_records] 0.5 1.0]
    list [dict get $forward i_leak_track] [dict get $forward i_leak_hold] \
         [dict get $backward i_leak_track] [dict get $backward i_leak_hold]
} -result {-5e-12 -8e-12 -5e-12 -8e-12}

test pump-no-scale-point {a band without a point inside the window fails} -body {
    blocks::pump_figures [lrange $pump_records 0 7] 0.5 1.0
} -returnCodes error -result {band 3 has no pump point inside the window}

test pump-negative {a band 0 current that is not positive fails} -body {
    blocks::pump_figures [linsert $pump_records 0 {0 0.3 -1e-6 90e-6 0 0}] 0.5 1.0
} -returnCodes error -match glob -result {band 0 pump current is not positive*}

# ----------------------------------------------------------------------------
# Thresholds
# ----------------------------------------------------------------------------

test threshold-falling {near: set below the window, the middle of the closest pair} -body {
    set records {{0.37 1} {0.48 0} {0.42 0} {0.395 1} {0.41 0}}
    lassign [blocks::threshold $records 0 0.05 0.6] value clipped
    list [near $value 0.4025 1e-12] $clipped
} -result {1 0}

test threshold-rising {early: set above the threshold} -body {
    set records {{0.17 1} {0.08 1} {0.035 0} {0.06 1} {0.05 0}}
    lassign [blocks::threshold $records 1 0 0.45] value clipped
    list [near $value 0.055 1e-12] $clipped
} -result {1 0}

test threshold-order {the result does not depend on the order of the runs} -body {
    set records {{0.17 1} {0.08 1} {0.035 0} {0.06 1} {0.05 0}}
    expr {[blocks::threshold $records 1 0 0.45] eq [blocks::threshold [lreverse $records] 1 0 0.45]}
} -result 1

test threshold-beyond-high {never early: the top of the range, marked clipped} -body {
    blocks::threshold {{0.2 0} {0.3 0} {0.4 0}} 1 0 0.45
} -result {0.45 1}

test threshold-beyond-low {near at no gap: the bottom of the range, marked clipped} -body {
    blocks::threshold {{0.2 0} {0.1 0} {0.06 0}} 0 0.05 0.6
} -result {0.05 1}

test threshold-empty {a search without runs fails} -body {
    blocks::threshold {} 1 0 0.45
} -returnCodes error -result {the search made no run}

test threshold-overlap {decisions that overlap fail} -body {
    blocks::threshold {{0.1 1} {0.2 0}} 1 0 0.45
} -returnCodes error -match glob -result {the decisions overlap*}

# ----------------------------------------------------------------------------
# Miss window
# ----------------------------------------------------------------------------

# Pulses every 1.25 ns whose lagging edge trails by 4, 6, 8 ... ps; miss
# rises 0.3 ns after the reference edge that follows the 20 ps pulse.
proc slide {count} {
    set leading {}
    set lagging {}
    for {set k 0} {$k < $count} {incr k} {
        set edge [expr {1e-9 + $k * 1.25e-9}]
        lappend leading $edge
        lappend lagging [expr {$edge + 4e-12 + 2e-12 * $k}]
    }
    return [list $leading $lagging]
}

test miss-window {mean of the widths before and at the pulse that set miss} -body {
    lassign [slide 20] leading lagging
    set hit [expr {1e-9 + 8 * 1.25e-9}]
    set window [blocks::miss_window $leading $lagging [expr {$hit + 1.25e-9 + 0.3e-9}] 1.25e-9]
    near $window 19e-12 1e-15
} -result 1

test miss-window-early {miss before two pulses fails} -body {
    lassign [slide 20] leading lagging
    blocks::miss_window $leading $lagging 1.5e-9 1.25e-9
} -returnCodes error -result {miss rose before two pulses had passed}

test miss-window-swapped {lagging edges given as leading ones fail} -body {
    lassign [slide 20] leading lagging
    blocks::miss_window $lagging $leading 12e-9 1.25e-9
} -returnCodes error -match glob -result {no lagging edge follows*}

# ----------------------------------------------------------------------------
# Netlist ports
# ----------------------------------------------------------------------------

set cell_text {* cells
.subckt demo_block in out
+ ctl vdd vss params: w=1
XA in mid vdd vss sky130_fd_sc_hd__inv_1
XF clk mid vss vss vdd vdd out sky130_fd_sc_hd__dfxtp_1
.ends demo_block
}
set cells [makeFile $cell_text cells_inner.spice $scratch]
set top [makeFile ".include cells_inner.spice\n" cells_top.spice $scratch]
set setup [dict create netlist $top]

test ports-included {ports are read through an include, continuation lines joined} -body {
    blocks::subckt_ports $top demo_block
} -result {in out ctl vdd vss params:}

test instance-wired {every port gets the bench's net in port order} -body {
    set ports [dict create in a out b ctl c vdd vdd vss 0 params: {}]
    blocks::instance $setup Xdemo demo_block $ports
} -result {Xdemo a b c vdd 0  demo_block}

test instance-unknown-port {a port the bench does not wire fails} -body {
    blocks::instance $setup Xdemo demo_block [dict create in a out b vdd vdd vss 0]
} -returnCodes error -result {demo_block has a port 'ctl' that the block bench does not wire}

test ports-missing-cell {a cell that is not in the netlist fails} -body {
    blocks::subckt_ports $top nokit_block
} -returnCodes error -match glob -result {subcircuit nokit_block is not in*}

test flop-input {the D net of the flop that drives an output} -body {
    blocks::flop_input $setup demo_block out
} -result mid

test flop-input-none {an output with no flop ahead of it fails} -body {
    blocks::flop_input $setup demo_block mid
} -returnCodes error -result {no kit flop drives mid in demo_block}

# ----------------------------------------------------------------------------
# Figures file
# ----------------------------------------------------------------------------

proc sample_figures {} {
    set table [dict create]
    foreach band {0 1 2 3} {
        set top [expr {0.9e-9 * (1 + 0.5 * $band)}]
        dict set table $band [list [list 0.55 [expr {2 * $top}]] [list 1.15 $top]]
    }
    return [dict create corner tt_1v80_27c generator "tclsh bench/blocks.tcl" source schematic \
        vtop 1.15 vbot 0.55 vc_high_trip 1.17 vc_low_trip 0.54 delay_table $table first_delay_table $table \
        period_slope {0 {{0.55 0.1} {1.15 0.2}} 1 {{0.55 0.1} {1.15 0.2}} 2 {{0.55 0.1} {1.15 0.2}} 3 {{0.55 0.1} {1.15 0.2}}} \
        interpolation reciprocal \
        i_up {{0.4 1e-4} {1.3 3e-4}} i_dn {{0.4 1e-4} {1.3 3e-4}} pump_scale {0 1 1 0.5 2 0.3 3 0.2} \
        t_rst 2.9e-10 i_leak_hold 1e-12 i_leak_track -2e-12 c_filter 2.3e-12 tau_bias 4e-9 \
        tau_band {0 3e-9 1 3.5e-9 2 3.8e-9 3 4e-9} window_fraction 0.35 early_threshold {0 2.2e-11 1 2.9e-11 2 4.1e-11 3 7.5e-11} \
        miss_fraction 0.02 precharge_slew 2e8]
}

test figures-file-reads {the phase model reads the file that blocks.tcl writes} -body {
    set path [file join $scratch figures.json]
    blocks::write_figures $path [sample_figures]
    set model [file join $here .. model]
    exec python3 -c "import sys; sys.path.insert(0, '$model'); from figures import BlockFigures; \
f = BlockFigures.load('$path'); print(f.corner, '%.6e' % f.delay(0.85, 1), '%.4f' % f.period_slope\[2\]\[1\]\[1\], f.tau(2), f.pump_scale\[3\], f.early_threshold\[1\], f.early_threshold\[3\])"
} -result {tt_1v80_27c 1.800000e-09 0.2000 3.8e-09 0.2 2.9e-11 7.5e-11}

test figures-file-tracking {without the monitor and detector the file serves a model without flags} -body {
    set path [file join $scratch tracking.json]
    blocks::write_figures $path [dict remove [sample_figures] vc_high_trip vc_low_trip window_fraction \
                                     early_threshold miss_fraction]
    set model [file join $here .. model]
    exec python3 -c "import sys; sys.path.insert(0, '$model'); from figures import BlockFigures; \
f = BlockFigures.load('$path'); print(f.has_flags, f.miss_fraction)"
} -result {False None}

test figures-file-one-band {a file without flags may hold one band's tables, one with them may not} -body {
    set path [file join $scratch one_band.json]
    set figures [dict remove [sample_figures] vc_high_trip vc_low_trip window_fraction early_threshold miss_fraction]
    foreach key {delay_table first_delay_table period_slope} {
        dict set figures $key [dict filter [dict get $figures $key] key 1]
    }
    blocks::write_figures $path $figures
    set model [file join $here .. model]
    set read [exec python3 -c "import sys; sys.path.insert(0, '$model'); from figures import BlockFigures; \
f = BlockFigures.load('$path'); print(sorted(f.delay_table), '%.6e' % f.delay(0.85, 1))"]
    set flagged [file join $scratch one_band_flags.json]
    foreach key {delay_table first_delay_table period_slope} {
        dict set flagged_figures $key [dict get $figures $key]
    }
    blocks::write_figures $flagged [dict merge [sample_figures] $flagged_figures]
    set status [catch {exec python3 -c "import sys; sys.path.insert(0, '$model'); from figures import BlockFigures; \
BlockFigures.load('$flagged')" 2>@1} message]
    list $read $status [regexp {bands 0 to 3 beside the flags} $message]
} -result {{[1] 1.800000e-09} 1 1}

test figures-file-nan {a figure that is not a number is never written} -body {
    blocks::write_figures [file join $scratch bad.json] [dict replace [sample_figures] t_rst nan]
} -returnCodes error -result {'nan' is not a finite number}

test figures-file-missing {a missing figure stops the writer} -body {
    blocks::write_figures [file join $scratch bad.json] [dict remove [sample_figures] c_filter]
} -returnCodes error -match glob -result {key "c_filter" not known in dictionary}

# ----------------------------------------------------------------------------
# Model bench report
# ----------------------------------------------------------------------------

set report "lock point 800 MHz, band 0: vc 0.64 V\nbandwidth_pct = 3.29375\nacquisition 400 MHz: 107 cycles\n\
acquire_cycles_800 = 74\nacquire_cycles_400 = 107\nharmonic_locks = 0\nrelock_cycles = 0\n"

test report-figures {figure lines are read, other lines passed over} -body {
    model_bench::figures_of $report
} -result {bandwidth_pct 3.29375 acquire_cycles_800 74 acquire_cycles_400 107 harmonic_locks 0 relock_cycles 0}

test report-garbled {a figure that is not a number fails} -body {
    model_bench::figures_of "relock_cycles = nan\n"
} -returnCodes error -result {figure relock_cycles is not a number: 'nan'}

test report-complete {every figure of the rows printed} -body {
    model_bench::check_complete [model_bench::figures_of $report]
} -result {}

test report-missing {a missing figure fails} -body {
    model_bench::check_complete [dict remove [model_bench::figures_of $report] harmonic_locks]
} -returnCodes error -result {the model printed no harmonic_locks}

test python-environment {a variable reaches the child on every call and is taken back} -body {
    set log [file join $scratch python.log]
    set show {-c "import os; print(os.environ.get('DLL_RESULTS'))"}
    set first [model_bench::python [list {*}$show] {} $log]
    set second [model_bench::python [list {*}$show] [list DLL_RESULTS /runs/results.json] $log]
    set third [model_bench::python [list {*}$show] {} $log]
    list [string trim $first] [string trim $second] [string trim $third] [info exists env(DLL_RESULTS)]
} -result {None /runs/results.json None 0}

test python-failure {a child that exits non-zero stops the bench} -body {
    model_bench::python {-c "raise SystemExit(3)"} {} [file join $scratch python.log]
} -returnCodes error -match glob -result {python3 -c failed:*}

cleanupTests
if {$::tcltest::numTests(Failed) > 0} {
    exit 1
}
