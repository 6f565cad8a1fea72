# ----------------------------------------------------------------------------
# crossings.test: worst crossings and summary of make crossings
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error}

set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root tests cases]
set script [file join $root scripts crossings.tcl]
source $script

# scratch files go to a folder of their own, never into the project
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] crossings-test-[pid]]
file delete -force $scratch
file mkdir $scratch

proc case {name} {
    crossings::read_text [file join $::cases $name]
}

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A pedestal run folder holding the given signed steps, built from the case
# run log and its figure lines.
proc pedestal_folder {name steps} {
    set folder [file join $::scratch $name pedestal]
    file delete -force [file join $::scratch $name]
    set template [case crossings_run_log.txt]
    set csv "row,where,value,unit,netlist\n"
    dict for {corner value} $steps {
        set magnitude [expr {abs($value)}]
        set text [regsub -line {^step_0v9_mv = .*$} $template "step_0v9_mv = $magnitude"]
        set text [regsub -line {^step_0v9_signed_mv = .*$} $text "step_0v9_signed_mv = $value"]
        write [file join $folder spec pedestal $corner run.log] $text
        append csv "hold_step_0v9,$corner,$magnitude,mV,schematic\n"
    }
    write [file join $folder spec values.csv] $csv
    return $folder
}

set cold sf_cold_dvdd_high_passives_high
set tt   tt_dvdd_low_passives_low

# ---------------------------------------------------------------- corner names

test crossings-1.1 {every corner table of benches/crossings.toml gives one name} -body {
    set text  [crossings::read_text [file join $root benches crossings.toml]]
    set names [crossings::corner_names $text]
    list [expr {[llength $names] > 0}] \
         [expr {[llength $names] == [regexp -all -line {^\[\[corner\]\]$} $text]}] \
         [expr {[llength [lsort -unique $names]] == [llength $names]}]
} -result {1 1 1}

test crossings-1.2 {only corner tables give names, comments and key order aside} -body {
    crossings::corner_names [case crossings_config.toml]
} -result {ss_cold_dvdd_high ff_hot_dvdd_low tt_dvdd_low}

test crossings-1.3 {a corner without a name fails} -body {
    crossings::corner_names [case crossings_unnamed.toml]
} -returnCodes error -result {a corner has no name}

test crossings-1.4 {a name given twice fails} -body {
    crossings::corner_names "\[\[corner\]\]\nname = \"tt\"\n\[\[corner\]\]\nname = \"tt\"\n"
} -returnCodes error -result {corner tt is named twice}

test crossings-1.5 {a configuration without corners fails} -body {
    crossings::corner_names "include = \"signoff/escrow_hold.toml\"\n"
} -returnCodes error -result {no corner in the configuration}

test crossings-1.6 {an empty selection takes every crossing} -body {
    crossings::select {a b c} ""
} -result {a b c}

test crossings-1.7 {a selection keeps its own order} -body {
    crossings::select {a b c} "c,a"
} -result {c a}

test crossings-1.8 {a crossing that the configuration lacks fails} -body {
    crossings::select {a b c} "a,d"
} -returnCodes error -result {no crossing d in the configuration}

# ---------------------------------------------------------------- figures

test crossings-2.1 {the signed step is read, not the magnitude} -body {
    crossings::signed_step [case crossings_run_log.txt]
} -result -0.393

test crossings-2.2 {a garbled figure fails} -body {
    crossings::signed_step [case crossings_run_garbled_log.txt]
} -returnCodes error -result {garbled line "step_0v9_signed_mv = -0.3 93"}

test crossings-2.3 {a run that did not track prints no figure, which fails} -body {
    crossings::signed_step [case crossings_run_unheld_log.txt]
} -returnCodes error -result {0 lines of step_0v9_signed_mv, not one}

test crossings-2.4 {two figure lines fail} -body {
    crossings::signed_step "step_0v9_signed_mv = 0.2\nstep_0v9_signed_mv = 0.3\n"
} -returnCodes error -result {2 lines of step_0v9_signed_mv, not one}

