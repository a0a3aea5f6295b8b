# ============================================================================
# test_line.tcl  -  unit tests of the line bench's wire scaling
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench line.tcl]

set scratch [makeDirectory line_scratch]

set line_text {* cells
.subckt dll_delay_stage in out vbn vbp vdd vss
XMP out in top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
Cwtop top vss 0.3f
.ends dll_delay_stage
.subckt dll_delay_line in en s0 vbn vbp vdd vss
Cws0 s0 vss 1.5f
Cwvbn vbn vss 5f
Cload s0 vss 7f
.ends dll_delay_line
.subckt dll_bias vc vbn vdd vss
Cwvbn vbn vss 10f
.ends dll_bias
}

# ----------------------------------------------------------------------------
# Scaling
# ----------------------------------------------------------------------------

test scale-line-and-stage {wire loads of the line and the stage double} -body {
    set text [line_bench::scale_wires $line_text 2]
    list [regexp -line {^Cwtop top vss 0\.6f$} $text] [regexp -line {^Cws0 s0 vss 3f$} $text] \
        [regexp -line {^Cwvbn vbn vss 10f$} $text]
} -result {1 1 1}

test scale-leaves-others {the bias and loads not named Cw keep their values} -body {
    set text [line_bench::scale_wires $line_text 2]
    list [regexp -line {^Cload s0 vss 7f$} $text] \
        [regexp {\.subckt dll_bias vc vbn vdd vss\nCwvbn vbn vss 10f\n} $text]
} -result {1 1}

test scale-fraction {a scale below one shrinks the loads} -body {
    set text [line_bench::scale_wires $line_text 0.5]
    regexp -line {^Cws0 s0 vss 0\.75f$} $text
} -result 1

test scale-missing-stage {a netlist without the stage fails} -body {
    line_bench::scale_wires [string map {dll_delay_stage other_cell} $line_text] 2
} -returnCodes error -match glob -result {no wire load found in dll_delay_stage}

test scale-garbled-value {a wire load that is not a number fails} -body {
    line_bench::scale_wires [string map {{Cws0 s0 vss 1.5f} {Cws0 s0 vss 1.5.5f}} $line_text] 2
} -returnCodes error -match glob -result {wire load value*}

# ----------------------------------------------------------------------------
# Includes
# ----------------------------------------------------------------------------

test flatten-includes {a relative include is read from the including file's folder} -body {
    file mkdir [file join $scratch sub]
    makeFile "Cwtop top vss 0.3f" part.spice [file join $scratch sub]
    set top [makeFile "* top\n.include sub/part.spice\n.end" top.spice $scratch]
    line_bench::flatten $top
} -result "* top\nCwtop top vss 0.3f\n\n.end\n"

test flatten-missing {a missing include fails} -body {
    set top [makeFile ".include nowhere.spice" broken.spice $scratch]
    line_bench::flatten $top
} -returnCodes error -match glob -result {netlist*nowhere.spice is missing}

cleanupTests
if {$::tcltest::numTests(Failed) > 0} {
    exit 1
}
