# ----------------------------------------------------------------------------
# model_fit.tcl: parameter fits of the real-number model
# ----------------------------------------------------------------------------

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] tester.tcl]

namespace eval modelfit {
    # reference level of the pedestal line and grid of the knee search
    variable reference 0.9
    variable knee_step 0.5e-3
}

# ---------------------------------------------------------------- checks

proc modelfit::Numbers {name values {least 1}} {
    if {[llength $values] < $least} {
        error "$name needs at least $least values, got [llength $values]"
    }
    foreach value $values {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$name holds a non-number: \"$value\""
        }
    }
}

# ---------------------------------------------------------------- least squares

# Solve the normal equations of rows (each a list of basis values) against
# targets by Gaussian elimination with partial pivoting.
proc modelfit::least_squares {rows targets} {
    set size [llength [lindex $rows 0]]
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j <= $size} {incr j} {
            set matrix($i,$j) 0.0
        }
    }
    foreach row $rows target $targets {
        for {set i 0} {$i < $size} {incr i} {
            for {set j 0} {$j < $size} {incr j} {
                set matrix($i,$j) [expr {$matrix($i,$j) + [lindex $row $i]*[lindex $row $j]}]
            }
            set matrix($i,$size) [expr {$matrix($i,$size) + [lindex $row $i]*$target}]
        }
    }

    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set i $column} {$i < $size} {incr i} {
            if {abs($matrix($i,$column)) > abs($matrix($pivot,$column))} {
                set pivot $i
            }
        }
        if {abs($matrix($pivot,$column)) < 1e-30} {
            error "least squares: the basis is singular"
        }
        for {set j 0} {$j <= $size} {incr j} {
            set swap $matrix($column,$j)
            set matrix($column,$j) $matrix($pivot,$j)
            set matrix($pivot,$j) $swap
        }
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $column} continue
            set factor [expr {$matrix($i,$column)/$matrix($column,$column)}]
            for {set j $column} {$j <= $size} {incr j} {
                set matrix($i,$j) [expr {$matrix($i,$j) - $factor*$matrix($column,$j)}]
            }
        }
    }

    set result {}
    for {set i 0} {$i < $size} {incr i} {
        lappend result [expr {$matrix($i,$size)/$matrix($i,$i)}]
    }
    return $result
}

# ---------------------------------------------------------------- pedestal

proc modelfit::pedestal_at {fit level} {
    variable reference
    set value [expr {[dict get $fit ped_0v9] + [dict get $fit slope]*($level - $reference)}]
    if {$level < [dict get $fit knee]} {
        set value [expr {$value + [dict get $fit bend]*([dict get $fit knee] - $level)}]
    }
    return $value
}

proc modelfit::Residual {fit levels values} {
    set sum 0.0
    foreach level $levels value $values {
        set sum [expr {$sum + ([pedestal_at $fit $level] - $value)**2}]
    }
    return [expr {sqrt($sum/[llength $levels])}]
}

# Line with one hinge below the knee, where the PMOS stops conducting,
#     p(v) = p0.9 + slope (v - 0.9) + bend max(0, knee - v)
# The knee is searched between the second lowest and the second highest
# level, so that the hinge bends the line inside the data and never turns
# into a second offset. Returns a dict: ped_0v9, slope, knee, bend, rms.
proc modelfit::pedestal {levels values} {
    variable knee_step
    Numbers levels $levels 5
    Numbers pedestals $values 5
    if {[llength $levels] != [llength $values]} {
        error "pedestal fit: [llength $levels] levels against [llength $values] values"
    }
    set order [lsort -real -indices $levels]
    set sorted {}
    set ordered {}
    foreach index $order {
        lappend sorted [lindex $levels $index]
        lappend ordered [lindex $values $index]
    }
    for {set i 1} {$i < [llength $sorted]} {incr i} {
        if {[lindex $sorted $i] - [lindex $sorted [expr {$i - 1}]] < 1e-6} {
            error "pedestal fit: level [lindex $sorted $i] V appears twice"
        }
    }

    set best {}
    set low  [lindex $sorted 1]
    set high [lindex $sorted end-1]
    set count [expr {int(ceil(($high - $low)/$knee_step))}]
    for {set k 0} {$k <= $count} {incr k} {
        set knee [expr {min($high, $low + $k*$knee_step)}]
        set fit [KneeFit $sorted $ordered $knee]
        if {$fit eq {}} continue
        if {$best eq {} || [dict get $fit rms] < [dict get $best rms]} {
            set best $fit
        }
    }

    # golden-section refinement around the best grid point
    set left  [expr {max($low, [dict get $best knee] - $knee_step)}]
    set right [expr {min($high, [dict get $best knee] + $knee_step)}]
    set ratio [expr {(sqrt(5.0) - 1.0)/2.0}]
    for {set pass 0} {$pass < 40} {incr pass} {
        set first  [expr {$right - $ratio*($right - $left)}]
        set second [expr {$left + $ratio*($right - $left)}]
        set fit1 [KneeFit $sorted $ordered $first]
        set fit2 [KneeFit $sorted $ordered $second]
        if {$fit1 eq {} || $fit2 eq {}} break
        if {[dict get $fit1 rms] <= [dict get $fit2 rms]} {
            set right $second
            if {[dict get $fit1 rms] < [dict get $best rms]} { set best $fit1 }
        } else {
            set left $first
            if {[dict get $fit2 rms] < [dict get $best rms]} { set best $fit2 }
        }
    }
    return $best
}

