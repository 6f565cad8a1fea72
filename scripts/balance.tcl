# ----------------------------------------------------------------------------
# balance.tcl: switch width balance for charge cancellation
# ----------------------------------------------------------------------------
#
# Algorithm 1 of "A Simple Transistors Width Adjustment Method on CMOS
# Transmission Gate Switch to Reduce Hold Error of S/H Circuit" (Sections II.C
# and II.D), with the channel charge taken over the effective length L - 2 Lov
# and a gate swing of its own for each device. The hold step is
# DeltaV = a Wp - b Wn + k, so NMOS charge lowers HOLD and PMOS charge raises
# it. The fixed term k couples a rising node onto HOLD, either through a
# capacitor (Ccc Vcp / CH) or through the gate overlap of an NMOS whose drain
# and source sit on that node (2 Cox Lov Wc Vy / CH), and is zero without
# either. Every quantity is in SI units (V, F, m, F/m2).

package require Tcl 8.6

namespace eval balance {
    namespace export coefficients offset step width fit compensation_width
}

# ---------------------------------------------------------------- parameters

proc balance::Get {params key} {
    if {![dict exists $params $key]} {
        error "balance: parameter $key is missing"
    }
    set value [dict get $params $key]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "balance: parameter $key is not a number: \"$value\""
    }
    return $value
}

# A device whose overdrive is negative carries no channel charge, so the
# overdrive is clipped at zero (the PMOS near mid-supply at low DVDD).
proc balance::Overdrives {params} {
    set vin    [Get $params vin]
    set gate_n [Get $params gate_n]
    set gate_p [expr {[dict exists $params gate_p] ? [Get $params gate_p] : 0.0}]
    set vtn    [Get $params vtn]
    set vtp    [expr {abs([Get $params vtp])}]
    set over_n [expr {max(0.0, $gate_n - $vin - $vtn)}]
    set over_p [expr {max(0.0, $vin - $gate_p - $vtp)}]
    return [list $over_n $over_p]
}

proc balance::Oxide {params} {
    if {[dict exists $params cox]} {
        set cox [Get $params cox]
        return [list $cox $cox]
    }
    return [list [Get $params cox_n] [Get $params cox_p]]
}

proc balance::Hold {params} {
    set ch [Get $params ch]
    if {$ch <= 0} {
        error "balance: hold capacitance must be positive, got $ch"
    }
    return $ch
}

# A compensation size and its swing come as a pair, or not at all.
proc balance::Pair {params size swing what} {
    if {![dict exists $params $size] && ![dict exists $params $swing]} {
        return [list 0.0 0.0]
    }
    set value [Get $params $size]
    set level [Get $params $swing]
    if {$value < 0} {
        error "balance: compensation $what must not be negative, got $value"
    }
    return [list $value $level]
}

# capacitor and its swing
proc balance::Coupling {params} {
    return [Pair $params cc swing_c capacitance]
}

# NMOS width and the swing of its drain and source node
proc balance::Compensator {params} {
    return [Pair $params wc swing_y width]
}

# Step of the compensation NMOS per metre of NMOS overlap, in V/m. Its gate
# never inverts, so only the overlaps at both diffusion edges couple.
proc balance::DeviceGain {params} {
    lassign [Compensator $params] wc swing_y
    set cox_n [lindex [Oxide $params] 0]
    return [expr {2 * $cox_n * $wc * $swing_y / [Hold $params]}]
}

# ---------------------------------------------------------------- forward model

# Returns {a b} in volts per metre of width.
proc balance::coefficients {params} {
    lassign [Overdrives $params] over_n over_p
    lassign [Oxide $params] cox_n cox_p
    set ch      [Hold $params]
    set l_n     [Get $params l_n]
    set l_p     [Get $params l_p]
    set lov_n   [Get $params lov_n]
    set lov_p   [Get $params lov_p]
    set swing_n [Get $params swing_n]
    set swing_p [Get $params swing_p]

    set a [expr {$cox_p / $ch * (($l_p - 2*$lov_p) * $over_p / 2 + $lov_p * $swing_p)}]
    set b [expr {$cox_n / $ch * (($l_n - 2*$lov_n) * $over_n / 2 + $lov_n * $swing_n)}]
    return [list $a $b]
}

