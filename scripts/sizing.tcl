# ----------------------------------------------------------------------------
# sizing.tcl: NMOS width that balances the hold step
# ----------------------------------------------------------------------------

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

    # port orders that the deck instantiates
    variable core_ports   {VIN HOLD TRK TRKB DVDD VB VSS}
    variable boost_ports  {VB AVDD VSS}

    # switch devices: kit model and gate net
    variable switch_model {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8}
    variable switch_gate  {n NGATE p PGATE}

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

proc sizing::words {line} {
    return [regexp -all -inline {\S+} $line]
}

proc sizing::same {a b} {
    return [string equal -nocase $a $b]
}

# line indices of .subckt and .ends
proc sizing::subckt_range {lines cell} {
    set first -1
    set index 0
    foreach line $lines {
        set words [string tolower [words $line]]
        if {$first < 0 && [lindex $words 0] eq ".subckt" && [lindex $words 1] eq $cell} {
            set first $index
        } elseif {$first >= 0 && [lindex $words 0] eq ".ends"} {
            return [list $first $index]
        }
        incr index
    }
    error "sizing: the netlist holds no complete subcircuit $cell"
}

proc sizing::core_range {lines} {
    return [subckt_range $lines hold_core]
}

proc sizing::require_ports {lines cell expected} {
    set first [lindex [subckt_range $lines $cell] 0]
    set ports {}
    foreach word [lrange [words [lindex $lines $first]] 2 end] {
        if {[string first = $word] >= 0} break
        lappend ports $word
    }
    if {[string toupper $ports] ne [string toupper $expected]} {
        error "sizing: $cell has the ports \"$ports\", expected \"$expected\""
    }
}

# bench cells and their port orders
proc sizing::require_cells {lines} {
    variable core_ports
    variable boost_ports
    require_ports $lines hold_core $core_ports
    if {[catch {subckt_range $lines boost_ref}]} {
        error "sizing: the netlist holds no subcircuit boost_ref, which makes VB (list boost_ref among the cells of the sizing bench)"
    }
    require_ports $lines boost_ref $boost_ports
}

# numeric instance parameter, with an optional default
proc sizing::parameter {line key args} {
    if {![regexp -nocase "\\s$key\\s*=\\s*(\\S+)" $line -> value]} {
        if {[llength $args] == 0} {
            error "sizing: the line \"[string range $line 0 60]\" has no $key= value"
        }
        return [lindex $args 0]
    }
    set value [string trim $value ']
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "sizing: the line \"[string range $line 0 60]\" has a $key= that is not a number: \"$value\""
    }
    return $value
}

# indices of the instance lines inside hold_core
proc sizing::instances {lines} {
    lassign [core_range $lines] first last
    set found {}
    for {set i [expr {$first + 1}]} {$i < $last} {incr i} {
        if {[regexp -nocase {^x} [lindex [words [lindex $lines $i]] 0]]} {
            lappend found $i
        }
    }
    return $found
}

# Lines of the NMOS (n) or PMOS (p) switch. Extracted netlists name devices
# freely and may give each finger a line, so a switch line is found by its
# gate net and by a drain and source on HOLD and VIN, in either order.
proc sizing::switch_lines {lines type} {
    variable switch_model
    variable switch_gate
    set model [dict get $switch_model $type]
    set gate  [dict get $switch_gate $type]
    set found {}
    foreach i [instances $lines] {
        lassign [words [lindex $lines $i]] name drain gate_net source bulk kind
        if {![same $gate_net $gate]} continue
        set ends [lsort [string toupper [list $drain $source]]]
        if {$ends ne {HOLD VIN}} continue
        if {![same $kind $model]} {
            error "sizing: $name sits in the switch position on $gate but is a $kind, not a $model"
        }
        lappend found $i
    }
    if {[llength $found] == 0} {
        error "sizing: hold_core holds no $model line with its gate on $gate and its drain and source on HOLD and VIN"
    }
    return $found
}

# Total width in um. W is the whole width of a line over its nf fingers, as
# in the kit's BSIM4 models, so only m multiplies it.
proc sizing::switch_width {lines type} {
    return [total_width $lines [switch_lines $lines $type]]
}

