# ----------------------------------------------------------------------------
# sizing.tcl: NMOS width that balances the hold step
# ----------------------------------------------------------------------------
#
# Two preliminary runs of hold_core at the design point fit the overlap
# lengths, and Algorithm 1 then gives the NMOS width for the drawn PMOS. A
# third run at that width checks the result. The NMOS gate is bootstrapped,
# so its track level and its swing are both VIN + DVDD, while the PMOS gate
# swings from 0 to DVDD.

package require Tcl 8.6

set sizing_here [file dirname [file normalize [info script]]]
source [file join $sizing_here balance.tcl]
source [file join $sizing_here holdcheck.tcl]

namespace eval sizing {
    # design point and bench timing (s, V)
    variable vin          0.9
    variable vin_moved    1.1
    variable track_edge   250e-9
    variable hold_edge    500e-9
    variable read_delay   100e-9
    variable check_window 100e-9
    variable edge         200e-12
    variable drive_ohm    300
    variable source_ohm   100

    # preliminary NMOS widths, relative to the drawn one
    variable run_scales   {0.75 1.25}
    variable min_width_um 0.42

    variable failing      1e9
}

# ---------------------------------------------------------------- netlist

# Returns the netlist as a list of lines with continuations joined.
proc sizing::read_netlist {path} {
    if {![file readable $path]} {
        error "sizing: netlist $path is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Indices of the lines between .subckt hold_core and its .ends.
proc sizing::core_range {lines} {
    set first -1
    set index 0
    foreach line $lines {
        set words [string tolower [string trim $line]]
        if {$first < 0 && [lindex $words 0] eq ".subckt" && [lindex $words 1] eq "hold_core"} {
            set first $index
        } elseif {$first >= 0 && [lindex $words 0] eq ".ends"} {
            return [list $first $index]
        }
        incr index
    }
    error "sizing: the netlist holds no complete subcircuit hold_core"
}

proc sizing::device_line {lines name} {
    lassign [core_range $lines] first last
    set found {}
    for {set i $first} {$i <= $last} {incr i} {
        if {[string equal -nocase [lindex [lindex $lines $i] 0] $name]} {
            lappend found $i
        }
    }
    if {[llength $found] != 1} {
        error "sizing: hold_core holds [llength $found] lines named $name, expected exactly one"
    }
    return [lindex $found 0]
}

proc sizing::device_width {lines name} {
    set line [lindex $lines [device_line $lines $name]]
    if {![regexp -nocase {\sw\s*=\s*'?([-+0-9.eE]+)'?(\s|$)} $line -> width]
        || ![string is double -strict $width]} {
        error "sizing: the $name line has no numeric W= value"
    }
    return $width
}

proc sizing::device_model {lines name} {
    set line [lindex $lines [device_line $lines $name]]
    foreach word $line {
        if {[regexp -nocase {^sky130_fd_pr__[np]fet_01v8\S*$} $word]} {
            return [string tolower $word]
        }
    }
    error "sizing: the $name line names no 01v8 transistor of the kit"
}

# Sets W= on one device line. Literal ad, as, pd and ps are scaled with W;
# the kit's formulas use W and need nothing.
proc sizing::set_width {lines name width} {
    set index [device_line $lines $name]
    set line  [lindex $lines $index]
    set old   [device_width $lines $name]
    set ratio [expr {double($width) / $old}]
    regsub -nocase {(\s)w\s*=\s*'?[-+0-9.eE]+'?(\s|$)} $line "\\1w=$width\\2" line
    foreach key {ad as pd ps} {
        if {[regexp -nocase "\\s$key\\s*=\\s*(\[-+0-9.eE\]+)(\\s|\$)" $line -> value]
            && [string is double -strict $value]} {
            set scaled [expr {$value * $ratio}]
            regsub -nocase "(\\s)$key\\s*=\\s*\[-+0-9.eE\]+(\\s|\$)" $line "\\1$key=$scaled\\2" line
        }
    }
    lset lines $index $line
    return $lines
}

# Kit capacitors with a terminal on HOLD, as ngspice device paths.
proc sizing::hold_capacitors {lines} {
    lassign [core_range $lines] first last
    set paths {}
    for {set i [expr {$first + 1}]} {$i < $last} {incr i} {
        set words [lindex $lines $i]
        if {![regexp -nocase {^x} [lindex $words 0]]} continue
        if {![regexp -nocase {sky130_fd_pr__cap_mim_m3_[12]} [lindex $words 3]]} continue
        if {[string equal -nocase [lindex $words 1] HOLD] || [string equal -nocase [lindex $words 2] HOLD]} {
            lappend paths "@c.xdut.[string tolower [lindex $words 0]].c1\[capacitance\]"
        }
    }
    if {[llength $paths] == 0} {
        error "sizing: hold_core has no cap_mim capacitor on HOLD"
    }
    return $paths
}

# ---------------------------------------------------------------- deck

proc sizing::deck {title header netlist lines} {
    variable vin
    variable vin_moved
    variable track_edge
    variable hold_edge
    variable read_delay
    variable check_window
    variable edge
    variable drive_ohm
    variable source_ohm
    variable failing

    set nmos "@m.xdut.[string tolower [lindex [lindex $lines [device_line $lines XMN]] 0]].m[device_model $lines XMN]"
    set pmos "@m.xdut.[string tolower [lindex [lindex $lines [device_line $lines XMP]] 0]].m[device_model $lines XMP]"
    set nmos_name [string range [lindex [split $nmos \[] 0] 1 end]
    set pmos_name [string range [lindex [split $pmos \[] 0] 1 end]

    set t_bias   [expr {$hold_edge - 1e-9}]
    set t_read   [expr {$hold_edge + $read_delay}]
    set t_move   [expr {$t_read + 5e-9}]
    set t_moved  [expr {$t_move + 10e-9}]
    set t_stop   [expr {$t_read + $check_window}]
    set t_rise   [expr {$track_edge + $edge}]
    set t_fall   [expr {$hold_edge + $edge}]

    set ch_sum [join [hold_capacitors $lines] " + "]

    return [string map [list \
        @TITLE@ $title @HEADER@ $header @NETLIST@ $netlist \
        @VIN@ $vin @VMOVED@ $vin_moved @TMOVE@ $t_move @TMOVED@ $t_moved \
        @TTRACK@ $track_edge @TRISE@ $t_rise @THOLD@ $hold_edge @TFALL@ $t_fall \
        @RDRIVE@ $drive_ohm @RSOURCE@ $source_ohm @TBIAS@ $t_bias @TREAD@ $t_read \
        @TSTOP@ $t_stop @NMOS@ $nmos @PMOS@ $pmos @NMOSNAME@ $nmos_name \
        @PMOSNAME@ $pmos_name @CH@ $ch_sum @FAIL@ $failing] {@TITLE@
* ----------------------------------------------------------------------------
* sizing run: hold step of hold_core at the design point
* ----------------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"

* device under test
Xdut vin hold trk trkb dvdd 0 hold_core

* supply and input
Vdvdd dvdd 0 {vdd}
Vsource vin_source 0 PWL(0 @VIN@ @TMOVE@ @VIN@ @TMOVED@ @VMOVED@)
Rsource vin_source vin @RSOURCE@

* track phase drive, one hold, one track and the hold edge
Vtrk  trk_source  0 PWL(0 0 @TTRACK@ 0 @TRISE@ {vdd} @THOLD@ {vdd} @TFALL@ 0)
Rtrk  trk_source  trk  @RDRIVE@
Vtrkb trkb_source 0 PWL(0 {vdd} @TTRACK@ {vdd} @TRISE@ 0 @THOLD@ 0 @TFALL@ {vdd})
Rtrkb trkb_source trkb @RDRIVE@

.options reltol=1e-5 vntol=1e-7 abstol=1e-15 chgtol=1e-18 method=gear

.control
set num_threads=1
set numdgt=12
save v(vin) v(hold) @NMOS@[vth] @PMOS@[vth] @NMOS@[l] @PMOS@[l]
tran 50p @TSTOP@

* hold step
* meas keeps seven digits, so HOLD is taken relative to the design point
let hold_rel = v(hold) - @VIN@
let hold_before = @FAIL@
let hold_after = @FAIL@
meas tran hold_before find hold_rel at=@THOLD@
meas tran hold_after find hold_rel at=@TREAD@
let sz_step = hold_after - hold_before

* device parameters at the end of track
let vtn = @FAIL@
let vtp = @FAIL@
let ln = @FAIL@
let lp = @FAIL@
meas tran vtn find @NMOS@[vth] at=@TBIAS@
meas tran vtp find @PMOS@[vth] at=@TBIAS@
meas tran ln find @NMOS@[l] at=@TBIAS@
meas tran lp find @PMOS@[l] at=@TBIAS@
let sz_vtn = vtn
let sz_vtp = vtp
let sz_ln = ln
let sz_lp = lp
let sz_ch = @CH@

* hold proof window
let vin_min = @FAIL@
let vin_max = @FAIL@
let hold_min = @FAIL@
let hold_max = @FAIL@
meas tran vin_min min v(vin) from=@TREAD@ to=@TSTOP@
meas tran vin_max max v(vin) from=@TREAD@ to=@TSTOP@
meas tran hold_min min hold_rel from=@TREAD@ to=@TSTOP@
meas tran hold_max max hold_rel from=@TREAD@ to=@TSTOP@
let sz_vin_min = vin_min
let sz_vin_max = vin_max
let sz_hold_min = hold_min
let sz_hold_max = hold_max

print sz_step
print sz_vtn
print sz_vtp
print sz_ln
print sz_lp
print sz_ch
print sz_vin_min
print sz_vin_max
print sz_hold_min
print sz_hold_max
echo "sz_model n"
showmod @NMOSNAME@ : toxe epsrox
echo "sz_model p"
showmod @PMOSNAME@ : toxe epsrox
echo "sz_end"
.endc

.end
}]
}

# ---------------------------------------------------------------- results

# Reads the figures of one run from its ngspice log. A name that is missing,
# garbled or left at the failing value is an error.
proc sizing::parse_results {text} {
    variable failing
    set names {sz_step sz_vtn sz_vtp sz_ln sz_lp sz_ch
               sz_vin_min sz_vin_max sz_hold_min sz_hold_max}
    set values {}
    set model {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^(sz_\w+)\s*=\s*(\S+)$} $line -> name value]} {
            dict set values $name $value
        } elseif {[regexp {^sz_model\s+([np])$} $line -> model]} {
        } elseif {$line eq "sz_end"} {
            set model {}
        } elseif {$model ne {} && [regexp {^(toxe|epsrox)\s+(\S+)$} $line -> key value]} {
            dict set values sz_${key}_$model $value
        }
    }
    lappend names sz_toxe_n sz_epsrox_n sz_toxe_p sz_epsrox_p
    set result {}
    foreach name $names {
        if {![dict exists $values $name]} {
            error "sizing: the simulation gave no result $name"
        }
        set value [dict get $values $name]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "sizing: the simulation result $name is not a number: \"$value\""
        }
        if {abs($value) >= $failing / 10} {
            error "sizing: the measure behind $name failed (value $value)"
        }
        dict set result [string range $name 3 end] $value
    }
    return $result
}

