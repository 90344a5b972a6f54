#!/usr/bin/env tclsh
# tclsh meas/row.tcl [WAVES]
source [file join [file dirname [info script]] wave.tcl]

namespace eval row {
    variable fall_below 0.25
    variable trip_range {0.2 1.6}
    variable read_after 0.9e-9
}

# a trip at either end of the bisection range means the latch never flipped
proc row::trip {wave} {
    variable trip_range
    set level [wave::at $wave trip [wave::start $wave]]
    lassign $trip_range low high
    if {$level < $low + 0.005 || $level > $high - 0.005} {
        error "[dict get $wave path]: trip is $level V, at the end of the trip search range"
    }
    return $level
}

# two searches, each missing by one column: the far column first, then the near one
proc row::measure {wave vdd} {
    variable fall_below
    variable read_after

    set trip [trip $wave]
    set half [expr {$vdd / 2}]
    set from [wave::start $wave]
    set falls {}
    foreach search {far near} {
        set evaluate [wave::must_cross $wave v(eval) $half rise $from]

        # a line that starts low has no fall to time
        set start [wave::at $wave v(ml) $evaluate]
        if {$start < $trip + $fall_below} {
            error "[dict get $wave path]: v(ml) is $start V at the $search search's evaluate edge, not precharged above [expr {$trip + $fall_below}] V"
        }
        set release [wave::cross $wave v(eval) $half fall $evaluate]
        if {$release eq ""} { set release [wave::stop $wave] }
        set level [expr {$trip - $fall_below}]
        set fall [wave::cross $wave v(ml) $level fall $evaluate]
        if {$fall eq "" || $fall > $release} {
            error "[dict get $wave path]: v(ml) never falls through $level V in the $search search"
        }

        # the word misses, so MATCH must be low once the latch has decided
        set sense [wave::must_cross $wave v(sae) $half rise $evaluate]
        set match [wave::at $wave v(match) [expr {$sense + $read_after}]]
        if {[wave::logic $match $vdd] ne "0"} {
            error "[dict get $wave path]: v(match) is $match V after the $search search's sense, not a miss"
        }

        lappend falls [expr {($fall - $evaluate) * 1e9}]
        set from $release
    }

    lassign $falls far near
    return [dict create t_fall_ns [wave::worst $falls max] t_fall_far_ns $far t_fall_near_ns $near]
}

if {[info exists argv0] && [file tail $argv0] eq "row.tcl"} {
    if {[catch {
        lassign $argv waves
        if {$waves eq ""} { set waves [file join [wave::run_dir] row.txt] }
        set figures [row::measure [wave::load $waves] [wave::vdd]]
        foreach name {t_fall_ns t_fall_far_ns t_fall_near_ns} {
            wave::figure $name [dict get $figures $name]
        }
    } message]} {
        puts stderr "row: $message"
        exit 1
    }
}
