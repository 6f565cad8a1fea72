# ----------------------------------------------------------------------------
# plots.tcl: datasheet plots drawn from their own simulation runs
# ----------------------------------------------------------------------------

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root scripts plotdata.tcl]

set config   signoff/escrow_hold.toml
set out      build/plots
set images   doc/plots
set corners  {typical slow_cold fast_hot sf_cold fs_hot}
set parallel 2
set largest  100000
set size     640,420
set font     "Sans,9"

# slow_cold gave the lowest SFDR of the five corners in the last full run
set worst slow_cold

# locked limits, mV
set step_limit_0v9  1.5
set step_limit_span 5.0
set settle_limit    0.4

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

# ---------------------------------------------------------------- provenance

if {[auto_execok gnuplot] eq {}} {
    fail "gnuplot is not on the PATH (Debian package gnuplot-nox)"
}
if {[catch {exec git rev-parse --short HEAD} commit] || [catch {exec git status --porcelain} changes]} {
    fail "no git commit to name: $commit"
}
if {$changes ne {}} {
    append commit " (modified)"
}
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]

# Two caption lines: the run, then the commit and date
proc caption {bench corners view {note {}}} {
    set first "bench $bench, [expr {[llength $corners] > 1 ? "corners" : "corner"}] [join $corners {, }], $view"
    return [list $first [string trimright "commit $::commit, $::date. $note"]]
}

# ---------------------------------------------------------------- layout picture

if {[catch {exec make --no-print-directory layout-png >@ stdout 2>@ stderr}]} {
    fail "make layout-png failed"
}

# ---------------------------------------------------------------- runs

file mkdir $out

set queue {}
lappend queue [list sampling typical] [list sampling $worst]
foreach corner $corners {
    lappend queue [list step_sweep $corner]
}
lappend queue [list settle_wave typical]

set running 0
set skipped 0
set status  [dict create]

proc run_folder {bench corner} {
    file join $::out ${bench}_$corner
}

# A run's own folder under --out, as signoff lays it out with no samples
proc bench_folder {bench corner} {
    file join [run_folder $bench $corner] spec $bench $corner
}

proc start {} {
    global queue running parallel config
    while {$running < $parallel && [llength $queue]} {
        set queue [lassign $queue run]
        lassign $run bench corner
        set folder  [run_folder $bench $corner]
        set command [list signoff sim $config $bench --corner $corner --samples 0 -j 1 --out $folder]
        set log [open $folder.log w]
        puts $log [join $command]
        flush $log
        if {[catch {open |[concat $command [list 2>@1]] r} pipe]} {
            close $log
            fail "could not start $bench at $corner: $pipe"
        }
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list collect $pipe $log $bench $corner]
        incr running
        puts "plots: $bench at $corner started, log $folder.log"
    }
}

proc collect {pipe log bench corner} {
    global running status
    while {[gets $pipe line] >= 0} {
        puts $log $line
    }
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set code 0
    if {[catch {close $pipe} message options]} {
        set code 1
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] eq "CHILDSTATUS"} {
            set code [lindex $errorcode 2]
        } else {
            puts $log $message
        }
    }
    puts $log "exit status $code"
    close $log
    dict set status [list $bench $corner] $code
    incr running -1
    puts "plots: $bench at $corner ended with exit status $code"
    if {$code != 0} {
        incr ::skipped [llength $::queue]
        set ::queue {}
    }
    start
    if {$running == 0} {
        set ::finished 1
    }
}

start
vwait finished

set failed {}
dict for {run code} $status {
    if {$code != 0} {
        lassign $run bench corner
        lappend failed "$bench at $corner ([run_folder $bench $corner].log)"
    }
}
if {[llength $failed]} {
    fail "runs failed: [join $failed {; }]; $skipped more not started"
}

# ---------------------------------------------------------------- records

proc read_runs {} {
    global corners worst sweep spectra settle view figures commit date
    set figures {}

    foreach corner $corners {
        set folder [bench_folder step_sweep $corner]
        set view [plotdata::extracted_core [file join $folder cells.spice]]
        set sweep($corner) [plotdata::step_sweep [file join $folder run.log]]
        lappend figures [list step_sweep $corner step_0v9_signed_mv [plotdata::step_at $sweep($corner) 0.9] mV $folder]
    }

    foreach {name corner} [list typical typical worst $worst] {
        set folder [bench_folder sampling $corner]
        plotdata::extracted_core [file join $folder cells.spice]
        set spectra($name) [plotdata::spectrum [file join $folder samples.txt] [file join $folder post.log]]
        dict set spectra($name) corner $corner
        foreach {figure unit} {sfdr_db dB enob_bits bit} {
            lappend figures [list sampling $corner $figure [dict get $spectra($name) $figure] $unit $folder]
        }
    }

    set folder [bench_folder settle_wave typical]
    plotdata::extracted_core [file join $folder cells.spice]
    set settle [plotdata::settling [file join $folder settle_wave.txt] [file join $folder run.log] -300e-9 2.1e-6]
    lappend figures [list settle_wave typical error_signed_mv [format %.4f [dict get $settle error_mv]] mV $folder]
    lappend figures [list settle_wave typical final_v [format %.6f [dict get $settle final_v]] V $folder]
}