# ---------------------------------------------------------------- simulation

proc sizing::simulate {dir tag header lines} {
    set netlist [file join $dir cells_$tag.spice]
    set channel [open $netlist w]
    puts $channel [join $lines \n]
    close $channel

    set deckfile [file join $dir sizing_$tag.sp]
    set channel [open $deckfile w]
    puts -nonewline $channel [deck "sizing run $tag" $header $netlist $lines]
    close $channel

    set logfile [file join $dir sizing_$tag.log]
    set status [catch {exec ngspice -b $deckfile >& $logfile} message]
    set channel [open $logfile r]
    set text [read $channel]
    close $channel
    if {$status} {
        error "sizing: ngspice failed on run $tag (see $logfile): [string range $message 0 200]"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M|timestep too small|singular matrix} $line]} {
            error "sizing: ngspice reported a failure on run $tag (see $logfile): [string trim $line]"
        }
    }
    return [parse_results $text]
}

proc sizing::cox {run type} {
    set epsilon0 8.8541878128e-12
    return [expr {[dict get $run epsrox_$type] * $epsilon0 / [dict get $run toxe_$type]}]
}

# ---------------------------------------------------------------- main

proc sizing::require_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
        error "sizing: $name is not set (run the bench through signoff)"
    }
    return $::env($name)
}

