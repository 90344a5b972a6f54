#!/usr/bin/env tclsh
# tclsh meas/timing.tcl [WAVES]: edges of the cycle from CLK rise, with their slack at the corner
source [file join [file dirname [info script]] wave.tcl]

namespace eval timing {}

# bounds in ns, by kind (max: latest time or longest length, min: earliest or shortest)
# and by corner; a dash is no bound at that corner
set timing::bounds {
    wl_low            max  0.2   0.5   0.15
    guard             max  0.5   1.1   -
    guard_gap         min  0.3   0.3   0.3
    compare           max  0.9   2.0   -
    precharge         min  0.5   0.5   0.5
    compare_length    min  1.1   2.4   0.7
    sae_evaluate      min  1.9   -     -
    match_settled     max  9.5   9.5   9.5
    sae_width         min  -     0.45  -
    hold              max  4.0   -     -
    release           max  10.0  10.0  10.0
    rl                max  1.0   2.2   -
    rdlat_rl          min  1.9   3.8   -
    writeback_rl      min  0     0     0
    writeback_length  min  -     3.5   -
    preng_rl          min  0     0     0
    prechn_evalg      min  0     0     0
    sel_margin        min  0     0     0
    pin_setup         max  0.5   0.5   0.5
    pin_hold          max  0.3   0.3   0.3
}

# SAE to MATCH settled at ss, and the margins of the read latch over the read time
set timing::sense_settle 0.45
set timing::read_margin {tt 0.8 ss 0.8 ff 0.3 sf 0.3 fs 0.3}

set timing::outputs {blpre srchen wren ref rdlat preng evalg prechn sae wlen rlen}

# sf and fs take the ss bound of a latest time and the ff bound of an earliest one
proc timing::bound {name corner} {
    set process [string range $corner 0 1]
    foreach {row kind tt ss ff} $timing::bounds {
        if {$row ne $name} continue
        switch -- $process {
            tt { set value $tt }
            ss { set value $ss }
            ff { set value $ff }
            sf - fs { set value [expr {$kind eq "max" ? $ss : $ff}] }
            default { error "corner '$corner' is not tt, ss, ff, sf or fs" }
        }
        return [list $kind $value]
    }
    error "no bound named $name"
}

proc timing::op {wave t vdd} {
    foreach pin {srch wr rd} {
        set level [wave::logic [wave::at $wave v($pin) $t] $vdd]
        if {$level eq "?"} {
            error "[dict get $wave path]: $pin undecided at the clock edge [format %.3f [expr {$t * 1e9}]] ns"
        }
        set $pin $level
    }
    if {$srch && ($wr || $rd)} {
        error "[dict get $wave path]: search requested with read or write at [format %.3f [expr {$t * 1e9}]] ns"
    }
    if {$srch} { return S }
    if {$wr && $rd} { return F }
    if {$wr} { return W }
    if {$rd} { return R }
    return N
}

proc timing::edge {wave name direction from until half} {
    set at [wave::cross $wave v($name) $half $direction $from]
    if {$at eq "" || $at > $until} {
        error "[dict get $wave path]: $name does not [expr {$direction eq "rise" ? "rise" : "fall"}] between [format %.3f [expr {$from * 1e9}]] and [format %.3f [expr {$until * 1e9}]] ns"
    }
    return $at
}

# first crossing either way
proc timing::toggle {wave name from until half} {
    set times {}
    foreach direction {rise fall} {
        set at [wave::cross $wave v($name) $half $direction $from]
        if {$at ne "" && $at <= $until} { lappend times $at }
    }
    if {[llength $times] == 0} { return {} }
    return [wave::worst $times min]
}

# an enable that must stay low in this cycle
proc timing::stays_low {wave name from until half} {
    set at [wave::cross $wave v($name) $half rise $from]
    return [expr {$at eq "" || $at > $until}]
}

proc timing::add {figuresVar name value} {
    upvar $figuresVar figures
    dict lappend figures $name [expr {$value * 1e9}]
}

