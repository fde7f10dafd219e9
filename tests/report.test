package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts report.tcl]

proc case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# flow_check.tcl output

test corner-1 {a report of the slow corner: the clock gate's hold is the worst} -body {
    report::corner [case flow_check_slow.log]
} -result {0.746571 0}

test corner-2 {setup worse than hold} -body {
    report::corner [case flow_check_setup_worse.log]
} -result {0.125 0}

test corner-3 {hold worse than setup} -body {
    report::corner [case flow_check_hold_worse.log]
} -result {0.125 0}

test corner-4 {a negative slack is returned, not refused} -body {
    report::corner [case flow_check_negative.log]
} -result {-0.25 0}

test corner-5 {routing and antenna violations add up} -body {
    report::corner [case flow_check_violations.log]
} -result {0.746571 5}

test corner-6 {a missing hold slack fails} -body {
    report::corner [case flow_check_no_hold.log]
} -returnCodes error -result {expected one line "hold_ns = ...", found 0}

test corner-7 {a garbled slack fails} -body {
    report::corner [case flow_check_garbled.log]
} -returnCodes error -match glob -result {hold_ns is not a finite number*}

test corner-8 {a slack printed twice fails} -body {
    report::corner [case flow_check_twice.log]
} -returnCodes error -result {expected one line "setup_ns = ...", found 2}

test corner-9 {no constrained path fails} -body {
    report::corner [case flow_check_unconstrained.log]
} -returnCodes error -match glob -result {setup_ns has no constrained path*}

test corner-10 {a fractional count fails} -body {
    report::corner [case flow_check_fractional.log]
} -returnCodes error -result {drc_violations is not a count: "1.5"}

test corner-11 {a report cut off before its figures fails} -body {
    report::corner [case flow_check_cut.log]
} -returnCodes error -match glob -result {expected one line "setup_ns = ...", found 0}

test corner-12 {an empty report fails} -body {
    report::corner ""
} -returnCodes error -match glob -result {expected one line*}

# testbench output

test logic-1 {a passing bench} -body {
    report::count [dict get [report::values [case logic_pass.log] failures] failures] failures
} -result 0

test logic-2 {a bench with failures} -body {
    report::count [dict get [report::values [case logic_failures.log] failures] failures] failures
} -result 2

test logic-3 {a bench that printed no figure fails} -body {
    report::values [case logic_no_figure.log] failures
} -returnCodes error -result {expected one line "failures = ...", found 0}

test logic-4 {a garbled figure fails} -body {
    report::count [dict get [report::values [case logic_garbled.log] failures] failures] failures
} -returnCodes error -result {failures is not a count: "x"}

test logic-5 {a count with a leading zero is decimal} -body {
    report::count 010 failures
} -result 10

cleanupTests
