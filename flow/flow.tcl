# ----------------------------------------------------------------------------
# flow.tcl: sequencer through ORFS to routing, then timed
# ----------------------------------------------------------------------------

package require Tcl 8.6

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# ---------------------------------------------------------------- inputs

set root [pwd]
if {![file readable [file join $root rtl sequencer.sv]] || ![file readable [file join $root flow reports.tcl]]} {
    fail "start from the project's root: rtl/sequencer.sv or flow/reports.tcl is not in $root"
}
source [file join $root flow reports.tcl]

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        fail "$name does not name a folder"
    }
}
foreach tool {make openroad yosys} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}

set config    [file join $root flow config.mk]
set sdc       [file join $root flow constraint.sdc]
set timing    [file join $root flow timing.tcl]
set work      [file join $root build flow]
set variant   [file join sky130hd sequencer base]
set results   [file join $work results $variant]
set reports   [file join $work reports $variant]
set logs      [file join $work logs $variant]
set rcx_rules [file join $env(FLOW_HOME) platforms sky130hd rcx_patterns.rules]
set libraries [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]

# the flow's SLOW_LIB_FILES and FAST_LIB_FILES
set corners [dict create \
    slow [file join $libraries sky130_fd_sc_hd__ss_100C_1v60.lib] \
    fast [file join $libraries sky130_fd_sc_hd__ff_n40C_1v95.lib]]

foreach path [list $config $sdc $timing $rcx_rules {*}[dict values $corners]] {
    if {![file readable $path]} {
        fail "$path is missing"
    }
}

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set run [file normalize $env(SIGNOFF_DIR)]
} else {
    set run [file join $work run]
}
file mkdir $run

# Make variables of a calling make would reach the stock flow, so they are
# dropped to run it alike from make and from signoff.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
    unset -nocomplain env($name)
}

proc last_lines {path {count 20}} {
    if {[catch {flow::read_text $path} text]} {
        return ""
    }
    return [join [lrange [split [string trimright $text] "\n"] end-[expr {$count - 1}] end] "\n"]
}

set start [clock milliseconds]

# ---------------------------------------------------------------- flow

# The stock flow stops at the routed database (5_route.odb) and its reports.
# Its make lvs fails as installed, so the finishing stage and LVS are not run.
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder sky130hd sequencer]
}
set make_log [file join $run flow_make.log]
if {[catch {
    exec make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config route >& $make_log
} message]} {
    puts stderr [last_lines $make_log]
    fail "stock flow failed ($message), see $make_log"
}

set routed     [file join $results 5_route.odb]
set route_log  [file join $logs 5_2_route.log]
set drc_report [file join $reports 5_route_drc.rpt]
foreach path [list $routed $route_log $drc_report] {
    if {![file exists $path]} {
        fail "$path is missing after the flow"
    }
}
set flow_seconds [expr {([clock milliseconds] - $start)/1000.0}]

# ---------------------------------------------------------------- routing

if {[catch {
    flow::route_violations [flow::read_text $route_log] [flow::read_text $drc_report]
} violations]} {
    fail $violations
}

# ---------------------------------------------------------------- timing

# One openroad session for each corner, on parasitics from OpenRCX with the
# platform's rules. The platform has one rule set, so both corners use the
# same RC.
set slacks [dict create]
foreach {corner liberty} $corners {
    set log [file join $run timing_$corner.log]
    set env(FLOW_LIBERTY)   $liberty
    set env(FLOW_ODB)       $routed
    set env(FLOW_SDC)       $sdc
    set env(FLOW_RCX_RULES) $rcx_rules
    set env(FLOW_SPEF)      [file join $run sequencer_$corner.spef]

    cd $run
    set status [catch {
        exec openroad -no_init -no_splash -threads 1 -exit $timing >& $log
    } message]
    cd $root
    if {$status} {
        puts stderr [last_lines $log]
        fail "timing at the $corner corner failed ($message), see $log"
    }

    if {[catch {flow::corner_slacks [flow::read_text $log]} result]} {
        fail "$corner corner: $result, see $log"
    }
    dict set slacks $corner $result
}

set setup {}
set hold  {}
dict for {corner result} $slacks {
    lappend setup [dict get $result setup]
    lappend hold  [dict get $result hold]
}
set total_seconds [expr {([clock milliseconds] - $start)/1000.0}]

# ---------------------------------------------------------------- figures

puts "setup_slack_ns = [flow::worst $setup]"
puts "hold_slack_ns = [flow::worst $hold]"
puts "drc_violations = $violations"
dict for {corner result} $slacks {
    puts "setup_slack_${corner}_ns = [dict get $result setup]"
    puts "hold_slack_${corner}_ns = [dict get $result hold]"
}
puts "flow_time_s = [format %.1f $flow_seconds]"
puts "run_time_s = [format %.1f $total_seconds]"
