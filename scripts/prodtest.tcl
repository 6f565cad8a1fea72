# ----------------------------------------------------------------------------
# prodtest.tcl: tester procedure on transistors against normal mode
# ----------------------------------------------------------------------------

set root [pwd]
source [file join $root scripts tester.tcl]
source [file join $root scripts deck.tcl]

proc fail {message} {
    puts stderr "prodtest: $message"
    exit 1
}

# ---------------------------------------------------------------- inputs

if {[catch {deck::inputs} inputs]} {
    fail $inputs
}
lassign $inputs header netlist folder
set template [file join $root benches prodtest.sp]
set macro    [file join $root benches macro.inc]
set rtl     [file join $root rtl sequencer.sv]
set vvp     [file join $root build rtl sequencer.vvp]

foreach path [list $header $netlist $template $macro $rtl $vvp] {
    if {![file readable $path]} {
        fail "$path is missing"
    }
}
if {[file mtime $vvp] < [file mtime $rtl]} {
    fail "$vvp is older than $rtl"
}

# DVDD sets the logic thresholds of the tester
if {[catch {deck::dvdd $header} vdd]} {
    fail $vdd
}
set threshold [expr {$vdd/2.0}]

# ---------------------------------------------------------------- stimulus

# The normal-mode reference comes first: SAMPLE clocks, then stays low for one
# 20 us hold. The clock then restarts, and TEST_EN rises 125 ns before a
# falling SAMPLE edge, which captures it. Each hold ends with a 200 mV input
# step after the late reading, to prove the hold.
set period      $tester::period
set edge        200e-12
set warm_cycles 6
set normal_hold [expr {($warm_cycles - 1)*$period + $period/2}]
set restart     [expr {$normal_hold + $tester::hold_time}]
set capture     [expr {$restart + 2*$period + $period/2}]
set test_en_at  [expr {$capture - 125e-9}]
set test_hold   [expr {$capture + ($tester::hold_edge - 1)*$period}]
set step_lead   20e-9
set step_edge   5e-9
set stop        [expr {$test_hold + $tester::hold_time + 200e-9}]

proc sample_pwl {} {
    global period edge warm_cycles normal_hold restart stop vdd
    set points [list 0 0]
    set rises {}
    for {set k 0} {$k < $warm_cycles} {incr k} {
        lappend rises [expr {$k*$period}]
    }
    for {set t $restart} {$t < $stop} {set t [expr {$t + $period}]} {
        lappend rises $t
    }
    foreach rise $rises {
        set fall [expr {$rise + $period/2}]
        lappend points [expr {$rise + 1e-12}] 0 [expr {$rise + $edge}] $vdd \
            $fall $vdd [expr {$fall + $edge}] 0
    }
    return $points
}

proc vin_pwl {level} {
    global normal_hold test_hold step_lead step_edge period
    set up1 [expr {$normal_hold + $tester::late_delay + $step_lead}]
    set down1 [expr {$normal_hold + $tester::hold_time + $period/10}]
    set up2 [expr {$test_hold + $tester::late_delay + $step_lead}]
    # 200 mV: the hold check asks for at least 100 mV at the VIN node, and
    # the leakage drop across the 100 ohm source comes off a 100 mV step
    set high [expr {$level + 0.2}]
    return [list 0 $level $up1 $level [expr {$up1 + $step_edge}] $high \
                $down1 $high [expr {$down1 + $step_edge}] $level \
                $up2 $level [expr {$up2 + $step_edge}] $high]
}

# ---------------------------------------------------------------- deck

proc write_deck {level path record} {
    global header netlist template vvp edge test_en_at stop
    set map [list \
        @LEVEL@      $level \
        @HEADER@     $header \
        @NETLIST@    $netlist \
        @VIN@        [deck::wrap [vin_pwl $level]] \
        @SAMPLE@     [deck::wrap [sample_pwl]] \
        @TEST_EN@    [format %.9g $test_en_at] \
        @TEST_EN_UP@ [format %.9g [expr {$test_en_at + $edge}]] \
        @VVP@        $vvp \
        @STOP@       [format %.9g $stop] \
        @RECORD@     $record]
    if {[catch {deck::fill $template $path $map} message]} {
        fail $message
    }
}

