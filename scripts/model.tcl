# ----------------------------------------------------------------------------
# model.tcl: fit the real-number model and compare it with transistors
# ----------------------------------------------------------------------------

set root [pwd]
source [file join $root scripts model_fit.tcl]
source [file join $root scripts spectrum.tcl]
source [file join $root scripts deck.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

# ---------------------------------------------------------------- inputs

if {[catch {deck::inputs} inputs]} {
    fail $inputs
}
lassign $inputs header netlist folder
set model   [file join $root model track_hold.sv]
set levels_bench [file join $root tb model_levels_tb.sv]
set sine_bench   [file join $root tb model_sine_tb.sv]

foreach path [list $header $netlist $model $levels_bench $sine_bench \
                  [file join $root benches model_core.sp] \
                  [file join $root benches model_buffer.sp] \
                  [file join $root benches model_macro.sp] \
                  [file join $root benches macro.inc]] {
    if {![file readable $path]} {
        fail "$path is missing"
    }
}

if {[catch {deck::dvdd $header} vdd]} {
    fail $vdd
}

# ---------------------------------------------------------------- timing

set period    500e-9
set first     100e-9
set sample_edge 200e-12
set ramp      5e-9
set read_delay 150e-9
set move_delay 170e-9
set proof_end  245e-9

# pedestal levels of the fit and of the comparison, in the order played;
# neighbours differ by at least 200 mV so that each hold is proven
set fit_levels     {0.5 0.8 0.6 1.2 1.0 1.3}
set fit_after      0.9
set compare_levels {0.5 0.7 0.9 1.1 1.3}
set compare_after  1.1
set droop_levels   {0.5 0.9 1.3}
set droop_window   5e-6
set track_step     10e-3

# ---------------------------------------------------------------- stimulus

# A stimulus is a dict: start (the first VIN level), rises (SAMPLE rising
# edges, each high for half a period), moves (VIN changes as time, level,
# ramp) and reads (the hold edges that are read).
proc sample_pwl {rises} {
    global period sample_edge vdd
    set points [list 0 0]
    foreach rise $rises {
        set fall [expr {$rise + $period/2}]
        lappend points [expr {$rise + 1e-12}] 0 [expr {$rise + $sample_edge}] $vdd \
            $fall $vdd [expr {$fall + $sample_edge}] 0
    }
    return $points
}

proc vin_pwl {start moves} {
    set points [list 0 $start]
    set level $start
    foreach {time next slope} $moves {
        lappend points $time $level [expr {$time + $slope}] $next
        set level $next
    }
    return $points
}

# Levels held for two clocks each and read at the second hold edge, as in
# the pedestal bench. VIN moves to the next level inside that hold.
proc level_stimulus {levels after} {
    global period first ramp move_delay
    set rises {}
    set moves {}
    set reads {}
    set index 0
    foreach level $levels {
        for {set k 0} {$k < 2} {incr k} {
            lappend rises [expr {$first + (2*$index + $k)*$period}]
        }
        set fall [expr {[lindex $rises end] + $period/2}]
        lappend reads $fall
        set next [expr {$index + 1 < [llength $levels] ? [lindex $levels $index+1] : $after}]
        lappend moves [expr {$fall + $move_delay}] $next $ramp
        incr index
    }
    return [dict create start [lindex $levels 0] rises $rises moves $moves reads $reads]
}

# ---------------------------------------------------------------- runs

# Fill a template of benches/, run it and read its record.
proc run {name map names} {
    global root folder header netlist
    set deck   [file join $folder $name.sp]
    set log    [file join $folder $name.log]
    set path   [file join $folder $name.txt]
    file delete -force $path
    if {[catch {
        deck::fill [file join $root benches $name.sp] $deck [concat \
            [list @HEADER@ $header @NETLIST@ $netlist @RECORD@ $path] $map]
        deck::simulate $root $deck $log
        tester::read_record $path $names
    } result]} {
        fail $result
    }
    return $result
}

# Hold edges: SAMPLE falling through DVDD/2.
proc hold_edges {rec} {
    global vdd
    return [tester::crossings [dict get $rec time] [dict get $rec v(sample)] [expr {$vdd/2}] fall]
}

proc nearest_edge {edges time} {
    foreach edge $edges {
        if {abs($edge - $time) < 5e-9} {
            return $edge
        }
    }
    fail [format "no hold edge near %.4f us" [expr {$time*1e6}]]
}

# Tracked value 10 ns before the hold edge and held value 150 ns after it,
# with the hold proof after that. At the edge itself HOLD still carries the
# gate transients, which the switch drains while it turns off.
proc held_reading {rec out edge what} {
    global read_delay proof_end
    set times [dict get $rec time]
    set vin   [dict get $rec v(vin)]
    set trace [dict get $rec $out]
    if {[catch {
        tester::check_window $times $vin $trace [expr {$edge + $read_delay}] \
            [expr {$edge + $proof_end}] $what
        set before [tester::value_at $times $trace [expr {$edge - 10e-9}]]
        set after  [tester::value_at $times $trace [expr {$edge + $read_delay}]]
    } message]} {
        fail $message
    }
    return [list $before $after]
}

# ---------------------------------------------------------------- core

set core [level_stimulus $fit_levels $fit_after]
set rises [dict get $core rises]
set moves [dict get $core moves]

# tracking: a 10 mV step 100 ns into the next track phase
set track_rise [expr {[lindex $rises end] + $period}]
lappend rises $track_rise
set track_start [expr {$track_rise + 100e-9}]
lappend moves $track_start [expr {$fit_after + $track_step}] 10e-12

# droop: two clocks of track at each level, then a long hold
set droop_edges {}
set time [expr {$track_rise + $period}]
set previous_edge [expr {$track_rise + $period/2}]
foreach level $droop_levels {
    lappend moves [expr {$previous_edge + 50e-9}] $level $ramp
    lappend rises $time [expr {$time + $period}]
    set droop_edge [expr {$time + $period + $period/2}]
    lappend droop_edges $droop_edge
    set move [expr {$droop_edge + $droop_window + 50e-9}]
    lappend moves $move [expr {$level < 1.0 ? $level + 0.2 : $level - 0.2}] $ramp
    set previous_edge [expr {$move + 100e-9}]
    set time [expr {$droop_edge + $droop_window + 500e-9}]
}
set core_stop [expr {$time + 100e-9}]

set rec [run model_core [list \
    @VIN@    [deck::wrap [vin_pwl [dict get $core start] $moves]] \
    @SAMPLE@ [deck::wrap [sample_pwl $rises]] \
    @STOP@   [format %.9g $core_stop]] {v(sample) v(vin) v(hold)}]
set edges [hold_edges $rec]
set times [dict get $rec time]
set hold  [dict get $rec v(hold)]

set fit_inputs {}
set pedestals {}
foreach level $fit_levels read [dict get $core reads] {
    set hold_edge [nearest_edge $edges [expr {$read + $sample_edge/2}]]
    lassign [held_reading $rec v(hold) $hold_edge "HOLD at $level V"] before after
    lappend fit_inputs $before
    lappend pedestals [expr {$after - $before}]
}

if {[catch {
    set tau_track [modelfit::step_tau $times $hold $track_start $fit_after \
                       [expr {$fit_after + $track_step}]]
} message]} {
    fail "tracking step: $message"
}

set droop_rates {}
foreach level $droop_levels fall $droop_edges {
    set hold_edge [nearest_edge $edges [expr {$fall + $sample_edge/2}]]
    set start [expr {$hold_edge + 500e-9}]
    set stop  [expr {$hold_edge + $droop_window}]
    if {[catch {
        tester::check_window $times [dict get $rec v(vin)] $hold $stop \
            [expr {$stop + 400e-9}] "HOLD after the droop at $level V"
        lappend droop_rates [modelfit::rate $times $hold $start $stop]
    } message]} {
        fail $message
    }
}

# ---------------------------------------------------------------- buffer

# DC levels for gain and offset, a 0.8 V step each way for slew, and a
# 10 mV step at 0.9 V for the closed-loop pole.
set input [list 0 [lindex [lsort -real $fit_levels] 0]]
proc go {level slope dwell} {
    global input
    set time [lindex $input end-1]
    lappend input [expr {$time + $slope}] $level [expr {$time + $slope + $dwell}] $level
    return [expr {$time + $slope}]
}
set buffer_reads {}
foreach level [lsort -real $fit_levels] {
    lappend buffer_reads [expr {[go $level 1e-9 1e-6] + 1e-6 - 2e-9}]
}
go 0.5 1e-9 2e-6
set slew_up [expr {[go 1.3 1e-9 2e-6] - 1e-9}]
set slew_down [expr {[go 0.5 1e-9 2e-6] - 1e-9}]
go 0.9 1e-9 2e-6
set small_step [expr {[go [expr {0.9 + $track_step}] 20e-12 1e-6] - 20e-12}]
set buffer_stop [lindex $input end-1]

set rec [run model_buffer [list \
    @INPUT@ [deck::wrap $input] \
    @STOP@  [format %.9g $buffer_stop]] {v(inp) v(vout)}]
set times [dict get $rec time]
set vout  [dict get $rec v(vout)]
set buffer_inputs {}
set buffer_outputs {}
if {[catch {
    foreach time $buffer_reads {
        lappend buffer_inputs  [tester::value_at $times [dict get $rec v(inp)] $time]
        lappend buffer_outputs [tester::value_at $times $vout $time]
    }
    set buffer [modelfit::line $buffer_inputs $buffer_outputs]
    set gain   [dict get $buffer gain]
    set offset [dict get $buffer offset]
    set low    [expr {$gain*0.5 + $offset}]
    set high   [expr {$gain*1.3 + $offset}]
    set rate_up   [modelfit::slew $times $vout $slew_up $low $high]
    set rate_down [modelfit::slew $times $vout $slew_down $high $low]
    set tau_buffer [modelfit::step_tau $times $vout $small_step \
                        [expr {$gain*0.9 + $offset}] [expr {$gain*(0.9 + $track_step) + $offset}]]
} message]} {
    fail "buffer: $message"
}

# ---------------------------------------------------------------- fit

if {[catch {modelfit::pedestal $fit_inputs $pedestals} pedestal]} {
    fail "pedestal fit: $pedestal"
}
if {[catch {modelfit::line $droop_levels $droop_rates} droop]} {
    fail "droop fit: $droop"
}
set droop_0v9 [expr {[dict get $droop offset] + 0.9*[dict get $droop gain]}]

set parameters [list \
    TAU_TRACK    $tau_track \
    PED_0V9      [dict get $pedestal ped_0v9] \
    PED_SLOPE    [dict get $pedestal slope] \
    PED_KNEE     [dict get $pedestal knee] \
    PED_BEND     [dict get $pedestal bend] \
    DROOP_0V9    $droop_0v9 \
    DROOP_SLOPE  [dict get $droop gain] \
    BUF_GAIN     $gain \
    BUF_OFFSET   $offset \
    BUF_TAU      $tau_buffer \
    BUF_SLEW_UP  $rate_up \
    BUF_SLEW_DN  $rate_down]
set lines {}
foreach {name value} $parameters {
    lappend lines [format "  .%-12s (%.9e)" $name $value]
}
set channel [open [file join $folder track_hold_params.svh] w]
puts $channel "// fitted by scripts/model.tcl at corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : {unknown}}]"
puts $channel [join $lines ",\n"]
close $channel

# ---------------------------------------------------------------- transistors

set compare [level_stimulus $compare_levels $compare_after]
set compare_stop [expr {[lindex [dict get $compare reads] end] + 300e-9}]
set rec [run model_macro [list \
    @VIN@    [deck::wrap [vin_pwl [dict get $compare start] [dict get $compare moves]]] \
    @SAMPLE@ [deck::wrap [sample_pwl [dict get $compare rises]]] \
    @STOP@   [format %.9g $compare_stop]] {v(sample) v(vin) v(vout)}]
set edges [hold_edges $rec]
set transistor {}
set read_times {}
foreach level $compare_levels read [dict get $compare reads] {
    set hold_edge [nearest_edge $edges [expr {$read + $sample_edge/2}]]
    lassign [held_reading $rec v(vout) $hold_edge "VOUT at $level V"] before after
    lappend transistor $after
    lappend read_times [expr {$hold_edge + $read_delay}]
}

# ---------------------------------------------------------------- model

# The model switches at the instant the transistor SAMPLE crosses DVDD/2,
# and its input steps at the middle of each ramp.
proc events {stimulus path} {
    global period sample_edge
    set changes {}
    foreach rise [dict get $stimulus rises] {
        lappend changes [list [expr {$rise + $sample_edge/2}] sample 1]
        lappend changes [list [expr {$rise + $period/2 + $sample_edge/2}] sample 0]
    }
    foreach {time level slope} [dict get $stimulus moves] {
        lappend changes [list [expr {$time + $slope/2}] vin $level]
    }
    set sample 0
    set vin [dict get $stimulus start]
    set channel [open $path w]
    puts $channel [format "%.4f %d %.9f" 0.0 $sample $vin]
    foreach change [lsort -real -index 0 $changes] {
        lassign $change time what value
        set $what $value
        puts $channel [format "%.4f %d %.9f" [expr {$time*1e9}] $sample $vin]
    }
    close $channel
}

proc icarus {bench output args} {
    global folder model
    if {[catch {exec iverilog -g2012 -I $folder -o $output $bench $model 2>@1} message]} {
        fail "iverilog failed on $bench: $message"
    }
    if {[catch {exec vvp -n $output {*}$args} text]} {
        fail "vvp failed on $output: $text"
    }
    return $text
}

set events_path [file join $folder model_events.txt]
set reads_path  [file join $folder model_reads.txt]
events $compare $events_path
set channel [open $reads_path w]
foreach time $read_times {
    puts $channel [format "%.4f" [expr {$time*1e9}]]
}
close $channel
set text [icarus $levels_bench [file join $folder model_levels.vvp] \
              +events=$events_path +reads=$reads_path]
set modelled {}
foreach line [split $text "\n"] {
    if {[regexp {^read (\S+) (\S+)$} $line -> time value]} {
        lappend modelled $value
    }
}
if {[llength $modelled] != [llength $compare_levels]} {
    fail "the model printed [llength $modelled] readings, not [llength $compare_levels]"
}

# 1024 coherent samples, 367 cycles, 0.8 V peak to peak about 0.9 V
set text [icarus $sine_bench [file join $folder model_sine.vvp] +samples=1024 +cycles=367]
set samples {}
foreach line [split $text "\n"] {
    if {[regexp {^sample (\S+)$} $line -> value]} {
        lappend samples $value
    }
}
if {[llength $samples] != 1024} {
    fail "the model printed [llength $samples] samples, not 1024"
}
if {[catch {spectrum::analyse $samples 367} spectrum]} {
    fail "model spectrum: $spectrum"
}

# ---------------------------------------------------------------- figures

puts "model: parameters fitted from block runs (extracted hold_core, other blocks from schematics)"
foreach level $fit_levels input $fit_inputs value $pedestals {
    puts [format "fit_pedestal_%s_mv = %.5f" [string map {. v} $level] [expr {$value*1e3}]]
    puts [format "fit_pedestal_%s_model_mv = %.5f" [string map {. v} $level] \
              [expr {[modelfit::pedestal_at $pedestal $input]*1e3}]]
}
puts [format "fit_pedestal_rms_mv = %.5f" [expr {[dict get $pedestal rms]*1e3}]]
puts [format "pedestal_0v9_mv = %.5f" [expr {[dict get $pedestal ped_0v9]*1e3}]]
puts [format "pedestal_slope_mv_per_v = %.5f" [expr {[dict get $pedestal slope]*1e3}]]
puts [format "pedestal_knee_v = %.4f" [dict get $pedestal knee]]
puts [format "pedestal_bend_mv_per_v = %.5f" [expr {[dict get $pedestal bend]*1e3}]]
puts [format "tracking_tau_ns = %.4f" [expr {$tau_track*1e9}]]
foreach level $droop_levels value $droop_rates {
    puts [format "droop_%s_mv_per_us = %.6f" [string map {. v} $level] [expr {$value*1e-3}]]
}
puts [format "buffer_gain = %.7f" $gain]
puts [format "buffer_offset_mv = %.4f" [expr {$offset*1e3}]]
puts [format "buffer_fit_rms_mv = %.5f" [expr {[dict get $buffer rms]*1e3}]]
puts [format "bandwidth_mhz = %.3f" [expr {1.0/(2*acos(-1)*$tau_buffer)/1e6}]]
puts [format "slew_up_v_per_us = %.3f" [expr {$rate_up*1e-6}]]
puts [format "slew_down_v_per_us = %.3f" [expr {$rate_down*1e-6}]]

puts "model: held value of the model against the whole macro (extracted hold_core, other blocks from schematics)"
foreach level $compare_levels value $transistor predicted $modelled {
    set error [expr {($predicted - $value)*1e3}]
    puts [format "held_%s_transistor_v = %.7f" [string map {. v} $level] $value]
    puts [format "held_%s_model_v = %.7f" [string map {. v} $level] $predicted]
    puts [format "held_error_signed_mv = %.5f" $error]
    puts [format "held_error_mv = %.5f" [expr {abs($error)}]]
}
puts "model: 1024 coherent samples on the model alone"
puts [format "sfdr_1024_db = %.2f" [dict get $spectrum sfdr_db]]
puts [format "enob_1024_bits = %.3f" [dict get $spectrum enob_bits]]