test crossings-2.5 {a NaN fails} -body {
    crossings::signed_step "step_0v9_signed_mv = nan\n"
} -returnCodes error -result {garbled line "step_0v9_signed_mv = nan"}

test crossings-2.6 {values.csv gives one figure for a row and corner} -body {
    crossings::figure [crossings::records [case crossings_values.csv]] hold_step_0v9 $tt
} -result 0.2229

test crossings-2.7 {a garbled value in values.csv fails} -body {
    crossings::records [case crossings_values_garbled.csv]
} -returnCodes error -result "values.csv holds a non-number for hold_step_0v9 at $tt: \"0.22x9\""

test crossings-2.8 {a corner missing from values.csv fails} -body {
    crossings::figure [crossings::records [case crossings_values.csv]] hold_step_0v9 ff_hot
} -returnCodes error -result {0 values of hold_step_0v9 at ff_hot, not one}

# ---------------------------------------------------------------- picking

test crossings-3.1 {the two largest, unequal values in both orders} -body {
    list [crossings::largest {a 0.3 b 1.2 c 0.9 d 0.1} 2] \
         [crossings::largest {d 0.1 c 0.9 b 1.2 a 0.3} 2]
} -result {{b c} {b c}}

test crossings-3.2 {the four largest of six in both orders} -body {
    list [crossings::largest {a 0.3 b 1.2 c 0.9 d 0.1 e 0.5 f 0.2} 4] \
         [crossings::largest {f 0.2 e 0.5 d 0.1 c 0.9 b 1.2 a 0.3} 4]
} -result {{b c e a} {b c e a}}

test crossings-3.3 {negative steps count by magnitude} -body {
    list [crossings::largest {a -1.6 b 1.5 c -0.2 d 0.4} 2] \
         [crossings::largest {a 1.6 b -1.5 c 0.2 d -0.4} 2] \
         [crossings::largest {a -0.1 b -0.9 c 0.5 d -0.7 e 0.3} 4]
} -result {{a b} {a b} {b d c e}}

test crossings-3.4 {more than the crossings held fails} -body {
    crossings::largest {a 0.3 b 1.2} 4
} -returnCodes error -result {cannot pick 4 of 2 crossings}

test crossings-3.5 {a count of zero fails} -body {
    crossings::largest {a 0.3 b 1.2} 0
} -returnCodes error -result {cannot pick 0 of 2 crossings}

test crossings-3.6 {a step that is not a number fails} -body {
    crossings::largest {a 0.3 b 1.2x} 1
} -returnCodes error -result {step at b is not a number: "1.2x"}

test crossings-3.7 {a run of fewer crossings than asked takes them all} -body {
    list [crossings::reach 4 {a b}] [crossings::reach 2 {a b c}]
} -result {2 2}

# ---------------------------------------------------------------- run folders

test crossings-4.1 {steps of every corner of a run, signs kept} -body {
    crossings::steps [pedestal_folder steps {a -0.393 b 0.2229 c 1.5364}] {a b c}
} -result {a -0.393 b 0.2229 c 1.5364}

test crossings-4.2 {the case run folder, read as signoff left it} -body {
    set folder [file join $scratch real pedestal]
    write [file join $folder spec values.csv] [case crossings_values.csv]
    write [file join $folder spec pedestal $cold run.log] [case crossings_run_log.txt]
    write [file join $folder spec pedestal $tt run.log] \
        [regsub -all -- {-0\.393|0\.393} [case crossings_run_log.txt] 0.2229]
    crossings::largest [crossings::steps $folder [list $tt $cold]] 2
} -result [list $cold $tt]

test crossings-4.3 {a corner without its run log fails} -body {
    set folder [pedestal_folder missing {a -0.393 b 0.2229}]
    crossings::steps $folder {a b c}
} -returnCodes error -match glob -result {*/spec/pedestal/c/run.log is missing}

