# ----------------------------------------------------------------------------
# sequencer.test: figure lines of the sequencer benches
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error}

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root scripts sequencer.tcl]
source $script

# scratch files go to a folder of their own, never into the project
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] sequencer-test-[pid]]
file mkdir $scratch

# ---------------------------------------------------------------- figure lines

test sequencer-1.1 {the failure count comes from its own line among FAIL lines} -body {
    bench_figure [file join $cases sequencer_tb_failed.txt] failures
} -result 44

test sequencer-1.2 {a zero count is read as zero} -body {
    bench_figure [file join $cases sequencer_reset_passed.txt] unknown_outputs
} -result 0

test sequencer-1.3 {a log without the line fails} -body {
    bench_figure [file join $cases sequencer_reset_passed.txt] failures
} -returnCodes error -match glob -result {*holds 0 lines for failures*}

test sequencer-1.4 {a count that is not a whole number fails} -body {
    bench_figure [file join $cases sequencer_garbled.txt] failures
} -returnCodes error -match glob -result {*garbled line "failures = 4.0"}

test sequencer-1.5 {a negative count fails} -body {
    bench_figure [file join $cases sequencer_garbled.txt] unknown_outputs
} -returnCodes error -match glob -result {*garbled line "unknown_outputs = -3"}

test sequencer-1.6 {two lines for one figure fail, whichever comes first} -body {
    bench_figure [file join $cases sequencer_twice.txt] failures
} -returnCodes error -match glob -result {*holds 2 lines for failures*}

test sequencer-1.7 {a missing log fails} -body {
    bench_figure [file join $cases no_such.log] failures
} -returnCodes error -match glob -result {*is missing}

# ---------------------------------------------------------------- whole command

# A copy of the project whose bench does not compile: the command must exit
# non-zero and print no figure.
test sequencer-2.1 {a bench that does not compile gives no figure} -setup {
    set copy [file join $scratch broken]
    foreach folder {rtl model tb scripts} {
        file mkdir [file join $copy $folder]
    }
    file copy -force [file join $root rtl sequencer.sv] [file join $copy rtl]
    file copy -force [file join $root model track_hold.sv] [file join $copy model]
    file copy -force [file join $root tb sequencer_reset_tb.sv] [file join $copy tb]
    file copy -force [file join $cases sequencer_broken_tb.sv] [file join $copy tb sequencer_tb.sv]
    file copy -force $script [file join $copy scripts]
} -body {
    set here [pwd]
    cd $copy
    set code [catch {exec env SIGNOFF_DIR=[file join $copy run] tclsh scripts/sequencer.tcl 2>@1} output]
    cd $here
    list $code [regexp -line {^(failures|unknown_outputs) =} $output] \
         [string match "*iverilog failed on sequencer_tb*" $output]
} -result {1 0 1}

test sequencer-2.2 {a missing model gives no figure} -setup {
    set copy [file join $scratch nomodel]
    foreach folder {rtl tb scripts} {
        file mkdir [file join $copy $folder]
    }
    file copy -force [file join $root rtl sequencer.sv] [file join $copy rtl]
    file copy -force [file join $root tb sequencer_tb.sv] [file join $copy tb]
    file copy -force [file join $root tb sequencer_reset_tb.sv] [file join $copy tb]
    file copy -force $script [file join $copy scripts]
} -body {
    set here [pwd]
    cd $copy
    set code [catch {exec env SIGNOFF_DIR=[file join $copy run] tclsh scripts/sequencer.tcl 2>@1} output]
    cd $here
    list $code [regexp -line {^(failures|unknown_outputs) =} $output] \
         [string match "*track_hold.sv is missing*" $output]
} -result {1 0 1}

# ---------------------------------------------------------------- summary

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
puts "$passed passed, $failed failed"
if {$failed > 0} {
    exit 1
}