# ---------------------------------------------------------------- runs

proc simulate {deck log} {
    if {[catch {deck::simulate $::root $deck $log} message]} {
        fail $message
    }
}

proc measure {level record_path} {
    global threshold
    set names {v(sample) v(test_en) v(vin) v(vout) v(atest)}
    set record [tester::read_record $record_path $names]
    set times  [dict get $record time]
    set sample [dict get $record v(sample)]
    set vin    [dict get $record v(vin)]
    set vout   [dict get $record v(vout)]
    set atest  [dict get $record v(atest)]

    # hold edges, from SAMPLE and TEST_EN alone
    set rises [tester::crossings $times $sample $threshold rise]
    set falls [tester::crossings $times $sample $threshold fall]
    set enable [tester::crossings $times [dict get $record v(test_en)] $threshold rise]
    if {[llength $enable] != 1} {
        error "TEST_EN rises [llength $enable] times in the record"
    }
    set normal_edge [tester::normal_hold_edge $rises $falls]
    set test_edge   [tester::test_hold_edge $falls [lindex $enable 0]]

    # readings, checks and proof of hold
    set normal [tester::readings $times $vout $normal_edge]
    set test   [tester::readings $times $atest $test_edge]
    set vin_normal [tester::value_at $times $vin [dict get [tester::windows $normal_edge] tracked]]
    set vin_test   [tester::value_at $times $vin [dict get [tester::windows $test_edge] tracked]]
    dict set normal track_error [tester::check_tracked [dict get $normal tracked] $vin_normal \
                                     "VOUT in normal mode at $level V"]
    dict set test track_error [tester::check_tracked [dict get $test tracked] $vin_test \
                                   "ATEST in test mode at $level V"]
    tester::check_held $times $vin $vout $normal_edge "VOUT in normal mode at $level V"
    tester::check_held $times $vin $atest $test_edge "ATEST in test mode at $level V"
    return [list $normal $test $normal_edge $test_edge]
}

set results {}
set started [clock milliseconds]
foreach level {0.5 0.9 1.3} {
    set name [string map {. v} $level]
    set deck   [file join $folder prodtest_$name.sp]
    set log    [file join $folder prodtest_$name.log]
    set record [file join $folder prodtest_$name.txt]
    file delete -force $record
    write_deck $level $deck $record
    simulate $deck $log
    if {[catch {measure $level $record} result]} {
        fail "$level V: $result"
    }
    lappend results $level $result
}

# ---------------------------------------------------------------- figures

foreach {level result} $results {
    lassign $result normal test normal_edge test_edge
    set pedestal_diff [expr {abs([dict get $test pedestal_mv] - [dict get $normal pedestal_mv])}]
    set droop_diff    [expr {abs([dict get $test droop_mv] - [dict get $normal droop_mv])}]
    puts [format "level_v = %.2f" $level]
    puts [format "test_hold_edge_us = %.6f" [expr {$test_edge*1e6}]]
    puts [format "normal_hold_edge_us = %.6f" [expr {$normal_edge*1e6}]]
    foreach {mode values} [list test $test normal $normal] {
        foreach key {tracked held late} {
            puts [format "%s_%s_v = %.7f" $mode $key [dict get $values $key]]
        }
        puts [format "%s_track_error_mv = %.4f" $mode [expr {[dict get $values track_error]*1e3}]]
        puts [format "%s_pedestal_signed_mv = %.4f" $mode [dict get $values pedestal_mv]]
        puts [format "%s_droop_signed_mv = %.4f" $mode [dict get $values droop_mv]]
    }
    puts [format "pedestal_diff_mv = %.4f" $pedestal_diff]
    puts [format "droop_diff_mv = %.4f" $droop_diff]
}
puts [format "prodtest_run_s = %.1f" [expr {([clock milliseconds] - $started)/1000.0}]]
