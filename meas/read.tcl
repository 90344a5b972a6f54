#!/usr/bin/env tclsh
# tclsh meas/read.tcl [WAVES]: read time, false-trip time and stored high of the read bench
source [file join [file dirname [info script]] wave.tcl]

namespace eval read_meas {
    # falling line and the line that must stay high, for word 0 of each column
    variable lines {{v(bl0) v(blb0)} {v(blb1) v(bl1)}}
    variable latched {v(q1_0) 1 v(q0_0) 0 v(q1_1) 0 v(q0_1) 1}
    variable stored {v(xword0.sb1_0) v(xword0.sb0_1)}
}

# every crossing of level in one direction, in order
proc read_meas::crossings {wave name level direction} {
    set times {}
    set from -1e30
    while {[set at [wave::cross $wave $name $level $direction $from]] ne ""} {
        lappend times $at
        set from [expr {$at + 1e-15}]
    }
    return $times
}

# the replica inverter's output crosses half supply as its input ramp passes the trip
proc read_meas::trip {wave vdd} {
    set at [wave::must_cross $wave v(xtrip.s1) [expr {$vdd / 2}] rise]
    return [wave::at $wave v(ramp) $at]
}

proc read_meas::measure {wave vdd} {
    variable lines
    variable latched
    variable stored

    set trip [trip $wave $vdd]
    set half [expr {$vdd / 2}]
    set rises [crossings $wave v(rl0) $half rise]
    set falls [crossings $wave v(rl0) $half fall]
    if {[llength $rises] != 2 || [llength $falls] < 1} {
        error "[dict get $wave path]: [llength $rises] reads of word 0, not 2"
    }
    lassign $rises held_start timed_start
    set held_end [lindex $falls 0]
    if {$held_end < $held_start || $held_end > $timed_start} {
        error "[dict get $wave path]: the held read line does not fall before the timed read"
    }

    # held read: both crossings while the read line is high, and the lowest opposite line
    set reads {}
    set falses {}
    set floors {}
    foreach pair $lines {
        lassign $pair true opposite
        set at [wave::cross $wave $true $trip fall $held_start]
        if {$at eq "" || $at > $held_end} {
            error "[dict get $wave path]: $true does not reach the trip of [format %.3f $trip] V while the read line is high"
        }
        lappend reads [expr {$at - $held_start}]
        set at [wave::cross $wave $opposite $trip fall $held_start]
        if {$at ne "" && $at < $held_end} {
            lappend falses [expr {$at - $held_start}]
        }
        lappend floors [wave::at $wave $opposite $held_end]
    }

    # timed read: both lines at the capture edge, and the latched trits
    set capture [wave::must_cross $wave v(rdlat) $half fall $timed_start]
    set true_levels {}
    set opposite_levels {}
    foreach pair $lines {
        lassign $pair true opposite
        lappend true_levels [wave::at $wave $true $capture]
        lappend opposite_levels [wave::at $wave $opposite $capture]
    }
    set errors 0
    set check [expr {$capture + 1e-9}]
    dict for {name level} $latched {
        if {[wave::logic [wave::at $wave $name $check] $vdd] ne $level} { incr errors }
    }

    # stored high of word 0 just after its write-back pulse
    set written [wave::must_cross $wave v(wl0) $half fall]
    set highs {}
    foreach name $stored {
        lappend highs [wave::at $wave $name [expr {$written + 0.2e-9}]]
    }

    set result [dict create \
        trip $trip \
        t_read [wave::worst $reads max] \
        held [expr {$held_end - $held_start}] \
        opposite_margin [expr {[wave::worst $floors min] - $trip}] \
        t_rdlat [expr {$capture - $timed_start}] \
        v_true [wave::worst $true_levels max] \
        v_opposite [wave::worst $opposite_levels min] \
        errors $errors \
        v_high [wave::worst $highs min]]
    if {[llength $falses] > 0} {
        dict set result t_false [wave::worst $falses min]
    }
    return $result
}

# the false-trip time is printed only where the opposite line reached the trip, and
# otherwise the time for which it held above it
proc read_meas::report {result} {
    wave::figure t_read_ns [expr {[dict get $result t_read] * 1e9}]
    if {[dict exists $result t_false]} {
        wave::figure t_false_ns [expr {[dict get $result t_false] * 1e9}]
    } else {
        wave::figure t_false_beyond_ns [expr {[dict get $result held] * 1e9}]
    }
    wave::figure v_opposite_margin_mv [expr {[dict get $result opposite_margin] * 1e3}]
    wave::figure t_rdlat_ns [expr {[dict get $result t_rdlat] * 1e9}]
    wave::figure v_trip [dict get $result trip]
    wave::figure v_true_at_rdlat [dict get $result v_true]
    wave::figure v_opposite_at_rdlat [dict get $result v_opposite]
    wave::figure v_high [dict get $result v_high]
    wave::figure read_errors [dict get $result errors]
}

if {[info exists argv0] && [file tail $argv0] eq "read.tcl"} {
    if {[catch {
        lassign $argv waves
        if {$waves eq ""} { set waves [file join [wave::run_dir] read.txt] }
        read_meas::report [read_meas::measure [wave::load $waves] [wave::vdd]]
    } message]} {
        puts stderr "read: $message"
        exit 1
    }
}