test crossings-4.4 {a corner whose run printed no figure fails} -body {
    set folder [pedestal_folder unheld {a -0.393 b 0.2229}]
    write [file join $folder spec pedestal b run.log] [case crossings_run_unheld_log.txt]
    crossings::steps $folder {a b}
} -returnCodes error -match glob -result {*/b/run.log: 0 lines of step_0v9_signed_mv, not one}

test crossings-4.5 {a corner missing from values.csv fails} -body {
    set folder [pedestal_folder unlisted {a -0.393 b 0.2229}]
    write [file join $folder spec values.csv] "row,where,value,unit,netlist\nhold_step_0v9,a,0.393,mV,schematic\n"
    crossings::steps $folder {a b}
} -returnCodes error -match glob -result {*values.csv: 0 values of hold_step_0v9 at b, not one}

test crossings-4.6 {a magnitude that disagrees with the log fails} -body {
    set folder [pedestal_folder disagree {a -0.393 b 0.2229}]
    write [file join $folder spec values.csv] \
        "row,where,value,unit,netlist\nhold_step_0v9,a,0.393,mV,schematic\nhold_step_0v9,b,0.2329,mV,schematic\n"
    crossings::steps $folder {a b}
} -returnCodes error -match glob -result {b: hold_step_0v9 0.2329 in * against 0.2229 in *}

test crossings-4.7 {a run without values.csv fails} -body {
    set folder [pedestal_folder nocsv {a -0.393}]
    file delete [file join $folder spec values.csv]
    crossings::steps $folder {a}
} -returnCodes error -match glob -result {*/spec/values.csv is missing}

# ---------------------------------------------------------------- report

# A make crossings folder at the two case corners, with the startup bench.
# The 10-sample mismatch case is written by hand in the form of values.csv,
# the other files are kept from runs.
proc crossings_folder {name {mismatch crossings_mismatch}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    set pedestal [file join $folder pedestal]
    write [file join $pedestal spec values.csv] [case crossings_values.csv]
    write [file join $pedestal spec pedestal $::cold run.log] [case crossings_run_log.txt]
    write [file join $pedestal spec pedestal $::tt run.log] \
        [regsub -all -- {-0\.393|0\.393} [case crossings_run_log.txt] 0.2229]
    write [file join $folder pedestal.log] [case crossings_pedestal_log.txt]
    foreach corner [list $::cold $::tt] {
        set map [list $::cold $corner]
        write [file join $folder mismatch_$corner spec values.csv] [string map $map [case $mismatch.csv]]
        write [file join $folder mismatch_$corner.log] [string map $map [case ${mismatch}_log.txt]]
    }
    write [file join $folder startup spec values.csv] [case crossings_startup.csv]
    write [file join $folder startup.log] [case crossings_startup_log.txt]
    return $folder
}

test crossings-5.1 {the worst mismatch sample with its corner} -body {
    set folder [crossings_folder worst]
    crossings::worst_sample $folder [list $cold] 10
} -result [list 0.6184 mV "$cold sample 8"]

test crossings-5.2 {a mismatch run short of samples fails} -body {
    set folder [crossings_folder short]
    crossings::worst_sample $folder [list $cold] 11
} -returnCodes error -match glob -result {*values.csv: 10 samples of hold_step_0v9_mismatch, not 11}

test crossings-5.3 {a mismatch run whose sample printed no figure fails} -body {
    set folder [crossings_folder unmeasured crossings_mismatch_unmeasured]
    crossings::worst_sample $folder [list $cold $tt] 10
} -returnCodes error -match glob -result "*/mismatch_$cold/spec/values.csv: 0 samples of hold_step_0v9_mismatch, not 10"

test crossings-5.4 {a mismatch run at another corner fails} -body {
    set folder [crossings_folder elsewhere]
    file copy [file join $folder mismatch_$tt] [file join $folder mismatch_ff_hot]
    crossings::worst_sample $folder {ff_hot} 10
} -returnCodes error -match glob -result "*values.csv: hold_step_0v9_mismatch at $tt sample 1, not at ff_hot"

