# ----------------------------------------------------------------------------
# spectrum.test: SFDR and ENOB of coherent records
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts spectrum.tcl]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] spectrum-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# ---------------------------------------------------------------- records

# 0.8 Vpp at 718.75 kHz sampled at 2 MS/s: 23 periods in 64 samples
set count  64
set cycles 23
set pi     [expr {acos(-1)}]

# Sum of sines, each {cycles amplitude phase}, on a DC level. Cycles above
# 32 alias back into the first Nyquist zone as the sampler would fold them.
proc record {level tones} {
    global count pi
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set value $level
        foreach tone $tones {
            lassign $tone cycles amplitude phase
            set value [expr {$value + $amplitude * sin(2 * $pi * $cycles * $n / $count + $phase)}]
        }
        lappend samples $value
    }
    return $samples
}

proc figure {samples key {digits 3}} {
    format %.${digits}f [dict get [spectrum::analyse $samples] $key]
}

# Deterministic white-ish noise: a tone of equal amplitude in every bin but
# DC, the input and Nyquist, with phases from a fixed LCG. Its power is known
# exactly (30 bins of A2/2).
proc noise_tones {amplitude} {
    global pi cycles
    set seed 12345
    set tones {}
    for {set k 1} {$k < 32} {incr k} {
        set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
        if {$k == $cycles} continue
        lappend tones [list $k $amplitude [expr {2 * $pi * $seed / 2147483648.0}]]
    }
    return $tones
}

set tone [list $cycles 0.4 0.3]

# ---------------------------------------------------------------- known answers

# An exact sine in double precision leaves only rounding (about 1e-16 of the
# amplitude) in the other bins, so SINAD is near 285 dB and ENOB near 47 bits.
test spectrum-1.1 {pure tone: SFDR above 250 dB and ENOB above 40 bits} -body {
    set result [spectrum::analyse [record 0.9 [list $tone]]]
    list [dict get $result input_bin] [expr {[dict get $result sfdr_db] > 250}] \
         [expr {[dict get $result enob_bits] > 40}]
} -result {23 1 1}

test spectrum-1.2 {3rd harmonic at -60 dBc gives SFDR 60.00 dB, found at folded bin 5} -body {
    set result [spectrum::analyse [record 0.9 [list $tone [list 69 0.4e-3 1.1]]]]
    list [format %.2f [dict get $result sfdr_db]] [dict get $result spur_bin]
} -result {60.00 5}

test spectrum-1.3 {2nd harmonic at -80 dBc is found at folded bin 18} -body {
    set result [spectrum::analyse [record 0.9 [list $tone [list 46 0.4e-4 0.2]]]]
    list [format %.2f [dict get $result sfdr_db]] [dict get $result spur_bin]
} -result {80.00 18}

test spectrum-1.4 {deterministic noise gives SINAD 45.23 dB and ENOB 7.221} -body {
    set samples [record 0.9 [concat [list $tone] [noise_tones 0.4e-3]]]
    list [figure $samples sinad_db 2] [figure $samples enob_bits 3] [figure $samples sfdr_db 2]
} -result {45.23 7.221 60.00}

# Full-scale sine, 1023 LSB peak to peak, rounded to 10 bits. With 64 samples
# the quantisation error is not quite white, so ENOB is held to 10 +/- 0.15.
test spectrum-1.5 {10-bit quantised sine gives ENOB within 0.15 of 10} -body {
    set samples {}
    foreach value [record 511.5 [list [list $cycles 511.5 0.1]]] {
        lappend samples [expr {round($value) * 0.8 / 1023}]
    }
    set enob [dict get [spectrum::analyse $samples] enob_bits]
    expr {abs($enob - 10) < 0.15}
} -result 1

test spectrum-1.6 {doubling the whole record leaves SFDR unchanged} -body {
    set one [record 0.9 [list $tone [list 69 0.4e-3 1.1]]]
    set two [lmap value $one {expr {2 * $value}}]
    list [figure $one sfdr_db] [figure $two sfdr_db]
} -result {60.000 60.000}

test spectrum-1.7 {doubling the harmonic lowers SFDR by 6.02 dB} -body {
    set one [figure [record 0.9 [list $tone [list 69 0.4e-3 1.1]]] sfdr_db 4]
    set two [figure [record 0.9 [list $tone [list 69 0.8e-3 1.1]]] sfdr_db 4]
    format %.2f [expr {$one - $two}]
} -result 6.02

# A cosine at Nyquist of amplitude A holds A2, not A2/2.
test spectrum-1.8 {a spur at Nyquist is counted at its full power} -body {
    set samples [record 0.9 [list $tone]]
    set index 0
    set samples [lmap value $samples {
        set value [expr {$value + 0.4e-3 * (($index % 2) ? -1 : 1)}]
        incr index
        set value
    }]
    list [figure $samples sfdr_db 2] [dict get [spectrum::analyse $samples] spur_bin]
} -result {56.99 32}

test spectrum-1.9 {DC is neither input nor spur} -body {
    list [figure [record 0.0 [list $tone [list 69 0.4e-3 1.1]]] sfdr_db] \
         [figure [record 1.3 [list $tone [list 69 0.4e-3 1.1]]] sfdr_db]
} -result {60.000 60.000}