proc sizing::total_width {lines indices} {
    set total 0.0
    foreach index $indices {
        set line [lindex $lines $index]
        set total [expr {$total + [parameter $line w] * [parameter $line m 1]}]
    }
    return $total
}

# Scales W on every switch line to give a new total width. Literal ad, as,
# pd and ps follow W; the kit's formulas use W and need nothing.
proc sizing::set_switch_width {lines type width} {
    set ratio [expr {double($width) / [switch_width $lines $type]}]
    foreach index [switch_lines $lines $type] {
        set line [lindex $lines $index]
        foreach key {w ad as pd ps} {
            if {![regexp -nocase "\\s$key\\s*=\\s*'?(\[-+0-9.eE\]+)'?(\\s|\$)" $line -> value]
                || ![string is double -strict $value]} {
                continue
            }
            set scaled [format %.6g [expr {$value * $ratio}]]
            regsub -nocase "(\\s)$key\\s*=\\s*'?\[-+0-9.eE\]+'?(\\s|\$)" $line "\\1$key=$scaled\\2" line
        }
        lset lines $index $line
    }
    return $lines
}

# ngspice path of the first switch finger
proc sizing::switch_path {lines type} {
    variable switch_model
    set words [words [lindex $lines [lindex [switch_lines $lines $type] 0]]]
    return "@m.xdut.[string tolower [lindex $words 0]].m[dict get $switch_model $type]"
}

# kit MIM capacitors between two nets, as ngspice paths
proc sizing::mim_capacitors {lines net_a net_b} {
    set wanted [lsort [string toupper [list $net_a $net_b]]]
    set paths {}
    foreach i [instances $lines] {
        set words [words [lindex $lines $i]]
        if {![regexp -nocase {^sky130_fd_pr__cap_mim_m3_[12]$} [lindex $words 3]]} continue
        if {[lsort [string toupper [lrange $words 1 2]]] eq $wanted} {
            lappend paths "@c.xdut.[string tolower [lindex $words 0]].c1\[capacitance\]"
        }
    }
    if {[llength $paths] == 0} {
        error "sizing: hold_core has no cap_mim capacitor between $net_a and $net_b"
    }
    return $paths
}

proc sizing::hold_capacitors {lines} {
    return [mim_capacitors $lines HOLD VSS]
}

# Lines of the compensation NMOS, found like the switch fingers by their
# connectivity: gate on HOLD, and drain and source tied to one other net.
proc sizing::compensation_lines {lines} {
    variable switch_model
    set model [dict get $switch_model n]
    set found {}
    foreach i [instances $lines] {
        lassign [words [lindex $lines $i]] name drain gate_net source bulk kind
        if {![same $kind $model] || ![same $gate_net HOLD]} continue
        if {![same $drain $source] || [same $drain HOLD]} continue
        lappend found $i
    }
    if {[llength $found] == 0} {
        error "sizing: hold_core holds no $model line with its gate on HOLD and its drain and source on one other net"
    }
    return $found
}

# Total width in um, W times m as for the switches.
proc sizing::compensation_width {lines} {
    return [total_width $lines [compensation_lines $lines]]
}

