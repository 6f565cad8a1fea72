# ----------------------------------------------------------------------------
# prodtest.test: tester timing, readings and sequencer edge count
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts tester.tcl]

set scratch [makeDirectory prodtest_scratch]

# Synthetic ATEST record around a hold edge at 10 us: tracks 0.9 V, steps by
# the pedestal at the edge, then droops so that the late reading is the droop
# below the held one, and jumps back to the input at exactly 20 us.
proc synthetic {pedestal droop {vin 0.9} {edge 10e-6}} {
    set times {}
    set values {}
    set rate [expr {$droop/($tester::late_delay - $tester::held_delay)}]
    for {set k 0} {$k <= 3200} {incr k} {
        set t [expr {$k*10e-9}]
        set after [expr {$t - $edge}]
        if {$after < 0 || $after >= $tester::hold_time} {
            set v $vin
        } else {
            set v [expr {$vin + $pedestal - $rate*($after - $tester::held_delay)}]
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

proc write_record {name lines} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel [join $lines "\n"]
    close $channel
    return $path
}

# Clock with falling edges at 250 ns + k 500 ns.
proc falls {count} {
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [expr {250e-9 + $k*500e-9}]
    }
    return $result
}

# ---------------------------------------------------------------- readings

test prodtest-1.1 {synthetic record gives 2.00 mV pedestal and 0.30 mV droop} -body {
    lassign [synthetic 2e-3 0.3e-3] times values
    set result [tester::readings $times $values 10e-6]
    list [format %.2f [dict get $result pedestal_mv]] [format %.2f [dict get $result droop_mv]] \
         [expr {abs(abs([dict get $result droop_mv]) - 0.30) <= 0.01}]
} -result {2.00 -0.30 1}

test prodtest-1.2 {opposite signs come back with their own signs} -body {
    lassign [synthetic -1.5e-3 -0.7e-3] times values
    set result [tester::readings $times $values 10e-6]
    list [format %.2f [dict get $result pedestal_mv]] [format %.2f [dict get $result droop_mv]]
} -result {-1.50 0.70}

test prodtest-1.3 {the late window lies inside the 20 us hold} -body {
    set window [tester::windows 10e-6]
    list [expr {[dict get $window late] < 10e-6 + $tester::hold_time}] \
         [expr {[dict get $window held] > 10e-6}] [expr {[dict get $window tracked] < 10e-6}]
} -result {1 1 1}

test prodtest-1.4 {reading late at 20.15 us lands in track and gives a wrong droop} -body {
    lassign [synthetic 2e-3 0.3e-3] times values
    set result [tester::readings $times $values 10e-6 20.15e-6]
    list [format %.2f [dict get $result droop_mv]] [expr {abs([dict get $result droop_mv] - 0.30) > 1}]
} -result {-2.00 1}

test prodtest-1.5 {a reading outside the record fails} -body {
    lassign [synthetic 2e-3 0.3e-3] times values
    tester::readings $times $values 20e-6
} -returnCodes error -match glob -result {no reading at 39.9 us*}

# ---------------------------------------------------------------- tracked level

test prodtest-2.1 {a tracked level 9 mV from the input passes, both signs} -body {
    list [format %.1f [expr {[tester::check_tracked 0.909 0.9 ATEST]*1e3}]] \
         [format %.1f [expr {[tester::check_tracked 0.891 0.9 ATEST]*1e3}]]
} -result {9.0 -9.0}

test prodtest-2.2 {a tracked level 11 mV above the input fails} -body {
    tester::check_tracked 0.911 0.9 ATEST
} -returnCodes error -match glob -result {ATEST tracked 0.9110 V against 0.9000 V input, 11.0 mV off}

test prodtest-2.3 {a tracked level 11 mV below the input fails} -body {
    tester::check_tracked 1.289 1.3 ATEST
} -returnCodes error -match glob -result {*-11.0 mV off}

# ---------------------------------------------------------------- proof of hold

# Input steps by 100 mV at hold edge + 19.92 us. Held output moves 0.2 mV;
# tracked output follows the input.
proc step_record {follow} {
    set times {}
    set vin {}
    set out {}
    for {set k 0} {$k <= 3200} {incr k} {
        set t [expr {$k*10e-9}]
        set step [expr {$t >= 29.92e-6 ? 0.1 : 0.0}]
        lappend times $t
        lappend vin [expr {0.9 + $step}]
        lappend out [expr {0.902 + ($follow ? $step : 0.0002*$step/0.1)}]
    }
    return [list $times $vin $out]
}

test prodtest-3.1 {a held output passes the proof} -body {
    lassign [step_record 0] times vin out
    set result [tester::check_held $times $vin $out 10e-6 ATEST]
    list [format %.1f [dict get $result input_mv]] [format %.2f [dict get $result output_mv]]
} -result {100.0 0.20}

test prodtest-3.2 {a tracking output fails the proof} -body {
    lassign [step_record 1] times vin out
    tester::check_held $times $vin $out 10e-6 ATEST
} -returnCodes error -match glob -result {ATEST: holdcheck: output moved by 100.000 mV*}

test prodtest-3.3 {no input step proves nothing} -body {
    lassign [synthetic 2e-3 0.3e-3] times values
    tester::check_held $times [lrepeat [llength $times] 0.9] $values 10e-6 ATEST
} -returnCodes error -match glob -result {ATEST: holdcheck: input moved by 0.000 mV*}

# ---------------------------------------------------------------- records

test prodtest-4.1 {a written record reads back} -body {
    set path [write_record good.txt [list \
        " time v(sample) v(atest)" \
        " 0.0e+00 0.0 0.90" \
        " 1.0e-06 1.8 0.91" \
        " 2.0e-06 0.0 0.92"]]
    set record [tester::read_record $path {v(atest) v(sample)}]
    list [dict get $record time] [dict get $record v(atest)] [dict get $record v(sample)]
} -result {{0.0e+00 1.0e-06 2.0e-06} {0.90 0.91 0.92} {0.0 1.8 0.0}}

test prodtest-4.2 {a missing record fails} -body {
    tester::read_record [file join $scratch absent.txt] {v(atest)}
} -returnCodes error -match glob -result {record * is missing}

test prodtest-4.3 {a missing column fails} -body {
    set path [write_record nocolumn.txt [list " time v(sample)" " 0 0" " 1e-6 1.8"]]
    tester::read_record $path {v(atest)}
} -returnCodes error -match glob -result {record * has no column v(atest)}

test prodtest-4.4 {a garbled value fails} -body {
    set path [write_record garbled.txt [list " time v(atest)" " 0 0.9" " 1e-6 volts"]]
    tester::read_record $path {v(atest)}
} -returnCodes error -match glob -result {record * line 3: bad value "volts"}

test prodtest-4.5 {a truncated line fails} -body {
    set path [write_record short.txt [list " time v(sample) v(atest)" " 0 0 0.9" " 1e-6 1.8"]]
    tester::read_record $path {v(atest)}
} -returnCodes error -match glob -result {record * line 3 has 2 fields, not 3}

test prodtest-4.6 {an empty record fails} -body {
    set path [write_record empty.txt {}]
    tester::read_record $path {v(atest)}
} -returnCodes error -match glob -result {record * has no data}

# ---------------------------------------------------------------- edges and timing

test prodtest-5.1 {crossings interpolate and keep their direction} -body {
    set times {0 1 2 3 4}
    set values {0 2 2 0 0}
    list [tester::crossings $times $values 1 rise] [tester::crossings $times $values 1 fall]
} -result {0.5 2.5}

test prodtest-5.2 {TEST_EN 125 ns ahead of an edge: hold edge is the twelfth} -body {
    set edges [falls 40]
    set hold [tester::test_hold_edge $edges [expr {2.25e-6 - 125e-9}]]
    format %.3f [expr {$hold*1e6}]
} -result 7.750

test prodtest-5.3 {TEST_EN 50 ns ahead of an edge breaks the set-up} -body {
    tester::test_hold_edge [falls 40] [expr {2.25e-6 - 50e-9}]
} -returnCodes error -match glob -result {TEST_EN leads the capturing SAMPLE edge by 50.0 ns, under the 100 ns set-up}

test prodtest-5.4 {TEST_EN 50 ns after an edge is inside the removal window} -body {
    tester::test_hold_edge [falls 40] [expr {1.75e-6 + 50e-9}]
} -returnCodes error -match glob -result {TEST_EN rises 50.0 ns after a SAMPLE edge*}

test prodtest-5.5 {a record too short for the hold edge fails} -body {
    tester::test_hold_edge [falls 8] 100e-9
} -returnCodes error -result {record ends before falling SAMPLE edge 12 after TEST_EN}

test prodtest-5.6 {normal-mode hold edge is the one before 20 us of low SAMPLE} -body {
    set rises {0 0.5e-6 1.0e-6 21.25e-6 21.75e-6}
    set falls {0.25e-6 0.75e-6 1.25e-6 21.5e-6}
    format %.3f [expr {[tester::normal_hold_edge $rises $falls]*1e6}]
} -result 1.250

test prodtest-5.7 {a clock with no long hold fails} -body {
    tester::normal_hold_edge {0 0.5e-6 1.0e-6} {0.25e-6 0.75e-6 1.25e-6}
} -returnCodes error -match glob -result {SAMPLE*}

# ---------------------------------------------------------------- sequencer RTL

# Run the RTL in Icarus: TEST_EN rises 125 ns before a falling SAMPLE edge,
# and the bench prints every falling SAMPLE edge and every SEQ_TRACK edge.
proc icarus_edges {lead} {
    set bench [file join $::scratch sequencer_edges.sv]
    set channel [open $bench w]
    puts $channel "`timescale 1ns/1ps
module sequencer_edges;
  logic sample = 1'b1, test_en = 1'b0;
  logic test_mode, seq_track;
  sequencer dut (.sample, .test_en, .test_mode, .seq_track);
  always #250 sample = ~sample;
  initial begin
    #(1250.0 + 500.0*3 - $lead) test_en = 1'b1;
    #60000 \$finish;
  end
  always @(negedge sample) \$display(\"fall %f\", \$realtime);
  always @(test_en) \$display(\"test_en %b %f\", test_en, \$realtime);
  always @(seq_track) \$display(\"seq_track %b %f\", seq_track, \$realtime);
  always @(test_mode) \$display(\"test_mode %b %f\", test_mode, \$realtime);
endmodule"
    close $channel
    set binary [file join $::scratch sequencer_edges.vvp]
    exec iverilog -g2012 -s sequencer_edges -o $binary $bench [file join $::root rtl sequencer.sv]
    set log [exec vvp -n $binary]
    set result [dict create falls {} track {} mode {} enable {}]
    foreach line [split $log "\n"] {
        switch -regexp -matchvar match -- $line {
            {^fall (\S+)}          { dict lappend result falls [expr {[lindex $match 1]*1e-9}] }
            {^test_en 1 (\S+)}     { dict lappend result enable [expr {[lindex $match 1]*1e-9}] }
            {^seq_track (\S) (\S+)} { dict lappend result track [lindex $match 1] [expr {[lindex $match 2]*1e-9}] }
            {^test_mode (\S) (\S+)} { dict lappend result mode [lindex $match 1] [expr {[lindex $match 2]*1e-9}] }
        }
    }
    return $result
}

test prodtest-6.1 {the RTL drops SEQ_TRACK on the edge the tester counts to} -body {
    set run [icarus_edges 125]
    set enable [lindex [dict get $run enable] 0]
    set expected [tester::test_hold_edge [dict get $run falls] $enable]
    set first_fall {}
    foreach {value t} [dict get $run track] {
        if {$value eq "0" && $t > $enable} {
            set first_fall $t
            break
        }
    }
    format %.1f [expr {($first_fall - $expected)*1e9}]
} -result 0.0

test prodtest-6.2 {the RTL tracks 8 clocks and holds 40} -body {
    set run [icarus_edges 125]
    set enable [lindex [dict get $run enable] 0]
    set rises {}
    set lows {}
    foreach {value t} [dict get $run track] {
        if {$t <= $enable} continue
        if {$value eq "1"} { lappend rises $t } elseif {$value eq "0"} { lappend lows $t }
    }
    list [expr {round(([lindex $lows 0] - [lindex $rises 0])/500e-9)}] \
         [expr {round(([lindex $rises 1] - [lindex $lows 0])/500e-9)}] \
         [expr {round(([lindex $lows 1] - [lindex $rises 1])/500e-9)}] \
         [lindex [dict get $run mode] end-1]
} -result {8 40 8 1}

test prodtest-6.3 {TEST_EN 350 ns ahead of an edge gives the same count} -body {
    set run [icarus_edges 350]
    set enable [lindex [dict get $run enable] 0]
    set expected [tester::test_hold_edge [dict get $run falls] $enable]
    foreach {value t} [dict get $run track] {
        if {$value eq "0" && $t > $enable} {
            return [format %.1f [expr {($t - $expected)*1e9}]]
        }
    }
    return none
} -result 0.0

# ---------------------------------------------------------------- summary

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
if {$failed > 0} {
    exit 1
}
