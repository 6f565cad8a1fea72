# ----------------------------------------------------------------------------
# crossings.tcl: worst crossings and summary of make crossings
# ----------------------------------------------------------------------------

package require Tcl 8.6
package require csv

namespace eval crossings {
    variable figure     step_0v9_signed_mv
    variable row        hold_step_0v9
    variable sample_row hold_step_0v9_mismatch
}

# ---------------------------------------------------------------- reading

proc crossings::read_text {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc crossings::number {text} {
    expr {[string is double -strict $text] && ![regexp -nocase {nan|inf} $text]}
}

# Names of the [[corner]] tables of a configuration, in file order.
proc crossings::corner_names {text} {
    set names {}
    set table ""
    set named 1
    foreach line [split $text \n] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {[regexp {^\[\[?([^\]]+)\]\]?$} $line -> header]} {
            if {$table eq "corner" && !$named} {
                error "a corner has no name"
            }
            set table [string trim $header]
            set named 0
        } elseif {$table eq "corner" && [regexp {^name\s*=\s*(.*)$} $line -> value]} {
            if {![regexp {^"([A-Za-z0-9_]+)"$} $value -> name]} {
                error "garbled corner name $value"
            }
            if {$name in $names} {
                error "corner $name is named twice"
            }
            lappend names $name
            set named 1
        }
    }
    if {$table eq "corner" && !$named} {
        error "a corner has no name"
    }
    if {![llength $names]} {
        error "no corner in the configuration"
    }
    return $names
}

# The crossings to run: every name, or those listed in only (commas).
proc crossings::select {names only} {
    if {[string trim $only] eq ""} {
        return $names
    }
    set chosen {}
    foreach name [split $only ,] {
        set name [string trim $name]
        if {$name ni $names} {
            error "no crossing $name in the configuration"
        }
        if {$name ni $chosen} {
            lappend chosen $name
        }
    }
    return $chosen
}

# The signed 0.9 V step from the one figure line of a pedestal run log.
proc crossings::signed_step {text} {
    variable figure
    set lines [regexp -all -inline -line "^\\s*$figure\\M.*$" $text]
    if {[llength $lines] != 1} {
        error "[llength $lines] lines of $figure, not one"
    }
    set line [string trim [lindex $lines 0]]
    if {![regexp "^$figure = (\\S+)$" $line -> value] || ![number $value]} {
        error "garbled line \"$line\""
    }
    return $value
}

# Records of spec/values.csv as dicts of row, where, value and unit.
proc crossings::records {text} {
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "values.csv has no header row,where,value,unit,netlist"
    }
    set records {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "garbled values.csv line \"$line\""
        }
        lassign $fields row where value unit
        if {![number $value]} {
            error "values.csv holds a non-number for $row at $where: \"$value\""
        }
        lappend records [dict create row $row where $where value $value unit $unit]
    }
    return $records
}

proc crossings::figure {records row where} {
    set found {}
    foreach record $records {
        if {[dict get $record row] eq $row && [dict get $record where] eq $where} {
            lappend found [dict get $record value]
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] values of $row at $where, not one"
    }
    return [lindex $found 0]
}

# ---------------------------------------------------------------- picking

# Signed steps of a pedestal run, as a dict in corner order. The magnitude
# in values.csv must agree with the signed figure of the run log.
proc crossings::steps {folder corners} {
    variable row
    set csv [file join $folder spec values.csv]
    set records [records [read_text $csv]]
    set steps [dict create]
    foreach corner $corners {
        set log [file join $folder spec pedestal $corner run.log]
        set text [read_text $log]
        if {[catch {signed_step $text} signed]} {
            error "$log: $signed"
        }
        if {[catch {figure $records $row $corner} magnitude]} {
            error "$csv: $magnitude"
        }
        if {abs(abs($signed) - $magnitude) > 1e-6} {
            error "$corner: $row $magnitude in $csv against $signed in $log"
        }
        dict set steps $corner $signed
    }
    return $steps
}

# The count corners of largest magnitude, largest first.
proc crossings::largest {steps count} {
    if {![string is integer -strict $count] || $count < 1 || $count > [dict size $steps]} {
        error "cannot pick $count of [dict size $steps] crossings"
    }
    set ranked {}
    dict for {corner value} $steps {
        if {![number $value]} {
            error "step at $corner is not a number: \"$value\""
        }
        lappend ranked [list $corner [expr {abs($value)}]]
    }
    set ranked [lsort -real -decreasing -index 1 $ranked]
    return [lmap pair [lrange $ranked 0 $count-1] {lindex $pair 0}]
}

# A count that a run of fewer crossings cannot reach takes them all.
proc crossings::reach {count corners} {
    expr {min($count, [llength $corners])}
}

# ---------------------------------------------------------------- summary

