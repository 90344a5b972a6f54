package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. mlsense.tcl]

set dir [makeDirectory mlsense_waves]
set header "time v(EVALG) v(ml_a) v(ml_b) v(match_a) v(match_b) v(xrow_a.xpair0_xor_0) v(xrow_b.xpair0_xor_1) v(xrow_b.xpair0_sb1_1) trip_a trip_b"

# piecewise-linear signals sampled every 50 ps from 0 to 8 ns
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
    for {set i 0} {$i <= 160} {incr i} {
        set t [expr {$i * 50e-12}]
        set row [list $t]
        foreach points $signals { lappend row [pwl_at $points $t] }
        puts $channel " [join $row {  }]"
    }
    close $channel
    return $path
}

# evaluate edge at 1 ns (50 % at 1.05 ns), trips 0.9 V (miss) and 0.8 V (match)
proc signals {args} {
    set values [dict create \
        eval {0 0 1e-9 0 1.1e-9 1.8 8e-9 1.8} \
        ml_miss {0 1.8 1.05e-9 1.8 2.05e-9 0.45 8e-9 0.45} \
        ml_match {0 1.8 1.05e-9 1.8 8e-9 1.45} \
        match_miss {0 1.8 4.05e-9 1.8 4.25e-9 0 8e-9 0} \
        match_match {0 0 4.05e-9 0 4.35e-9 1.8 8e-9 1.8} \
        xor_miss {0 1.8 8e-9 1.8} \
        xor_match {0 1.8 0.5e-9 1.8 1.05e-9 0.3 8e-9 0.1} \
        store {0 0.9 8e-9 0.9} \
        trip_miss {0 0.9 8e-9 0.9} \
        trip_match {0 0.8 8e-9 0.8}]
    foreach {key points} $args { dict set values $key $points }
    return [dict values $values]
}

proc figures {path} { mlsense::measure [wave::load $path] 1.8 }
proc near {a b {tolerance 1e-3}} { expr {abs($a - $b) < $tolerance} }

test mlsense-1 "fall to 250 mV below the trip, counted from the evaluate edge" -body {
    # ml falls 1.35 V in 1 ns from 1.05 ns and reaches 0.65 V at 1.05 + 1.15 / 1.35 ns
    near [dict get [figures [synthetic known [signals]]] t_fall_ns] [expr {1.15 / 1.35}]
} -result 1

test mlsense-2 "matched margin 3 ns after the evaluate edge against its own trip" -body {
    # at 4.05 ns the matched line is 1.8 - 0.35 * 3 / 6.95 V, the trip 0.8 V
    near [dict get [figures [file join $dir known]] v_margin_mv] [expr {(1.0 - 0.35 * 3 / 6.95) * 1e3}] 0.01
} -result 1

test mlsense-3 "settle is the later of the two outputs, in either order" -body {
    # the miss output reaches 0.18 V at 4.23 ns, the match output 1.62 V at 4.32 ns
    set late_match [dict get [figures [file join $dir known]] t_settle_ns]
    set late_miss [dict get [figures [synthetic late_miss [signals \
        match_miss {0 1.8 4.05e-9 1.8 4.45e-9 0 8e-9 0} \
        match_match {0 0 4.05e-9 0 4.15e-9 1.8 8e-9 1.8}]]] t_settle_ns]
    list [near $late_match 3.27] [near $late_miss 3.36]
} -result {1 1}

test mlsense-4 "each word is judged against its own trip, not the other's" -body {
    set swapped [figures [synthetic swapped [signals trip_miss {0 0.8 8e-9 0.8} trip_match {0 0.9 8e-9 0.9}]]]
    # ml reaches 0.55 V at 1.05 + 1.25 / 1.35 ns, and the margin shrinks by 100 mV
    list [near [dict get $swapped t_fall_ns] [expr {1.25 / 1.35}]] \
         [near [dict get $swapped v_margin_mv] [expr {(0.9 - 0.35 * 3 / 6.95) * 1e3}] 0.01]
} -result {1 1}

test mlsense-5 "xor levels and the stored level at the evaluate edge" -body {
    set known [figures [file join $dir known]]
    list [format %.0f [dict get $known v_xor_match_mv]] [format %.0f [dict get $known v_xor_miss_mv]] \
         [format %.0f [dict get $known v_store_mv]]
} -result {300 1800 900}

test mlsense-6 "a line that never falls far enough fails" -body {
    figures [synthetic shallow [signals ml_miss {0 1.8 1.05e-9 1.8 2.05e-9 0.7 8e-9 0.7}]]
} -returnCodes error -match glob -result "*v(ml_a) never falls through 0.65*"

test mlsense-7 "a wrong decision fails rather than giving a time" -body {
    figures [synthetic wrong [signals match_match {0 0 8e-9 0}]]
} -returnCodes error -match glob -result "*v(match_b) does not settle at 1.8 V"

test mlsense-8 "a trip search that hit its range limit fails" -body {
    figures [synthetic railed [signals trip_miss {0 1.6 8e-9 1.6}]]
} -returnCodes error -match glob -result "*trip_a is 1.6 V, at the end of the trip search range"

test mlsense-9 "a missing signal fails" -body {
    figures [synthetic missing [lrange [signals] 0 end-1] [lrange $header 0 end-1]]
} -returnCodes error -match glob -result "*no signal trip_b"

test mlsense-10 "a missing or garbled file fails" -body {
    set path [file join $dir garbled]
    set channel [open $path w]
    puts $channel " $header"
    puts $channel " 0 0 1.8 1.8 1.8 0 1.8 1.8 0.9 0.9 0.8"
    puts $channel " 5e-11 0 1.8 1.8x 1.8 0 1.8 1.8 0.9 0.9 0.8"
    close $channel
    list [catch {figures [file join $dir nothing]}] [catch {figures $path} message] \
         [string match "*:3: '1.8x' is not a number" $message]
} -result {1 1 1}

test mlsense-11 "the command exits non-zero on a missing run folder" -body {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) [file join $dir nothing]
    set ::env(SIGNOFF_VDD) 1.8
    set code [catch {exec [info nameofexecutable] [file join [file dirname [info script]] .. mlsense.tcl]}]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    set code
} -result 1

cleanupTests
