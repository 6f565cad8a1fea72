# ----------------------------------------------------------------------------
# sequencer.tcl: sequencer testbench and reset test in Icarus
# ----------------------------------------------------------------------------

proc fail {message} {
    puts stderr "sequencer: $message"
    exit 1
}

# Returns N from the one line "NAME = N" of a bench log.
proc bench_figure {path name} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [regexp -all -inline -line "^\\s*$name\\M.*$" $text]
    if {[llength $lines] != 1} {
        error "$path holds [llength $lines] lines for $name, not one"
    }
    if {![regexp "^$name = (0|\[1-9\]\[0-9\]*)$" [lindex $lines 0] -> value]} {
        error "$path has a garbled line \"[lindex $lines 0]\""
    }
    return $value
}

# tests source this file for bench_figure alone
if {[info script] ne $::argv0} {
    return
}

# ---------------------------------------------------------------- inputs

set root [pwd]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder [file normalize $env(SIGNOFF_DIR)]
} else {
    set folder [file join $root build sequencer]
}
file mkdir $folder

set rtl   [file join $root rtl sequencer.sv]
set model [file join $root model track_hold.sv]
set benches [list \
    sequencer_tb       failures        [list $rtl $model] \
    sequencer_reset_tb unknown_outputs [list $rtl]]

# ---------------------------------------------------------------- runs

set results {}
foreach {bench name sources} $benches {
    set top [file join $root tb $bench.sv]
    foreach path [list $top {*}$sources] {
        if {![file readable $path]} {
            fail "$path is missing"
        }
    }
    set vvp     [file join $folder $bench.vvp]
    set compile [file join $folder $bench.compile.log]
    set log     [file join $folder $bench.log]
    file delete -force $vvp $log

    if {[catch {exec iverilog -g2012 -s $bench -o $vvp $top {*}$sources >& $compile}]} {
        fail "iverilog failed on $bench (see $compile)"
    }
    if {[catch {exec vvp -n $vvp >& $log}]} {
        fail "vvp failed on $bench (see $log)"
    }
    if {[catch {bench_figure $log $name} value]} {
        fail $value
    }
    lappend results $name $value
}

# ---------------------------------------------------------------- figures

foreach {name value} $results {
    puts "$name = $value"
}
