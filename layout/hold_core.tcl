# ----------------------------------------------------------------------------
# hold_core.tcl: Magic layout of the switch core
# ----------------------------------------------------------------------------

# ---------------------------------------------------------------- devices
# W is the total of all fingers
# device kind  W (um)  L (um)  fingers  drain   gate    source  body
set devices {
    MN     n     5.6     0.15    2        HOLD    NGATE   VIN     VSS
    MP     p     3.0     0.15    2        HOLD    PGATE   VIN     DVDD
    MND1   n     2.8     0.15    1        VIN     VSS     VIN     VSS
    MND2   n     2.8     0.15    1        VIN     VSS     VIN     VSS
    MPD1   p     1.5     0.15    1        VIN     DVDD    VIN     DVDD
    MPD2   p     1.5     0.15    1        VIN     DVDD    VIN     DVDD
    MC     n     10.64    0.15    4        CY      HOLD    CY      VSS
    MB1    n     3.0     0.15    1        BOT     XB      VSS     VSS
    MB2    p     1.0     0.5     1        VB      NGATE   TOP     TOP
    MB3    p     2.0     0.15    1        NGATE   PBOOT   TOP     TOP
    MB4    n     1.0     0.15    1        BOT     NGATE   BMID    VSS
    MB4N   n     1.0     0.15    1        BMID    TRK     VIN     VSS
    MB4P   p     1.0     0.15    1        BMID    TRKB    VIN     DVDD
    MB5    n     0.5     0.15    1        PBOOT   NGATE   BOT     VSS
    MB6    p     0.5     0.15    1        PBOOT   TRKV    VB      VB
    MB7    n     0.5     0.15    1        PBOOT   TRKV    BOT     VSS
    MB8    nhv   4.0     0.5     1        NGATE   X       NCAS    VSS
    MB9    n     3.0     0.15    1        NCAS    X       VSS     VSS
    MB10   n     0.42    0.15    1        BMID    XB      VSS     VSS
    MB11   p     0.5     0.15    1        NCAS    X       VB      VB
    MXP    p     3.0     0.15    1        X       TRKV    VB      VB
    MXN    n     1.5     0.15    1        X       TRKV    VSS     VSS
    MYP1   p     1.0     0.15    1        XB      TRKV    VB      VB
    MYP2   p     1.0     0.15    1        XB      UP      VB      VB
    MYN1   n     1.0     0.15    1        XB      UP      YM      VSS
    MYN2   n     1.0     0.15    1        YM      TRKV    VSS     VSS
    MIP    p     1.0     0.15    1        PGATE   TRKV    VB      VB
    MIN    n     1.0     0.15    1        PGATE   TRKV    VSS     VSS
    MSN    nhv   1.0     0.5     1        SN      NGATE   VSS     VSS
    MSP    p     0.42    0.15    1        SN      TRKV    VB      VB
    MUP    p     1.0     0.15    1        UP      SN      VB      VB
    MUN    n     0.5     0.15    1        UP      SN      VSS     VSS
    MLN1   n     1.0     0.15    1        HLDV    TRK     VSS     VSS
    MLN2   n     1.0     0.15    1        TRKV    TRKB    VSS     VSS
    MLP1   p     0.5     0.15    1        HLDV    TRKV    VB      VB
    MLP2   p     0.5     0.15    1        TRKV    HLDV    VB      VB
    MCV    n     1.0     0.15    1        CY      NGATE   VIN     VSS
    MCP1   p     1.0     0.15    1        CYM     TRKV    VB      VB
    MCP2   p     1.0     0.15    1        CY      UP      CYM     VB
    MDP    p     0.42    1.0     1        DLOW    DVDD    VB      VB
    MDN    n     0.42    0.15    1        DLOW    DVDD    VSS     VSS
    MLK    n     0.42    0.15    1        TRKV    DLOW    VSS     VSS
    MSK    p     0.42    1.0     1        SN      UP      VB      VB
}

# capacitor side (um)  top    bottom
set capacitors {
    CH     22.4        HOLD   VSS
    CB     16.0        TOP    BOT
}

# Bootstrap row, left to right. "well NET" and "ring NET" hold the devices up
# to "end" in an n-well or inside a p+ ring on NET, and gap adds space in um.
set row {
    MB10 MB4N MCV
    ring VSS  MB1 MB7 MB5 MB4 end
    well TOP  tap MB2 MB3 end
    gap 2.0   MB8 MSN  gap 1.6
    MB9 MIN MLN1 MLN2
    well DVDD MB4P tap end  gap 0.5
    well VB   tap MIP MB6 MXP MB11 MYP1 MYP2 MSP MUP MLP1 MLP2 MCP1 MCP2 MDP MSK tap end
    MXN MYN1 MYN2 MUN MLK MDN
}

# ---------------------------------------------------------------- geometry
# The switch rows set their diffusion contacts 0.33 um off the gate instead
# of the kit's 0.145, to make room for a grounded shield over each gate.