# Returns k in volts.
proc balance::offset {params} {
    lassign [Coupling $params] cc swing_c
    set gain [DeviceGain $params]
    set k [expr {$cc * $swing_c / [Hold $params]}]
    if {[dict exists $params wc]} {
        set k [expr {$k + $gain * [Get $params lov_n]}]
    }
    return $k
}

proc balance::step {params wp wn} {
    lassign [coefficients $params] a b
    set k [offset $params]
    return [expr {$a * $wp - $b * $wn + $k}]
}

proc balance::width {params wp} {
    lassign [coefficients $params] a b
    set k [offset $params]
    if {$b <= 0} {
        error "balance: NMOS coefficient b is not positive ($b), no balance exists"
    }
    return [expr {($a * $wp + $k) / $b}]
}

# Returns the compensation NMOS width that nulls the step at Wp and Wn. Any
# wc in params is replaced, and swing_y must be given. The step is linear in
# wc, so it is taken without the device and at unit width.
proc balance::compensation_width {params wp wn} {
    set swing_y [Get $params swing_y]
    set without [step [dict remove $params wc swing_y] $wp $wn]
    set gain [expr {[step [dict replace $params wc 1.0] $wp $wn] - $without}]
    if {$gain == 0} {
        error "balance: the compensation device moves the step by nothing, no balance exists"
    }
    return [expr {-$without / $gain}]
}

# ---------------------------------------------------------------- two-run fit

# Each run is a dict {wp wn step}. The overlap lengths solve
# x_i Lovp - y_i Lovn = z_i, equations (17) to (21) rewritten for the
# effective length, once the capacitor term of k is taken off the step. The
# compensation NMOS term scales with Lovn, so it goes into y_i.
proc balance::fit {params runs} {
    if {[llength $runs] != 2} {
        error "balance: the fit needs exactly two runs, got [llength $runs]"
    }
    lassign [Overdrives $params] over_n over_p
    lassign [Oxide $params] cox_n cox_p
    set ch      [Hold $params]
    set l_n     [Get $params l_n]
    set l_p     [Get $params l_p]
    set swing_n [Get $params swing_n]
    set swing_p [Get $params swing_p]
    set gain    [DeviceGain $params]
    lassign [Coupling $params] cc swing_c
    set k       [expr {$cc * $swing_c / $ch}]

    set rows {}
    foreach run $runs {
        set wp   [Get $run wp]
        set wn   [Get $run wn]
        set step [Get $run step]
        set x [expr {$wp * $cox_p / $ch * ($swing_p - $over_p)}]
        set y [expr {$wn * $cox_n / $ch * ($swing_n - $over_n) - $gain}]
        set z [expr {$step - $k - ($wp * $cox_p * $l_p * $over_p
                              - $wn * $cox_n * $l_n * $over_n) / (2 * $ch)}]
        lappend rows [list $x $y $z]
    }
    lassign $rows first second
    lassign $first  x1 y1 z1
    lassign $second x2 y2 z2

    set det [expr {$x2 * $y1 - $x1 * $y2}]
    set scale [expr {max(abs($x2 * $y1), abs($x1 * $y2))}]
    if {$scale == 0 || abs($det) < 1e-9 * $scale} {
        error "balance: the two runs do not separate the overlap lengths (widths too alike)"
    }
    set lov_p [expr {($y1 * $z2 - $y2 * $z1) / $det}]
    set lov_n [expr {($x1 * $z2 - $x2 * $z1) / $det}]
    return [dict create lov_n $lov_n lov_p $lov_p]
}
