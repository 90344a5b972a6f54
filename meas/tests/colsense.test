package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. colsense.tcl]

set dir [makeDirectory colsense_waves]
set header "time v(rdlat) v(q1) v(wb0n) v(xsense.ref) ref_start trip_bl trip_blb centre span"

# piecewise-linear signals sampled every 20 ps from 0 to 4 ns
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
    for {set i 0} {$i <= 200} {incr i} {
        set t [expr {$i * 20e-12}]
        set row [list $t]
        foreach points $signals { lappend row [pwl_at $points $t] }
        puts $channel " [join $row {  }]"
    }
    close $channel
    return $path
}

# reference 0.9 V, bl trips 20 mV below it and blb 12 mV below it, searched within 0.15 V of
# 0.89 V; RDLAT at 50 % at 2.6 ns,
# q1 at 90 % 0.38 ns later and wb0n at 90 % 0.28 ns later
proc signals {args} {
    set values [dict create \
        rdlat {0 0 2.5e-9 0 2.7e-9 1.8 4e-9 1.8} \
        q1 {0 0 2.8e-9 0 3e-9 1.8 4e-9 1.8} \
        wb0n {0 0 2.7e-9 0 2.9e-9 1.8 4e-9 1.8} \
        ref {0 0.9 4e-9 0.88} \
        ref_start {0 0.9 4e-9 0.9} \
        trip_bl {0 0.88 4e-9 0.88} \
        trip_blb {0 0.888 4e-9 0.888} \
        centre {0 0.89 4e-9 0.89} \
        span {0 0.15 4e-9 0.15}]
    foreach {key points} $args { dict set values $key $points }
    return [dict values $values]
}

proc figures {path} { colsense::measure [wave::load $path] 1.8 }
proc near {a b {tolerance 1e-3}} { expr {abs($a - $b) < $tolerance} }

test colsense-1 "offset is the larger distance below the reference, in mV" -body {
    set known [figures [synthetic known [signals]]]
    list [near [dict get $known offset_mv] 20.0 0.01] [near [dict get $known offset_rise_mv] -12.0 0.01]
} -result {1 1}

test colsense-2 "the worse latch is taken in either order" -body {
    set swapped [figures [synthetic swapped [signals trip_bl {0 0.888 4e-9 0.888} trip_blb {0 0.88 4e-9 0.88}]]]
    list [near [dict get $swapped offset_mv] 20.0 0.01] [near [dict get $swapped offset_rise_mv] -12.0 0.01]
} -result {1 1}

test colsense-3 "a trip above the reference gives a negative offset and a positive rise" -body {
    set above [figures [synthetic above [signals trip_bl {0 0.915 4e-9 0.915} trip_blb {0 0.905 4e-9 0.905}]]]
    list [near [dict get $above offset_mv] -5.0 0.01] [near [dict get $above offset_rise_mv] 15.0 0.01]
} -result {1 1}

test colsense-4 "the reference is the level taken before the decision, not the later trace" -body {
    set moved [figures [synthetic moved [signals ref {0 0.7 4e-9 0.7}]]]
    list [near [dict get $moved offset_mv] 20.0 0.01] [near [dict get $moved v_ref] 0.9]
} -result {1 1}

test colsense-5 "latch delays from the RDLAT edge to each output at 90 %" -body {
    set known [figures [file join $dir known]]
    list [near [dict get $known t_fallen_ns] 0.38 0.002] [near [dict get $known t_held_ns] 0.28 0.002]
} -result {1 1}

test colsense-6 "a trip at either end of the search range fails" -body {
    set low [catch {figures [synthetic railed_low [signals trip_blb {0 0.742 4e-9 0.742}]]} message_low]
    set high [catch {figures [synthetic railed_high [signals trip_bl {0 1.036 4e-9 1.036}]]} message_high]
    list $low [string match "*trip_blb is 0.742 V, at the end of the trip search range" $message_low] \
         $high [string match "*trip_bl is 1.036 V, at the end of the trip search range" $message_high]
} -result {1 1 1 1}

test colsense-7 "an output that never settles fails" -body {
    figures [synthetic stuck [signals q1 {0 0 4e-9 0}]]
} -returnCodes error -match glob -result "*v(q1) never rises through 1.62*"

test colsense-8 "a missing signal fails" -body {
    figures [synthetic missing [lrange [signals] 0 end-1] [lrange $header 0 end-1]]
} -returnCodes error -match glob -result "*no signal span"

test colsense-9 "a missing or garbled file fails" -body {
    set path [file join $dir garbled]
    set channel [open $path w]
    puts $channel " $header"
    puts $channel " 0 0 0 0 0.9 0.9 0.88 0.888 0.89 0.15"
    puts $channel " 2e-11 0 0 0 0.9 0.9 0.88x 0.888 0.89 0.15"
    close $channel
    list [catch {figures [file join $dir nothing]}] [catch {figures $path} message] \
         [string match "*:3: '0.88x' is not a number" $message]
} -result {1 1 1}

test colsense-10 "the command exits non-zero on a missing run folder" -body {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) [file join $dir nothing]
    set ::env(SIGNOFF_VDD) 1.8
    set code [catch {exec [info nameofexecutable] [file join [file dirname [info script]] .. colsense.tcl]}]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    set code
} -result 1

cleanupTests
