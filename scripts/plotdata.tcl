# ----------------------------------------------------------------------------
# plotdata.tcl: readers of the runs behind the datasheet plots
# ----------------------------------------------------------------------------

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] spectrum.tcl]
source [file join [file dirname [file normalize [info script]]] tester.tcl]

namespace eval plotdata {
    # step sweep levels in volts
    variable first_level 0.5
    variable level_step  0.05
    variable level_count 17

    # sampling bench: 0.8 Vpp is full scale
    variable sample_count 64
    variable input_bin    23
    variable sample_rate  2e6
    variable full_scale   0.4

    # settling readings after the hold edge, in seconds
    variable read_delay  150e-9
    variable final_delay 2e-6
}

# ---------------------------------------------------------------- text

proc plotdata::Text {path} {
    if {![file readable $path]} {
        error "plotdata: $path is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc plotdata::Number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# Figures printed as "name = value" lines, as a dict of name to the values in
# the order printed. Only the names asked for are read, and every line that
# starts with one of them must carry a number.
proc plotdata::figures {path names} {
    set result [dict create]
    set number 0
    foreach line [split [Text $path] \n] {
        incr number
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$} $line -> name value]} continue
        if {$name ni $names} continue
        if {![Number $value]} {
            error "plotdata: line $number of $path: $name is not a number: \"$value\""
        }
        dict lappend result $name $value
    }
    return $result
}

# The one value of a figure, which must be printed exactly once.
proc plotdata::one {figures name path} {
    set values {}
    if {[dict exists $figures $name]} {
        set values [dict get $figures $name]
    }
    if {[llength $values] != 1} {
        error "plotdata: $path prints $name [llength $values] times, not once"
    }
    return [lindex $values 0]
}

# ---------------------------------------------------------------- view

# The run must have used the Magic extraction of hold_core.
proc plotdata::extracted_core {path} {
    if {![regexp -line {^\*\s*hold_core, extracted by Magic\s*$} [Text $path]]} {
        error "plotdata: $path does not hold the extracted hold_core"
    }
    return "extracted core"
}

# ---------------------------------------------------------------- step sweep

# Pairs of level in volts and signed hold step in mV, from a step_sweep log.
proc plotdata::step_sweep {path} {
    variable first_level
    variable level_step
    variable level_count
    set figures [figures $path {level_v step_signed_mv}]
    foreach name {level_v step_signed_mv} {
        set count [expr {[dict exists $figures $name] ? [llength [dict get $figures $name]] : 0}]
        if {$count != $level_count} {
            set reason ""
            if {[regexp -line {^no track and hold at .*$} [Text $path] unheld]} {
                set reason " ($unheld)"
            }
            error "plotdata: $path prints $name $count times, expected $level_count$reason"
        }
    }

    set pairs {}
    set index 0
    foreach level [dict get $figures level_v] step [dict get $figures step_signed_mv] {
        set expected [expr {$first_level + $index * $level_step}]
        if {abs($level - $expected) > 1e-4} {
            error "plotdata: $path level [expr {$index + 1}] is $level V, expected $expected V"
        }
        lappend pairs [list [format %.2f $expected] $step]
        incr index
    }
    return $pairs
}

# Signed step at one level of a sweep.
proc plotdata::step_at {pairs level} {
    foreach pair $pairs {
        if {abs([lindex $pair 0] - $level) < 1e-6} {
            return [lindex $pair 1]
        }
    }
    error "plotdata: the sweep has no level at $level V"
}

# ---------------------------------------------------------------- spectrum