# net that the compensation NMOS ties its drain and source to
proc sizing::compensation_node {lines} {
    set nets {}
    foreach index [compensation_lines $lines] {
        set net [string tolower [lindex [words [lindex $lines $index]] 1]]
        if {$net ni $nets} {
            lappend nets $net
        }
    }
    if {[llength $nets] != 1} {
        error "sizing: the compensation devices sit on more than one net ([join $nets {, }])"
    }
    return [lindex $nets 0]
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

    set nmos [switch_path $lines n]
    set pmos [switch_path $lines p]
    set nmos_name [string range $nmos 1 end]
    set pmos_name [string range $pmos 1 end]

    set t_bias   [expr {$hold_edge - 1e-9}]
    set t_read   [expr {$hold_edge + $read_delay}]
    set t_move   [expr {$t_read + 5e-9}]
    set t_moved  [expr {$t_move + 10e-9}]
    set t_stop   [expr {$t_read + $check_window}]
    set t_rise   [expr {$track_edge + $edge}]
    set t_fall   [expr {$hold_edge + $edge}]

    set ch_sum [join [hold_capacitors $lines] " + "]
    set node "v(xdut.[compensation_node $lines])"

    return [string map [list \
        @TITLE@ $title @HEADER@ $header @NETLIST@ $netlist \
        @VIN@ $vin @VMOVED@ $vin_moved @TMOVE@ $t_move @TMOVED@ $t_moved \
        @TTRACK@ $track_edge @TRISE@ $t_rise @THOLD@ $hold_edge @TFALL@ $t_fall \
        @RDRIVE@ $drive_ohm @RSOURCE@ $source_ohm @TBIAS@ $t_bias @TREAD@ $t_read \
        @TSTOP@ $t_stop @NMOS@ $nmos @PMOS@ $pmos @NMOSNAME@ $nmos_name \
        @PMOSNAME@ $pmos_name @CH@ $ch_sum @NODE@ $node @FAIL@ $failing] {@TITLE@
* ----------------------------------------------------------------------------
* sizing run: hold step of hold_core at the design point
* ----------------------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"

* device under test and its boost rail
Xdut   vin hold trk trkb dvdd vb 0 hold_core
Xboost vb avdd 0 boost_ref

* supplies and input
Vdvdd   dvdd       0 {vdd}
Vavdd   avdd       0 {avdd}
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
save v(vin) v(hold) v(vb) @NODE@ @NMOS@[vth] @PMOS@[vth] @NMOS@[l] @PMOS@[l]
tran 50p @TSTOP@

* hold step
* meas keeps seven digits, so HOLD is taken relative to the design point.
* The two readings start at opposite failing values, so that a failed one
* cannot cancel in the difference.
let hold_rel = v(hold) - @VIN@
let hold_before = -@FAIL@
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

* boost rail, at the end of track and at the reading
let vb_track = @FAIL@
let vb_hold = @FAIL@
meas tran vb_track find v(vb) at=@TBIAS@
meas tran vb_hold find v(vb) at=@TREAD@
let sz_vb_track = vb_track
let sz_vb_hold = vb_hold

* compensation node, at the end of track and at the reading
let compensation_track = @FAIL@
let compensation_hold = @FAIL@
meas tran compensation_track find @NODE@ at=@TBIAS@
meas tran compensation_hold find @NODE@ at=@TREAD@
let sz_compensation_track = compensation_track
let sz_compensation_hold = compensation_hold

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
print sz_vb_track
print sz_vb_hold
print sz_compensation_track
print sz_compensation_hold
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
    set names {sz_step sz_vtn sz_vtp sz_ln sz_lp sz_ch sz_vb_track sz_vb_hold
               sz_compensation_track sz_compensation_hold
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

    # ngspice runs in the run folder, so that the files it leaves land there
    set logfile [file join $dir sizing_$tag.log]
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $deckfile >& $logfile} message]
    cd $here
    set channel [open $logfile r]
    set text [read $channel]
    close $channel
    if {$status} {
        error "sizing: ngspice failed on run $tag (see $logfile): [string range $message 0 200]"
    }
    set failure {^\s*(error|fatal)\M|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|singular matrix|no such command|is not a valid .* line, ignored|^\s*undefined parameter|unable to open input file|too (few|many) parameters for subcircuit}
    foreach line [split $text \n] {
        if {[regexp -nocase $failure $line]} {
            error "sizing: ngspice reported a failure on run $tag (see $logfile): [string trim $line]"
        }
    }
    return [parse_results $text]
}

# One run at a total NMOS width, with its hold proven. The width that the
# netlist holds after rounding is returned as wn_um.
proc sizing::run_at {dir tag header lines wn_um} {
    set run_lines [set_switch_width $lines n [format %.4g $wn_um]]
    set run [simulate $dir $tag $header $run_lines]
    holdcheck::require [list [dict get $run vin_min] [dict get $run vin_max]] \
        [list [dict get $run hold_min] [dict get $run hold_max]]
    dict set run wn_um [switch_width $run_lines n]
    return $run
}

proc sizing::cox {run type} {
    set epsilon0 8.8541878128e-12
    return [expr {[dict get $run epsrox_$type] * $epsilon0 / [dict get $run toxe_$type]}]
}

proc sizing::mean {first second key} {
    return [expr {([dict get $first $key] + [dict get $second $key]) / 2}]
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

    # ngspice start-up file
    set channel [open [file join $dir .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel

    set lines [read_netlist $netlist]
    require_cells $lines
    set wp_um [switch_width $lines p]
    set wn_um [switch_width $lines n]
    set wc_um [compensation_width $lines]

    # preliminary runs
    set runs {}
    set results {}
    set index 0
    foreach scale $run_scales {
        incr index
        set run [run_at $dir run$index $header $lines [expr {max($min_width_um, $wn_um * $scale)}]]
        lappend results $run
        lappend runs [dict create wp [expr {$wp_um * 1e-6}] \
                          wn [expr {[dict get $run wn_um] * 1e-6}] step [dict get $run step]]
    }
    lassign $results first second

    # model parameters, mean of the two runs
    # NGATE is bootstrapped to VIN + VB in track and falls to VSS, PGATE
    # rises from VSS to DVDD, and the compensation node rises from VIN in
    # track to VB in hold.
    set vb_track [mean $first $second vb_track]
    set swing_y [expr {[mean $first $second compensation_hold] - [mean $first $second compensation_track]}]
    set params [dict create \
        vin     $vin \
        gate_n  [expr {$vin + $vb_track}] \
        swing_n [expr {$vin + $vb_track}] \
        gate_p  0.0 \
        swing_p $dvdd \
        ch      [mean $first $second ch] \
        wc      [expr {$wc_um * 1e-6}] \
        swing_y $swing_y \
        cox_n   [cox $first n] \
        cox_p   [cox $first p] \
        vtn     [mean $first $second vtn] \
        vtp     [expr {(abs([dict get $first vtp]) + abs([dict get $second vtp])) / 2}] \
        l_n     [mean $first $second ln] \
        l_p     [mean $first $second lp]]

    # overlap fit and balance
    set overlap [balance::fit $params $runs]
    set params [dict merge $params $overlap]
    set wn_sized [expr {[balance::width $params [expr {$wp_um * 1e-6}]] * 1e6}]

    # fit error and compensation width at the drawn widths
    set drawn [run_at $dir drawn $header $lines $wn_um]
    set wp [expr {$wp_um * 1e-6}]
    set wn [expr {[dict get $drawn wn_um] * 1e-6}]
    set predicted [balance::step $params $wp $wn]
    set fit_error [expr {abs($predicted - [dict get $drawn step])}]
    set wc_sized [expr {[balance::compensation_width $params $wp $wn] * 1e6}]

    # check run at the sized width
    set checked 0
    if {$wn_sized >= $min_width_um} {
        set check [run_at $dir check $header $lines $wn_sized]
        set checked 1
    }

    puts [format "vtn_v = %.5f"         [dict get $params vtn]]
    puts [format "vtp_v = %.5f"         [dict get $params vtp]]
    puts [format "vb_v = %.5f"          $vb_track]
    puts [format "ch_pf = %.5f"         [expr {[dict get $params ch] * 1e12}]]
    puts [format "swing_y_v = %.5f"     $swing_y]
    puts [format "offset_mv = %.5f"     [expr {[balance::offset $params] * 1e3}]]
    puts [format "step1_mv = %.5f"      [expr {[dict get $first step] * 1e3}]]
    puts [format "step2_mv = %.5f"      [expr {[dict get $second step] * 1e3}]]
    puts [format "lov_n_um = %.5f"      [expr {[dict get $overlap lov_n] * 1e6}]]
    puts [format "lov_p_um = %.5f"      [expr {[dict get $overlap lov_p] * 1e6}]]
    puts [format "wp_um = %.4f"         $wp_um]
    puts [format "wn_drawn_um = %.4f"   [dict get $drawn wn_um]]
    puts [format "step_drawn_mv = %.5f" [expr {[dict get $drawn step] * 1e3}]]
    puts [format "fit_error_mv = %.5f"  [expr {$fit_error * 1e3}]]
    puts [format "wn_um = %.4f"         $wn_sized]
    puts [format "wc_um = %.4f"         $wc_um]
    puts [format "wc_sized_um = %.4f"   $wc_sized]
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
