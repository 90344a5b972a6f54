package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. retention.tcl]

set dir [makeDirectory retention]

proc write_file {name text} {
    set path [file join $::dir $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# the search from 10 ns evaluates until EVALG falls from 13 ns (50 % at 13.05 ns): a matched
# XOR at 0.1 V, a mismatched one at 1.7 V, one halfway at 0.9 V, and all three change after
# the window; stored lows at 0.05 and 0.25 V, stored highs at 1.1 and 0.8 V
set waves [write_file waves.txt " time evalg x.xor0 x.xor1 x.xor2 match0 x.sb0 x.sb1 x.sb2 x.sb3
 0 0 0 0 0 0 0 0 0 0
 1e-8 0 1.7 0.1 1.7 1.8 0.05 0.25 1.1 0.8
 1.1e-8 1.8 0.1 1.7 0.9 1.8 0.05 0.25 1.1 0.8
 1.3e-8 1.8 0.1 1.7 0.9 1.8 0.05 0.25 1.1 0.8
 1.31e-8 0 0.1 1.7 0.9 1.8 0.05 0.25 1.1 0.8
 1.4e-8 0 1.7 0.1 0.1 1.8 0.05 0.25 1.1 0.8
 2e-8 0 1.7 0.1 0.1 1.8 0.05 0.25 1.1 0.8
"]

set expect [write_file good.expect "# time_ns node level hold_ns kind
10.0 x.xor0 0 2000.0 xor
10.0 x.xor1 1 2000.0 xor
20.0 match0 1 2000.0 match
10.0 x.sb0 0 2000.0 stored
10.0 x.sb1 0 2000.0 stored
10.0 x.sb2 1 2000.0 stored
10.0 x.sb3 1 2000.0 stored
10.0 x.xor0 1 5000.0 xor
10.0 x.xor2 0 5000.0 xor
20.0 match0 0 5000.0 match
"]

proc run_report {} {
    set result [retention_meas::evaluate [wave::load $::waves] [retention_meas::read_expect $::expect] 1.8]
    return $result
}

test retention-1 "correct XOR levels and match give no error" -body {
    set result [run_report]
    dict get $result errors,2000.0
} -result 0

test retention-2 "a wrong XOR, an undecided XOR and a wrong match each count" -body {
    set result [run_report]
    dict get $result errors,5000.0
} -result 3

test retention-3 "the worst stored low is the highest, the worst high the lowest" -body {
    set result [run_report]
    list [wave::worst [dict get $result low,2000.0] max] [wave::worst [dict get $result high,2000.0] min]
} -result {0.25 0.8}

test retention-4 "the same worst levels with the samples in the other order" -body {
    list [wave::worst {0.25 0.05} max] [wave::worst {0.8 1.1} min]
} -result {0.25 0.8}

test retention-5 "XOR thresholds scale with the supply" -body {
    list [retention_meas::xor_level 0.5 1.8] [retention_meas::xor_level 0.5 1.62] \
        [retention_meas::xor_level 1.2 1.62] [retention_meas::xor_level 1.2 1.98]
} -result {0 ? 1 ?}

test retention-6 "a malformed check fails with its line" -body {
    retention_meas::read_expect [write_file bad.expect "10.0 x.xor0 2 2000.0 xor\n"]
} -returnCodes error -match glob -result "*bad.expect:1: malformed check*"

test retention-7 "an unknown kind fails" -body {
    retention_meas::read_expect [write_file kind.expect "10.0 x.xor0 0 2000.0 read\n"]
} -returnCodes error -match glob -result "*kind.expect:1: malformed check*"

test retention-8 "a node missing from the waveforms fails" -body {
    retention_meas::evaluate [wave::load $waves] {{10.0 x.xor9 0 2000.0 xor}} 1.8
} -returnCodes error -match glob -result "*no signal x.xor9"

test retention-10 "an XOR is read at the end of its evaluate window" -body {
    set wave [wave::load $waves]
    format %.3f [retention_meas::evaluate_end $wave 10.0 1.8]
} -result 13.000

test retention-11 "a search with no evaluate window fails" -body {
    retention_meas::evaluate [wave::load $waves] {{15.0 x.xor0 0 2000.0 xor}} 1.8
} -returnCodes error -match glob -result "*evalg*"

test retention-9 "a missing expect file fails" -body {
    retention_meas::read_expect [file join $dir absent.expect]
} -returnCodes error -match glob -result "*no expected results"

test retention-10 "the report fails without a stored level" -body {
    retention_meas::report [dict create errors,2000.0 0 errors,5000.0 0] {2000.0 5000.0}
} -returnCodes error -match glob -result "*no stored low level*" -output "errors_2us = 0\nerrors_5us = 0\n"

cleanupTests
