# ----------------------------------------------------------------------------
# model.test: parameter fits and result readers of the model bench
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_fit.tcl]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] model-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# ---------------------------------------------------------------- fixtures

set fit_levels {0.5 0.8 0.6 1.2 1.0 1.3}

# Kinked curve written out here, apart from the library
proc kinked {levels ped slope knee bend} {
    set values {}
    foreach level $levels {
        set value [expr {$ped + $slope*($level - 0.9)}]
        if {$level < $knee} {
            set value [expr {$value + $bend*($knee - $level)}]
        }
        lappend values $value
    }
    return $values
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# One-pole response with a slew limit, sampled every 0.1 ns
proc response {before after tau rate start stop} {
    set times {}
    set values {}
    set value $before
    set step 0.1e-9
    for {set t 0.0} {$t < $stop} {set t [expr {$t + $step}]} {
        if {$t >= $start} {
            set change [expr {($after - $value)*(1 - exp(-$step/$tau))}]
            set limit [expr {$rate*$step}]
            if {$change > $limit} { set change $limit }
            if {$change < -$limit} { set change [expr {-$limit}] }
            set value [expr {$value + $change}]
        }
        lappend times $t
        lappend values $value
    }
    return [list $times $values]
}

# ---------------------------------------------------------------- pedestal

test model-1.1 {kinked curve with its knee between fitted levels comes back} -body {
    set fit [modelfit::pedestal $fit_levels [kinked $fit_levels 0.4e-3 1.2e-3 0.73 -2.5e-3]]
    list [near [dict get $fit ped_0v9] 0.4e-3 1e-9] [near [dict get $fit slope] 1.2e-3 1e-9] \
        [near [dict get $fit knee] 0.73 1e-6] [near [dict get $fit bend] -2.5e-3 1e-8] \
        [near [dict get $fit rms] 0 1e-9]
} -result {1 1 1 1 1}

test model-1.2 {knee high in the span, negative slope, positive bend} -body {
    set fit [modelfit::pedestal $fit_levels [kinked $fit_levels -0.3e-3 -0.8e-3 1.07 1.9e-3]]
    list [near [dict get $fit ped_0v9] -0.3e-3 1e-9] [near [dict get $fit slope] -0.8e-3 1e-9] \
        [near [dict get $fit knee] 1.07 1e-6] [near [dict get $fit bend] 1.9e-3 1e-8]
} -result {1 1 1 1}

test model-1.3 {the order of the levels does not matter} -body {
    set sorted [lsort -real $fit_levels]
    set one [modelfit::pedestal $fit_levels [kinked $fit_levels 0.4e-3 1.2e-3 0.73 -2.5e-3]]
    set two [modelfit::pedestal $sorted [kinked $sorted 0.4e-3 1.2e-3 0.73 -2.5e-3]]
    list [near [dict get $one knee] [dict get $two knee] 1e-9] \
        [near [dict get $one bend] [dict get $two bend] 1e-12]
} -result {1 1}

test model-1.4 {the fitted curve reproduces unfitted levels} -body {
    set fit [modelfit::pedestal $fit_levels [kinked $fit_levels 0.4e-3 1.2e-3 0.73 -2.5e-3]]
    set errors {}
    foreach level {0.55 0.7 0.9 1.1} expected [kinked {0.55 0.7 0.9 1.1} 0.4e-3 1.2e-3 0.73 -2.5e-3] {
        lappend errors [near [modelfit::pedestal_at $fit $level] $expected 1e-9]
    }
    set errors
} -result {1 1 1 1}

test model-1.5 {noisy curve: the residual is reported} -body {
    set values [kinked $fit_levels 0.4e-3 1.2e-3 0.73 -2.5e-3]
    lset values 3 [expr {[lindex $values 3] + 50e-6}]
    set fit [modelfit::pedestal $fit_levels $values]
    expr {[dict get $fit rms] > 1e-6 && [dict get $fit rms] < 50e-6}
} -result 1

test model-1.6 {too few levels fail} -body {
    modelfit::pedestal {0.5 0.9 1.3} {0 0 0}
} -returnCodes error -match glob -result {levels needs at least 5 values*}

test model-1.7 {a garbled value fails} -body {
    modelfit::pedestal $fit_levels {0 0 nan 0 0 0}
} -returnCodes error -match glob -result {*non-number*}

test model-1.8 {a level given twice fails} -body {
    modelfit::pedestal {0.5 0.6 0.6 1.0 1.3} {0 0 0 0 0}
} -returnCodes error -match glob -result {*appears twice*}

# ---------------------------------------------------------------- buffer

test model-2.1 {gain and offset come back} -body {
    set inputs {0.5 0.6 0.8 1.0 1.2 1.3}
    set outputs {}
    foreach input $inputs { lappend outputs [expr {0.99985*$input + 2.3e-3}] }
    set fit [modelfit::line $inputs $outputs]
    list [near [dict get $fit gain] 0.99985 1e-9] [near [dict get $fit offset] 2.3e-3 1e-9]
} -result {1 1}

test model-2.2 {negative offset, inputs in falling order} -body {
    set inputs {1.3 1.0 0.5}
    set outputs {}
    foreach input $inputs { lappend outputs [expr {1.0002*$input - 1.7e-3}] }
    set fit [modelfit::line $inputs $outputs]
    list [near [dict get $fit gain] 1.0002 1e-9] [near [dict get $fit offset] -1.7e-3 1e-9]
} -result {1 1}

test model-2.3 {rising step: time constant and slew rate come back} -body {
    lassign [response 0.5 1.3 8e-9 12e6 100e-9 600e-9] times values
    set tau [modelfit::step_tau $times $values 100e-9 0.5 1.3]
    set rate [modelfit::slew $times $values 100e-9 0.5 1.3]
    list [near $rate 12e6 0.12e6] [expr {$tau > 8e-9}]
} -result {1 1}

test model-2.4 {small step in both directions gives the pole} -body {
    lassign [response 0.9 0.91 8e-9 12e6 100e-9 300e-9] times values
    set up [modelfit::step_tau $times $values 100e-9 0.9 0.91]
    lassign [response 0.91 0.9 5e-9 12e6 100e-9 300e-9] times values
    set down [modelfit::step_tau $times $values 100e-9 0.91 0.9]
    list [near $up 8e-9 0.1e-9] [near $down 5e-9 0.1e-9]
} -result {1 1}

test model-2.5 {falling slew is a positive rate} -body {
    lassign [response 1.3 0.5 8e-9 15e6 100e-9 600e-9] times values
    near [modelfit::slew $times $values 100e-9 1.3 0.5] 15e6 0.15e6
} -result 1

test model-2.6 {a record that never crosses fails} -body {
    lassign [response 0.9 0.9 8e-9 12e6 100e-9 300e-9] times values
    modelfit::step_tau $times $values 100e-9 0.9 0.91
} -returnCodes error -match glob -result {no crossing*}

test model-2.7 {droop rate of a straight record} -body {
    set times {0 1e-6 2e-6 3e-6}
    set values {0.9 0.89995 0.8999 0.89985}
    near [modelfit::rate $times $values 0.5e-6 2.5e-6] -50.0 1e-6
} -result 1

# ---------------------------------------------------------------- results

test model-3.1 {a missing record fails} -body {
    tester::read_record [file join $scratch none.txt] {v(hold)}
} -returnCodes error -match glob -result {*missing*}

test model-3.2 {a garbled record fails} -setup {
    set path [makeFile "time v(hold)\n0 0.9\n1e-9 0.9x\n2e-9 0.9\n" garbled.txt]
} -body {
    tester::read_record $path {v(hold)}
} -returnCodes error -match glob -result {*bad value*}

# ---------------------------------------------------------------- bench

test model-4.1 {the bench fails without its simulation inputs} -body {
    set env_saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    set code [catch {exec tclsh [file join $root scripts model.tcl] 2>@1} message]
    array set ::env $env_saved
    list $code [string match "*SIGNOFF_HEADER is not set*" $message]
} -result {1 1}

test model-4.2 {the bench fails on a garbled netlist} -setup {
    set header  [makeFile "* header\n.param vdd=1.8\n.param avdd=3.3\n" header.spice]
    set netlist [makeFile "this is no netlist\n" netlist.spice]
    set folder  [makeDirectory run]
} -body {
    set env_saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_NETLIST) $netlist
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 1.8
    set code [catch {exec tclsh [file join $root scripts model.tcl] 2>@1} message]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    array set ::env $env_saved
    list $code [string match "*held_error_mv*" $message]
} -result {1 0}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
puts "$passed passed, $failed failed"
if {$failed > 0} {
    exit 1
}
