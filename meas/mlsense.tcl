#!/usr/bin/env tclsh
# tclsh meas/mlsense.tcl [WAVES]
source [file join [file dirname [info script]] wave.tcl]

namespace eval mlsense {
    variable fall_below 0.25
    variable sense_delay 3.0e-9
    variable trip_range {0.5 1.3}
}

# a trip at either end of the bisection range means the latch never flipped
proc mlsense::trip {wave name} {
    variable trip_range
    set level [wave::at $wave $name [wave::start $wave]]
    lassign $trip_range low high
    if {$level < $low + 0.005 || $level > $high - 0.005} {
        error "[dict get $wave path]: $name is $level V, at the end of the trip search range"
    }
    return $level
}

proc mlsense::measure {wave vdd} {
    variable fall_below
    variable sense_delay

    set trip_miss [trip $wave trip_a]
    set trip_match [trip $wave trip_b]
    set evaluate [wave::must_cross $wave v(EVALG) [expr {$vdd / 2}] rise]

    set fall [wave::must_cross $wave v(ml_a) [expr {$trip_miss - $fall_below}] fall $evaluate]
    set sense [expr {$evaluate + $sense_delay}]
    set margin [expr {[wave::at $wave v(ml_b) $sense] - $trip_match}]

    # a wrong or undecided output has no settling time
    set settle {}
    foreach {name rail} [list v(match_a) 0 v(match_b) $vdd] {
        set at [wave::settled $wave $name $rail [expr {0.1 * $vdd}] $evaluate [wave::stop $wave]]
        if {$at eq ""} {
            error "[dict get $wave path]: $name does not settle at $rail V"
        }
        lappend settle $at
    }

    return [dict create \
        t_fall_ns [expr {($fall - $evaluate) * 1e9}] \
        t_settle_ns [expr {([wave::worst $settle max] - $evaluate) * 1e9}] \
        v_margin_mv [expr {$margin * 1e3}] \
        v_xor_match_mv [expr {[wave::at $wave v(xrow_b.xpair0_xor_1) $evaluate] * 1e3}] \
        v_xor_miss_mv [expr {[wave::at $wave v(xrow_a.xpair0_xor_0) $evaluate] * 1e3}] \
        v_store_mv [expr {[wave::at $wave v(xrow_b.xpair0_sb1_1) $evaluate] * 1e3}]]
}

if {[info exists argv0] && [file tail $argv0] eq "mlsense.tcl"} {
    if {[catch {
        lassign $argv waves
        if {$waves eq ""} { set waves [file join [wave::run_dir] mlsense.txt] }
        set figures [mlsense::measure [wave::load $waves] [wave::vdd]]
        foreach name {t_fall_ns t_settle_ns v_margin_mv v_xor_match_mv v_xor_miss_mv v_store_mv} {
            wave::figure $name [dict get $figures $name]
        }
    } message]} {
        puts stderr "mlsense: $message"
        exit 1
    }
}
