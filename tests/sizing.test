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

# Hold step written out here, apart from the library. NMOS charge lowers
# HOLD and PMOS charge raises it.
proc forward_step {params wp wn} {
    dict with params {}
    if {![info exists cox_n]} { set cox_n $cox; set cox_p $cox }
    if {![info exists gate_p]} { set gate_p 0.0 }
    set over_n [expr {max(0.0, $gate_n - $vin - $vtn)}]
    set over_p [expr {max(0.0, $vin - $gate_p - abs($vtp))}]
    set charge_p [expr {$wp * $cox_p * (($l_p - 2*$lov_p) * $over_p / 2 + $lov_p * $swing_p)}]
    set charge_n [expr {$wn * $cox_n * (($l_n - 2*$lov_n) * $over_n / 2 + $lov_n * $swing_n)}]
    return [expr {($charge_p - $charge_n) / $ch}]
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

# ---------------------------------------------------------------- netlist

set cells {* cells
.subckt hold_core VIN HOLD TRK TRKB DVDD VSS
XMN HOLD NGATE VIN VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as=0.435 pd=3.58 ps=3.58 m=1
XMP HOLD PGATE VIN DVDD sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad='W * 0.29' as='W * 0.29'
XMND VIN VSS VIN VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1
XC1 HOLD VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
.ends
}

proc netlist_file {text} {
    set path [makeFile {} cells.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test netlist-1.1 {widths read from the XMN and XMP lines} -body {
    set lines [sizing::read_netlist [netlist_file $cells]]
    list [sizing::device_width $lines XMN] [sizing::device_width $lines XMP]
} -result {1.5 5}

test netlist-1.2 {new width on XMN only, literal junctions scaled} -body {
    set lines [sizing::read_netlist [netlist_file $cells]]
    set lines [sizing::set_width $lines XMN 3]
    set xmn [lindex $lines [sizing::device_line $lines XMN]]
    list [sizing::device_width $lines XMN] [sizing::device_width $lines XMP] \
         [regexp {as=0.87 } $xmn] [regexp {pd=7.16 } $xmn] [regexp {W/nf} $xmn] \
         [regexp {w=1.5 } [lindex $lines [sizing::device_line $lines XMND]]]
} -result {3 5 1 1 1 1}

test netlist-1.3 {hold capacitor found on HOLD} -body {
    sizing::hold_capacitors [sizing::read_netlist [netlist_file $cells]]
} -result {{@c.xdut.xc1.c1[capacitance]}}

test netlist-1.4 {missing switch device fails} -body {
    sizing::device_width [sizing::read_netlist [netlist_file [string map {XMP XMQ} $cells]]] XMP
} -returnCodes error -match glob -result {*0 lines named XMP*}

test netlist-1.5 {missing hold_core fails} -body {
    sizing::device_width [sizing::read_netlist [netlist_file [string map {hold_core other} $cells]]] XMN
} -returnCodes error -match glob -result {*no complete subcircuit hold_core*}

test netlist-1.6 {missing netlist file fails} -body {
    sizing::read_netlist /nonexistent/cells.spice
} -returnCodes error -match glob -result {*missing or unreadable*}

# ---------------------------------------------------------------- results

set log {Circuit: sizing run run1
hold_before         =  0.000000e+00
sz_step = -3.31200000000e-04
sz_vtn = 8.893304000000e-01
sz_vtp = 9.338755000000e-01
sz_ln = 1.500000000000e-07
sz_lp = 1.500000000000e-07
sz_ch = 9.812450000000e-13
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
    list [dict get $run step] [dict get $run toxe_p] [format %.4e [sizing::cox $run n]]
} -result {-3.31200000000e-04 4.23e-09 8.3248e-03}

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

# ---------------------------------------------------------------- bench

# A stand-in ngspice on PATH writes a log with one result missing, or exits 1.
proc run_bench {fake} {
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
                      SIGNOFF_HEADER $header SIGNOFF_NETLIST [netlist_file $::cells] SIGNOFF_VDD 1.8]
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

test bench-1.1 {a failing simulation makes the bench exit non-zero} -body {
    run_bench {echo "Error: simulation interrupted"; exit 1}
} -match glob -result {1 {sizing: ngspice failed on run run1*}}

test bench-1.2 {a missing result makes the bench exit non-zero} -body {
    run_bench {echo "sz_step = -1e-4"; exit 0}
} -match glob -result {1 {sizing: the simulation gave no result sz_vtn*}}

test bench-1.3 {a run outside signoff fails} -body {
    run_script {} {SIGNOFF_DIR}
} -match glob -result {1 {sizing: SIGNOFF_DIR is not set (run the bench through signoff)*}}

# ---------------------------------------------------------------- summary

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
puts "$passed passed, $failed failed"
if {$failed > 0} {
    exit 1
}
