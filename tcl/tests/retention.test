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

test retention-deck-3 "the pacer has a corner at least every 0.2 ns through each cycle with a request, and for 2 ns after every other CLK rise" -body {
    set deck [file join $dir deck.sp]
    retention::write_deck $deck
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    if {![regexp {\nvpace pace 0 pwl\(([^)]*)\)} $text -> points]} { error "no pacer" }
    set times {}
    foreach {at value} [string map {n ""} $points] { lappend times $at }
    set rises {}
    regexp {\nvclk s_clk 0 pwl\(([^)]*)\)} $text -> clock
    set previous 0
    foreach {at value} [string map {n "" \{vdd\} 1} $clock] {
        if {$value == 1 && $previous == 0} { lappend rises $at }
        set previous $value
    }
    lassign [retention::schedule] writes written searches
    set requests $writes
    foreach search $searches { lappend requests [lindex $search 2] }
    set worst 0
    set full 0
    foreach t $rises {
        set length 2.0
        foreach request $requests {
            if {abs($t - $request) < 0.5} { set length 10.0; incr full }
        }
        set inside {}
        foreach at $times { if {$at >= $t - 1e-9 && $at <= $t + $length + 1e-9} { lappend inside $at } }
        foreach a [lrange $inside 0 end-1] b [lrange $inside 1 end] {
            if {$b - $a > $worst} { set worst [expr {$b - $a}] }
        }
        if {[lindex $inside 0] - $t > 0.2 + 1e-9 || $t + $length - [lindex $inside end] > 0.2 + 1e-9} { set worst 10 }
    }
    expr {[llength $rises] == 10 && $full == 7 && $worst <= 0.2 + 1e-9}
} -result 1

cleanupTests
