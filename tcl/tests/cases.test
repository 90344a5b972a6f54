package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. cases.tcl]

set dir [makeDirectory cases]

proc case_file {name text} {
    set path [file join $::dir $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test cases-1 "a good file gives every operation with its line" -body {
    set path [case_file good "# table\nwrite 3 0000 0001 XXXX XXXX\n\nsearch 0000000111111111\nread 3\nrefresh 15\nnop\n"]
    cases::read $path
} -result [list {write 3 00000001XXXXXXXX 2} {search {} 0000000111111111 4} {read 3 {} 5} {refresh 15 {} 6} {nop {} {} 7}]

test cases-2 "a wrong trit character stops with file and line" -body {
    set path [case_file badtrit "write 0 0000000000000000\nwrite 1 000000000000000Z\n"]
    cases::read $path
} -returnCodes error -match glob -result "*badtrit:2: bad trit character 'Z'*"

test cases-3 "a short word stops with file and line" -body {
    set path [case_file short "search 0000 0000 0000 000\n"]
    cases::read $path
} -returnCodes error -match glob -result "*short:1: word has 15 trits, not 16"

test cases-4 "a long word stops too" -body {
    set path [case_file long "search 0000 0000 0000 00000\n"]
    cases::read $path
} -returnCodes error -match glob -result "*long:1: word has 17 trits, not 16"

test cases-5 "an address out of range stops" -body {
    set path [case_file address "nop\nread 16\n"]
    cases::read $path
} -returnCodes error -match glob -result "*address:2: bad word address '16'"

test cases-6 "an unknown operation stops" -body {
    set path [case_file unknown "erase 3\n"]
    cases::read $path
} -returnCodes error -match glob -result "*unknown:1: unknown operation 'erase'"

test cases-7 "a missing file stops" -body {
    cases::read [file join $dir none]
} -returnCodes error -match glob -result "*cannot open case file"

test cases-8 "an empty file stops" -body {
    cases::read [case_file empty "# nothing\n"]
} -returnCodes error -match glob -result "*no operation"

test cases-9 "the trit code round trips" -body {
    set out {}
    foreach t {0 1 X -} { lappend out [cases::code $t] [cases::trit {*}[cases::code $t]] }
    set out
} -result {{1 0} 0 {0 1} 1 {1 1} X {0 0} -}

test cases-10 "lower-case x is taken as X" -body {
    lindex [cases::read [case_file lower "search xxxx 0000 1111 ----\n"]] 0 2
} -result XXXX00001111----

test cases-11 "the project's case files read cleanly" -body {
    set count 0
    foreach path [glob [file join [file dirname [info script]] .. .. tests cases *.case]] {
        cases::read $path
        incr count
    }
    expr {$count > 0}
} -result 1

cleanupTests
