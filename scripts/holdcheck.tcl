# ----------------------------------------------------------------------------
# holdcheck.tcl: proof that a record was held
# ----------------------------------------------------------------------------
#
# Over a hold window after the last reading, the input must move by at least
# 100 mV and the output by less than 1 mV. Otherwise the record is a tracked
# one and no figure may be printed from it.

package require Tcl 8.6

namespace eval holdcheck {
    variable input_min_move  0.100
    variable output_max_move 0.001
    namespace export verdict require
}

proc holdcheck::Span {name values} {
    if {[llength $values] < 2} {
        error "holdcheck: the $name record needs at least two values, got [llength $values]"
    }
    foreach value $values {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "holdcheck: the $name record holds a non-number: \"$value\""
        }
    }
    set sorted [lsort -real $values]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}

# Returns a dict: held (0 or 1), input_mv, output_mv, reason.
# A 1e-12 V allowance keeps an exact 100 mV move from failing on rounding.
proc holdcheck::verdict {input output} {
    variable input_min_move
    variable output_max_move
    set input_move  [Span input $input]
    set output_move [Span output $output]
    set held 1
    set reason "held"
    if {$input_move < $input_min_move - 1e-12} {
        set held 0
        set reason [format "input moved by %.3f mV, less than %.0f mV, so the hold is not proven" \
                        [expr {$input_move * 1e3}] [expr {$input_min_move * 1e3}]]
    } elseif {$output_move >= $output_max_move} {
        set held 0
        set reason [format "output moved by %.3f mV while the input moved by %.3f mV, so the record was tracked" \
                        [expr {$output_move * 1e3}] [expr {$input_move * 1e3}]]
    }
    return [dict create held $held input_mv [expr {$input_move * 1e3}] \
                output_mv [expr {$output_move * 1e3}] reason $reason]
}

proc holdcheck::require {input output} {
    set result [verdict $input $output]
    if {![dict get $result held]} {
        error "holdcheck: [dict get $result reason]"
    }
    return $result
}
