# ----------------------------------------------------------------------------
# accuracy.tcl: pedestal at reltol 1e-5 against 1e-6
# ----------------------------------------------------------------------------

package require Tcl 8.6

set config signoff/escrow_hold.toml
set limit_mv 0.020

proc fail {message} {
    puts stderr "accuracy: $message"
    exit 1
}

# run the typical pedestal with a given deck, return step_0v9_mv
proc step_0v9 {deck out} {
    if {[catch {exec signoff sim $::config pedestal --corner typical --samples 0 -j 1 \
                    -D pedestal_deck=$deck --out $out 2>@1} log]} {
        fail "signoff sim failed on $deck:\n$log"
    }
    set found [regexp -all -inline {[\s,]step_0v9_mv=([^,\s]+)} $log]
    if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
        fail "$deck printed no single step_0v9_mv:\n$log"
    }
    return [lindex $found 1]
}

# fine deck
file mkdir build/accuracy
set channel [open benches/pedestal.sp r]
set text [read $channel]
close $channel
if {[regsub -all {reltol=1e-5} $text {reltol=1e-6} fine] != 1} {
    fail "benches/pedestal.sp does not set reltol=1e-5 exactly once"
}
set channel [open build/accuracy/pedestal.sp w]
puts -nonewline $channel $fine
close $channel

# compare
set coarse [step_0v9 benches/pedestal.sp build/signoff/accuracy_coarse]
set finer  [step_0v9 build/accuracy/pedestal.sp build/signoff/accuracy_fine]
set moved  [expr {abs($coarse - $finer)}]
puts [format "step_0v9_mv at reltol 1e-5 = %.6f" $coarse]
puts [format "step_0v9_mv at reltol 1e-6 = %.6f" $finer]
puts [format "accuracy_moved_mv = %.6f" $moved]
if {$moved > $limit_mv} {
    fail [format "step_0v9_mv moved by %.4f mV, more than %.3f mV" $moved $limit_mv]
}