proc timing::measure {wave vdd corner} {
    set half [expr {$vdd / 2.0}]
    set ns 1e-9
    set stop [wave::stop $wave]
    set process [string range $corner 0 1]
    if {![dict exists $timing::read_margin $process]} {
        error "corner '$corner' is not tt, ss, ff, sf or fs"
    }
    set margin [dict get $timing::read_margin $process]
    foreach name [concat {clk srch wr rd selq} $timing::outputs] {
        wave::signal $wave v($name)
    }

    set clocks {}
    set from [wave::start $wave]
    while {[set at [wave::cross $wave v(clk) $half rise $from]] ne ""} {
        lappend clocks $at
        set from [expr {$at + $ns}]
    }
    if {[llength $clocks] < 3} {
        error "[dict get $wave path]: fewer than three clock edges"
    }
    set ops {}
    foreach t $clocks { lappend ops [timing::op $wave $t $vdd] }

    set figures [dict create]
    set errors 0
    set writeback_start {}

    # the first cycle only sets the latches
    for {set k 1} {$k < [llength $clocks]} {incr k} {
        set t0 [lindex $clocks $k]
        set t1 [expr {$k + 1 < [llength $clocks] ? [lindex $clocks $k+1] : $stop}]
        set op [lindex $ops $k]
        set previous [lindex $ops $k-1]
        set early [expr {$t0 - 0.5 * $ns}]
        set late [expr {$t0 + 2.0 * $ns}]

        # previous word closed before the new select
        if {$previous in {W F}} {
            set wlen_fall [timing::edge $wave wlen fall $early $late $half]
            set wren_fall [timing::edge $wave wren fall $early $late $half]
            set wl_low [expr {max($wlen_fall, $wren_fall)}]
            timing::add figures wlen_fall [expr {$wlen_fall - $t0}]
            timing::add figures wren_fall [expr {$wren_fall - $t0}]
            timing::add figures wl_low [expr {$wl_low - $t0}]
            set select [timing::toggle $wave selq $t0 $late $half]
            if {$select eq ""} {
                error "[dict get $wave path]: the reference register does not switch after [format %.3f [expr {$t0 * 1e9}]] ns"
            }
            timing::add figures sel_margin [expr {$select - $wl_low}]
        }
        if {$previous eq "F"} {
            timing::add figures writeback_length [expr {$wlen_fall - $writeback_start}]
        }

        # line drive after the guard
        if {$op eq "W"} {
            set guard [timing::edge $wave wren rise $t0 $t1 $half]
        } else {
            set guard [timing::edge $wave blpre rise $t0 $t1 $half]
        }
        timing::add figures guard [expr {$guard - $t0}]
        if {$previous in {W F}} {
            timing::add figures guard_gap [expr {$guard - $wl_low}]
        }

        if {$op eq "N"} {
            set quiet {srchen evalg sae rlen rdlat wlen wren ref}
        } else {
            set preng_fall [timing::edge $wave preng fall $early $late $half]
            set prechn_fall [timing::edge $wave prechn fall $early $late $half]
            set preng_rise [timing::edge $wave preng rise $preng_fall $t1 $half]
            timing::add figures preng_fall [expr {$preng_fall - $t0}]
            timing::add figures prechn_fall [expr {$prechn_fall - $t0}]
        }

        switch -- $op {
            S {
                set srchen_rise [timing::edge $wave srchen rise $t0 $t1 $half]
                set blpre_fall [timing::edge $wave blpre fall $guard $t1 $half]
                set compare [expr {max($srchen_rise, $preng_rise, $blpre_fall)}]
                set evalg_rise [timing::edge $wave evalg rise $srchen_rise $t1 $half]
                set prechn_rise [timing::edge $wave prechn rise $prechn_fall $t1 $half]
                set sae_rise [timing::edge $wave sae rise $evalg_rise $t1 $half]
                set sae_fall [timing::edge $wave sae fall $sae_rise $t1 $half]
                set release [expr {max([timing::edge $wave srchen fall $srchen_rise $t1 $half],
                                       [timing::edge $wave evalg fall $evalg_rise $t1 $half],
                                       $sae_fall,
                                       [timing::edge $wave blpre rise $blpre_fall $t1 $half])}]
                timing::add figures blpre_fall [expr {$blpre_fall - $t0}]
                timing::add figures compare [expr {$compare - $t0}]
                timing::add figures precharge [expr {$preng_rise - $preng_fall}]
                timing::add figures line_precharge [expr {$blpre_fall - $guard}]
                timing::add figures evaluate [expr {$evalg_rise - $t0}]
                timing::add figures compare_length [expr {$evalg_rise - $srchen_rise}]
                timing::add figures prechn_evalg [expr {$evalg_rise - $prechn_rise}]
                timing::add figures sae [expr {$sae_rise - $t0}]
                timing::add figures sae_evaluate [expr {$sae_rise - $evalg_rise}]
                timing::add figures ml_fall_allowed [expr {$sae_rise - $evalg_rise - 0.3 * $ns}]
                timing::add figures match_settled [expr {$sae_rise - $t0 + $timing::sense_settle * $ns}]
                timing::add figures sae_width [expr {$sae_fall - $sae_rise}]
                timing::add figures release [expr {$release - $t0}]
                timing::add figures hold [expr {$release - $srchen_rise}]
                set quiet {rlen rdlat ref}
            }
            R - F {
                set rlen_rise [timing::edge $wave rlen rise $t0 $t1 $half]
                set rlen_fall [timing::edge $wave rlen fall $rlen_rise $t1 $half]
                set rdlat_rise [timing::edge $wave rdlat rise $t0 $t1 $half]
                set rdlat_fall [timing::edge $wave rdlat fall $rdlat_rise $t1 $half]
                timing::add figures rl [expr {$rlen_rise - $t0}]
                timing::add figures rlen_fall [expr {$rlen_fall - $t0}]
                timing::add figures rdlat [expr {$rdlat_fall - $t0}]
                timing::add figures rdlat_rl [expr {$rdlat_fall - $rlen_rise}]
                timing::add figures read_allowed [expr {$rdlat_fall - $rlen_rise - $margin * $ns}]
                timing::add figures preng_rl [expr {$rlen_rise - $preng_rise}]
                set quiet {srchen evalg sae}
                if {$op eq "F"} {
                    set writeback_start [timing::edge $wave wlen rise $rlen_fall $t1 $half]
                    timing::add figures writeback [expr {$writeback_start - $t0}]
                    timing::add figures writeback_rl [expr {$writeback_start - $rlen_fall}]
                } else {
                    lappend quiet wlen wren ref
                }
            }
            W {
                timing::add figures write_wl [expr {[timing::edge $wave wlen rise $t0 $t1 $half] - $t0}]
                set quiet {srchen evalg sae rlen rdlat ref}
            }
        }

        # the previous cycle's enables are down by 1 ns at every corner
        foreach name $quiet {
            if {![timing::stays_low $wave $name [expr {$t0 + 1.0 * $ns}] $t1 $half]} {
                puts "cycle $k ($op after $previous): $name rises"
                incr errors
            }
        }

        # request pins against their setup and hold
        foreach pin {srch wr rd} {
            set before [timing::toggle $wave $pin [expr {$t0 - 1.0 * $ns}] $t0 $half]
            if {$before ne ""} { timing::add figures pin_setup [expr {$t0 - $before}] }
            set after [timing::toggle $wave $pin $t0 [expr {$t0 + 1.0 * $ns}] $half]
            if {$after ne ""} { timing::add figures pin_hold [expr {$after - $t0}] }
        }
    }
    dict set figures errors $errors
    return $figures
}