proc modelfit::KneeFit {levels values knee} {
    variable reference
    set rows {}
    foreach level $levels {
        lappend rows [list 1.0 [expr {$level - $reference}] [expr {max(0.0, $knee - $level)}]]
    }
    if {[catch {least_squares $rows $values} coefficients]} {
        return {}
    }
    lassign $coefficients ped slope bend
    set fit [dict create ped_0v9 $ped slope $slope knee $knee bend $bend]
    dict set fit rms [Residual $fit $levels $values]
    return $fit
}

# ---------------------------------------------------------------- buffer

# Straight line through (input, output) pairs: gain and offset.
proc modelfit::line {inputs outputs} {
    Numbers inputs $inputs 2
    Numbers outputs $outputs 2
    if {[llength $inputs] != [llength $outputs]} {
        error "line fit: [llength $inputs] inputs against [llength $outputs] outputs"
    }
    set rows {}
    foreach input $inputs {
        lappend rows [list 1.0 $input]
    }
    lassign [least_squares $rows $outputs] offset gain
    set sum 0.0
    foreach input $inputs output $outputs {
        set sum [expr {$sum + ($offset + $gain*$input - $output)**2}]
    }
    return [dict create gain $gain offset $offset rms [expr {sqrt($sum/[llength $inputs])}]]
}

# ---------------------------------------------------------------- records

# First crossing of level after start, either way.
proc modelfit::First {times values level start rising} {
    set direction [expr {$rising ? "rise" : "fall"}]
    foreach t [tester::crossings $times $values $level $direction] {
        if {$t >= $start} {
            return $t
        }
    }
    error [format "no crossing of %.6g V after %.6g us" $level [expr {$start*1e6}]]
}

# Time from the 10 % point of a step from before to after, starting at
# start, to the point at share of the swing, and the swing itself.
proc modelfit::Rise {times values start before after share} {
    set swing [expr {$after - $before}]
    if {abs($swing) < 1e-6} {
        error "step of [format %.3g $swing] V is too small to time"
    }
    set rising [expr {$swing > 0}]
    set t10 [First $times $values [expr {$before + 0.1*$swing}] $start $rising]
    set end [First $times $values [expr {$before + $share*$swing}] $t10 $rising]
    return [list [expr {$end - $t10}] $swing]
}

# One-pole time constant from the 10 % and 90 % points of a step response
proc modelfit::step_tau {times values start before after} {
    lassign [Rise $times $values $start $before $after 0.9] rise
    return [expr {$rise/log(9.0)}]
}

# Slew rate over 10 % to 50 % of a large step, before a slewing amplifier
# reaches its linear settling.
proc modelfit::slew {times values start before after} {
    lassign [Rise $times $values $start $before $after 0.5] rise swing
    return [expr {0.4*abs($swing)/$rise}]
}

# Mean slope of a record from start to stop.
proc modelfit::rate {times values start stop} {
    set first [tester::value_at $times $values $start]
    set last  [tester::value_at $times $values $stop]
    return [expr {($last - $first)/($stop - $start)}]
}
