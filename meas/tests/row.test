package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. row.tcl]

set dir [makeDirectory row_waves]
set header "time v(eval) v(ml) v(sae) v(match) trip"

# piecewise-linear signals sampled every 10 ps from 0 to 9 ns
proc pwl_at {points t} {
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$t1 eq ""} break
        if {$t >= $t0 && $t <= $t1} {
            if {$t1 == $t0} { return $v1 }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $points end]
}

proc synthetic {name signals {header ""}} {
    if {$header eq ""} { set header $::header }
    set path [file join $::dir $name]
    set channel [open $path w]
    puts $channel " $header"
    for {set i 0} {$i <= 900} {incr i} {
        set t [expr {$i * 10e-12}]
        set row [list $t]
        foreach points $signals { lappend row [pwl_at $points $t] }
        puts $channel " [join $row {  }]"
    }
    close $channel
    return $path
}

# evaluate edges at 2 ns and 6 ns (50 %), senses at 3 ns and 8 ns, trip 0.9 V; the far
# search falls at 1.35 V/ns and the near one at 0.9 V/ns, both from 1.8 V at the edge
proc signals {args} {
    set values [dict create \
        eval {0 0 1.95e-9 0 2.05e-9 1.8 3.95e-9 1.8 4.05e-9 0 5.95e-9 0 6.05e-9 1.8 9e-9 1.8} \
        ml {0 1.8 2e-9 1.8 3e-9 0.45 4e-9 0.45 4.5e-9 1.8 6e-9 1.8 7.5e-9 0.45 9e-9 0.45} \
        sae {0 1.8 2e-9 1.8 2.05e-9 0 2.95e-9 0 3.05e-9 1.8 6e-9 1.8 6.05e-9 0 7.95e-9 0 8.05e-9 1.8 9e-9 1.8} \
        match {0 0 9e-9 0} \
        trip {0 0.9 9e-9 0.9}]
    foreach {key points} $args { dict set values $key $points }
    return [dict values $values]
}

proc figures {path} { row::measure [wave::load $path] 1.8 }
proc near {a b {tolerance 1e-3}} { expr {abs($a - $b) < $tolerance} }

test row-1 "each fall to 250 mV below the trip, counted from its own evaluate edge" -body {
    # 0.65 V is reached 1.15 / 1.35 ns after the first edge and 1.15 / 0.9 ns after the second
    set known [figures [synthetic known [signals]]]
    list [near [dict get $known t_fall_far_ns] [expr {1.15 / 1.35}]] \
         [near [dict get $known t_fall_near_ns] [expr {1.15 / 0.9}]]
} -result {1 1}

test row-2 "the row's figure is the slower search, in either order" -body {
    set near_slow [dict get [figures [file join $dir known]] t_fall_ns]
    set far_slow [dict get [figures [synthetic far_slow [signals \
        ml {0 1.8 2e-9 1.8 3.5e-9 0.45 4e-9 0.45 4.5e-9 1.8 6e-9 1.8 7e-9 0.45 9e-9 0.45}]]] t_fall_ns]
    list [near $near_slow [expr {1.15 / 0.9}]] [near $far_slow [expr {1.15 / 0.9}]]
} -result {1 1}

test row-3 "a match line that was not precharged at an evaluate edge fails" -body {
    figures [synthetic unprecharged [signals \
        ml {0 1.8 2e-9 1.8 3e-9 0.45 9e-9 0.45}]]
} -returnCodes error -match glob -result "*v(ml) is 0.45* at the near search's evaluate edge, not precharged*"

test row-4 "a line that never falls far enough fails" -body {
    figures [synthetic shallow [signals \
        ml {0 1.8 2e-9 1.8 3e-9 0.7 4e-9 0.7 4.5e-9 1.8 6e-9 1.8 7.5e-9 0.45 9e-9 0.45}]]
} -returnCodes error -match glob -result "*v(ml) never falls through 0.65* V in the far search"

test row-5 "a word sensed as a match fails rather than giving a time" -body {
    figures [synthetic wrong [signals match {0 0 8e-9 0 8.1e-9 1.8 9e-9 1.8}]]
} -returnCodes error -match glob -result "*v(match) is 1.8 V after the near search's sense, not a miss"

test row-6 "a trip search that hit its range limit fails" -body {
    figures [synthetic railed [signals trip {0 0.2 9e-9 0.2}]]
} -returnCodes error -match glob -result "*trip is 0.2 V, at the end of the trip search range"

test row-7 "a missing signal or a missing or garbled file fails" -body {
    set path [file join $dir garbled]
    set channel [open $path w]
    puts $channel " $header"
    puts $channel " 0 0 1.8 1.8 0 0.9"
    puts $channel " 1e-11 0 1.8 1,8 0 0.9"
    close $channel
    list [catch {figures [synthetic missing [lrange [signals] 0 end-1] [lrange $header 0 end-1]]} missing] \
         [string match "*no signal trip" $missing] \
         [catch {figures [file join $dir nothing]}] \
         [catch {figures $path} garbled] [string match "*:3: '1,8' is not a number" $garbled]
} -result {1 1 1 1 1}

test row-8 "the command exits non-zero on a missing run folder" -body {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) [file join $dir nothing]
    set ::env(SIGNOFF_VDD) 1.8
    set code [catch {exec [info nameofexecutable] [file join [file dirname [info script]] .. row.tcl]}]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    set code
} -result 1

cleanupTests
