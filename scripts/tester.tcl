# ----------------------------------------------------------------------------
# tester.tcl: production-test timing, readings and hold proof
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] holdcheck.tcl]

namespace eval tester {
    # sequencer timing, all in seconds
    variable setup          100e-9
    variable period         500e-9
    variable hold_edge      12
    variable hold_time      20e-6

    # reading windows after the hold edge
    variable tracked_lead   50e-9
    variable held_delay     1e-6
    variable late_delay     19.9e-6
    variable proof_end      19.99e-6

    # limits
    variable track_limit    10e-3
}

# ---------------------------------------------------------------- record

# Read a wrdata file written with wr_singlescale and wr_vecnames, and return a
# dict of columns keyed by vector name, with the time axis under "time".
proc tester::read_record {path names} {
    if {![file readable $path]} {
        error "record $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 3} {
        error "record $path has no data"
    }
    set header [string tolower [lindex $lines 0]]
    set columns {}
    foreach name $names {
        set index [lsearch -exact $header [string tolower $name]]
        if {$index < 0} {
            error "record $path has no column $name"
        }
        lappend columns $index
    }

    set times {}
    foreach name $names {
        set column($name) {}
    }
    set row 1
    set width [llength $header]
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != $width} {
            error "record $path line $row has [llength $line] fields, not $width"
        }
        set time [lindex $line 0]
        if {![string is double -strict $time]} {
            error "record $path line $row: bad time \"$time\""
        }
        if {[llength $times] && $time < [lindex $times end]} {
            error "record $path line $row: time runs backwards"
        }
        lappend times $time
        foreach name $names index $columns {
            set value [lindex $line $index]
            if {![string is double -strict $value]} {
                error "record $path line $row: bad value \"$value\""
            }
            lappend column($name) $value
        }
    }

    set record [dict create time $times]
    foreach name $names {
        dict set record $name $column($name)
    }
    return $record
}

# Linear interpolation of a column at time t, which must lie in the record.
proc tester::value_at {times values t} {
    set count [llength $times]
    if {$count < 2 || $count != [llength $values]} {
        error "record has [llength $times] times and [llength $values] values"
    }
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error [format "no reading at %.4g us: record spans %.4g to %.4g us" \
                   [expr {$t*1e6}] [expr {[lindex $times 0]*1e6}] \
                   [expr {[lindex $times end]*1e6}]]
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0)*($t - $t0)/($t1 - $t0)}]
}

# Times at which a column crosses level in one direction (rise or fall).
proc tester::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    set result {}
    set previous_time {}
    foreach t $times v $values {
        if {$previous_time ne {}} {
            set up   [expr {$previous_value < $level && $v >= $level}]
            set down [expr {$previous_value > $level && $v <= $level}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                lappend result [expr {$previous_time + double($level - $previous_value) \
                    *($t - $previous_time)/($v - $previous_value)}]
            }
        }
        set previous_time $t
        set previous_value $v
    }
    return $result
}

# ---------------------------------------------------------------- timing

# Test-mode hold edge: the falling SAMPLE edge that captures TEST_EN must come
# at least the set-up time after it, and SEQ_TRACK falls on the twelfth
# falling edge counted from that one.
proc tester::test_hold_edge {sample_falls test_en_rise} {
    variable setup
    variable period
    variable hold_edge
    set after {}
    foreach t $sample_falls {
        if {$t > $test_en_rise} {
            lappend after $t
        }
    }
    if {![llength $after]} {
        error "no falling SAMPLE edge after TEST_EN"
    }
    set first [lindex $after 0]
    if {$first - $test_en_rise < $setup} {
        error [format "TEST_EN leads the capturing SAMPLE edge by %.1f ns, under the %.0f ns set-up" \
                   [expr {($first - $test_en_rise)*1e9}] [expr {$setup*1e9}]]
    }
    if {$test_en_rise - ($first - $period) < $setup} {
        error [format "TEST_EN rises %.1f ns after a SAMPLE edge, inside the %.0f ns removal window" \
                   [expr {($test_en_rise - $first + $period)*1e9}] [expr {$setup*1e9}]]
    }
    if {[llength $after] < $hold_edge} {
        error "record ends before falling SAMPLE edge $hold_edge after TEST_EN"
    }
    return [lindex $after [expr {$hold_edge - 1}]]
}

# Normal-mode hold edge: the first falling SAMPLE edge that is followed by a
# whole hold time with no rising edge.
proc tester::normal_hold_edge {sample_rises sample_falls} {
    variable hold_time
    foreach fall $sample_falls {
        set next {}
        foreach rise $sample_rises {
            if {$rise > $fall} {
                set next $rise
                break
            }
        }
        if {$next eq {} || $next - $fall >= $hold_time - 1e-9} {
            if {$next eq {}} {
                error "SAMPLE never rises after the long hold starting at [expr {$fall*1e6}] us"
            }
            return $fall
        }
    }
    error "SAMPLE has no hold of [expr {$hold_time*1e6}] us"
}

# Reading times after a hold edge.
proc tester::windows {hold_edge_time {late_delay {}}} {
    variable tracked_lead
    variable held_delay
    if {$late_delay eq {}} {
        set late_delay $tester::late_delay
    }
    return [dict create \
        tracked [expr {$hold_edge_time - $tracked_lead}] \
        held    [expr {$hold_edge_time + $held_delay}] \
        late    [expr {$hold_edge_time + $late_delay}]]
}

# ---------------------------------------------------------------- readings

# Readings, pedestal and droop (mV) of one output column after a hold edge.
proc tester::readings {times values hold_edge_time {late_delay {}}} {
    set window [windows $hold_edge_time $late_delay]
    set result {}
    foreach name {tracked held late} {
        dict set result $name [value_at $times $values [dict get $window $name]]
    }
    dict set result pedestal_mv [expr {([dict get $result held] - [dict get $result tracked])*1e3}]
    dict set result droop_mv    [expr {([dict get $result late] - [dict get $result held])*1e3}]
    return $result
}

# The tracked level must be within the limit of the input.
proc tester::check_tracked {tracked vin what} {
    variable track_limit
    set error [expr {$tracked - $vin}]
    if {abs($error) > $track_limit} {
        error [format "%s tracked %.4f V against %.4f V input, %.1f mV off" \
                   $what $tracked $vin [expr {$error*1e3}]]
    }
    return $error
}

# Proof of hold: between the late reading and the end of the hold the input
# must move by at least 100 mV while the output stays within 1 mV.
proc tester::check_held {times vin out hold_edge_time what} {
    variable late_delay
    variable proof_end
    return [check_window $times $vin $out [expr {$hold_edge_time + $late_delay}] \
                [expr {$hold_edge_time + $proof_end}] $what]
}

# Hold proof over the window from start to stop of a record.
proc tester::check_window {times vin out start stop what} {
    set inputs  [list [value_at $times $vin $start]]
    set outputs [list [value_at $times $out $start]]
    foreach t $times v $vin o $out {
        if {$t > $start && $t < $stop} {
            lappend inputs $v
            lappend outputs $o
        }
    }
    lappend inputs  [value_at $times $vin $stop]
    lappend outputs [value_at $times $out $stop]
    if {[catch {holdcheck::require $inputs $outputs} result]} {
        error "$what: $result"
    }
    return $result
}