if {[catch read_runs message]} {
    fail $message
}

# ---------------------------------------------------------------- data files

proc write_data {} {
    global out corners sweep spectra settle figures view commit date
    set rows {}
    set index 0
    foreach pair $sweep([lindex $corners 0]) {
        set row [list [lindex $pair 0]]
        foreach corner $corners {
            lappend row [lindex $sweep($corner) $index 1]
        }
        lappend rows $row
        incr index
    }
    plotdata::write_csv [file join $out step_sweep.csv] \
        [concat level_v [lmap corner $corners {string cat step_ $corner _mv}]] $rows

    foreach name {typical worst} {
        plotdata::write_csv [file join $out spectrum_$name.csv] {bin frequency_khz power_dbfs} \
            [lmap row [dict get $spectra($name) rows] {
                lassign $row bin frequency dbfs
                list $bin [format %.3f $frequency] [format %.3f $dbfs]
            }]
    }

    plotdata::write_csv [file join $out settle_wave.csv] {time_ns vout_v vin_v error_mv} \
        [lmap row [dict get $settle rows] {
            lassign $row time vout vin error
            list [format %.4f $time] [format %.9f $vout] [format %.9f $vin] [format %.6f $error]
        }]

    plotdata::write_csv [file join $out figures.csv] {bench corner figure value unit view commit date run} \
        [lmap row $figures {
            lassign $row bench corner figure value unit folder
            list $bench $corner $figure $value $unit $view $commit $date $folder
        }]
}

if {[catch write_data message]} {
    fail $message
}

# ---------------------------------------------------------------- plots

proc header {name {title {}}} {
    global out size font
    set lines [list \
        "set terminal pngcairo size $size font \"$font\" noenhanced" \
        "set output \"[file join $out $name.png]\"" \
        "set datafile separator \",\"" \
        "set grid lc rgb \"#d0d0d0\"" \
        "set bmargin 6"]
    if {$title ne {}} {
        lappend lines "set title \"$title\""
    }
    return $lines
}

proc footer {lines} {
    return "set label 100 \"[join $lines {\n}]\" at screen 0.5, screen 0.06 center font \",8\""
}

proc draw {name lines} {
    global out largest
    set script [file join $out $name.gp]
    set image  [file join $out $name.png]
    file delete -force $image
    set channel [open $script w]
    puts $channel [join $lines \n]
    close $channel
    if {[catch {exec gnuplot $script} message]} {
        error "gnuplot failed on $script: $message"
    }
    if {![file exists $image] || [file size $image] == 0} {
        error "gnuplot wrote no $image"
    }
    if {[file size $image] > $largest} {
        error "$image is [file size $image] bytes, over $largest"
    }
    return $image
}

proc hold_step_plot {} {
    global out corners view step_limit_0v9 step_limit_span
    set data [file join $out step_sweep.csv]
    set lines [header hold_step "Hold step against DC input, VOUT 150 ns after the hold edge less VOUT at the edge"]
    lappend lines \
        "set xlabel \"DC input (V)\"" \
        "set ylabel \"Signed hold step (mV)\"" \
        "set xrange \[0.45:1.35\]" \
        "set yrange \[-3:3.5\]" \
        "set xtics 0.1" \
        "set ytics 0.5" \
        "set key top center horizontal box opaque samplen 1.5 width -1 font \",8\"" \
        "set arrow 1 from 0.9, graph 0 to 0.9, graph 1 nohead dt 3 lc rgb \"#808080\"" \
        [footer [caption step_sweep $corners $view "The span limit of \u00b1$step_limit_span mV is off the scale."]]
    set colours {"#1f4e9c" "#3a8fd9" "#c0392b" "#2e8b57" "#e08e0b"}
    set curves {}
    set column 2
    foreach corner $corners colour $colours {
        lappend curves "\"$data\" using 1:$column with linespoints lw 1.5 pt 7 ps 0.6 lc rgb \"$colour\" title \"$corner\""
        incr column
    }
    lappend curves "$step_limit_0v9 with lines dt 2 lw 1.2 lc rgb \"black\" title \"limit at 0.9 V\""
    lappend curves "-$step_limit_0v9 with lines dt 2 lw 1.2 lc rgb \"black\" notitle"
    lappend lines "plot [join $curves ", \\\n     "]"
    draw hold_step $lines
}