test crossings-5.5 {row lines of a bench that covers every corner} -body {
    set folder [crossings_folder rows]
    lmap line [crossings::bench_rows $folder startup [list $cold $tt]] {lindex $line 1}
} -result {bias_startup, bias_startup_stuck,}

test crossings-5.6 {a bench without a figure at a corner fails} -body {
    set folder [crossings_folder uncovered]
    crossings::bench_rows $folder startup [list $cold ff_hot_dvdd_low_passives_low]
} -returnCodes error -match glob -result {*startup/spec/values.csv: no value at ff_hot_dvdd_low_passives_low}

test crossings-5.7 {a bench log without row lines fails} -body {
    set folder [crossings_folder norows]
    write [file join $folder startup.log] [case crossings_run_log.txt]
    crossings::bench_rows $folder startup [list $cold $tt]
} -returnCodes error -match glob -result {*startup.log: no row line}

test crossings-5.8 {the summary gives steps, worst crossings, mismatch and rows} -body {
    set folder [crossings_folder summary]
    lassign [crossings::summary $folder [list $tt $cold] 28 2 4 10 startup] text failures
    list [llength $failures] \
         [regexp -line "^  $cold +-0.393$" $text] \
         [regexp -line "^  $tt +0.2229$" $text] \
         [regexp "largest magnitude first\n\n  $cold +-0.393\n  $tt +0.2229\n" $text] \
         [regexp -line {^  Only 2 crossings were run, so fewer than 4 are taken\.$} $text] \
         [regexp -line "^  worst step_0v9_mv 0.6184 mV at $cold sample 8$" $text] \
         [regexp -line "^  row hold_step_0v9_mismatch, met .* at $tt sample 7;" $text] \
         [regexp -line {^  row hold_step_0v9, met } $text] \
         [regexp -line {^  row bias_startup_stuck, met } $text]
} -result {0 1 1 1 1 1 1 1 1}

test crossings-5.9 {a mismatch run without figures is written down as a failure} -body {
    set folder [crossings_folder failure crossings_mismatch_unmeasured]
    lassign [crossings::summary $folder [list $tt $cold] 28 2 4 10 startup] text failures
    list [llength $failures] \
         [regexp -line "^  row hold_step_0v9_mismatch, not measured: .* sample 7," $text] \
         [regexp -line "^  failed: .*/mismatch_$cold/.*: 0 samples of hold_step_0v9_mismatch, not 10$" $text] \
         [regexp -line "^  failed: .*/mismatch_$tt/.*: 0 samples of hold_step_0v9_mismatch, not 10$" $text] \
         [regexp -line {^  worst } $text] \
         [regexp -line {^  row bias_startup, met } $text]
} -result {2 1 1 1 0 1}

test crossings-5.10 {the summary command exits non-zero after a failure} -body {
    set folder [crossings_folder command crossings_mismatch_unmeasured]
    set code [catch {exec tclsh $script summary $folder [file join $root benches crossings.toml] \
                         $tt,$cold 2 4 10 startup 2>@1} message]
    list $code [regexp {crossings: .*0 samples of hold_step_0v9_mismatch, not 10} $message]
} -result {1 1}

test crossings-5.11 {the pick command fails on a missing run log} -body {
    set folder [crossings_folder missing_log]
    file delete -force [file join $folder pedestal spec pedestal $tt]
    list [catch {exec tclsh $script pick [file join $folder pedestal] $cold,$tt 2 2>@1} message] \
         [string match "crossings: */$tt/run.log is missing*" $message]
} -result {1 1}

test crossings-5.12 {the pick command prints the picked names} -body {
    set folder [crossings_folder pick]
    exec tclsh $script pick [file join $folder pedestal] $tt,$cold 4
} -result "$cold $tt"

# ---------------------------------------------------------------- summary

file delete -force $scratch
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
if {$failed > 0} {
    exit 1
}
