# ----------------------------------------------------------------------------
# reports.tcl: slack and routing violations read from tool output
# ----------------------------------------------------------------------------

namespace eval flow {
    variable number {-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
}

# ---------------------------------------------------------------- files

proc flow::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------- timing

# Returns the worst slack of one kind (max or min) from an OpenSTA log that
# holds exactly one report_worst_slack line of that kind and at least one
# reported path of the same kind.
proc flow::worst_slack {text kind} {
    variable number
    if {$kind ni {max min}} {
        error "slack kind $kind is neither max nor min"
    }
    set lines [regexp -all -inline -line "^worst slack $kind\\s+(\\S+)\\s*\$" $text]
    set count [expr {[llength $lines]/2}]
    if {$count == 0} {
        error "no worst $kind slack in the report"
    }
    if {$count > 1} {
        error "$count worst $kind slacks in the report"
    }
    set value [lindex $lines 1]
    if {![regexp "^${number}\$" $value]} {
        error "worst $kind slack \"$value\" is not a number"
    }
    if {![regexp -line "^Path Type: $kind\\s*\$" $text]} {
        error "no $kind path in the report"
    }
    return $value
}

proc flow::corner_slacks {text} {
    return [dict create setup [worst_slack $text max] hold [worst_slack $text min]]
}

proc flow::worst {values} {
    if {[llength $values] == 0} {
        error "no slack to compare"
    }
    return [tcl::mathfunc::min {*}$values]
}

# ---------------------------------------------------------------- routing

# The router logs a count after every iteration: the last one stands.
proc flow::logged_violations {text} {
    set counts [regexp -all -inline -line {DRT-0199\]\s+Number of violations = (\S+)\s*$} $text]
    if {[llength $counts] == 0} {
        error "no violation count in the router log"
    }
    set count [string trimright [lindex $counts end] .]
    if {![string is digit -strict $count]} {
        error "violation count \"$count\" is not a whole number"
    }
    return [scan $count %d]
}

# An empty marker report means a clean route. Any other text must hold one
# "violation type" entry for each bbox line.
proc flow::reported_violations {text} {
    if {[string trim $text] eq ""} {
        return 0
    }
    set entries [regexp -all -line {^violation type:} $text]
    set boxes   [regexp -all -line {^\s*bbox = } $text]
    if {$entries == 0 || $entries != $boxes} {
        error "marker report unreadable: $entries entries, $boxes boxes"
    }
    return $entries
}

proc flow::route_violations {log_text report_text} {
    set logged   [logged_violations $log_text]
    set reported [reported_violations $report_text]
    if {$logged != $reported} {
        error "router logged $logged violations but its report lists $reported"
    }
    return $logged
}