proc spectrum_plot {name} {
    global out spectra view
    set spectrum $spectra($name)
    set corner [dict get $spectrum corner]
    set data [file join $out spectrum_$name.csv]
    set rows [dict get $spectrum rows]
    set lowest 0
    set tone 0
    foreach row $rows {
        set lowest [expr {min($lowest, [lindex $row 2])}]
        if {[lindex $row 0] == $plotdata::input_bin} {
            set tone [lindex $row 2]
        }
    }
    set floor [expr {min(-120, 20 * floor($lowest / 20.0))}]
    set spur [lindex $rows [expr {[dict get $spectrum spur_bin] - 1}]]
    set title [format "Output spectrum at %s, 64 coherent samples: SFDR %.2f dB, ENOB %.2f bit" \
                   $corner [dict get $spectrum sfdr_db] [dict get $spectrum enob_bits]]
    set lines [header spectrum_$name $title]
    lappend lines \
        "set xlabel \"Frequency (kHz), bin width 31.25 kHz\"" \
        "set ylabel \"Power (dBFS, 0.8 Vpp full scale)\"" \
        "set xrange \[0:1000\]" \
        "set yrange \[$floor:10\]" \
        "set xtics 100" \
        "set ytics 20" \
        "unset key" \
        [format "set label 3 \"SFDR limit, 60 dB below the input\" at 20, %.3f left offset 0, 0.6 font \",8\"" [expr {$tone - 60}]] \
        [format "set label 1 \"input, %.2f kHz\" at %.3f, %.3f right offset -0.8, -0.6 font \",8\"" \
             [lindex $rows [expr {$plotdata::input_bin - 1}] 1] [lindex $rows [expr {$plotdata::input_bin - 1}] 1] $tone] \
        [format "set label 2 \"largest spur, %.2f kHz\" at %.3f, %.3f left offset 0.8, 0.3 font \",8\"" \
             [lindex $spur 1] [lindex $spur 1] [lindex $spur 2]] \
        [footer [caption sampling [list $corner] $view "DC bin left out, no window."]] \
        "plot \"$data\" using 2:($floor):(0):(\$3 - ($floor)) with vectors nohead lw 2 lc rgb \"#1f4e9c\" notitle, \\
     \"$data\" using 2:3 with points pt 7 ps 0.5 lc rgb \"#1f4e9c\" notitle, \\
     [expr {$tone - 60}] with lines dt 2 lw 1.2 lc rgb \"black\" notitle"
    draw spectrum_$name $lines
}

proc settling_plot {} {
    global out settle view settle_limit size font
    set data [file join $out settle_wave.csv]
    set error [dict get $settle error_mv]
    set lines [header settling]
    lappend lines \
        "set multiplot layout 2, 1 title \"Buffer output after a 0.5 to 1.3 V input step at the start of track, typical\"" \
        "set xrange \[-300:2100\]" \
        "set xtics 250" \
        "set format x \"\"" \
        "set tmargin at screen 0.91" \
        "set bmargin at screen 0.60" \
        "set lmargin 10" \
        "set rmargin 3" \
        "set ylabel \"Voltage (V)\"" \
        "set yrange \[0.4:1.4\]" \
        "set ytics 0.2" \
        "set key bottom right box opaque width 1 font \",8\"" \
        "set arrow 1 from 0, graph 0 to 0, graph 1 nohead dt 3 lc rgb \"#808080\"" \
        "set label 1 \"hold edge\" at 0, graph 0.1 left offset 0.5, 0 font \",8\"" \
        "plot \"$data\" using 1:3 with lines dt 2 lw 1.2 lc rgb \"#808080\" title \"VIN\", \\
     \"$data\" using 1:2 with lines lw 1.5 lc rgb \"#1f4e9c\" title \"VOUT\"" \
        "unset label 1" \
        "set format x \"%g\"" \
        "set xlabel \"Time from the hold edge (ns)\"" \
        "set tmargin at screen 0.57" \
        "set bmargin at screen 0.21" \
        "set ylabel \"Error (mV)\"" \
        "set yrange \[-1:1\]" \
        "set ytics 0.4" \
        "set key top right box opaque font \",8\"" \
        "set arrow 2 from 150, graph 0 to 150, graph 1 nohead dt 3 lc rgb \"#c0392b\"" \
        [format "set label 2 \"%.3f mV at 150 ns\" at 150, %.4f left offset 1, 0.6 font \",8\" point pt 7 ps 0.8 lc rgb \"#c0392b\"" $error $error] \
        [footer [caption settle_wave typical $view "Final value 2 us after the hold edge."]] \
        "plot \"$data\" using 1:4 with lines lw 1.5 lc rgb \"#1f4e9c\" title \"VOUT less its final value\", \\
     $settle_limit with lines dt 2 lw 1.2 lc rgb \"black\" title \"\u00b1$settle_limit mV at 150 ns (limit)\", \\
     -$settle_limit with lines dt 2 lw 1.2 lc rgb \"black\" notitle" \
        "unset multiplot"
    draw settling $lines
}

proc draw_all {} {
    global drawn
    set drawn {}
    lappend drawn [hold_step_plot]
    lappend drawn [spectrum_plot typical]
    lappend drawn [spectrum_plot worst]
    lappend drawn [settling_plot]
}

if {[catch draw_all message]} {
    fail $message
}

# Every plot is drawn before any is installed, so a failure leaves the old ones.
file mkdir $images
foreach image $drawn {
    set target [file join $images [file tail $image]]
    file copy -force $image $target.part
    file rename -force $target.part $target
    puts "plots: wrote $target ([file size $target] bytes)"
}

# ---------------------------------------------------------------- figures

foreach row $figures {
    lassign $row bench corner figure value unit folder
    puts [format "plots: %-11s %-9s %-18s %10s %-3s %s" $bench $corner $figure $value $unit $folder]
}
