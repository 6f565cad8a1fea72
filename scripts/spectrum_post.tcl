# ----------------------------------------------------------------------------
# spectrum_post.tcl: SFDR and ENOB of the sampling bench
# ----------------------------------------------------------------------------
#
# Reads samples.txt, which the sampling deck writes in its run folder: 64
# held samples in volts, one a line, and two header lines that carry the
# hold proof over the hold window after the last sample,
#     # hold_input  VALUE VALUE ...
#     # hold_output VALUE VALUE ...
# (at least the minimum and maximum of VIN and of VOUT in that window).

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
source [file join $here spectrum.tcl]
source [file join $here holdcheck.tcl]

set sample_count 64
set input_bin    23

proc fail {message} {
    puts stderr "spectrum_post: $message"
    exit 1
}

if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq {}} {
    fail "SIGNOFF_DIR is not set"
}
set path [file join $::env(SIGNOFF_DIR) samples.txt]

if {[catch {spectrum::read_samples $path} record]} {
    fail $record
}
lassign $record samples header

if {[llength $samples] != $sample_count} {
    fail "$path holds [llength $samples] samples, expected $sample_count"
}

# hold proof
foreach key {hold_input hold_output} {
    if {![dict exists $header $key]} {
        fail "$path has no \"# $key\" line, so the hold is not proven"
    }
}
if {[catch {holdcheck::require [dict get $header hold_input] [dict get $header hold_output]} message]} {
    fail $message
}

if {[catch {spectrum::analyse $samples $input_bin} figures]} {
    fail $figures
}
puts [format "sfdr_db = %.3f" [dict get $figures sfdr_db]]
puts [format "enob_bits = %.4f" [dict get $figures enob_bits]]
