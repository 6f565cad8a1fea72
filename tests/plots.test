# ----------------------------------------------------------------------------
# plots.test: readers of the runs behind the datasheet plots
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts plotdata.tcl]

set cases [file join $root tests cases]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] plots-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc case {name} {
    file join $::cases $name
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A copy of a case with some text replaced, in the scratch folder
proc altered {name map {as {}}} {
    if {$as eq {}} {
        set as altered_$name
    }
    return [makeFile [string map $map [slurp [case $name]]] $as]
}

# ---------------------------------------------------------------- figures

test figures-1.1 {names are read in order and other lines are left alone} -body {
    set figures [plotdata::figures [case plots_settle_log.txt] {final_v error_signed_mv}]
    list [dict get $figures final_v] [dict get $figures error_signed_mv] [dict exists $figures vread]
} -result {1.3 0.3 0}

test figures-1.2 {a figure printed twice is not one value} -body {
    set path [altered plots_post.txt {"enob_bits = 9.6744" "enob_bits = 9.6744\nsfdr_db = 61.000"}]
    plotdata::one [plotdata::figures $path sfdr_db] sfdr_db $path
} -returnCodes error -match glob -result {plotdata: * prints sfdr_db 2 times, not once}

test figures-1.3 {a missing file fails} -body {
    plotdata::figures /nonexistent/run.log sfdr_db
} -returnCodes error -result {plotdata: /nonexistent/run.log is missing or unreadable}

test figures-1.4 {a nan fails with its line} -body {
    plotdata::figures [altered plots_post.txt {60.000 nan}] sfdr_db
} -returnCodes error -match glob -result {plotdata: line 5 of *: sfdr_db is not a number: "nan"}

# ---------------------------------------------------------------- view

test view-1.1 {a run on the extracted core is named so} -body {
    plotdata::extracted_core [case plots_cells.spice]
} -result {extracted core}

test view-1.2 {a run on the schematic core fails} -body {
    plotdata::extracted_core [altered plots_cells.spice {", extracted by Magic" ""}]
} -returnCodes error -match glob -result {plotdata: * does not hold the extracted hold_core}

# ---------------------------------------------------------------- step sweep

test sweep-1.1 {the typical log gives 17 signed steps in level order} -body {
    set pairs [plotdata::step_sweep [case plots_step_sweep.txt]]
    list [llength $pairs] [lindex $pairs 0] [lindex $pairs 8] [lindex $pairs end]
} -result {17 {0.50 -0.0468} {0.90 0.0686} {1.30 0.525}}

test sweep-1.2 {the step at 0.9 V keeps its sign, and 0.85 V differs} -body {
    set pairs [plotdata::step_sweep [case plots_step_sweep.txt]]
    list [plotdata::step_at $pairs 0.9] [plotdata::step_at $pairs 0.5] [plotdata::step_at $pairs 0.85]
} -result {0.0686 -0.0468 0.0359}

test sweep-1.3 {a level that the sweep lacks fails} -body {
    plotdata::step_at [plotdata::step_sweep [case plots_step_sweep.txt]] 0.92
} -returnCodes error -result {plotdata: the sweep has no level at 0.92 V}

test sweep-2.1 {a missing log fails} -body {
    plotdata::step_sweep /nonexistent/run.log
} -returnCodes error -result {plotdata: /nonexistent/run.log is missing or unreadable}

test sweep-2.2 {a garbled step fails with its line} -body {
    plotdata::step_sweep [altered plots_step_sweep.txt {"step_signed_mv = 0.0686" "step_signed_mv = 0.0686x"}]
} -returnCodes error -match glob -result {plotdata: line 30 of *: step_signed_mv is not a number: "0.0686x"}

test sweep-2.3 {a missing last step fails} -body {
    plotdata::step_sweep [altered plots_step_sweep.txt {"step_signed_mv = 0.525" ""}]
} -returnCodes error -match glob -result {plotdata: * prints step_signed_mv 16 times, expected 17}

test sweep-2.4 {a run that did not hold prints no figures and says why} -body {
    set text "tedge = 1.35e-06\nno track and hold at 0.9 V: output 0.2 V from input at the edge, input moved 0.2 V, output moved 0.2 V\n"
    plotdata::step_sweep [makeFile $text unheld.txt]
} -returnCodes error -match glob -result {plotdata: * prints level_v 0 times, expected 17 (no track and hold at 0.9 V: *)}

test sweep-2.5 {levels out of order fail} -body {
    plotdata::step_sweep [altered plots_step_sweep.txt {"level_v = 0.55" "level_v = 0.6" "level_v = 0.6" "level_v = 0.55"}]
} -returnCodes error -match glob -result {plotdata: * level 2 is 0.6 V, expected 0.55 V}

# ---------------------------------------------------------------- spectrum

test spectrum-1.1 {the input is at 0 dBFS and the 3rd harmonic at -60 dBFS in bin 5} -body {
    set result [plotdata::spectrum [case plots_samples.txt] [case plots_post.txt]]
    set rows [dict get $result rows]
    set input [lindex $rows 22]
    set spur  [lindex $rows 4]
    list [llength $rows] [lindex $input 0] [format %.2f [lindex $input 1]] [format %.2f [expr {abs([lindex $input 2])}]] \
         [lindex $spur 0] [format %.2f [lindex $spur 1]] [format %.2f [lindex $spur 2]] \
         [dict get $result spur_bin] [dict get $result sfdr_db] [dict get $result enob_bits]
} -result {32 23 718.75 0.00 5 156.25 -60.00 5 60.000 9.6744}

test spectrum-2.1 {a missing record fails} -body {
    plotdata::spectrum /nonexistent/samples.txt [case plots_post.txt]
} -returnCodes error -result {spectrum: sample file /nonexistent/samples.txt is missing or unreadable}

test spectrum-2.2 {a missing post log fails} -body {
    plotdata::spectrum [case plots_samples.txt] /nonexistent/post.log
} -returnCodes error -result {plotdata: /nonexistent/post.log is missing or unreadable}

test spectrum-2.3 {an SFDR that the record does not give fails} -body {
    plotdata::spectrum [case plots_samples.txt] [altered plots_post.txt {60.000 66.021}]
} -returnCodes error -match glob -result {plotdata: * gives SFDR 60.000 dB and ENOB 9.6744 bit, but * printed 66.021 dB and 9.6744 bit}

test spectrum-2.4 {a post log without ENOB fails} -body {
    plotdata::spectrum [case plots_samples.txt] [altered plots_post.txt {"enob_bits = 9.6744" ""}]
} -returnCodes error -match glob -result {plotdata: * prints enob_bits 0 times, not once}

test spectrum-2.5 {a record with a sample missing fails} -body {
    set text [slurp [case plots_samples.txt]]
    set path [makeFile [join [lrange [split [string trim $text] \n] 0 end-1] \n] short.txt]
    plotdata::spectrum $path [case plots_post.txt]
} -returnCodes error -match glob -result {plotdata: * holds 63 samples, expected 64}

test spectrum-2.6 {a tracked record fails} -body {
    plotdata::spectrum [altered plots_samples.txt {"0.502189 0.502228" "0.602189 0.902228"}] [case plots_post.txt]
} -returnCodes error -match glob -result {holdcheck: output moved by 300.039 mV*}

# ---------------------------------------------------------------- settling

test settling-1.1 {the error 150 ns after the edge is +0.300 mV against 1.3 V} -body {
    set result [plotdata::settling [case plots_settle_wave.txt] [case plots_settle_log.txt] -300e-9 2.1e-6]
    list [format %.3f [dict get $result error_mv]] [format %.6f [dict get $result final_v]] \
         [dict get $result edge_us]
} -result {0.300 1.300000 0.3}

test settling-1.2 {the rows run from the window's start, in ns from the edge} -body {
    set rows [dict get [plotdata::settling [case plots_settle_wave.txt] [case plots_settle_log.txt] -300e-9 2.1e-6] rows]
    set first [lindex $rows 0]
    set later [lindex $rows 5]
    list [llength $rows] [format %.1f [lindex $first 0]] [format %.1f [lindex $first 3]] \
         [format %.1f [lindex $later 0]] [format %.3f [lindex $later 3]] [format %.3f [lindex $later 2]]
} -result {25 -300.0 -800.0 200.0 0.100 1.300}

test settling-2.1 {a printed error of twice the record's fails} -body {
    plotdata::settling [case plots_settle_wave.txt] [altered plots_settle_log.txt {"error_signed_mv = 0.3" "error_signed_mv = 0.6"}] -300e-9 2.1e-6
} -returnCodes error -match glob -result {plotdata: * gives an error of 0.3000 mV 150 ns after the edge, but * printed 0.6 mV}

test settling-2.2 {a printed error of the other sign fails} -body {
    plotdata::settling [case plots_settle_wave.txt] [altered plots_settle_log.txt {"error_signed_mv = 0.3" "error_signed_mv = -0.3"}] -300e-9 2.1e-6
} -returnCodes error -match glob -result {plotdata: * gives an error of 0.3000 mV *, but * printed -0.3 mV}

test settling-2.3 {a log without figures fails} -body {
    plotdata::settling [case plots_settle_wave.txt] [makeFile "no figures: the step did not hold\n" unheld_log.txt] -300e-9 2.1e-6
} -returnCodes error -match glob -result {plotdata: * prints hold_edge_us 0 times, not once}

test settling-2.4 {a missing record fails} -body {
    plotdata::settling /nonexistent/settle_wave.txt [case plots_settle_log.txt] -300e-9 2.1e-6
} -returnCodes error -result {record /nonexistent/settle_wave.txt is missing}

test settling-2.5 {a garbled value fails} -body {
    plotdata::settling [altered plots_settle_wave.txt {1.300100000000e+00 1.3001O0000000e+00}] [case plots_settle_log.txt] -300e-9 2.1e-6
} -returnCodes error -match glob -result {record * line 7: bad value "1.3001O0000000e+00"}

test settling-2.6 {a record without VOUT fails} -body {
    plotdata::settling [altered plots_settle_wave.txt {v(vout) v(hold)}] [case plots_settle_log.txt] -300e-9 2.1e-6
} -returnCodes error -match glob -result {record * has no column v(vout)}

test settling-2.7 {a record that ends before the final reading fails} -body {
    set text [slurp [case plots_settle_wave.txt]]
    set path [makeFile [join [lrange [split [string trim $text] \n] 0 20] \n] early.txt]
    plotdata::settling $path [case plots_settle_log.txt] -300e-9 2.1e-6
} -returnCodes error -match glob -result {no reading at 2.3 us: record spans 0 to 1.9 us}

# ---------------------------------------------------------------- data files

test csv-1.1 {rows are written with their header} -body {
    set path [file join $scratch table.csv]
    plotdata::write_csv $path {level_v step_mv} {{0.50 -0.0468} {0.90 0.0686}}
    slurp $path
} -cleanup {
    file delete $path
} -result "level_v,step_mv\n0.50,-0.0468\n0.90,0.0686\n"

test csv-1.2 {a ragged row fails and leaves no file} -body {
    set path [file join $scratch ragged.csv]
    list [catch {plotdata::write_csv $path {level_v step_mv} {{0.50 -0.0468} {0.90}}} message] $message \
         [file exists $path] [file exists $path.part]
} -match glob -result {1 {plotdata: a row of *ragged.csv has 1 fields, not 2} 0 0}

# ---------------------------------------------------------------- summary

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
puts "$passed passed, $failed failed"
if {$failed > 0} {
    exit 1
}
