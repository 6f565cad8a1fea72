# ----------------------------------------------------------------------------
# holdcheck.test: proof that a record was held
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts holdcheck.tcl]

proc held {input output} {
    dict get [holdcheck::verdict $input $output] held
}

# ---------------------------------------------------------------- known records

test holdcheck-1.1 {a held record passes} -body {
    set result [holdcheck::require {0.90 0.95 1.05 1.10} {0.9001 0.9003 0.9002 0.9001}]
    list [dict get $result held] [format %.3f [dict get $result input_mv]] \
         [format %.3f [dict get $result output_mv]] [dict get $result reason]
} -result {1 200.000 0.200 held}

test holdcheck-1.2 {a tracked record fails} -body {
    holdcheck::require {0.90 0.95 1.05 1.10} {0.8999 0.9499 1.0499 1.0999}
} -returnCodes error -match glob -result {holdcheck: output moved by 200.000 mV*so the record was tracked}

test holdcheck-1.3 {an input that moved by 50 mV proves nothing} -body {
    holdcheck::require {0.90 0.95} {0.9001 0.9001}
} -returnCodes error -match glob -result {holdcheck: input moved by 50.000 mV, less than 100 mV*}

test holdcheck-1.4 {the 100 mV and 1 mV bounds} -body {
    list [held {0.9 1.0} {0.5 0.5}] [held {0.9 0.9999} {0.5 0.5}] \
         [held {0.9 1.1} {0.5 0.500999}] [held {0.9 1.1} {0.5 0.501}]
} -result {1 0 1 0}

test holdcheck-1.5 {min and max or a whole record give the same verdict} -body {
    list [held {0.9 1.1} {0.9000 0.9004}] [held {0.9 1.0 1.1 1.05} {0.9000 0.9002 0.9004 0.9001}]
} -result {1 1}

# ---------------------------------------------------------------- both orders

test holdcheck-2.1 {input rising or falling} -body {
    list [held {0.9 1.1} {0.9 0.9002}] [held {1.1 0.9} {0.9 0.9002}]
} -result {1 1}

test holdcheck-2.2 {output moved up or down fails in either order} -body {
    list [held {0.9 1.1} {0.9 0.902}] [held {0.9 1.1} {0.902 0.9}]
} -result {0 0}

# Each value is within 1 mV of the first, but the whole spread is 1.1 mV.
test holdcheck-2.3 {the output spread is the worst over the window, either order} -body {
    list [held {0.9 1.1} {0.9000 0.9008 0.8997}] [held {0.9 1.1} {0.8997 0.9008 0.9000}] \
         [held {0.9 1.1} {0.9000 0.9005 0.8996}] [held {0.9 1.1} {0.8996 0.9005 0.9000}]
} -result {0 0 1 1}

test holdcheck-2.4 {the input spread is the worst over the window, either order} -body {
    list [held {0.90 0.96 0.84} {0.5 0.5}] [held {0.84 0.96 0.90} {0.5 0.5}] \
         [held {0.90 0.95 0.87} {0.5 0.5}] [held {0.87 0.95 0.90} {0.5 0.5}]
} -result {1 1 0 0}

# ---------------------------------------------------------------- garbled input

test holdcheck-3.1 {an empty output record fails} -body {
    holdcheck::verdict {0.9 1.1} {}
} -returnCodes error -result {holdcheck: the output record needs at least two values, got 0}

test holdcheck-3.2 {a single input value fails} -body {
    holdcheck::verdict {0.9} {0.5 0.5}
} -returnCodes error -result {holdcheck: the input record needs at least two values, got 1}

test holdcheck-3.3 {a non-number fails} -body {
    holdcheck::verdict {0.9 1.1} {0.5 volts}
} -returnCodes error -result {holdcheck: the output record holds a non-number: "volts"}

test holdcheck-3.4 {a NaN fails} -body {
    holdcheck::verdict {0.9 nan} {0.5 0.5}
} -returnCodes error -result {holdcheck: the input record holds a non-number: "nan"}

# ---------------------------------------------------------------- summary

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
if {$failed > 0} {
    exit 1
}
