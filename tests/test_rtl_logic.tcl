# ============================================================================
# test_rtl_logic.tcl  -  unit tests of the logic bench's readers
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench logic.tcl]

set scratch [makeDirectory logic_scratch]

# ----------------------------------------------------------------------------
# Runner output
# ----------------------------------------------------------------------------

test cases-known {two failures among four cases are counted and named} -body {
    set text "DLL_RESULTS = /tmp/x\ncase a pass\ncase b FAIL: AssertionError: band 2 kept\n"
    append text "case c pass\ncase d FAIL: not run\n4 cases, 2 failed\n"
    set result [logic::parse_cases $text]
    list [dict get $result failed] [dict get $result total] [dict get $result order] \
        [dict get $result cases b] [dict get $result reasons b] [dict get $result cases c]
} -result {2 4 {a b c d} fail {AssertionError: band 2 kept} pass}

test cases-all-pass {no failure gives zero} -body {
    dict get [logic::parse_cases "case a pass\ncase b pass\n2 cases, 0 failed\n"] failed
} -result 0

test cases-order {a failure first or last is counted alike} -body {
    set first [logic::parse_cases "case a FAIL: x\ncase b pass\n2 cases, 1 failed\n"]
    set last [logic::parse_cases "case a pass\ncase b FAIL: x\n2 cases, 1 failed\n"]
    list [dict get $first failed] [dict get $first cases a] [dict get $last failed] \
        [dict get $last cases b]
} -result {1 fail 1 fail}

test cases-no-summary {output cut short fails} -body {
    logic::parse_cases "case a pass\ncase b FAIL: x\n"
} -returnCodes error -match glob -result {*no summary*}

test cases-lost-line {a summary with more cases than lines fails} -body {
    logic::parse_cases "case a pass\n2 cases, 0 failed\n"
} -returnCodes error -match glob -result {*summary says 2*}

test cases-wrong-count {a summary that hides a failure fails} -body {
    logic::parse_cases "case a FAIL: x\ncase b pass\n2 cases, 0 failed\n"
} -returnCodes error -match glob -result {*summary says*}

test cases-garbled {an unreadable case line fails} -body {
    logic::parse_cases "case a maybe\n1 cases, 0 failed\n"
} -returnCodes error -match glob -result {*unreadable*}

test cases-twice {a case reported twice fails} -body {
    logic::parse_cases "case a pass\ncase a pass\n2 cases, 0 failed\n"
} -returnCodes error -match glob -result {*twice*}

test cases-empty {no case at all fails} -body {
    logic::parse_cases "0 cases, 0 failed\n"
} -returnCodes error -match glob -result {*summary says 0*}

# ----------------------------------------------------------------------------
# Reset result
# ----------------------------------------------------------------------------

test unknown-none {a finished reset case with no unknown output gives zero} -body {
    logic::read_unknown [makeFile "complete 1\noutputs\n" none.txt $scratch]
} -result 0

test unknown-two {two unknown outputs give two} -body {
    logic::read_unknown [makeFile "complete 1\noutputs band reg_rdata\n" two.txt $scratch]
} -result 2

test unknown-incomplete {a reset case that stopped early fails} -body {
    logic::read_unknown [makeFile "complete 0\noutputs\n" stopped.txt $scratch]
} -returnCodes error -match glob -result {*stopped before its end*}

test unknown-missing {a missing file fails} -body {
    logic::read_unknown [file join $scratch absent.txt]
} -returnCodes error -match glob -result {*no reset result*}

test unknown-garbled {an unreadable line fails} -body {
    logic::read_unknown [makeFile "complete 1\nband x\n" garbled.txt $scratch]
} -returnCodes error -match glob -result {*unreadable line*}

test unknown-short {a file without its outputs line fails} -body {
    logic::read_unknown [makeFile "complete 1\n" short.txt $scratch]
} -returnCodes error -match glob -result {*lacks*}

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

removeDirectory logic_scratch
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
if {$failed > 0} {
    exit 1
}
