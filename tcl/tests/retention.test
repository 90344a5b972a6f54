package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. retention.tcl]

set dir [makeDirectory retention]

# level of a pwl source at time t in ns, from the deck line that defines it
proc source_level {deck name t} {
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    if {![regexp "\nv$name s_$name 0 pwl\\((\[^)\]*)\\)" $text -> points]} {
        error "no source $name"
    }
    set level {}
    foreach {at value} [string map {n "" \{vdd\} 1.8} $points] {
        if {$at > $t} break
        set level $value
    }
    return $level
}

test retention-deck-1 "WR is registered high at the CLK rise of every write" -body {
    set deck [file join $dir deck.sp]
    retention::write_deck $deck
    lassign [retention::schedule] writes
    set levels {}
    foreach t [lsort -real $writes] {
        # the source drives WR through an inverter
        lappend levels [source_level $deck wr $t]
    }
    set levels
} -result {0 0 0}

test retention-deck-2 "SRCH is registered high at the CLK rise of every search" -body {
    set deck [file join $dir deck.sp]
    retention::write_deck $deck
    lassign [retention::schedule] writes written searches
    set levels {}
    foreach search $searches { lappend levels [source_level $deck srch [lindex $search 2]] }
    set levels
} -result {0 0 0 0}

cleanupTests
