#!/usr/bin/env tclsh
# tclsh meas/retention.tcl EXPECT [WAVES]
source [file join [file dirname [info script]] wave.tcl]

namespace eval retention_meas {}

proc retention_meas::read_expect {path} {
    set checks {}
    foreach row [wave::read_rows $path 5] {
        lassign $row number line fields
        lassign $fields t node level hold kind
        if {![string is double -strict $t] || $level ni {0 1}
                || ![string is double -strict $hold] || $kind ni {xor match stored}} {
            error "$path:$number: malformed check '$line'"
        }
        lappend checks $fields
    }
    return $checks
}

# an XOR node decides its match-line device: below 0.3 VDD it is off (match),
# above 0.7 VDD it is on (mismatch), and between the two the cell is counted wrong
proc retention_meas::xor_level {value vdd} {
    if {$value <= 0.3 * $vdd} { return 0 }
    if {$value >= 0.7 * $vdd} { return 1 }
    return ?
}

proc retention_meas::sample {wave node t} {
    if {![wave::has $wave $node]} {
        error "[dict get $wave path]: no signal $node"
    }
    return [wave::at $wave $node [expr {$t * 1e-9}]]
}

# an XOR node is read at the end of its search's evaluate window, just before EVALG falls
proc retention_meas::evaluate_end {wave t vdd} {
    set release [wave::must_cross $wave evalg [expr {$vdd / 2}] fall [expr {$t * 1e-9}]]
    return [expr {($release - 50e-12) * 1e9}]
}

# errors by hold time, and the highest stored low and lowest stored high by hold time
proc retention_meas::evaluate {wave checks vdd} {
    set result [dict create]
    foreach check $checks {
        lassign $check t node level hold kind
        if {$kind eq "xor"} {
            set t [evaluate_end $wave $t $vdd]
        }
        set value [sample $wave $node $t]
        dict incr result errors,$hold 0
        switch -- $kind {
            xor {
                if {[xor_level $value $vdd] ne $level} { dict incr result errors,$hold }
            }
            match {
                if {[wave::logic $value $vdd] ne $level} { dict incr result errors,$hold }
            }
            stored {
                dict lappend result [expr {$level ? "high" : "low"}],$hold $value
            }
        }
    }
    return $result
}

proc retention_meas::report {result holds} {
    foreach hold $holds name {2us 5us} {
        if {![dict exists $result errors,$hold]} {
            error "no check at a hold of $hold ns"
        }
        wave::figure errors_$name [dict get $result errors,$hold] %d
    }
    set hold [lindex $holds 0]
    foreach kind {low high} sense {max min} {
        if {![dict exists $result $kind,$hold]} {
            error "no stored $kind level at a hold of $hold ns"
        }
        wave::figure v_${kind}_${sense}_mv [expr {1000 * [wave::worst [dict get $result $kind,$hold] $sense]}] %.1f
    }
}

if {[info exists argv0] && [file tail $argv0] eq "retention.tcl"} {
    if {[catch {
        lassign $argv expect waves
        if {$waves eq ""} { set waves [file join [wave::run_dir] retention.txt] }
        set checks [retention_meas::read_expect $expect]
        set wave [wave::load $waves]
        set result [retention_meas::evaluate $wave $checks [wave::vdd]]
        set holds [lsort -real -unique [lmap check $checks { lindex $check 3 }]]
        if {[llength $holds] != 2} {
            error "$expect: [llength $holds] hold times, not 2"
        }
        retention_meas::report $result $holds
    } message]} {
        puts stderr "retention: $message"
        exit 1
    }
}