# Spectrum of a sampling run: its samples, and the SFDR and ENOB that its post
# script printed, which the record must reproduce. Returns a dict with
# sfdr_db, enob_bits, spur_bin and rows of bin, frequency in kHz and power in
# dBFS for every bin but DC.
proc plotdata::spectrum {samples_path post_path} {
    variable sample_count
    variable input_bin
    variable sample_rate
    variable full_scale
    lassign [spectrum::read_samples $samples_path] samples header
    if {[llength $samples] != $sample_count} {
        error "plotdata: $samples_path holds [llength $samples] samples, expected $sample_count"
    }
    foreach key {hold_input hold_output} {
        if {![dict exists $header $key]} {
            error "plotdata: $samples_path has no \"# $key\" line, so the hold is not proven"
        }
    }
    holdcheck::require [dict get $header hold_input] [dict get $header hold_output]

    set printed [figures $post_path {sfdr_db enob_bits}]
    set sfdr [one $printed sfdr_db $post_path]
    set enob [one $printed enob_bits $post_path]
    set own  [spectrum::analyse $samples $input_bin]
    if {abs([dict get $own sfdr_db] - $sfdr) > 1e-3 || abs([dict get $own enob_bits] - $enob) > 1e-4} {
        error [format "plotdata: %s gives SFDR %.3f dB and ENOB %.4f bit, but %s printed %s dB and %s bit" \
                   $samples_path [dict get $own sfdr_db] [dict get $own enob_bits] $post_path $sfdr $enob]
    }

    set reference [expr {$full_scale * $full_scale / 2}]
    set rows {}
    set bin 0
    foreach power [spectrum::power $samples] {
        if {$bin > 0} {
            set dbfs [expr {10 * log10(max($power, 1e-30) / $reference)}]
            lappend rows [list $bin [expr {$bin * $sample_rate / $sample_count / 1e3}] $dbfs]
        }
        incr bin
    }
    return [dict create sfdr_db $sfdr enob_bits $enob spur_bin [dict get $own spur_bin] rows $rows]
}

# ---------------------------------------------------------------- settling

# VOUT of a settle_wave run around its hold edge. The final value is read
# from the record 2 us after the edge, and the error 150 ns after it must
# agree with what the deck printed. Returns a dict with edge_us, final_v,
# error_mv and rows of time from the edge in ns, VOUT, VIN and the error in mV
# from begin to end seconds about the edge.
proc plotdata::settling {wave_path log_path begin end} {
    variable read_delay
    variable final_delay
    set printed [figures $log_path {hold_edge_us final_v error_signed_mv}]
    set edge_us [one $printed hold_edge_us $log_path]
    set final_printed [one $printed final_v $log_path]
    set error_printed [one $printed error_signed_mv $log_path]

    set record [tester::read_record $wave_path {v(vout) v(vin)}]
    set times [dict get $record time]
    set vout  [dict get $record v(vout)]
    set vin   [dict get $record v(vin)]
    set edge  [expr {$edge_us * 1e-6}]
    set final [tester::value_at $times $vout [expr {$edge + $final_delay}]]
    set read  [tester::value_at $times $vout [expr {$edge + $read_delay}]]
    set error [expr {($read - $final) * 1e3}]

    if {abs($final - $final_printed) > 1e-4} {
        error "plotdata: $wave_path has VOUT $final V 2 us after the edge, but $log_path printed $final_printed V"
    }
    if {abs($error - $error_printed) > 1e-3 + 1e-3 * abs($error_printed)} {
        error [format "plotdata: %s gives an error of %.4f mV 150 ns after the edge, but %s printed %s mV" \
                   $wave_path $error $log_path $error_printed]
    }

    set rows {}
    foreach time $times out $vout in $vin {
        set from_edge [expr {$time - $edge}]
        if {$from_edge < $begin || $from_edge > $end} continue
        lappend rows [list [expr {$from_edge * 1e9}] $out $in [expr {($out - $final) * 1e3}]]
    }
    if {[llength $rows] < 2} {
        error "plotdata: $wave_path has no points between [expr {$begin * 1e9}] and [expr {$end * 1e9}] ns about the edge"
    }
    return [dict create edge_us $edge_us final_v $final error_mv $error rows $rows]
}

# ---------------------------------------------------------------- output

proc plotdata::write_csv {path header rows} {
    set width [llength $header]
    set channel [open $path.part w]
    puts $channel [join $header ,]
    foreach row $rows {
        if {[llength $row] != $width} {
            close $channel
            file delete $path.part
            error "plotdata: a row of $path has [llength $row] fields, not $width"
        }
        puts $channel [join $row ,]
    }
    close $channel
    file rename -force $path.part $path
}
