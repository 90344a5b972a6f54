#!/usr/bin/env tclsh
# tclsh meas/energy.tcl EXPECT [WAVES]
source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] .. tcl stimulus.tcl]

namespace eval energy {}

# searches of the expected results, grouped into runs of consecutive operations, each
# search as {cycle start, its checks}
proc energy::search_runs {expect} {
    if {![file readable $expect]} {
        error "$expect: no expected results"
    }
    set channel [open $expect r]
    set searches [dict create]
    foreach line [split [read $channel] "\n"] {
        if {[string index $line 0] eq "#" || [string trim $line] eq ""} continue
        lassign $line t node level op
        if {![string match match* $node]} continue
        dict lappend searches $op [list $t $node $level]
    }
    close $channel
    if {[dict size $searches] == 0} {
        error "$expect: no search"
    }
    set runs {}
    set run {}
    set previous ""
    foreach op [lsort -integer [dict keys $searches]] {
        if {$previous ne "" && $op != $previous + 1} {
            lappend runs $run
            set run {}
        }
        lappend run [list [expr {[stimulus::edge_time $op] * 1e-9}] [dict get $searches $op]]
        set previous $op
    }
    lappend runs $run
    return $runs
}

proc energy::last_search {expect} {
    return [lindex [search_runs $expect] end end]
}

# supply current flows out of the source's positive node, so ngspice gives it negative
proc energy::search_energy {wave source start vdd} {
    set charge [wave::integral $wave "i($source)" $start [expr {$start + 10e-9}]]
    return [expr {-$charge * $vdd}]
}

proc energy::mean_current {wave source window} {
    return [expr {-[wave::mean $wave "i($source)" {*}$window]}]
}

# only the saved match outputs are checked; a missing one counts as wrong
proc energy::search_errors {wave checks vdd} {
    set errors 0
    foreach check $checks {
        lassign $check t node level
        if {![wave::has $wave "v($node)"]} continue
        if {[wave::logic [wave::at $wave "v($node)" [expr {$t * 1e-9}]] $vdd] ne $level} {
            incr errors
        }
        incr checked
    }
    if {![info exists checked]} {
        error "no match output of the last search was saved"
    }
    return $errors
}

if {[info exists argv0] && [file tail $argv0] eq "energy.tcl"} {
    if {[catch {
        lassign $argv expect waves
        if {$waves eq ""} { set waves [file join [wave::run_dir] energy.txt] }
        set vdd [wave::vdd]
        set wave [wave::load $waves]
        set runs [energy::search_runs $expect]
        if {[llength $runs] < 2} {
            error "$expect: [llength $runs] run of searches, not one with X cells and one without"
        }
        lassign [lindex $runs 0 end] start checks
        lassign [lindex $runs end end] start_nox checks_nox
        set with_x [energy::search_energy $wave vmacro $start $vdd]
        set without_x [energy::search_energy $wave vmacro $start_nox $vdd]
        wave::figure e_search_pj [expr {$with_x * 1e12}]
        wave::figure e_search_nox_pj [expr {$without_x * 1e12}]
        wave::figure e_x_cells_pj [expr {($with_x - $without_x) * 1e12}]
        wave::figure search_errors [expr {[energy::search_errors $wave $checks $vdd] + [energy::search_errors $wave $checks_nox $vdd]}] %d
    } message]} {
        puts stderr "energy: $message"
        exit 1
    }
}
