# ----------------------------------------------------------------------------
# sizing.test: width balance, overlap fit and sizing bench parts
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts sizing.tcl]

# scratch files go to a folder of their own, never into the project
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] sizing-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# ---------------------------------------------------------------- fixtures

# Worked example of the width adjustment paper (Section III, Table I)
set example [dict create \
    cox 2.6037e-3 vtn 0.734587 vtp -0.876414 l_n 0.6e-6 l_p 0.6e-6 \
    vin 1.5 gate_n 3.0 swing_n 3.0 swing_p 3.0 ch 1e-12 \
    lov_n 0.09895e-6 lov_p 0.10300e-6]

# Bootstrapped NMOS at the design point, PMOS below its threshold
set design [dict create \
    cox_n 8.33e-3 cox_p 8.17e-3 vtn 0.88 vtp -0.93 l_n 0.15e-6 l_p 0.15e-6 \
    vin 0.9 gate_n 2.7 swing_n 2.7 gate_p 0.0 swing_p 1.8 ch 0.98e-12 \
    lov_n 0.030e-6 lov_p 0.009e-6]

# Design point with VB boost and a compensation capacitor from 0 to VB
set compensated [dict merge $design [dict create \
    gate_n 2.7 swing_n 2.7 cc 2.65e-15 swing_c 1.8 ch 1.017e-12 \
    lov_n 0.041e-6 lov_p 0.013e-6]]

# Design point with the compensation NMOS on HOLD, its node from VIN to VB
set device [dict merge $design [dict create \
    wc 11.88e-6 swing_y 0.9 ch 1.017e-12 lov_n 0.041e-6 lov_p 0.013e-6]]

