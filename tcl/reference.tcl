source [file join [file dirname [info script]] cases.tcl]

namespace eval reference {}

# a cell matches when an on storage device sees a low line
proc reference::cell_matches {stored key} {
    lassign [cases::code $stored] s1 s0
    lassign [cases::code $key] k1 k0
    return [expr {($s1 && $k1) || ($s0 && $k0)}]
}

proc reference::word_matches {stored key} {
    foreach s [split $stored ""] k [split $key ""] {
        if {![cell_matches $s $k]} { return 0 }
    }
    return 1
}

# expected results, one entry an operation: {index op address result line}
# a search gives the match bits of words 0..15, a read or refresh the stored word
proc reference::run {path operations} {
    set table [lrepeat $cases::words {}]
    set results {}
    set index 0
    foreach operation $operations {
        lassign $operation op address word line
        switch -- $op {
            write {
                lset table $address $word
                set result {}
            }
            search {
                set result {}
                for {set w 0} {$w < $cases::words} {incr w} {
                    set stored [lindex $table $w]
                    if {$stored eq ""} {
                        cases::fail $path $line "search while word $w was never written"
                    }
                    lappend result [word_matches $stored $word]
                }
            }
            read - refresh {
                set result [lindex $table $address]
                if {$result eq ""} {
                    cases::fail $path $line "$op of word $address, which was never written"
                }
            }
            nop {
                set result {}
            }
        }
        lappend results [list $index $op $address $result $line]
        incr index
    }
    return $results
}
