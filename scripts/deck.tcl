# ----------------------------------------------------------------------------
# deck.tcl: fill, run and check ngspice deck templates
# ----------------------------------------------------------------------------

namespace eval deck {}

# Header, netlist and run folder that signoff hands to a command bench
proc deck::inputs {} {
    set result {}
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
        lappend result [file normalize $::env($name)]
    }
    return $result
}

# DVDD of the corner, from SIGNOFF_VDD or the header's vdd parameter
proc deck::dvdd {header} {
    set vdd {}
    if {[info exists ::env(SIGNOFF_VDD)]} {
        set vdd $::env(SIGNOFF_VDD)
    } else {
        set channel [open $header r]
        regexp -nocase {\.param\s+vdd\s*=\s*\{?([0-9.eE+-]+)} [read $channel] -> vdd
        close $channel
    }
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "no DVDD value in SIGNOFF_VDD or $header"
    }
    return $vdd
}

# PWL points as ngspice continuation lines
proc deck::wrap {points} {
    set text ""
    set line "+"
    foreach {t v} $points {
        append line [format " %.12g %.9g" $t $v]
        if {[string length $line] > 70} {
            append text $line "\n"
            set line "+"
        }
    }
    if {$line ne "+"} {
        append text $line "\n"
    }
    return [string trimright $text "\n"]
}

proc deck::fill {template path map} {
    set channel [open $template r]
    set text [read $channel]
    close $channel
    set text [string map $map $text]
    if {[regexp {@[A-Z_]+@} $text missing]} {
        error "$template leaves $missing unfilled"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The templates reach macro.inc, and macro.inc the top level, through ROOT.
proc deck::simulate {root deck log} {
    set ::env(ROOT) $root
    if {[catch {exec ngspice -b -o $log $deck 2>@1} message]} {
        error "ngspice failed on $deck: $message (see $log)"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach pattern {{^Error} {[Tt]imestep too small} {simulation\(s\) aborted} {doAnalyses}} {
        if {[regexp -line $pattern $text line]} {
            error "ngspice reported \"$line\" on $deck (see $log)"
        }
    }
}
