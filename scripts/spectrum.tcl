# ----------------------------------------------------------------------------
# spectrum.tcl: SFDR and ENOB of a coherent record
# ----------------------------------------------------------------------------
#
# No window is applied because the record is coherent. Every bin but DC and
# the input counts as noise and distortion, and ENOB is (SINAD - 1.76)/6.02.

package require Tcl 8.6

namespace eval spectrum {
    namespace export power analyse read_samples
}

# ---------------------------------------------------------------- input

proc spectrum::Check {samples} {
    set count [llength $samples]
    if {$count < 8} {
        error "spectrum: the record needs at least 8 samples, got $count"
    }
    foreach value $samples {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "spectrum: the record holds a non-number: \"$value\""
        }
    }
    set sorted [lsort -real $samples]
    if {[lindex $sorted end] == [lindex $sorted 0]} {
        error "spectrum: the record is constant ([lindex $sorted 0]), no tone to measure"
    }
}

# ---------------------------------------------------------------- spectrum

# One-sided power of bins 0 to N/2, in V2 (a sine of amplitude A gives A2/2).
proc spectrum::power {samples} {
    Check $samples
    set count [llength $samples]
    set half  [expr {$count / 2}]
    set pi    [expr {acos(-1)}]
    set result {}
    for {set k 0} {$k <= $half} {incr k} {
        set re 0.0
        set im 0.0
        set n 0
        foreach value $samples {
            set phase [expr {2 * $pi * (($k * $n) % $count) / $count}]
            set re [expr {$re + $value * cos($phase)}]
            set im [expr {$im - $value * sin($phase)}]
            incr n
        }
        set magnitude [expr {($re * $re + $im * $im) / double($count * $count)}]
        if {$k > 0 && 2 * $k != $count} {
            set magnitude [expr {2 * $magnitude}]
        }
        lappend result $magnitude
    }
    return $result
}

# ---------------------------------------------------------------- figures

# The input bin is the largest non-DC bin unless given. The noise floor is
# limited to 400 dB below the tone so that an exact record gives a number.
proc spectrum::analyse {samples {input_bin {}}} {
    set bins [power $samples]
    set last [expr {[llength $bins] - 1}]

    if {$input_bin eq {}} {
        set input_bin 1
        for {set k 2} {$k <= $last} {incr k} {
            if {[lindex $bins $k] > [lindex $bins $input_bin]} {
                set input_bin $k
            }
        }
    } elseif {![string is integer -strict $input_bin] || $input_bin < 1 || $input_bin > $last} {
        error "spectrum: input bin \"$input_bin\" is not between 1 and $last"
    }

    set signal [lindex $bins $input_bin]
    if {$signal <= 0} {
        error "spectrum: the input bin $input_bin holds no power"
    }
    set noise 0.0
    set spur  0.0
    set spur_bin 0
    for {set k 1} {$k <= $last} {incr k} {
        if {$k == $input_bin} continue
        set value [lindex $bins $k]
        set noise [expr {$noise + $value}]
        if {$value > $spur} {
            set spur $value
            set spur_bin $k
        }
    }
    set floor [expr {$signal * 1e-40}]
    set sinad [expr {10 * log10($signal / max($noise, $floor))}]
    set sfdr  [expr {10 * log10($signal / max($spur, $floor))}]
    set enob  [expr {($sinad - 1.76) / 6.02}]
    return [dict create sfdr_db $sfdr sinad_db $sinad enob_bits $enob \
                input_bin $input_bin spur_bin $spur_bin]
}

# ---------------------------------------------------------------- file

# One value per line in volts, bare or as ngspice prints it (value = 1.2e+00).
# Lines starting with # are header lines and are returned as a dict of
# keyword to value list.
proc spectrum::read_samples {path} {
    if {![file readable $path]} {
        error "spectrum: sample file $path is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set samples {}
    set header  {}
    set number  0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq {}} continue
        if {[string index $line 0] eq "#"} {
            set words [string trim [string range $line 1 end]]
            if {$words ne {}} {
                dict set header [lindex $words 0] [lrange $words 1 end]
            }
            continue
        }
        regexp {^[A-Za-z_]\w*\s*=\s*(\S+)$} $line -> line
        if {![string is double -strict $line] || [regexp -nocase {nan|inf} $line]} {
            error "spectrum: line $number of $path is not a number: \"$line\""
        }
        lappend samples $line
    }
    return [list $samples $header]
}
