# ----------------------------------------------------------------------------
# flow.test: slack and routing violations read from reports
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow reports.tcl]

proc case {name} {
    return [flow::read_text [file join $::root tests cases $name]]
}

# ---------------------------------------------------------------- timing

# The slow and fast reports are cut from one routed run. The violated report
# is the fast one with the external input delay and the hold time raised by
# hand, so that both slacks are negative.
test flow-1.1 {slow corner gives its setup and hold slack} -body {
    flow::corner_slacks [case flow_timing_slow.rpt]
} -result {setup 99.9357 hold 0.5329}

test flow-1.2 {fast corner gives its setup and hold slack} -body {
    flow::corner_slacks [case flow_timing_fast.rpt]
} -result {setup 99.7870 hold 0.1280}

test flow-1.3 {negative slacks keep their sign} -body {
    flow::corner_slacks [case flow_timing_violated.rpt]
} -result {setup -1.4630 hold -0.0312}

test flow-1.4 {a corner with no constrained path fails} -body {
    flow::corner_slacks [case flow_timing_unconstrained.rpt]
} -returnCodes error -result {worst max slack "INF" is not a number}

test flow-1.5 {a report cut short before the hold paths fails} -body {
    flow::corner_slacks [case flow_timing_truncated.rpt]
} -returnCodes error -result {no min path in the report}

test flow-1.6 {a report without a hold slack line fails} -body {
    flow::worst_slack "worst slack max 99.9357\nPath Type: max\nPath Type: min\n" min
} -returnCodes error -result {no worst min slack in the report}

test flow-1.7 {a garbled slack fails} -body {
    flow::corner_slacks [case flow_timing_garbled.rpt]
} -returnCodes error -result {worst min slack "0.53x9" is not a number}

test flow-1.8 {a slack without a reported path fails} -body {
    flow::worst_slack "worst slack max 99.9357\nworst slack min 0.5329\n" max
} -returnCodes error -result {no max path in the report}

test flow-1.9 {two worst lines of one kind fail} -body {
    flow::worst_slack "worst slack min 0.5329\nworst slack min 0.1280\nPath Type: min\n" min
} -returnCodes error -result {2 worst min slacks in the report}

test flow-1.10 {a missing report fails} -body {
    case flow_timing_absent.rpt
} -returnCodes error -match glob -result {*flow_timing_absent.rpt is missing}

# ---------------------------------------------------------------- corners

proc worst_of {kind names} {
    set values {}
    foreach name $names {
        lappend values [dict get [flow::corner_slacks [case $name]] $kind]
    }
    return [flow::worst $values]
}

test flow-2.1 {worst setup of two corners in both orders} -body {
    list [worst_of setup {flow_timing_slow.rpt flow_timing_fast.rpt}] \
         [worst_of setup {flow_timing_fast.rpt flow_timing_slow.rpt}]
} -result {99.7870 99.7870}

test flow-2.2 {worst hold of two corners in both orders} -body {
    list [worst_of hold {flow_timing_slow.rpt flow_timing_fast.rpt}] \
         [worst_of hold {flow_timing_fast.rpt flow_timing_slow.rpt}]
} -result {0.1280 0.1280}

test flow-2.3 {a negative slack wins in both orders} -body {
    list [worst_of hold {flow_timing_slow.rpt flow_timing_violated.rpt}] \
         [worst_of hold {flow_timing_violated.rpt flow_timing_slow.rpt}] \
         [worst_of setup {flow_timing_violated.rpt flow_timing_slow.rpt}]
} -result {-0.0312 -0.0312 -1.4630}

test flow-2.4 {no corner fails} -body {
    flow::worst {}
} -returnCodes error -result {no slack to compare}

# ---------------------------------------------------------------- routing

# The dirty pair comes from the same design stopped after two router
# iterations.
test flow-3.1 {clean route gives no violation} -body {
    flow::route_violations [case flow_route_clean_log.rpt] [case flow_route_clean_drc.rpt]
} -result 0

test flow-3.2 {the last iteration's count stands} -body {
    list [flow::logged_violations [case flow_route_dirty_log.rpt]] \
         [flow::route_violations [case flow_route_dirty_log.rpt] [case flow_route_dirty_drc.rpt]]
} -result {2 2}

test flow-3.3 {a log that disagrees with its report fails} -body {
    flow::route_violations [case flow_route_clean_log.rpt] [case flow_route_dirty_drc.rpt]
} -returnCodes error -result {router logged 0 violations but its report lists 2}

test flow-3.4 {a marker report cut short fails} -body {
    flow::reported_violations [case flow_route_garbled_drc.rpt]
} -returnCodes error -result {marker report unreadable: 2 entries, 1 boxes}

test flow-3.5 {a log without a count fails} -body {
    flow::logged_violations [case flow_timing_slow.rpt]
} -returnCodes error -result {no violation count in the router log}

test flow-3.6 {a garbled count fails} -body {
    flow::logged_violations "\[INFO DRT-0199\]   Number of violations = 1x."
} -returnCodes error -result {violation count "1x" is not a whole number}

# ---------------------------------------------------------------- summary

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
if {$failed > 0} {
    exit 1
}
