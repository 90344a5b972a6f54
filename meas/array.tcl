#!/usr/bin/env tclsh
# tclsh meas/array.tcl EXPECT [WAVES]: compares the macro's outputs with the reference
source [file join [file dirname [info script]] wave.tcl]

namespace eval array_meas {}

proc array_meas::read_expect {path} {
    set checks {}
    foreach row [wave::read_rows $path 5] {
        lassign $row number line fields
        lassign $fields t node level op source
        if {![string is double -strict $t] || $level ni {0 1} || ![string is integer -strict $op]} {
            error "$path:$number: malformed check '$line'"
        }
        lappend checks $fields
    }
    return $checks
}

# a check that cannot be made (no signal, no sample, no clear level) counts as wrong
proc array_meas::compare {wave checks vdd} {
    set results {}
    foreach check $checks {
        lassign $check t node level op source
        set name "v($node)"
        set got ?
        if {[wave::has $wave $name] && $t * 1e-9 <= [wave::stop $wave]} {
            set got [wave::logic [wave::at $wave $name [expr {$t * 1e-9}]] $vdd]
        }
        lappend results [list {*}$check $got]
    }
    return $results
}

proc array_meas::report {results} {
    set errors 0
    set by_op [dict create]
    foreach result $results {
        lassign $result t node level op source got
        if {$got ne $level} { incr errors }
        dict lappend by_op $op $result
    }
    dict for {op list} $by_op {
        set expected ""
        set measured ""
        set line [lindex $list 0 4]
        set kind [expr {[string match match* [lindex $list 0 1]] ? "match" : "read"}]
        if {$kind eq "match"} {
            foreach result [lsort -decreasing -dictionary -index 1 $list] {
                append expected [lindex $result 2]
                append measured [lindex $result 5]
            }
        } else {
            set levels [dict create]
            foreach result $list { dict set levels [lindex $result 1] [list [lindex $result 2] [lindex $result 5]] }
            for {set c 15} {$c >= 0} {incr c -1} {
                lassign [dict get $levels q1_$c] e1 g1
                lassign [dict get $levels q0_$c] e0 g0
                append expected [code_trit $e1 $e0]
                append measured [code_trit $g1 $g0]
            }
        }
        set status [expr {$expected eq $measured ? "ok" : "WRONG"}]
        puts [format "cycle %3d  line %3d  %-5s  expected %s  got %s  %s" $op $line $kind $expected $measured $status]
    }
    return $errors
}

proc array_meas::code_trit {c1 c0} {
    if {$c1 eq "?" || $c0 eq "?"} { return ? }
    return [lindex {- 1 0 X} [expr {2 * $c1 + $c0}]]
}

if {[info exists argv0] && [file tail $argv0] eq "array.tcl"} {
    if {[catch {
        lassign $argv expect waves
        if {$waves eq ""} { set waves [file join [wave::run_dir] array.txt] }
        set checks [array_meas::read_expect $expect]
        set wave [wave::load $waves]
        set results [array_meas::compare $wave $checks [wave::vdd]]
        set errors [array_meas::report $results]
        puts "errors = $errors"
        puts "checks = [llength $checks]"
    } message]} {
        puts stderr "array: $message"
        exit 1
    }
}
