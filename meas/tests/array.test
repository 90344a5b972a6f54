package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. array.tcl]

set dir [makeDirectory array]

proc write_file {name text} {
    set path [file join $::dir $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# match1 high, match0 low; q1_0 low then high at 25 ns
set waves [write_file waves.txt " time v(match0) v(match1) v(q1_0) v(q0_0)
 0 0 1.8 0 1.8
 2e-8 0 1.8 0 1.8
 2.5e-8 0.02 1.79 1.8 1.8
 3e-8 0.02 1.79 1.8 1.8
"]

test array-1 "right levels give no error" -body {
    set checks [list {10 match0 0 0 5} {10 match1 1 0 5} {29 q1_0 1 1 6} {29 q0_0 1 1 6}]
    set results [array_meas::compare [wave::load $waves] $checks 1.8]
    lmap r $results { lindex $r end }
} -result {0 1 1 1}

test array-2 "a wrong level and a swapped pair are both counted" -body {
    set checks [list {10 match0 1 0 5} {10 match1 0 0 5}]
    set results [array_meas::compare [wave::load $waves] $checks 1.8]
    array_meas::report $results
} -output "*cycle   0  line   5  match  expected 01  got 10  WRONG\n" -match glob -result 2

test array-3 "a check past the end or on a missing node counts as wrong" -body {
    set checks [list {31 match0 0 0 5} {10 match7 0 0 5}]
    lmap r [array_meas::compare [wave::load $waves] $checks 1.8] { lindex $r end }
} -result {? ?}

test array-4 "an undecided level counts as wrong" -body {
    set w [wave::load [write_file mid.txt " time v(match0)\n 0 0.9\n 1e-8 0.9\n"]]
    lindex [array_meas::compare $w [list {5 match0 1 0 1}] 1.8] 0 end
} -result ?

test array-5 "a malformed expected line fails" -body {
    array_meas::read_expect [write_file bad.expect "# header\n29.7 match3 2 0 12\n"]
} -returnCodes error -match glob -result "*bad.expect:2: malformed check*"

test array-6 "an empty expected file fails" -body {
    array_meas::read_expect [write_file empty.expect "# header\n"]
} -returnCodes error -match glob -result "*no check"

test array-7 "the read-back trit code" -body {
    list [array_meas::code_trit 1 0] [array_meas::code_trit 0 1] [array_meas::code_trit 1 1] \
         [array_meas::code_trit 0 0] [array_meas::code_trit ? 1]
} -result {0 1 X - ?}

cleanupTests