# worst value of each edge, then its slack where the corner has a bound
proc timing::report {figures corner} {
    set lines {}
    set kinds {
        wlen_fall max wren_fall max preng_fall max prechn_fall max blpre_fall max
        line_precharge min evaluate max sae max ml_fall_allowed min rlen_fall max
        rdlat max read_allowed min writeback max write_wl max
    }
    foreach {name kind tt ss ff} $timing::bounds { dict set kinds $name $kind }
    dict for {name kind} $kinds {
        if {![dict exists $figures $name]} {
            error "no cycle gave $name"
        }
        set value [wave::worst [dict get $figures $name] $kind]
        lappend lines [list t_${name}_ns $value]
        if {[catch {timing::bound $name $corner} found]} continue
        lassign $found kind limit
        if {$limit eq "-"} continue
        set slack [expr {$kind eq "max" ? $limit - $value : $value - $limit}]
        lappend lines [list slack_${name}_ns $slack]
    }
    lappend lines [list errors [dict get $figures errors]]
    return $lines
}

if {[info exists argv0] && [file tail $argv0] eq "timing.tcl"} {
    if {[catch {
        lassign $argv waves
        if {$waves eq ""} { set waves [file join [wave::run_dir] timing.txt] }
        if {![info exists ::env(SIGNOFF_CORNER)]} { error "SIGNOFF_CORNER is not set" }
        set wave [wave::load $waves]
        set figures [timing::measure $wave [wave::vdd] $::env(SIGNOFF_CORNER)]
        foreach line [timing::report $figures $::env(SIGNOFF_CORNER)] {
            lassign $line name value
            if {$name eq "errors"} {
                puts "errors = $value"
            } else {
                wave::figure $name $value %.3f
            }
        }
    } message]} {
        puts stderr "timing: $message"
        exit 1
    }
}
