#!/usr/bin/env tclsh
# tclsh meas/colsense.tcl [WAVES]
source [file join [file dirname [info script]] wave.tcl]

namespace eval colsense {
    variable lines {trip_bl trip_blb}
}

# a trip within 5 mV of either end of the bisection range means the latch never flipped
proc colsense::trip {wave name centre span} {
    set level [wave::at $wave $name [wave::start $wave]]
    if {abs($level - $centre) > $span - 0.005} {
        error "[dict get $wave path]: $name is $level V, at the end of the trip search range"
    }
    return $level
}

proc colsense::measure {wave vdd} {
    variable lines

    set t0 [wave::start $wave]
    set reference [wave::at $wave ref_start $t0]
    set centre [wave::at $wave centre $t0]
    set span [wave::at $wave span $t0]
    if {$span <= 0} {
        error "[dict get $wave path]: trip search span is $span V"
    }

    # offset: how far below the reference a line must fall to read as fallen
    set below {}
    set above {}
    set trips {}
    foreach name $lines {
        set level [trip $wave $name $centre $span]
        lappend trips $level
        lappend below [expr {$reference - $level}]
        lappend above [expr {$level - $reference}]
    }

    # bl below the reference sets q1, blb above it sets wb0n
    set clock [wave::must_cross $wave v(rdlat) [expr {$vdd / 2}] rise]
    set high [expr {0.9 * $vdd}]
    set fallen [wave::must_cross $wave v(q1) $high rise $clock]
    set held [wave::must_cross $wave v(wb0n) $high rise $clock]

    return [dict create \
        offset_mv [expr {[wave::worst $below max] * 1e3}] \
        offset_rise_mv [expr {[wave::worst $above max] * 1e3}] \
        v_ref $reference \
        v_trip_bl [lindex $trips 0] \
        v_trip_blb [lindex $trips 1] \
        t_fallen_ns [expr {($fallen - $clock) * 1e9}] \
        t_held_ns [expr {($held - $clock) * 1e9}]]
}

if {[info exists argv0] && [file tail $argv0] eq "colsense.tcl"} {
    if {[catch {
        lassign $argv waves
        if {$waves eq ""} { set waves [file join [wave::run_dir] colsense.txt] }
        set figures [colsense::measure [wave::load $waves] [wave::vdd]]
        foreach name {offset_mv offset_rise_mv v_ref v_trip_bl v_trip_blb t_fallen_ns t_held_ns} {
            wave::figure $name [dict get $figures $name]
        }
    } message]} {
        puts stderr "colsense: $message"
        exit 1
    }
}