set offset        {100.0 100.0}
set diff_contact  0.33
set switch_offset 3.0
set hold_bus_y    -3.0
set track_pitch   0.8
set gate_pitch    1.2
set track_width   0.26
set wire3_width   0.3

# kind  generator                      gate    gate to its contact (um)
set kinds {
    n    {sky130_fd_pr__nfet_01v8        nfet    0.275}
    p    {sky130_fd_pr__pfet_01v8        pfet    0.32}
    nhv  {sky130_fd_pr__nfet_g5v0d10v5   mvnfet  0.275}
}

# ---------------------------------------------------------------- helpers

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc setbox {x1 y1 x2 y2} {
    lassign $::offset ox oy
    box values [grid [expr {$ox + min($x1, $x2)}]]um [grid [expr {$oy + min($y1, $y2)}]]um \
        [grid [expr {$ox + max($x1, $x2)}]]um [grid [expr {$oy + max($y1, $y2)}]]um
}

proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

# wire along x or y with its width centred on the line
proc hwire {layer y x1 x2 width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# axis-parallel path through the given points, square ends
proc path {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# kit via of the smallest size centred on (x, y)
proc via {kind x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16 via4 0.59} $kind]
    setbox [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::${kind}_draw
}

# via1 with both metals long along y, to fit between metal1 columns
proc narrow_via1 {x y} {
    foreach layer {m1 m2} {
        rect $layer [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc stack {x y from to} {
    set order {mcon via1 via2 via3 via4}
    foreach kind [lrange $order [lsearch $order $from] [lsearch $order $to]] {
        via $kind $x $y
    }
}

# The kit's generators always draw at the cell origin. The layout is drawn
# at an offset to keep the origin empty, and each part is drawn there and
# moved until its marker layer is centred on (x, y).
proc place {marker x y {reach 8}} {
    box values -${reach}um -${reach}um ${reach}um ${reach}um
    select area $marker
    lassign [select bbox] x1 y1 x2 y2
    select clear
    lassign $::offset ox oy
    set unit [cif scale out]
    set dx [grid [expr {$ox + $x - ($x1 + $x2) / 2.0 * $unit}]]
    set dy [grid [expr {$oy + $y - ($y1 + $y2) / 2.0 * $unit}]]
    box values -${reach}um -${reach}um ${reach}um ${reach}um
    select area
    move e ${dx}um
    move n ${dy}um
    select clear
}

# one finger, gate centred on (x, y), gate contact above (up) or below,
# diffusion contacts at the given distance from the gate edge
proc mos {kind w l x y side {contact 0.145}} {
    lassign [dict get $::kinds $kind] generator marker
    set params [dict merge [sky130::${generator}_defaults] [list \
        w $w l $l nf 1 m 1 guard 0 gate_to_diffcont $contact \
        topc [expr {$side eq "up"}] botc [expr {$side ne "up"}]]]
    box values 0 0 0 0
    sky130::${generator}_draw $params
    place $marker $x $y
}

proc mim {side x y} {
    set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $side l $side]]
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $params
    place mimcap $x $y [expr {$side / 2 + 4}]
}

# tap ring from the kit, centred on (x, y), measured to the contact centres
proc ring {type x y width height} {
    set types [dict get {
        p {plus_diff_type psd plus_contact_type psc sub_type psub}
        n {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    } $type]
    lassign $::offset ox oy
    box values [grid [expr {$ox + $x}]]um [grid [expr {$oy + $y}]]um \
        [grid [expr {$ox + $x}]]um [grid [expr {$oy + $y}]]um
    sky130::guard_ring $width $height [dict merge $sky130::ruleset $types]
}

# n+ well tap, a column of contacts on li and metal1
proc ntap {x y1 y2} {
    rect nsd  [expr {$x - 0.205}] [expr {$y1 - 0.12}] [expr {$x + 0.205}] [expr {$y2 + 0.12}]
    rect nsc  [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect li   [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
    setbox [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    sky130::mcon_draw vert
}

proc label_net {name layer x y {port 0}} {
    setbox [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
    if {$port > 0} {
        port make $port
    }
}

# a field of the device table: kind w l nf drain gate source body
proc size {device field} {
    set index [lsearch {kind w l nf drain gate source body} $field]
    return [lindex [dict get $::device_table $device] $index]
}

proc net {device terminal} {
    return [size $device $terminal]
}

proc cap {name field} {
    return [lindex [dict get $::capacitor_table $name] [lsearch {side top bottom} $field]]
}

set device_table {}
foreach {device kind w l nf drain gate source body} $devices {
    dict set device_table $device [list $kind $w $l $nf $drain $gate $source $body]
}
set capacitor_table {}
foreach {name side top bottom} $capacitors {
    dict set capacitor_table $name [list $side $top $bottom]
}
if {[cap CH top] ne "HOLD" || [cap CH bottom] ne "VSS" || [net MC gate] ne "HOLD"} {
    error "CH must hold HOLD on its top plate over VSS, and MC must have its gate on HOLD"
}

# ---------------------------------------------------------------- start

drc off
snap internal
load hold_core -silent

# ---------------------------------------------------------------- switch rows
# A row is a dummy, the switch fingers and a dummy on one diffusion. VIN is on
# the outer columns and HOLD on every second inner one, so that with two
# fingers HOLD is the middle column. Gate contacts of the switch face away
# from HOLD, those of the dummies face it and tie to the row's ring.
#
# Each switch gate carries a grounded li and metal1 shield between the HOLD
# and VIN columns. VIN crosses HOLD on a metal2 strap near the top of the
# row, over li and a grounded metal1 bridge; the HOLD metal1 stops short of
# the bridge.

proc switch_row {xc switch dummies} {
    set kind    [size $switch kind]
    set fingers [size $switch nf]
    set w       [expr {[size $switch w] / $fingers}]
    set l       [size $switch l]
    set contact [lindex [dict get $::kinds $kind] 2]
    set pitch   [expr {$l + 2 * $::diff_contact}]
    set last    [expr {$fingers + 1}]
    if {$fingers % 2} {
        error "$switch needs an even number of fingers to keep HOLD in the middle"
    }
    if {[lsort [list [net $switch drain] [net $switch source]]] ne {HOLD VIN}} {
        error "$switch must connect VIN to HOLD"
    }
    foreach dummy $dummies {
        if {[net $dummy gate] ne [net $switch body]} {
            error "the gate of $dummy must be on [net $switch body], the ring of its row"
        }
    }

    set gates {}
    for {set i 0} {$i <= $last} {incr i} {
        lappend gates [expr {$xc + ($i - $last / 2.0) * $pitch}]
    }
    mos $kind [size [lindex $dummies 0] w] $l [lindex $gates 0] 0 down $::diff_contact
    for {set i 1} {$i < $last} {incr i} {
        mos $kind $w $l [lindex $gates $i] 0 up $::diff_contact
    }
    mos $kind [size [lindex $dummies 1] w] $l [lindex $gates $last] 0 down $::diff_contact

    # gate contact bar
    set bar [expr {$w / 2 + $contact}]
    set left  [lindex $gates 1]
    set right [lindex $gates end-1]
    hwire poly $bar [expr {$left - 0.165}] [expr {$right + 0.165}] 0.33
    hwire li   $bar [expr {$left - 0.165}] [expr {$right + 0.165}] 0.17
    hwire m1   $bar [expr {$left - 0.145}] [expr {$right + 0.145}] 0.23

    # diffusion columns
    set edge [expr {$l / 2 + $::diff_contact}]
    set columns [list [expr {[lindex $gates 0] - $edge}]]
    for {set i 1} {$i <= $last} {incr i} {
        lappend columns [expr {([lindex $gates $i-1] + [lindex $gates $i]) / 2}]
    }
    lappend columns [expr {[lindex $gates end] + $edge}]
    set hold {}
    set vin {}
    for {set k 0} {$k < [llength $columns]} {incr k} {
        if {$k % 2 == 0 && $k >= 2 && $k <= $fingers} {
            lappend hold [lindex $columns $k]
        } else {
            lappend vin [lindex $columns $k]
        }
    }
    set strap [expr {$w / 2 - 0.25}]
    foreach k [list 0 $last] {
        hwire m1 $strap [lindex $columns $k] [lindex $columns $k+1] 0.26
    }

    # ring around the row
    set reach [expr {[lindex $columns end] + 0.145 - $xc}]
    set dummy_pad [expr {-[size [lindex $dummies 0] w] / 2 - $contact}]
    set top    [expr {$bar + 0.565}]
    set bottom [expr {$dummy_pad - 0.565}]
    set half   [expr {$reach + 0.45}]
    ring [dict get {n p p n} $kind] $xc [expr {($top + $bottom) / 2}] [expr {2 * $half}] [expr {$top - $bottom}]

    # VIN columns on a metal2 strap
    foreach x $vin {
        via via1 $x $strap
    }
    hwire m2 $strap [lindex $vin 0] [lindex $vin end] 0.36

    # HOLD columns down to the bus, bridged under the strap. Clearing metal1
    # over the kit's contacts leaves them as li, so metal1 is cleared 0.06
    # below its new end and painted back to keep the rest enclosed.
    set cut [expr {$strap - 0.32}]
    foreach x $hold {
        setbox [expr {$x - 0.15}] [expr {$cut - 0.06}] [expr {$x + 0.15}] [expr {$w / 2 + 0.1}]
        erase m1
        vwire m1 $x $cut $::hold_bus_y 0.23
        via via1 $x $::hold_bus_y
        hwire m1 $strap [expr {$x - $pitch / 2}] [expr {$x + $pitch / 2}] 0.36
    }

    # gate shields, tied at their foot
    set foot [expr {-$w / 2 + 0.15}]
    set shields {}
    for {set i 1} {$i < $last} {incr i} {
        set x [lindex $gates $i]
        rect li [expr {$x - 0.085}] [expr {$w / 2}] [expr {$x + 0.085}] [expr {-$w / 2}]
        vwire m1 $x [expr {$w / 2}] $foot 0.14
        via mcon $x $foot
        narrow_via1 $x $foot
        lappend shields $x
    }

    return [dict create hold $hold vin $vin bar $bar pad $dummy_pad strap $strap \
        shields $shields foot $foot dummies [list [lindex $gates 0] [lindex $gates end]] \
        top $top bottom $bottom left [expr {$xc - $half}] right [expr {$xc + $half}]]
}

set nrow [switch_row [expr {-$switch_offset}] MN {MND1 MND2}]
set prow [switch_row $switch_offset MP {MPD1 MPD2}]

# ---------------------------------------------------------------- hold node
# HOLD leaves both rows downwards on a metal2 bus, drops on the axis to the
# top plate of CH, and is shielded by grounded metal2 on both sides and
# metal3 above.

set hold_x [concat [dict get $nrow hold] [dict get $prow hold]]
set hold_left  [tcl::mathfunc::min {*}$hold_x]
set hold_right [tcl::mathfunc::max {*}$hold_x]
hwire m2 $hold_bus_y $hold_left $hold_right 0.3

set ch_side     [cap CH side]
set drop_bottom [expr {$hold_bus_y - 1.9}]
set ch_top      [expr {$drop_bottom - 2.2}]
set ch_y        [expr {$ch_top - $ch_side / 2}]
vwire m2 0 $hold_bus_y $drop_bottom 0.3
via via2 0 $drop_bottom
via via3 0 [expr {$drop_bottom - 0.5}]
rect m3 -0.3 [expr {$drop_bottom - 0.75}] 0.3 [expr {$drop_bottom + 0.2}]
vwire m4 0 [expr {$drop_bottom - 0.3}] [expr {$ch_top - 1.0}] 1.0

# metal2 shields
set shield_above [expr {$hold_bus_y + 0.55}]
set shield_below [expr {$hold_bus_y - 0.55}]
set shield_left  [expr {$hold_left - 0.6}]
set shield_right [expr {$hold_right + 0.6}]
hwire m2 $shield_above $shield_left $shield_right 0.3
hwire m2 $shield_below $shield_left -0.6 0.3
hwire m2 $shield_below 0.6 $shield_right 0.3
foreach x [list $shield_left $shield_right] {
    vwire m2 $x $shield_above $shield_below 0.3
}
foreach x {-0.6 0.6} {
    vwire m2 $x $shield_below [expr {$drop_bottom - 0.4}] 0.3
}

# dummy gates to the rings, the NMOS ones on to the shield
foreach x [dict get $nrow dummies] {
    vwire m1 $x [dict get $nrow pad] $shield_above 0.29
    via mcon $x [dict get $nrow bottom]
    via via1 $x $shield_above
}
foreach x [dict get $prow dummies] {
    vwire m1 $x [dict get $prow pad] $shield_above 0.29
    via mcon $x [dict get $prow bottom]
}

# gate shields down to the metal2 shield. Under the PMOS row, whose dummy
# gates are on DVDD, they come down on metal1 as well to screen HOLD.
foreach switch [list $nrow $prow] {
    foreach x [dict get $switch shields] {
        vwire m2 $x [dict get $switch foot] $shield_above 0.26
    }
}
foreach x [dict get $prow shields] {
    vwire m1 $x [dict get $prow foot] $shield_above 0.26
    narrow_via1 $x $shield_above
}

# metal3 cover, joined to the bottom plate of CH
rect m3 [expr {$shield_left - 0.2}] [expr {$shield_below - 0.2}] \
    [expr {$shield_right + 0.2}] [expr {$shield_above + 0.2}]
foreach switch [list $nrow $prow] {
    rect m3 [expr {[dict get $switch left] + 0.3}] $shield_above \
        [expr {[dict get $switch right] - 0.3}] [expr {[dict get $switch bar] - 0.35}]
}
rect m3 -0.85 $shield_below 0.85 [expr {$drop_bottom + 0.6}]
foreach x [list $shield_left $shield_right] {
    via via2 $x $hold_bus_y
}
foreach x {-0.6 0.6} {
    via via2 $x [expr {$drop_bottom + 0.9}]
}
foreach side {-1 1} {
    rect m3 [expr {$side * 1.2}] [expr {$shield_below - 0.2}] \
        [expr {$side * ($hold_right + 0.4)}] $ch_top
}

# ---------------------------------------------------------------- CH
# Top plate on HOLD, bottom plate on VSS, and grounded metal5 above it

mim $ch_side 0 $ch_y
set ch_right [expr {$ch_side / 2}]
set pad_x    [expr {$ch_right + 2.3}]
rect m4 [expr {$ch_right + 1.3}] [expr {$ch_y - 1.0}] [expr {$pad_x + 0.9}] [expr {$ch_y + 1.0}]
via via4 $pad_x $ch_y
rect m5 [expr {-$ch_right - 0.6}] [expr {$ch_y - $ch_side / 2 - 0.6}] \
    [expr {$pad_x + 0.8}] [expr {$drop_bottom + 0.6}]

# ---------------------------------------------------------------- gates
# Each gate bar rises to metal3 on the row's axis, away from HOLD

foreach switch [list $nrow $prow] x [list -$switch_offset $switch_offset] {
    set bar [dict get $switch bar]
    via via1 $x $bar
    vwire m2 $x $bar [expr {$bar + 0.8}] 0.26
    via via2 $x [expr {$bar + 0.8}]
}
set ngate_via [expr {[dict get $nrow bar] + 0.8}]
set pgate_via [expr {[dict get $prow bar] + 0.8}]

# ---------------------------------------------------------------- MC
# Right of the PMOS row, clear of its well tie, drawn like a switch row with
# its gate bar above. The bar is HOLD and drops over the device to the top
# plate of CH on metal4. The diffusion columns are all CY, strapped below the
# fingers inside the ring and fed up on metal3 beside the bar. The ring is
# tied to the VSS line.

set mc_fingers [size MC nf]
set mc_w       [expr {[size MC w] / $mc_fingers}]
set mc_l       [size MC l]
set mc_pitch   [expr {$mc_l + 2 * $diff_contact}]
set mc_x       [expr {[dict get $prow right] + 4.0}]
set mc_y       [expr {$hold_bus_y - 0.2}]
set mc_gates {}
for {set i 0} {$i < $mc_fingers} {incr i} {
    set x [expr {$mc_x + ($i - ($mc_fingers - 1) / 2.0) * $mc_pitch}]
    lappend mc_gates $x
    mos n $mc_w $mc_l $x $mc_y up $diff_contact
}
set mc_bar [expr {$mc_y + $mc_w / 2 + [lindex [dict get $kinds n] 2]}]
hwire poly $mc_bar [expr {[lindex $mc_gates 0] - 0.165}] [expr {[lindex $mc_gates end] + 0.165}] 0.33
hwire li   $mc_bar [expr {[lindex $mc_gates 0] - 0.165}] [expr {[lindex $mc_gates end] + 0.165}] 0.17
hwire m1   $mc_bar [expr {[lindex $mc_gates 0] - 0.145}] [expr {[lindex $mc_gates end] + 0.145}] 0.23
set mc_stack [expr {round($mc_bar * 100) / 100.0}]
stack $mc_x $mc_stack via1 via3
rect m3 [expr {$mc_x - 0.19}] [expr {$mc_stack - 0.35}] [expr {$mc_x + 0.19}] [expr {$mc_stack + 0.35}]
vwire m4 $mc_x $mc_bar [expr {$ch_top - 0.5}] 0.6

set mc_strap [expr {round(($mc_y - $mc_w / 2 - 0.3) * 100) / 100.0}]
set mc_columns {}
for {set k 0} {$k <= $mc_fingers} {incr k} {
    set x [expr {$mc_x + ($k - $mc_fingers / 2.0) * $mc_pitch}]
    lappend mc_columns $x
    vwire m1 $x [expr {$mc_y + $mc_w / 2 - 0.1}] $mc_strap 0.23
}
hwire m1 $mc_strap [lindex $mc_columns 0] [lindex $mc_columns end] 0.26
set mc_feed [lindex $mc_columns end-1]
stack $mc_feed $mc_strap via1 via2

set mc_half   [expr {[lindex $mc_columns end] + 0.145 - $mc_x + 0.45}]
set mc_top    [expr {$mc_bar + 0.565}]
set mc_bottom [expr {$mc_strap - 0.45}]
ring p $mc_x [expr {($mc_top + $mc_bottom) / 2}] [expr {2 * $mc_half}] [expr {$mc_top - $mc_bottom}]
set mc_tie [expr {$mc_x + $mc_half}]
set mc_tie_y [expr {($mc_top + $mc_bottom) / 2}]
via mcon $mc_tie $mc_tie_y
via via1 $mc_tie $mc_tie_y

# ---------------------------------------------------------------- switch feeds
# VIN joins both rows across the axis and rises on metal3. VSS above the
# rows and the supply of the PMOS ring come down from the bootstrap channel.

set vin_y [dict get $nrow strap]
path m2 0.36 [list [lindex [dict get $nrow vin] end] $vin_y 0 $vin_y \
    0 [dict get $prow strap] [lindex [dict get $prow vin] 0] [dict get $prow strap]]
via via2 0 $vin_y

set vss_x    -1.8
set vss_line [expr {max([dict get $nrow top], [dict get $prow top]) + 1.2}]
set vss_tie  [expr {[dict get $nrow left] + 0.3}]
stack $vss_tie [dict get $nrow top] mcon via1
vwire m2 $vss_tie [dict get $nrow top] $vss_line 0.26
hwire m2 $vss_line [expr {[dict get $nrow left] - 0.1}] $mc_tie 0.3
vwire m2 $mc_tie $mc_tie_y $vss_line 0.26

set well_x    [expr {[dict get $prow right] + 0.9}]
set well_turn [expr {$vss_line - 0.6}]
via via2 $well_x $well_turn
path m2 0.26 [list $well_x $well_turn $well_x 0 [dict get $prow right] 0]
stack [dict get $prow right] 0 mcon via1

# ---------------------------------------------------------------- CB
# Left of the NMOS row, its plates fed from the bootstrap channel

set cb_side [cap CB side]
set cb_x [expr {[dict get $nrow left] - 2.2 - $cb_side / 2}]
set cb_y [expr {max(0.5, $ch_top + 2.6 + $cb_side / 2)}]
mim $cb_side $cb_x $cb_y
set cb_top [expr {$cb_y + $cb_side / 2}]
set top_x  [expr {$cb_x + 3.5}]
set top_via [expr {$cb_top + 1.7}]
set bot_x  [expr {$cb_x - 3.5}]
via via3 $top_x $top_via
vwire m4 $top_x $top_via [expr {$cb_top - 0.5}] 0.6
set lower_channel [expr {$top_via + 0.8}]

# ---------------------------------------------------------------- bootstrap row
# Devices stand in one row with their gate contacts up. Gates wire to metal2
# tracks above the row, drains and sources to tracks below it. Feeds from
# the switch rise on metal3, and a net on both sides crosses the row on
# metal4, so that the two never meet.

set cursor 0.0
set fingers {}
set groups {}
set group {}
set taps {}
for {set i 0} {$i < [llength $row]} {incr i} {
    set item [lindex $row $i]
    switch -- $item {
        well - ring {
            set cursor [expr {$cursor + 0.5}]
            set group [list $item [lindex $row [incr i]] $cursor {}]
            set cursor [expr {$cursor + 0.7}]
        }
        end {
            set cursor [expr {$cursor + 0.7}]
            lappend groups [lreplace $group 3 3 $cursor [lindex $group 3]]
            set group {}
            set cursor [expr {$cursor + 0.5}]
        }
        gap {
            set cursor [expr {$cursor + [lindex $row [incr i]]}]
        }
        tap {
            lappend taps [list [lindex $group 1] [expr {$cursor + 0.4}]]
            set cursor [expr {$cursor + 0.8}]
        }
        default {
            set l [size $item l]
            set kind [size $item kind]
            set body [net $item body]
            if {($kind eq "p") != ([lindex $group 0] eq "well" && [lindex $group 1] eq $body)
                    || ($kind ne "p" && $body ne "VSS")} {
                error "$item, body on $body, is placed outside its well"
            }
            for {set f 0} {$f < [size $item nf]} {incr f} {
                set cursor [expr {$cursor + $l / 2 + 0.55}]
                lappend fingers [list $item $cursor]
                if {$group ne ""} {
                    lset group 3 [concat [lindex $group 3] $item]
                }
                set cursor [expr {$cursor + $l / 2 + 0.55}]
            }
        }
    }
}

foreach {device kind w l nf drain gate source body} $devices {
    if {$device ni {MN MP MND1 MND2 MPD1 MPD2 MC} && [lsearch -index 0 $fingers $device] < 0} {
        error "$device is missing from the bootstrap row"
    }
}

# centre the row on the axis
set shift [expr {-$cursor / 2}]
set row_left  [expr {$shift - 0.8}]
set row_right [expr {$cursor + $shift + 0.8}]
set moved {}
foreach finger $fingers {
    lappend moved [list [lindex $finger 0] [expr {[lindex $finger 1] + $shift}]]
}
set fingers $moved
set moved {}
foreach group $groups {
    lassign $group type net x1 x2 members
    lappend moved [list $type $net [expr {$x1 + $shift}] [expr {$x2 + $shift}] $members]
}
set groups $moved
set moved {}
foreach tap $taps {
    lappend moved [list [lindex $tap 0] [expr {[lindex $tap 1] + $shift}]]
}
set taps $moved

# where each net meets the channels
set lower {}
set upper {}
foreach finger $fingers {
    lassign $finger device x
    set edge [expr {[size $device l] / 2 + 0.145}]
    dict lappend lower [net $device drain]  [expr {$x - $edge}]
    dict lappend lower [net $device source] [expr {$x + $edge}]
    dict lappend upper [net $device gate] $x
}
foreach tap $taps {
    dict lappend lower {*}$tap
}

# ring ties: x, net and ring
set ties [list $row_left VSS block [expr {$row_left - 1.45}] DVDD nwell]
foreach group $groups {
    lassign $group type net x1 x2 members
    if {$type eq "ring"} {
        lappend ties [expr {$x1 - 0.25}] $net $x1
    }
}
foreach {x net ring} $ties {
    dict lappend lower $net $x
}

# feeds from below: net, x, foot of its metal3
set feeds [list \
    [net MN gate]     -$switch_offset $ngate_via \
    [net MP gate]     $switch_offset  $pgate_via \
    VIN               0               $vin_y \
    VSS               $vss_x          $vss_line \
    [net MP body]     $well_x         $well_turn \
    [cap CB top]      $top_x          $top_via \
    [cap CB bottom]   $bot_x          [expr {$cb_top + 0.2}]]
lappend feeds [net MC drain] $mc_feed $mc_strap
foreach {net x foot} $feeds {
    dict lappend lower $net $x
}

# crossings of the row for nets on both sides, beside a gate of theirs and
# clear of the feeds, which share their metal3 landing
proc crossing_x {gates} {
    foreach step {0.45 -0.45 0.9 -0.9} {
        foreach gate $gates {
            set x [expr {$gate + $step}]
            set clear 1
            foreach {net feed foot} $::feeds {
                if {abs($x - $feed) < 0.7} {
                    set clear 0
                }
            }
            if {$clear} {
                return $x
            }
        }
    }
    error "no room to cross the row beside the gates at $gates"
}

# A feed whose net has gates in the row rises on to the gate channel.
set crossings {}
set risers {}
dict for {net xs} $upper {
    if {![dict exists $lower $net]} continue
    set index [lsearch -exact $feeds $net]
    if {$index >= 0 && $index % 3 == 0} {
        set x [lindex $feeds $index+1]
        dict set risers $net $x
    } else {
        set x [crossing_x $xs]
        dict lappend lower $net $x
        dict set crossings $net $x
    }
    dict lappend upper $net $x
}

# metal2 tracks, left edge first
proc tracks {points} {
    set spans {}
    dict for {net xs} $points {
        lappend spans [list $net [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]]
    }
    set ends {}
    set result {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net left right
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] > $left - 0.7} {
            incr track
        }
        if {$track == [llength $ends]} {
            lappend ends $right
        } else {
            lset ends $track $right
        }
        dict set result $net [list $track $left $right]
    }
    return [list [llength $ends] $result]
}
lassign [tracks $lower] lower_count lower_tracks
lassign [tracks $upper] upper_count upper_tracks

# heights
set widest 0
foreach finger $fingers {
    set widest [expr {max($widest, [size [lindex $finger 0] w] / [size [lindex $finger 0] nf])}]
}
set lower_first [expr {$lower_channel + ($lower_count - 1) * $track_pitch}]
set dvdd_ring_bottom [expr {$lower_first + 1.2}]
set vss_ring_bottom  [expr {$dvdd_ring_bottom + 1.45}]
set row_top          [expr {$vss_ring_bottom + 0.9 + $widest}]
set vss_ring_top     [expr {$row_top + 0.485 + 0.9}]
set dvdd_ring_top    [expr {$vss_ring_top + 1.45}]
set upper_first      [expr {$dvdd_ring_top + 1.2}]

proc track_y {side net} {
    if {$side eq "lower"} {
        return [expr {$::lower_first - [lindex [dict get $::lower_tracks $net] 0] * $::track_pitch}]
    }
    return [expr {$::upper_first + [lindex [dict get $::upper_tracks $net] 0] * $::gate_pitch}]
}

proc widest_finger {devices} {
    set widest 0
    foreach device $devices {
        set widest [expr {max($widest, [size $device w] / [size $device nf])}]
    }
    return $widest
}

# rings first, since each fills its inside with substrate
set ring_bottom [dict create block $vss_ring_bottom nwell $dvdd_ring_bottom]
ring p [expr {($row_left + $row_right) / 2}] [expr {($vss_ring_top + $vss_ring_bottom) / 2}] \
    [expr {$row_right - $row_left}] [expr {$vss_ring_top - $vss_ring_bottom}]
foreach group $groups {
    lassign $group type net x1 x2 members
    if {$type ne "ring"} continue
    set deepest [widest_finger $members]
    set bottom [expr {$row_top - $deepest - 0.45}]
    set top    [expr {$row_top + 0.885}]
    ring p [expr {($x1 + $x2) / 2}] [expr {($top + $bottom) / 2}] \
        [expr {$x2 - $x1 + 0.5}] [expr {$top - $bottom}]
    dict set ring_bottom $x1 $bottom
}

# n-well ring on DVDD between the bootstrap and the switch
set left   [expr {$row_left - 1.45}]
set right  [expr {$row_right + 1.45}]
foreach {x1 y1 x2 y2} [list \
        $left $dvdd_ring_bottom $right $dvdd_ring_bottom \
        $left $dvdd_ring_top    $right $dvdd_ring_top \
        $left $dvdd_ring_bottom $left  $dvdd_ring_top \
        $right $dvdd_ring_bottom $right $dvdd_ring_top] {
    rect nwell [expr {$x1 - 0.7}] [expr {$y1 - 0.7}] [expr {$x2 + 0.7}] [expr {$y2 + 0.7}]
    rect nsd   [expr {$x1 - 0.205}] [expr {$y1 - 0.205}] [expr {$x2 + 0.205}] [expr {$y2 + 0.205}]
    rect li    [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
}
foreach {x1 y1 x2 y2} [list \
        [expr {$left + 0.6}] $dvdd_ring_bottom [expr {$right - 0.6}] $dvdd_ring_bottom \
        [expr {$left + 0.6}] $dvdd_ring_top    [expr {$right - 0.6}] $dvdd_ring_top \
        $left [expr {$dvdd_ring_bottom + 0.6}] $left  [expr {$dvdd_ring_top - 0.6}] \
        $right [expr {$dvdd_ring_bottom + 0.6}] $right [expr {$dvdd_ring_top - 0.6}]] {
    rect nsc [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
}

# wells
foreach group $groups {
    lassign $group type net x1 x2 members
    if {$type ne "well"} continue
    set deepest [widest_finger $members]
    rect nwell $x1 [expr {$row_top - $deepest - 0.5}] $x2 [expr {$row_top + 0.8}]
}

# devices
foreach finger $fingers {
    lassign $finger device x
    set w [expr {[size $device w] / [size $device nf]}]
    mos [size $device kind] $w [size $device l] $x [expr {$row_top - $w / 2}] up
}
foreach tap $taps {
    ntap [lindex $tap 1] [expr {$row_top - 0.7}] [expr {$row_top - 0.2}]
}

# ---------------------------------------------------------------- channels

# drains and sources down, gates up
foreach finger $fingers {
    lassign $finger device x
    set drain  [net $device drain]
    set gate   [net $device gate]
    set source [net $device source]
    set w [expr {[size $device w] / [size $device nf]}]
    set l [size $device l]
    set edge [expr {$l / 2 + 0.145}]
    foreach net [list $drain $source] side {-1 1} {
        set column [expr {$x + $side * $edge}]
        vwire m1 $column [expr {$row_top - $w}] [track_y lower $net] 0.23
        via via1 $column [track_y lower $net]
    }
    set pad [expr {$row_top + [lindex [dict get $kinds [size $device kind]] 2]}]
    vwire m1 $x $pad [track_y upper $gate] 0.29
    via via1 $x [track_y upper $gate]
}
foreach tap $taps {
    lassign $tap net x
    vwire m1 $x [expr {$row_top - 0.7}] [track_y lower $net] 0.23
    via via1 $x [track_y lower $net]
}

# rings to their supplies
foreach {x net ring} $ties {
    set y [dict get $ring_bottom $ring]
    via mcon $x $y
    vwire m1 $x $y [track_y lower $net] 0.23
    via via1 $x [track_y lower $net]
}

# tracks
foreach side {lower upper} {
    dict for {net track} [set ${side}_tracks] {
        lassign $track index left right
        hwire m2 [track_y $side $net] $left $right $track_width
    }
}

# feeds from the switch and crossings of the row
foreach {net x foot} $feeds {
    set head [track_y lower $net]
    if {[dict exists $risers $net]} {
        set head [track_y upper $net]
        via via2 $x $head
    }
    vwire m3 $x $foot $head $wire3_width
    via via2 $x [track_y lower $net]
}
via via2 $vss_x $vss_line
dict for {net x} $crossings {
    vwire m4 $x [track_y lower $net] [track_y upper $net] $wire3_width
    foreach side {lower upper} {
        set y [track_y $side $net]
        stack $x $y via2 via3
        rect m3 [expr {$x - 0.19}] [expr {$y - 0.35}] [expr {$x + 0.19}] [expr {$y + 0.35}]
    }
}

# ---------------------------------------------------------------- labels

proc track_label {side net {port 0}} {
    set left [lindex [dict get [set ::${side}_tracks] $net] 1]
    label_net $net metal2 [expr {$left + 0.05}] [track_y $side $net] $port
}

# ports in the order of the schematic, then every inner net
label_net VIN  metal2 -1.0 $vin_y 1
label_net HOLD metal2 0 $hold_bus_y 2
track_label upper TRK  3
track_label upper TRKB 4
track_label lower DVDD 5
track_label lower VB   6
track_label lower VSS  7
dict for {net track} $lower_tracks {
    if {$net ni {VIN DVDD VB VSS}} {
        track_label lower $net
    }
}
dict for {net track} $upper_tracks {
    if {$net ni {TRK TRKB DVDD} && ![dict exists $lower_tracks $net]} {
        track_label upper $net
    }
}

# ---------------------------------------------------------------- output
# The kit's ring and capacitor generators leave a fixed bounding box on the
# cell, which would hide its true extent, so it is removed.

property FIXED_BBOX ""
select top cell
select area
lassign $offset ox oy
move w ${ox}um
move s ${oy}um
select clear

file mkdir build/layout
gds write build/layout/hold_core.gds
puts "hold_core: wrote build/layout/hold_core.gds"
