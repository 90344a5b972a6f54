package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. wave.tcl]

set dir [makeDirectory waves]

proc wave_file {name rows {header "time v(a) v(b)"}} {
    set path [file join $::dir $name]
    set channel [open $path w]
    puts $channel " $header"
    foreach row $rows { puts $channel " [join $row {  }]" }
    close $channel
    return $path
}

# a rises 0 to 1.8 V from 1 to 2 ns; b falls 1.8 to 0 V from 3 to 5 ns
set ramp [wave_file ramp {
    {0 0 1.8} {1e-9 0 1.8} {2e-9 1.8 1.8} {3e-9 1.8 1.8} {5e-9 1.8 0} {6e-9 1.8 0}
}]

proc near {a b} { expr {abs($a - $b) < 1e-15} }

test wave-1 "rising crossing of a known ramp" -body {
    near [wave::cross [wave::load $ramp] v(a) 0.9 rise] 1.5e-9
} -result 1

test wave-2 "falling crossing of a known ramp, and its level scales right" -body {
    set w [wave::load $ramp]
    list [near [wave::cross $w v(b) 0.9 fall] 4e-9] [near [wave::cross $w v(b) 0.45 fall] 4.5e-9]
} -result {1 1}

test wave-3 "a swapped edge finds nothing" -body {
    set w [wave::load $ramp]
    list [wave::cross $w v(a) 0.9 fall] [wave::cross $w v(b) 0.9 rise]
} -result {{} {}}

test wave-4 "a crossing before the start time is skipped" -body {
    wave::cross [wave::load $ramp] v(a) 0.9 rise 1.6e-9
} -result {}

test wave-5 "must_cross fails where there is no crossing" -body {
    wave::must_cross [wave::load $ramp] v(a) 0.9 fall
} -returnCodes error -match glob -result "*v(a) never falls through 0.9*"

test wave-6 "interpolated value, and a time outside the record fails" -body {
    set w [wave::load $ramp]
    list [format %.3f [wave::at $w v(b) 4.5e-9]] [catch {wave::at $w v(b) 7e-9}]
} -result {0.450 1}

test wave-7 "worst of unequal values in both orders" -body {
    list [wave::worst {1 3} max] [wave::worst {3 1} max] [wave::worst {1 3} min] [wave::worst {3 1} min] \
         [wave::worst {-2 -5} max]
} -result {3 3 1 1 -2}

test wave-8 "worst of nothing fails" -body {
    wave::worst {} max
} -returnCodes error -result "no value to take the worst of"

test wave-9 "settling of a falling ramp into a band" -body {
    # b is within 0.18 V of 0 from 4.8 ns on
    near [wave::settled [wave::load $ramp] v(b) 0 0.18 2e-9 6e-9] 4.8e-9
} -result 1

test wave-10 "a signal that never settles gives nothing" -body {
    wave::settled [wave::load $ramp] v(b) 1.8 0.18 2e-9 6e-9
} -result {}

test wave-11 "logic levels with an undecided middle" -body {
    list [wave::logic 1.7 1.8] [wave::logic 0.1 1.8] [wave::logic 0.9 1.8]
} -result {1 0 ?}

test wave-12 "a missing file fails" -body {
    wave::load [file join $dir nothing]
} -returnCodes error -match glob -result "*no waveform file"

test wave-13 "a garbled number fails with its line" -body {
    wave::load [wave_file garbled {{0 0 1.8} {1e-9 0.x 1.8} {2e-9 1 1}}]
} -returnCodes error -match glob -result "*garbled:3: '0.x' is not a number"

test wave-14 "a short row fails" -body {
    wave::load [wave_file shortrow {{0 0 1.8} {1e-9 0} {2e-9 1 1}}]
} -returnCodes error -match glob -result "*shortrow:3: 2 fields, not 3"

test wave-15 "a header without time fails" -body {
    wave::load [wave_file nohead {{0 0 1.8} {1e-9 0 1} {2e-9 1 1}} "v(a) v(b) v(c)"]
} -returnCodes error -match glob -result "*header does not start with time"

test wave-16 "an unknown signal fails" -body {
    wave::at [wave::load $ramp] v(c) 1e-9
} -returnCodes error -match glob -result "*no signal v(c)"

test wave-17 "time that goes back fails" -body {
    wave::load [wave_file back {{0 0 1.8} {2e-9 0 1} {1e-9 1 1}}]
} -returnCodes error -match glob -result "*time does not increase*"

test wave-18 "integral of a known ramp, inside and across samples" -body {
    set w [wave::load $ramp]
    list [expr {abs([wave::integral $w v(a) 0 3e-9] - 2.7e-9) < 1e-20}] \
        [expr {abs([wave::integral $w v(b) 4e-9 6e-9] - 0.45e-9) < 1e-20}]
} -result {1 1}

test wave-19 "mean of a known ramp, not its integral" -body {
    set w [wave::load $ramp]
    expr {abs([wave::mean $w v(a) 1e-9 2e-9] - 0.9) < 1e-12}
} -result 1

test wave-20 "an empty or reversed window fails" -body {
    wave::integral [wave::load $ramp] v(a) 2e-9 1e-9
} -returnCodes error -match glob -result "*is empty"

test wave-21 "a window past the record fails" -body {
    wave::mean [wave::load $ramp] v(a) 1e-9 9e-9
} -returnCodes error -match glob -result "*outside the record"

test wave-22 "peak of known ramps, at a sample and between samples" -body {
    set w [wave::load $ramp]
    list [format %.3f [wave::peak $w v(a) 0 6e-9]] [format %.3f [wave::peak $w v(a) 0.5e-9 1.5e-9]] \
        [format %.3f [wave::peak $w v(b) 3.5e-9 6e-9]]
} -result {1.800 0.900 1.350}

test wave-23 "an empty peak window or one past the record fails" -body {
    set w [wave::load $ramp]
    list [catch {wave::peak $w v(a) 2e-9 1e-9}] [catch {wave::peak $w v(a) 1e-9 9e-9}]
} -result {1 1}

cleanupTests