# Hold step written out here, apart from the library. NMOS charge lowers
# HOLD, and PMOS and compensation charge raise it. The compensation NMOS
# couples through the overlaps at both of its diffusion edges.
proc forward_step {params wp wn} {
    dict with params {}
    if {![info exists cox_n]} { set cox_n $cox; set cox_p $cox }
    if {![info exists gate_p]} { set gate_p 0.0 }
    if {![info exists cc]} { set cc 0.0; set swing_c 0.0 }
    if {![info exists wc]} { set wc 0.0; set swing_y 0.0 }
    set over_n [expr {max(0.0, $gate_n - $vin - $vtn)}]
    set over_p [expr {max(0.0, $vin - $gate_p - abs($vtp))}]
    set charge_p [expr {$wp * $cox_p * (($l_p - 2*$lov_p) * $over_p / 2 + $lov_p * $swing_p)}]
    set charge_n [expr {$wn * $cox_n * (($l_n - 2*$lov_n) * $over_n / 2 + $lov_n * $swing_n)}]
    set charge_c [expr {$cc * $swing_c + 2 * $cox_n * $lov_n * $wc * $swing_y}]
    return [expr {($charge_p - $charge_n + $charge_c) / $ch}]
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc fit_from_forward {params widths} {
    set runs {}
    foreach {wp wn} $widths {
        lappend runs [dict create wp $wp wn $wn step [forward_step $params $wp $wn]]
    }
    set known [dict remove $params lov_n lov_p]
    return [balance::fit $known $runs]
}

# ---------------------------------------------------------------- worked example

test balance-1.1 {worked example gives Wn 4.80 um within 1 %} -body {
    within [balance::width $example 5e-6] 4.80e-6 0.01
} -result 1

test balance-1.2 {effective-length form gives 4.790 um} -body {
    format %.3f [expr {[balance::width $example 5e-6] * 1e6}]
} -result 4.790

test balance-1.3 {coefficients a and b of the worked example} -body {
    lassign [balance::coefficients $example] a b
    list [within $a 1124.39858 1e-6] [within $b 1173.58206 1e-6]
} -result {1 1}

test balance-1.4 {exchanging a and b would give 5.22 um, and is not what is returned} -body {
    lassign [balance::coefficients $example] a b
    set exchanged [expr {$b / $a * 5e-6}]
    list [format %.2f [expr {$exchanged * 1e6}]] [within [balance::width $example 5e-6] $exchanged 0.01]
} -result {5.22 0}

test balance-1.5 {forward steps of the worked example, NMOS lowering HOLD} -body {
    list [format %.5f [expr {[balance::step $example 5e-6 5e-6] * 1e3}]] \
         [format %.5f [expr {[balance::step $example 5e-6 4e-6] * 1e3}]] \
         [format %.5f [expr {[balance::step $example 0.0 5e-6] * 1e3}]]
} -result {-0.24592 0.92766 -5.86791}

test balance-1.6 {library and written-out forward steps agree} -body {
    list [within [balance::step $design 5e-6 1e-6] [forward_step $design 5e-6 1e-6] 1e-12] \
         [within [balance::step $example 3e-6 7e-6] [forward_step $example 3e-6 7e-6] 1e-12]
} -result {1 1}

test balance-1.7 {PMOS below threshold carries overlap charge only} -body {
    set a [lindex [balance::coefficients $design] 0]
    within $a [expr {8.17e-3 / 0.98e-12 * 0.009e-6 * 1.8}] 1e-9
} -result 1

# ---------------------------------------------------------------- two-run fit

test balance-2.1 {worked example overlaps recovered within 0.1 %} -body {
    set fit [fit_from_forward $example {5e-6 5e-6 5e-6 4e-6}]
    list [within [dict get $fit lov_n] 0.09895e-6 0.001] [within [dict get $fit lov_p] 0.10300e-6 0.001]
} -result {1 1}

test balance-2.2 {design-point overlaps recovered within 0.1 %} -body {
    set fit [fit_from_forward $design {5e-6 0.75e-6 5e-6 1.25e-6}]
    list [within [dict get $fit lov_n] 0.030e-6 0.001] [within [dict get $fit lov_p] 0.009e-6 0.001]
} -result {1 1}

test balance-2.3 {recovered overlaps lie between 0 and L/2} -body {
    set result {}
    foreach params [list $example $design] widths {{5e-6 5e-6 5e-6 4e-6} {5e-6 0.75e-6 5e-6 1.25e-6}} {
        set fit [fit_from_forward $params $widths]
        foreach key {lov_n lov_p} length {l_n l_p} {
            set value [dict get $fit $key]
            lappend result [expr {$value > 0 && $value < [dict get $params $length] / 2}]
        }
    }
    set result
} -result {1 1 1 1}

test balance-2.4 {fit with both widths varied, runs in either order} -body {
    set one [fit_from_forward $design {4e-6 1e-6 6e-6 1.2e-6}]
    set two [fit_from_forward $design {6e-6 1.2e-6 4e-6 1e-6}]
    list [within [dict get $one lov_n] [dict get $two lov_n] 1e-9] \
         [within [dict get $one lov_p] 0.009e-6 0.001]
} -result {1 1}

test balance-2.5 {sized width from the fit nulls the forward step} -body {
    set fit [fit_from_forward $design {5e-6 0.75e-6 5e-6 1.25e-6}]
    set wn [balance::width [dict merge $design $fit] 5e-6]
    expr {abs([forward_step $design 5e-6 $wn]) < 1e-9}
} -result 1

test balance-2.6 {identical runs cannot be solved} -body {
    set run [dict create wp 5e-6 wn 1e-6 step 1e-4]
    balance::fit $design [list $run $run]
} -returnCodes error -match glob -result {*do not separate*}

test balance-2.7 {a missing step fails} -body {
    balance::fit $design [list [dict create wp 5e-6 wn 1e-6 step 1e-4] [dict create wp 5e-6 wn 2e-6]]
} -returnCodes error -result {balance: parameter step is missing}

test balance-2.8 {a garbled step fails} -body {
    balance::fit $design [list [dict create wp 5e-6 wn 1e-6 step 1e-4] [dict create wp 5e-6 wn 2e-6 step nan]]
} -returnCodes error -match glob -result {*step is not a number*}

test balance-2.9 {a missing device parameter fails} -body {
    balance::width [dict remove $example vtn] 5e-6
} -returnCodes error -result {balance: parameter vtn is missing}

# ---------------------------------------------------------------- compensation charge

test balance-3.1 {offset k of the compensated design point} -body {
    within [balance::offset $compensated] [expr {2.65e-15 * 1.8 / 1.017e-12}] 1e-12
} -result 1

test balance-3.2 {no compensation capacitor gives k = 0 and the worked example as before} -body {
    list [balance::offset $example] [format %.3f [expr {[balance::width $example 5e-6] * 1e6}]]
} -result {0.0 4.790}

test balance-3.3 {coefficients and offset of the compensated design point} -body {
    lassign [balance::coefficients $compensated] a b
    set over_n [expr {2.7 - 0.9 - 0.88}]
    set b_hand [expr {8.33e-3 / 1.017e-12 * ((0.15e-6 - 2*0.041e-6) * $over_n / 2 + 0.041e-6 * 2.7)}]
    set a_hand [expr {8.17e-3 / 1.017e-12 * 0.013e-6 * 1.8}]
    list [within $a $a_hand 1e-9] [within $b $b_hand 1e-9] \
         [within [balance::offset $compensated] 4.69027e-3 1e-5]
} -result {1 1 1}

test balance-3.4 {library and written-out forward steps agree with k} -body {
    list [within [balance::step $compensated 3e-6 4.6e-6] [forward_step $compensated 3e-6 4.6e-6] 1e-12] \
         [within [balance::step $compensated 3e-6 0.0] [forward_step $compensated 3e-6 0.0] 1e-12]
} -result {1 1}

test balance-3.5 {overlaps recovered within 0.1 % with k, runs in either order} -body {
    set one [fit_from_forward $compensated {3e-6 3.45e-6 3e-6 5.75e-6}]
    set two [fit_from_forward $compensated {3e-6 5.75e-6 3e-6 3.45e-6}]
    list [within [dict get $one lov_n] 0.041e-6 0.001] [within [dict get $one lov_p] 0.013e-6 0.001] \
         [within [dict get $two lov_n] 0.041e-6 0.001] [within [dict get $two lov_p] 0.013e-6 0.001]
} -result {1 1 1 1}

test balance-3.6 {width with k nulls the forward step} -body {
    set fit [fit_from_forward $compensated {3e-6 3.45e-6 3e-6 5.75e-6}]
    set wn [balance::width [dict merge $compensated $fit] 3e-6]
    list [expr {abs([forward_step $compensated 3e-6 $wn]) < 1e-9}] [expr {$wn > 3.45e-6 && $wn < 5.75e-6}]
} -result {1 1}

test balance-3.7 {width with k is (a Wp + k) / b, not (b Wp + k) / a} -body {
    lassign [balance::coefficients $compensated] a b
    set k [balance::offset $compensated]
    set wn [balance::width $compensated 3e-6]
    list [within $wn [expr {($a * 3e-6 + $k) / $b}] 1e-12] \
         [within $wn [expr {($b * 3e-6 + $k) / $a}] 0.01]
} -result {1 0}

test balance-3.8 {k moves the fitted overlaps if it is left out} -body {
    set runs {}
    foreach wn {3.45e-6 5.75e-6} {
        lappend runs [dict create wp 3e-6 wn $wn step [forward_step $compensated 3e-6 $wn]]
    }
    set fit [balance::fit [dict remove $compensated lov_n lov_p cc swing_c] $runs]
    within [dict get $fit lov_p] 0.013e-6 0.1
} -result 0

test balance-3.9 {a compensation capacitor without its swing fails} -body {
    balance::width [dict remove $compensated swing_c] 3e-6
} -returnCodes error -result {balance: parameter swing_c is missing}

test balance-3.10 {a swing without its compensation capacitor fails} -body {
    balance::fit [dict remove $compensated cc lov_n lov_p] \
        [list [dict create wp 3e-6 wn 3e-6 step 1e-4] [dict create wp 3e-6 wn 6e-6 step -1e-3]]
} -returnCodes error -result {balance: parameter cc is missing}

test balance-3.11 {a garbled compensation capacitor fails} -body {
    balance::step [dict replace $compensated cc 2.65f] 3e-6 4.6e-6
} -returnCodes error -result {balance: parameter cc is not a number: "2.65f"}

test balance-3.12 {a negative compensation capacitor fails} -body {
    balance::width [dict replace $compensated cc -2.65e-15] 3e-6
} -returnCodes error -match glob -result {*must not be negative*}

# ---------------------------------------------------------------- compensation NMOS

test balance-4.1 {forward step with the compensation NMOS} -body {
    set term [expr {2 * 8.33e-3 * 0.041e-6 * 11.88e-6 * 0.9 / 1.017e-12}]
    set without [balance::step [dict remove $device wc swing_y] 3e-6 5.6e-6]
    list [within [balance::step $device 3e-6 5.6e-6] [forward_step $device 3e-6 5.6e-6] 1e-12] \
         [within [expr {[balance::step $device 3e-6 5.6e-6] - $without}] $term 1e-9] \
         [within [balance::offset $device] $term 1e-12]
} -result {1 1 1}

test balance-4.2 {overlaps recovered within 0.1 % with the compensation NMOS, runs in either order} -body {
    set one [fit_from_forward $device {3e-6 4.2e-6 3e-6 7e-6}]
    set two [fit_from_forward $device {3e-6 7e-6 3e-6 4.2e-6}]
    list [within [dict get $one lov_n] 0.041e-6 0.001] [within [dict get $one lov_p] 0.013e-6 0.001] \
         [within [dict get $two lov_n] 0.041e-6 0.001] [within [dict get $two lov_p] 0.013e-6 0.001]
} -result {1 1 1 1}

test balance-4.3 {compensation width from the fit nulls the forward step} -body {
    set fitted [dict merge $device [fit_from_forward $device {3e-6 4.2e-6 3e-6 7e-6}]]
    set wc [balance::compensation_width $fitted 3e-6 5.6e-6]
    set wn [balance::width $fitted 3e-6]
    list [expr {abs([forward_step [dict replace $device wc $wc] 3e-6 5.6e-6]) < 1e-9}] \
         [expr {$wc > 0 && $wc != 11.88e-6}] [expr {abs([forward_step $device 3e-6 $wn]) < 1e-9}]
} -result {1 1 1}

test balance-4.4 {the compensation NMOS moves the fitted overlaps if it is left out} -body {
    set runs {}
    foreach wp {3e-6 4.5e-6} wn {4.2e-6 7e-6} {
        lappend runs [dict create wp $wp wn $wn step [forward_step $device $wp $wn]]
    }
    set fit [balance::fit [dict remove $device lov_n lov_p wc swing_y] $runs]
    list [within [dict get $fit lov_n] 0.041e-6 0.1] [within [dict get $fit lov_p] 0.013e-6 0.1]
} -result {0 0}

test balance-4.5 {a compensation width without its swing fails} -body {
    balance::step [dict remove $device swing_y] 3e-6 5.6e-6
} -returnCodes error -result {balance: parameter swing_y is missing}

test balance-4.6 {a garbled compensation width fails} -body {
    balance::fit [dict replace [dict remove $device lov_n lov_p] wc 11.88u] \
        [list [dict create wp 3e-6 wn 4.2e-6 step 1e-4] [dict create wp 3e-6 wn 7e-6 step -1e-3]]
} -returnCodes error -result {balance: parameter wc is not a number: "11.88u"}

test balance-4.7 {the offset of the compensation NMOS needs the NMOS overlap} -body {
    balance::offset [dict remove $device lov_n]
} -returnCodes error -result {balance: parameter lov_n is missing}

test balance-4.8 {a negative compensation width fails} -body {
    balance::width [dict replace $device wc -1e-6] 3e-6
} -returnCodes error -match glob -result {*compensation width must not be negative*}

# ---------------------------------------------------------------- netlist

set cells {* cells
.subckt hold_core VIN HOLD TRK TRKB DVDD VB VSS
XMN HOLD NGATE VIN VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as=0.435 pd=3.58 ps=3.58 m=1
XMP HOLD PGATE VIN DVDD sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=2 ad='W * 0.29' as='W * 0.29'
XMND VIN VSS VIN VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1
XC1 HOLD VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
XMC CY HOLD CY VSS sky130_fd_pr__nfet_01v8 L=0.15 W=11.88 nf=4 m=1
XMCV CY NGATE VIN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XMB4 BOT NGATE BMID VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
CCNG NGATE HOLD 0.05f m=1
.ends

* rail for parsing only, never simulated
.subckt boost_ref VB AVDD VSS
R0 AVDD VB 100k
R1 VB VSS 120k
.ends
}

set extracted [file join $root tests cases hold_core_extracted.spice]

proc netlist_file {text} {
    set path [makeFile {} cells.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc cells_with {changes} {
    sizing::read_netlist [netlist_file [string map $changes $::cells]]
}

# Indices of the lines that differ between two versions of a netlist.
proc changed {before after} {
    set found {}
    for {set i 0} {$i < max([llength $before], [llength $after])} {incr i} {
        if {[lindex $before $i] ne [lindex $after $i]} {
            lappend found $i
        }
    }
    return $found
}

test netlist-1.1 {switch widths from the schematic lines, W whole over nf} -body {
    set lines [sizing::read_netlist [netlist_file $cells]]
    list [sizing::switch_width $lines n] [sizing::switch_width $lines p]
} -result {1.5 5.0}

test netlist-1.2 {new NMOS width, literal junctions scaled, other lines kept} -body {
    set lines [sizing::read_netlist [netlist_file $cells]]
    set wider [sizing::set_switch_width $lines n 3]
    set xmn [lindex $wider [sizing::switch_lines $wider n]]
    list [sizing::switch_width $wider n] [sizing::switch_width $wider p] \
         [regexp {as=0.87 } $xmn] [regexp {pd=7.16 } $xmn] [regexp {W/nf} $xmn] \
         [expr {[changed $lines $wider] eq [sizing::switch_lines $lines n]}]
} -result {3.0 5.0 1 1 1 1}

test netlist-1.3 {hold capacitor is the MIM between HOLD and VSS only} -body {
    sizing::hold_capacitors [sizing::read_netlist [netlist_file $cells]]
} -result {{@c.xdut.xc1.c1[capacitance]}}

test netlist-1.4 {compensation device is the NMOS with its gate on HOLD and both ends on CY} -body {
    set lines [sizing::read_netlist [netlist_file $cells]]
    set names {}
    foreach index [sizing::compensation_lines $lines] {
        lappend names [lindex [sizing::words [lindex $lines $index]] 0]
    }
    list $names [sizing::compensation_width $lines] [sizing::compensation_node $lines]
} -result {XMC 11.88 cy}

test netlist-1.5 {missing switch device fails} -body {
    sizing::switch_width [cells_with {{HOLD PGATE} {HOLD PBOOT}}] p
} -returnCodes error -match glob -result {*no sky130_fd_pr__pfet_01v8 line with its gate on PGATE*}

test netlist-1.6 {missing hold_core fails} -body {
    sizing::switch_width [cells_with {hold_core other}] n
} -returnCodes error -match glob -result {*no complete subcircuit hold_core*}

test netlist-1.7 {missing netlist file fails} -body {
    sizing::read_netlist /nonexistent/cells.spice
} -returnCodes error -match glob -result {*missing or unreadable*}

test netlist-1.8 {missing compensation device fails} -body {
    sizing::compensation_width [cells_with {{XMC CY HOLD CY} {XMC CY VSS CY}}]
} -returnCodes error -match glob -result {*no sky130_fd_pr__nfet_01v8 line with its gate on HOLD*}

test netlist-1.9 {a netlist without boost_ref fails} -body {
    sizing::require_cells [cells_with {boost_ref other_rail}]
} -returnCodes error -match glob -result {sizing: the netlist holds no subcircuit boost_ref*}

test netlist-1.10 {hold_core with its former six ports fails} -body {
    sizing::require_cells [cells_with {{DVDD VB VSS} {DVDD VSS}}]
} -returnCodes error -result {sizing: hold_core has the ports "VIN HOLD TRK TRKB DVDD VSS", expected "VIN HOLD TRK TRKB DVDD VB VSS"}

test netlist-1.11 {m multiplies the width and nf does not} -body {
    list [sizing::switch_width [cells_with {{ps=3.58 m=1} {ps=3.58 m=2}}] n] \
         [sizing::switch_width [cells_with {{w=1.5 nf=1 ad} {w=1.5 nf=3 ad}}] n]
} -result {3.0 1.5}

test netlist-1.12 {a W that is not a number fails} -body {
    sizing::switch_width [cells_with {{w=1.5 nf=1 ad} {w='wn' nf=1 ad}}] n
} -returnCodes error -match glob -result {*has a w= that is not a number*}

test netlist-1.13 {another model in the switch position fails} -body {
    sizing::switch_width [cells_with {{VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad} {VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.5 nf=1 ad}}] n
} -returnCodes error -match glob -result {*XMN sits in the switch position on NGATE but is a sky130_fd_pr__nfet_01v8_lvt*}

test netlist-1.14 {the bench cells with their port orders pass} -body {
    sizing::require_cells [sizing::read_netlist [netlist_file $cells]]
} -result {}

test netlist-1.15 {a device on HOLD whose drain differs from its source is no compensation} -body {
    sizing::compensation_lines [cells_with {{XMC CY HOLD CY} {XMC CY HOLD VIN}}]
} -returnCodes error -match glob -result {*no sky130_fd_pr__nfet_01v8 line with its gate on HOLD*}

test netlist-1.16 {compensation fingers on two nets fail} -body {
    set lines [cells_with [list {XMCV CY} "XMC2 CZ HOLD CZ VSS sky130_fd_pr__nfet_01v8 w=1\nXMCV CY"]]
    list [sizing::compensation_width $lines] [catch {sizing::compensation_node $lines} message] $message
} -result {12.88 1 {sizing: the compensation devices sit on more than one net (cy, cz)}}

# ---------------------------------------------------------------- extracted netlist

test extracted-1.1 {finger lines found by connectivity and summed, dummies left out} -body {
    set lines [sizing::read_netlist $extracted]
    set names {}
    foreach type {n p} {
        foreach index [sizing::switch_lines $lines $type] {
            lappend names [lindex [sizing::words [lindex $lines $index]] 0]
        }
    }
    list $names [sizing::switch_width $lines n] [sizing::switch_width $lines p]
} -result {{X0 X3 X5 X6} 4.6 3.0}

test extracted-1.2 {new NMOS width scales both fingers and keeps every other line} -body {
    set lines [sizing::read_netlist $extracted]
    set wider [sizing::set_switch_width $lines n 6.9]
    set first [lindex $wider [lindex [sizing::switch_lines $wider n] 0]]
    list [sizing::switch_width $wider n] [sizing::switch_width $wider p] \
         [regexp { ad=0.585 pd=4.0875 as=0.585 ps=4.0875 w=3.45 l=0.15$} $first] \
         [expr {[changed $lines $wider] eq [sizing::switch_lines $lines n]}]
} -result {6.9 3.0 1 1}

test extracted-1.3 {hold capacitor is the MIM and the compensation device its four fingers} -body {
    set lines [sizing::read_netlist $extracted]
    set names {}
    foreach index [sizing::compensation_lines $lines] {
        lappend names [lindex [sizing::words [lindex $lines $index]] 0]
    }
    list [sizing::hold_capacitors $lines] $names [format %.2f [sizing::compensation_width $lines]] \
         [sizing::compensation_node $lines]
} -result {{{@c.xdut.x8.c1[capacitance]}} {X9 X11 X12 X13} 11.88 cy}

test extracted-1.4 {deck probes the first finger of each switch and makes VB} -body {
    set text [sizing::deck title /run/header.spice /run/cells.spice [sizing::read_netlist $extracted]]
    list [regexp {@m\.xdut\.x0\.msky130_fd_pr__nfet_01v8\[vth\]} $text] \
         [regexp {@m\.xdut\.x5\.msky130_fd_pr__pfet_01v8\[vth\]} $text] \
         [regexp {\nXdut +vin hold trk trkb dvdd vb 0 hold_core\n} $text] \
         [regexp {\nXboost +vb avdd 0 boost_ref\n} $text] \
         [regexp {\nVavdd +avdd +0 \{avdd\}\n} $text] \
         [regexp {\nlet sz_ch = @c\.xdut\.x8\.c1\[capacitance\]\n} $text] \
         [regexp {\nmeas tran compensation_track find v\(xdut\.cy\) at=4\.99e-0?7\n} $text] \
         [regexp {\nmeas tran compensation_hold find v\(xdut\.cy\) at=6e-0?7\n} $text] \
         [regexp {\nsave [^\n]* v\(xdut\.cy\) } $text] [string match *sz_cc* $text]
} -result {1 1 1 1 1 1 1 1 1 0}

test extracted-1.5 {a dummy gated by NGATE on the VIN diffusion alone never matches} -body {
    set lines [sizing::read_netlist $extracted]
    set lines [linsert $lines 6 {X11 VIN ngate VIN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15}]
    llength [sizing::switch_lines $lines n]
} -result 2

# ---------------------------------------------------------------- results

set log {Circuit: sizing run run1
hold_before         =  0.000000e+00
sz_step = -3.31200000000e-04
sz_vtn = 8.893304000000e-01
sz_vtp = 9.338755000000e-01
sz_ln = 1.500000000000e-07
sz_lp = 1.500000000000e-07
sz_ch = 9.812450000000e-13
sz_vb_track = 1.792100000000e+00
sz_vb_hold = 1.788400000000e+00
sz_compensation_track = 8.999200000000e-01
sz_compensation_hold = 1.788300000000e+00
sz_vin_min = 9.000000000000e-01
sz_vin_max = 1.100000000000e+00
sz_hold_min = -3.311000000000e-04
sz_hold_max = -3.310000000000e-04
sz_model n
 BSIM4v5 models (Berkeley Short Channel IGFET Model-4)
      model xdut.xmn:nshort_model
       toxe             4.148e-09
     epsrox                   3.9
sz_model p
 BSIM4v5 models (Berkeley Short Channel IGFET Model-4)
      model xdut.xmp:pshort_model
       toxe              4.23e-09
     epsrox                   3.9
sz_end
}

test results-1.1 {a complete log is read} -body {
    set run [sizing::parse_results $log]
    list [dict get $run step] [dict get $run toxe_p] [format %.4e [sizing::cox $run n]] \
         [dict get $run vb_track] [dict get $run vb_hold] \
         [dict get $run compensation_track] [dict get $run compensation_hold]
} -result {-3.31200000000e-04 4.23e-09 8.3248e-03 1.792100000000e+00 1.788400000000e+00 8.999200000000e-01 1.788300000000e+00}

test results-1.2 {a missing result fails} -body {
    sizing::parse_results [regsub {sz_ch = \S+\n} $log {}]
} -returnCodes error -result {sizing: the simulation gave no result sz_ch}

test results-1.3 {a garbled result fails} -body {
    sizing::parse_results [regsub {sz_step = \S+} $log {sz_step = ***}]
} -returnCodes error -match glob -result {*sz_step is not a number*}

test results-1.4 {a measure left at its failing value fails} -body {
    sizing::parse_results [regsub {sz_vtn = \S+} $log {sz_vtn = 1.000000000000e+09}]
} -returnCodes error -match glob -result {*measure behind sz_vtn failed*}

test results-1.5 {a missing oxide thickness fails} -body {
    sizing::parse_results [regsub {sz_model p.*} $log {}]
} -returnCodes error -result {sizing: the simulation gave no result sz_toxe_p}

test results-1.6 {an empty log fails} -body {
    sizing::parse_results {}
} -returnCodes error -result {sizing: the simulation gave no result sz_step}

test results-1.7 {a missing compensation node reading fails} -body {
    sizing::parse_results [regsub {sz_compensation_hold = \S+\n} $log {}]
} -returnCodes error -result {sizing: the simulation gave no result sz_compensation_hold}

test results-1.8 {a garbled boost rail fails} -body {
    sizing::parse_results [regsub {sz_vb_hold = \S+} $log {sz_vb_hold = nan}]
} -returnCodes error -match glob -result {*sz_vb_hold is not a number*}

test results-1.9 {both hold readings failed still fail the step} -body {
    sizing::parse_results [regsub {sz_step = \S+} $log {sz_step = 2.000000000000e+09}]
} -returnCodes error -match glob -result {*measure behind sz_step failed*}

test results-1.10 {a garbled compensation node reading fails} -body {
    sizing::parse_results [regsub {sz_compensation_track = \S+} $log {sz_compensation_track = ****}]
} -returnCodes error -result {sizing: the simulation result sz_compensation_track is not a number: "****"}

test results-1.11 {a compensation node reading left at its failing value fails} -body {
    sizing::parse_results [regsub {sz_compensation_hold = \S+} $log {sz_compensation_hold = 1.000000000000e+09}]
} -returnCodes error -match glob -result {*measure behind sz_compensation_hold failed*}

# ---------------------------------------------------------------- bench

# A stand-in ngspice on PATH writes a log with one result missing, or exits 1.
proc run_bench {fake {cells {}}} {
    if {$cells eq {}} {
        set cells $::cells
    }
    set folder [makeDirectory bench]
    set bin [file join $folder bin]
    file mkdir $bin
    set program [file join $bin ngspice]
    set channel [open $program w]
    puts $channel "#!/bin/sh\n$fake"
    close $channel
    file attributes $program -permissions 0755
    set header [file join $folder header.spice]
    close [open $header w]
    set settings [list PATH "$bin:$::env(PATH)" SIGNOFF_DIR [file join $folder run] \
                      SIGNOFF_HEADER $header SIGNOFF_NETLIST [netlist_file $cells] SIGNOFF_VDD 1.8]
    return [run_script $settings {}]
}

# Runs the bench script with some variables set and others removed, then
# puts the environment back one variable at a time.
proc run_script {settings removed} {
    set saved [array get ::env]
    foreach {name value} $settings { set ::env($name) $value }
    foreach name $removed { unset -nocomplain ::env($name) }
    set status [catch {exec [info nameofexecutable] [file join $::root scripts sizing.tcl] 2>@1} output]
    foreach name [array names ::env] {
        if {![dict exists $saved $name]} { unset ::env($name) }
    }
    foreach {name value} $saved { set ::env($name) $value }
    return [list $status [string trim $output]]
}

# A stand-in ngspice whose step is 0.4 mV - 0.2 mV/um Wn + curve (Wn - 1.5 um)^2,
# with Wn read from the run's own netlist, so the zero crossing of the line
# is 2 um and the fit error at the drawn 1.5 um is curve (0.375 um)^2.
proc fake_simulator {curve} {
    set script [makeFile [string map [list @CURVE@ $curve] {
        set channel [open [lindex $argv end] r]
        set deck [read $channel]
        close $channel
        regexp {\.include "([^"]*cells_[^"]*)"} $deck -> netlist
        set channel [open $netlist r]
        set cells [read $channel]
        close $channel
        regexp -line {^XMN .*\sw=(\S+)} $cells -> wn
        set step [expr {4e-4 - 2e-4 * $wn + @CURVE@ * ($wn - 1.5) ** 2}]
        foreach {name value} [list step $step vtn 0.88 vtp -0.93 ln 1.5e-7 lp 1.5e-7 \
                                  ch 1.017e-12 vb_track 1.8 vb_hold 1.8 \
                                  compensation_track 0.9 compensation_hold 1.8 \
                                  vin_min 0.9 vin_max 1.1 hold_min $step hold_max $step] {
            puts "sz_$name = $value"
        }
        foreach model {n p} {
            puts "sz_model $model\n toxe 4.1e-09\n epsrox 3.9"
        }
        puts "sz_end"
    }] simulator.tcl]
    return "exec [info nameofexecutable] $script \"\$@\""
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return "no $name"
    }
    return $value
}

test bench-1.1 {a failing simulation makes the bench exit non-zero} -body {
    run_bench {echo "Error: simulation interrupted"; exit 1}
} -match glob -result {1 {sizing: ngspice failed on run run1*}}

test bench-1.2 {a missing result makes the bench exit non-zero} -body {
    run_bench {echo "sz_step = -1e-4"; exit 0}
} -match glob -result {1 {sizing: the simulation gave no result sz_vtn*}}

test bench-1.3 {a run outside signoff fails} -body {
    run_script {} {SIGNOFF_DIR}
} -match glob -result {1 {sizing: SIGNOFF_DIR is not set (run the bench through signoff)*}}

test bench-1.4 {an ngspice error in a log that exits 0 fails the bench} -body {
    run_bench {echo "Too few parameters for subcircuit type \"hold_core\" (instance: xxdut)"; exit 0}
} -match glob -result {1 {sizing: ngspice reported a failure on run run1*}}

test bench-1.5 {a netlist without boost_ref fails before any run} -body {
    run_bench {exit 1} [string map {boost_ref other_rail} $cells]
} -match glob -result {1 {sizing: the netlist holds no subcircuit boost_ref*}}

test bench-1.6 {a linear step gives its zero crossing and no fit error} -body {
    lassign [run_bench [fake_simulator 0.0]] status output
    list $status [figure $output wn_um] [figure $output wn_drawn_um] [figure $output fit_error_mv] \
         [figure $output step_drawn_mv] [expr {abs([figure $output step_sized_mv]) < 1e-4}]
} -result {0 2.0000 1.5000 0.00000 0.10000 1}

test bench-1.7 {the fit error is the step's departure from the fitted line at the drawn width} -body {
    lassign [run_bench [fake_simulator 1e-3]] status output
    list $status [expr {abs([figure $output fit_error_mv] - 0.140625) < 2e-5}] \
         [regexp -line {^lov_n_um = \S+$} $output] [regexp -line {^lov_p_um = \S+$} $output]
} -result {0 1 1 1}

test bench-1.8 {the drawn compensation width and the one that nulls the drawn step} -body {
    lassign [run_bench [fake_simulator 0.0]] status output
    set cox [expr {3.9 * 8.8541878128e-12 / 4.1e-9}]
    set gain [expr {2 * $cox * [figure $output lov_n_um] * 1e-6 * 0.9 / 1.017e-12}]
    set expected [expr {11.88 - [figure $output step_drawn_mv] * 1e-3 / $gain * 1e6}]
    list $status [figure $output wc_um] [expr {abs([figure $output wc_sized_um] - $expected) < 1e-3}]
} -result {0 11.8800 1}

test bench-1.9 {a core without a compensation device fails before any run} -body {
    run_bench {exit 1} [string map {{XMC CY HOLD CY} {XMC CY VSS CY}} $cells]
} -match glob -result {1 {sizing: hold_core holds no sky130_fd_pr__nfet_01v8 line with its gate on HOLD*}}

# ---------------------------------------------------------------- summary

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
puts "$passed passed, $failed failed"
if {$failed > 0} {
    exit 1
}
