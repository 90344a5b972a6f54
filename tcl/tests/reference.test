package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. reference.tcl]

test reference-1 "every stored trit against every key trit" -body {
    set out {}
    foreach s {0 1 X -} {
        set row {}
        foreach k {0 1 X -} { append row [reference::cell_matches $s $k] }
        lappend out $s$row
    }
    set out
} -result {01010 10110 X1110 -0000}

test reference-2 "one mismatching trit misses the word" -body {
    list [reference::word_matches 0000000111111111 0000000111111111] \
         [reference::word_matches 0000000111111111 0000000111111110] \
         [reference::word_matches 00000001XXXXXXXX 0000000101010101]
} -result {1 0 1}

test reference-3 "match vector, reads and a refresh of a sequence" -body {
    set ops [list {write 0 0000000000000000 1} {write 1 1111111111111111 2}]
    for {set w 2} {$w < 16} {incr w} { lappend ops [list write $w ---------------- 3] }
    lappend ops {write 2 XXXXXXXXXXXXXXX0 4} {search {} 0000000000000000 5} {refresh 1 {} 6} {read 2 {} 7}
    set results [reference::run test $ops]
    list [lindex $results end-2 3] [lindex $results end-1 3] [lindex $results end 3]
} -result [list {1 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0} 1111111111111111 XXXXXXXXXXXXXXX0]

test reference-4 "a search before every word is written stops with the line" -body {
    reference::run seq.case [list {write 0 0000000000000000 1} {search {} 0000000000000000 9}]
} -returnCodes error -match glob -result "seq.case:9: search while word 1 was never written"

test reference-5 "a read of an unwritten word stops" -body {
    reference::run seq.case [list {read 4 {} 3}]
} -returnCodes error -match glob -result "seq.case:3: read of word 4, which was never written"

cleanupTests