# Worst sample of each mismatch run, each with exactly samples values.
proc crossings::worst_sample {folder corners samples} {
    variable sample_row
    set worst {}
    foreach corner $corners {
        set csv [file join $folder mismatch_$corner spec values.csv]
        set count 0
        foreach record [records [read_text $csv]] {
            if {[dict get $record row] ne $sample_row} {
                continue
            }
            if {![regexp "^$corner sample \\d+$" [dict get $record where]]} {
                error "$csv: $sample_row at [dict get $record where], not at $corner"
            }
            incr count
            if {![llength $worst] || [dict get $record value] > [lindex $worst 0]} {
                set worst [list [dict get $record value] [dict get $record unit] [dict get $record where]]
            }
        }
        if {$count != $samples} {
            error "$csv: $count samples of $sample_row, not $samples"
        }
    }
    return $worst
}

proc crossings::row_lines {log {row {\S+}}} {
    set lines [regexp -all -inline -line "^row $row, .*$" [read_text $log]]
    if {![llength $lines]} {
        error "$log: no row line"
    }
    return $lines
}

# Row lines of a bench's console log, once its values.csv covers every corner.
proc crossings::bench_rows {folder bench corners} {
    set csv [file join $folder $bench spec values.csv]
    set places [lmap record [records [read_text $csv]] {dict get $record where}]
    foreach corner $corners {
        if {[lsearch -regexp $places "^$corner\\M"] < 0} {
            error "$csv: no value at $corner"
        }
    }
    return [row_lines [file join $folder $bench.log]]
}

# Returns the text and the list of failures. The picks must stand, but a
# later run that gave no figure is written into the text as a failure, so
# that the figures of the other runs are kept.
proc crossings::summary {folder corners total mismatch worst samples benches} {
    variable sample_row
    set failures {}
    set steps [steps [file join $folder pedestal] $corners]
    set mismatch_corners [largest $steps [reach $mismatch $corners]]
    set worst_corners    [largest $steps [reach $worst $corners]]

    set text "0.9 V hold step at [llength $corners] of the $total crossings\n\n"
    append text [format "  %-36s %18s\n" crossing step_0v9_signed_mv]
    dict for {corner value} $steps {
        append text [format "  %-36s %18s\n" $corner $value]
    }
    append text \n
    foreach line [row_lines [file join $folder pedestal.log]] {
        append text "  $line\n"
    }

    append text "\nWorst crossings, largest magnitude first\n\n"
    foreach corner $worst_corners {
        append text [format "  %-36s %18s\n" $corner [dict get $steps $corner]]
    }
    if {[llength $worst_corners] < $worst} {
        append text "  Only [llength $corners] crossings were run, so fewer than $worst are taken.\n"
    }

    append text "\nMismatch, $samples samples at [join $mismatch_corners {, }]\n\n"
    set measured 1
    foreach corner $mismatch_corners {
        if {[catch {row_lines [file join $folder mismatch_$corner.log] $sample_row} lines]} {
            lappend failures $lines
            set lines [list "failed: $lines"]
        }
        if {[catch {worst_sample $folder [list $corner] $samples} found]} {
            lappend failures $found
            lappend lines "failed: $found"
            set measured 0
        }
        foreach line $lines {
            append text "  $line\n"
        }
    }
    if {$measured} {
        lassign [worst_sample $folder $mismatch_corners $samples] value unit where
        append text "  worst step_0v9_mv $value $unit at $where\n"
    }

    append text "\nOther benches at [join $worst_corners {, }]\n"
    foreach bench $benches {
        append text "\n  $bench\n"
        if {[catch {bench_rows $folder $bench $worst_corners} lines]} {
            lappend failures $lines
            set lines [list "failed: $lines"]
        }
        foreach line $lines {
            append text "  $line\n"
        }
    }
    return [list $text $failures]
}

# ---------------------------------------------------------------- commands

proc crossings::main {arguments} {
    set rest [lassign $arguments command]
    switch -- $command {
        corners {
            lassign $rest config only
            puts [join [select [corner_names [read_text $config]] $only] ,]
        }
        pick {
            lassign $rest folder corners count
            set corners [split $corners ,]
            puts [largest [steps $folder $corners] [reach $count $corners]]
        }
        summary {
            lassign $rest folder config corners mismatch worst samples benches
            set total [llength [corner_names [read_text $config]]]
            lassign [summary $folder [split $corners ,] $total $mismatch $worst $samples $benches] text failures
            puts -nonewline $text
            if {[llength $failures]} {
                error [join $failures "\n"]
            }
        }
        default {
            error "usage: crossings.tcl corners CONFIG ?ONLY? | pick FOLDER CORNERS COUNT\
                   | summary FOLDER CONFIG CORNERS MISMATCH WORST SAMPLES BENCHES"
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {crossings::main $::argv} message]} {
        puts stderr "crossings: $message"
        exit 1
    }
}