test spectrum-1.10 {a given input bin is used} -body {
    set samples [record 0.9 [list $tone [list 5 0.4e-3 0.0]]]
    list [format %.2f [dict get [spectrum::analyse $samples 5] sfdr_db]] \
         [dict get [spectrum::analyse $samples 5] spur_bin]
} -result {-60.00 23}

# ---------------------------------------------------------------- garbled input

test spectrum-2.1 {a constant record fails} -body {
    spectrum::analyse [lrepeat 64 0.9]
} -returnCodes error -result {spectrum: the record is constant (0.9), no tone to measure}

test spectrum-2.2 {a non-number fails} -body {
    spectrum::analyse [lreplace [record 0.9 [list $tone]] 7 7 0.9x]
} -returnCodes error -result {spectrum: the record holds a non-number: "0.9x"}

test spectrum-2.3 {a NaN fails} -body {
    spectrum::analyse [lreplace [record 0.9 [list $tone]] 7 7 NaN]
} -returnCodes error -result {spectrum: the record holds a non-number: "NaN"}

test spectrum-2.4 {too short a record fails} -body {
    spectrum::analyse {0.1 0.2 0.3}
} -returnCodes error -result {spectrum: the record needs at least 8 samples, got 3}

test spectrum-2.5 {an input bin out of range fails} -body {
    spectrum::analyse [record 0.9 [list $tone]] 33
} -returnCodes error -result {spectrum: input bin "33" is not between 1 and 32}

test spectrum-2.6 {a missing sample file fails} -body {
    spectrum::read_samples /nonexistent/samples.txt
} -returnCodes error -result {spectrum: sample file /nonexistent/samples.txt is missing or unreadable}

test spectrum-2.7 {values printed by ngspice are read} -setup {
    set path [makeFile "# hold_input 0.5 1.3\nvalue = 9.0000000000e-01\n1.25\nvalue = 1.2500000001e+00\n" printed.txt]
} -body {
    spectrum::read_samples $path
} -cleanup {
    removeFile printed.txt
} -result {{9.0000000000e-01 1.25 1.2500000001e+00} {hold_input {0.5 1.3}}}

test spectrum-2.8 {a printed line with no number fails} -setup {
    set path [makeFile "value = 0.9x\n" garbled.txt]
} -body {
    spectrum::read_samples $path
} -cleanup {
    removeFile garbled.txt
} -returnCodes error -match glob -result {spectrum: line 1 of * is not a number: "0.9x"}

# ---------------------------------------------------------------- post script

proc write_samples {samples {header {}}} {
    set folder [makeDirectory run]
    set channel [open [file join $folder samples.txt] w]
    foreach line $header { puts $channel $line }
    foreach value $samples { puts $channel $value }
    close $channel
    return $folder
}

proc post {folder} {
    set saved [array get ::env]
    if {$folder eq {}} {
        unset -nocomplain ::env(SIGNOFF_DIR)
    } else {
        set ::env(SIGNOFF_DIR) $folder
    }
    set status [catch {exec [info nameofexecutable] [file join $::root scripts spectrum_post.tcl] 2>@1} output]
    foreach name [array names ::env] {
        if {![dict exists $saved $name]} { unset ::env($name) }
    }
    foreach {name value} $saved { set ::env($name) $value }
    regsub {\nchild process exited abnormally$} [string trim $output] {} output
    return [list $status $output]
}

set held_header {{# hold_input  0.5000 0.8990} {# hold_output 0.90012 0.90031}}
set harmonic    [record 0.9 [list $tone [list 69 0.4e-3 1.1]]]

test post-1.1 {a held record prints SFDR and ENOB} -body {
    post [write_samples $harmonic $held_header]
} -result "0 {sfdr_db = 60.000\nenob_bits = 9.6744}"

test post-1.2 {a missing file fails} -body {
    post [makeDirectory empty]
} -match glob -result {1 {spectrum_post: spectrum: sample file */samples.txt is missing or unreadable}}

test post-1.3 {63 samples fail} -body {
    post [write_samples [lrange $harmonic 1 end] $held_header]
} -match glob -result {1 {spectrum_post: */samples.txt holds 63 samples, expected 64}}

test post-1.4 {a garbled line fails} -body {
    post [write_samples [lreplace $harmonic 9 9 "0.91 V"] $held_header]
} -match glob -result {1 {spectrum_post: spectrum: line 12 of */samples.txt is not a number: "0.91 V"}}

test post-1.5 {a constant record fails} -body {
    post [write_samples [lrepeat 64 0.9] $held_header]
} -result {1 {spectrum_post: spectrum: the record is constant (0.9), no tone to measure}}

test post-1.6 {a tracked record prints no figure} -body {
    post [write_samples $harmonic {{# hold_input 0.5 0.9} {# hold_output 0.5 0.9}}]
} -match glob -result {1 {spectrum_post: holdcheck: output moved by 400.000 mV*}}

test post-1.7 {a record without its hold proof fails} -body {
    post [write_samples $harmonic [lrange $held_header 0 0]]
} -match glob -result {1 {spectrum_post: */samples.txt has no "# hold_output" line, so the hold is not proven}}

test post-1.8 {a run outside signoff fails} -body {
    post {}
} -result {1 {spectrum_post: SIGNOFF_DIR is not set}}

# ---------------------------------------------------------------- summary

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
puts "$passed passed, $failed failed"
if {$failed > 0} {
    exit 1
}