proc sizing::main {} {
    variable vin
    variable run_scales
    variable min_width_um

    set dir     [file normalize [require_env SIGNOFF_DIR]]
    set header  [file normalize [require_env SIGNOFF_HEADER]]
    set netlist [file normalize [require_env SIGNOFF_NETLIST]]
    set dvdd    [require_env SIGNOFF_VDD]
    if {![string is double -strict $dvdd] || [regexp -nocase {nan|inf} $dvdd] || $dvdd <= 0} {
        error "sizing: SIGNOFF_VDD is not a positive number: \"$dvdd\""
    }
    file mkdir $dir

    # ngspice reads this file from the run folder
    set channel [open [file join $dir .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel

    set lines [read_netlist $netlist]
    set wp_um [device_width $lines XMP]
    set wn_um [device_width $lines XMN]

    # preliminary runs
    set runs {}
    set results {}
    set index 0
    foreach scale $run_scales {
        incr index
        set wn_run [expr {max($min_width_um, $wn_um * $scale)}]
        set run_lines [set_width $lines XMN [format %.4g $wn_run]]
        set run [simulate $dir run$index $header $run_lines]
        holdcheck::require [list [dict get $run vin_min] [dict get $run vin_max]] \
            [list [dict get $run hold_min] [dict get $run hold_max]]
        lappend results $run
        lappend runs [dict create wp [expr {$wp_um * 1e-6}] \
                          wn [expr {[format %.4g $wn_run] * 1e-6}] step [dict get $run step]]
    }

    # device parameters, mean of the two runs
    lassign $results first second
    set params [dict create \
        vin     $vin \
        gate_n  [expr {$vin + $dvdd}] \
        swing_n [expr {$vin + $dvdd}] \
        gate_p  0.0 \
        swing_p $dvdd \
        ch      [dict get $first ch] \
        cox_n   [cox $first n] \
        cox_p   [cox $first p] \
        vtn     [expr {([dict get $first vtn] + [dict get $second vtn]) / 2}] \
        vtp     [expr {(abs([dict get $first vtp]) + abs([dict get $second vtp])) / 2}] \
        l_n     [expr {([dict get $first ln] + [dict get $second ln]) / 2}] \
        l_p     [expr {([dict get $first lp] + [dict get $second lp]) / 2}]]

    set overlap [balance::fit $params $runs]
    set params [dict merge $params $overlap]
    set wn_sized [expr {[balance::width $params [expr {$wp_um * 1e-6}]] * 1e6}]

    # check run at the sized width
    set checked 0
    if {$wn_sized >= $min_width_um} {
        set check_lines [set_width $lines XMN [format %.4g $wn_sized]]
        set check [simulate $dir check $header $check_lines]
        holdcheck::require [list [dict get $check vin_min] [dict get $check vin_max]] \
            [list [dict get $check hold_min] [dict get $check hold_max]]
        set checked 1
    }

    puts [format "vtn_v = %.5f"     [dict get $params vtn]]
    puts [format "vtp_v = %.5f"     [dict get $params vtp]]
    puts [format "ch_pf = %.5f"     [expr {[dict get $params ch] * 1e12}]]
    puts [format "step1_mv = %.5f"  [expr {[dict get $first step] * 1e3}]]
    puts [format "step2_mv = %.5f"  [expr {[dict get $second step] * 1e3}]]
    puts [format "lov_n_um = %.5f"  [expr {[dict get $overlap lov_n] * 1e6}]]
    puts [format "lov_p_um = %.5f"  [expr {[dict get $overlap lov_p] * 1e6}]]
    puts [format "wn_um = %.4f"     $wn_sized]
    if {$checked} {
        puts [format "step_sized_mv = %.5f" [expr {[dict get $check step] * 1e3}]]
    } else {
        puts [format "note: sized Wn %.3f um is below the %.2f um minimum, no check run" \
                  $wn_sized $min_width_um]
    }
    foreach key {lov_n lov_p} length {l_n l_p} {
        set value [dict get $overlap $key]
        if {$value <= 0 || $value >= [dict get $params $length] / 2} {
            puts [format "note: fitted %s of %.5f um lies outside 0 to L/2" $key [expr {$value * 1e6}]]
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {sizing::main} message]} {
        puts stderr $message
        exit 1
    }
}
