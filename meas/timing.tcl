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
    dis_wl            min  0     0     0
    compare           max  0.9   2.0   -
    compare_order     min  0     0     0
    precharge         min  0.5   0.5   0.5
    compare_length    min  1.1   2.4   0.7
    sae_evaluate      min  1.9   -     -
    match_settled     max  9.5   9.5   9.5
    sae_width         min  0.45  0.45  0.45
    hold              max  4.0   -     -
    release           max  10.0  10.0  10.0
    release_order     min  0     0     0
    rl                max  1.0   2.2   -
    rdlat_rl          min  1.9   3.8   -
    rdlat_reset       min  0.1   0.1   0.1
    writeback_order   min  0     0     0
    writeback_length  min  -     3.5   -
    preng_rl          min  0     0     0
    prechn_evalg      min  0     0     0
    sel_margin        min  0.1   0.1   0.1
    pin_setup         max  0.5   0.5   0.5
    pin_hold          max  0.3   0.3   0.3
}

# figures printed without a bound, and the sense in which their worst is taken
set timing::extras {
    wlen_fall max  wben_fall max  line_precharge min  read_precharge min  discharge min
    evaluate max  release_evaluate min  sae max  sae_fall max  ml_fall_allowed min
    rdlat max  read_allowed min  writeback max  writeback_rdlat max  rdlat_low max
    dis_width min
}

# levels printed in percent of vdd, and the sense of their worst
set timing::levels {dis_peak min}

# SAE to MATCH settled, and the margins of the read latch over the read time
set timing::sense_settle 0.45
set timing::read_margin {tt 0.8 ss 0.8 ff 0.3 sf 0.3 fs 0.3}

set timing::inputs {clk srch wr rd sel0 data}
set timing::outputs {blpre dis drv hold wben wbenn rdlat pre evalg prechn sae wlen rlen}
set timing::locals {sel_q0 sel_qn0 sel_q1 sel_qn1 d_q0 d_qn0 wl0 rl0 pren0 pren15}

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

proc timing::ns {t} { return [format %.3f [expr {$t * 1e9}]] }

proc timing::level {wave name t vdd} {
    set level [wave::logic [wave::at $wave v($name) $t] $vdd]
    if {$level eq "?"} {
        error "[dict get $wave path]: $name undecided at [timing::ns $t] ns"
    }
    return $level
}

proc timing::op {wave t vdd} {
    foreach pin {srch wr rd} {
        set $pin [timing::level $wave $pin $t $vdd]
    }
    if {$srch && ($wr || $rd)} {
        error "[dict get $wave path]: search requested with read or write at [timing::ns $t] ns"
    }
    if {$srch} { return S }
    if {$wr && $rd} { return F }
    if {$wr} { return W }
    if {$rd} { return R }
    return N
}

proc timing::edge {wave name direction from until level} {
    set at [wave::cross $wave v($name) $level $direction $from]
    if {$at eq "" || $at > $until} {
        error "[dict get $wave path]: $name does not [expr {$direction eq "rise" ? "rise" : "fall"}] between [timing::ns $from] and [timing::ns $until] ns"
    }
    return $at
}

# first crossing either way
proc timing::toggle {wave name from until level} {
    set times {}
    foreach direction {rise fall} {
        set at [wave::cross $wave v($name) $level $direction $from]
        if {$at ne "" && $at <= $until} { lappend times $at }
    }
    if {[llength $times] == 0} { return {} }
    return [wave::worst $times min]
}

proc timing::quiet {wave name direction from until level} {
    set at [wave::cross $wave v($name) $level $direction $from]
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
    foreach name [concat $timing::inputs $timing::outputs $timing::locals] {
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
    set sampled_before [timing::level $wave sel0 [lindex $clocks 0] $vdd]

    # the first cycle only sets the latches
    for {set k 1} {$k < [llength $clocks]} {incr k} {
        set t0 [lindex $clocks $k]
        set t1 [expr {$k + 1 < [llength $clocks] ? [lindex $clocks $k+1] : $stop}]
        set op [lindex $ops $k]
        set previous [lindex $ops $k-1]
        set early [expr {$t0 - 0.5 * $ns}]
        set late [expr {$t0 + 2.0 * $ns}]
        set problems {}

        # the previous write-back ends, then the registers change
        set wl_low {}
        if {$previous in {W F}} {
            set wlen_fall [timing::edge $wave wlen fall $early $late $half]
            set wben_fall [timing::edge $wave wben fall $early $late $half]
            set wl_low [expr {max($wlen_fall, $wben_fall)}]
            set rlen_fall [timing::edge $wave rlen fall $early $late $half]
            timing::add figures wlen_fall [expr {$wlen_fall - $t0}]
            timing::add figures wben_fall [expr {$wben_fall - $t0}]
            timing::add figures wl_low [expr {$wl_low - $t0}]
            if {$writeback_start ne ""} {
                timing::add figures writeback_length [expr {$wlen_fall - $writeback_start}]
            }
            set changes {}
            foreach name {sel_q0 sel_qn0 sel_q1 sel_qn1 d_q0 d_qn0} {
                set at [timing::toggle $wave $name $t0 $late $half]
                if {$at ne ""} { lappend changes $at }
            }
            if {[llength $changes] == 0} {
                error "[dict get $wave path]: no register output changes after [timing::ns $t0] ns"
            }
            timing::add figures sel_margin [expr {[wave::worst $changes min] - max($wl_low, $rlen_fall)}]
        }
        set writeback_start {}

        # registers hold the pins sampled at the edge
        set sampled [timing::level $wave sel0 $t0 $vdd]
        set data [timing::level $wave data $t0 $vdd]
        set check [expr {min($t0 + 2.0 * $ns, $t1)}]
        foreach {name want} [list sel_q0 $sampled sel_qn0 [expr {!$sampled}] sel_q1 [expr {!$sampled}] \
                                 sel_qn1 $sampled \
                                 d_q0 $data d_qn0 [expr {!$data}]] {
            if {[wave::logic [wave::at $wave v($name) $check] $vdd] ne $want} {
                lappend problems "$name is not $want"
            }
        }

        # guard: the first line drive
        if {$op eq "S"} {
            set guard [timing::edge $wave blpre rise $t0 $t1 $half]
        } elseif {$op ne "N"} {
            set guard [timing::edge $wave dis rise $t0 $t1 $half]
            set dis_start [timing::edge $wave dis rise $t0 $t1 [expr {0.1 * $vdd}]]
            set dis_fall [timing::edge $wave dis fall $guard $t1 $half]
            timing::add figures discharge [expr {$dis_fall - $guard}]

            # a runt that never reaches the rail has no width there
            set rail [expr {0.9 * $vdd}]
            set dis_high [wave::cross $wave v(dis) $rail rise $guard]
            set dis_width 0
            if {$dis_high ne "" && $dis_high < $dis_fall} {
                set dis_width [expr {[timing::edge $wave dis fall $dis_high $dis_fall $rail] - $dis_high}]
            }
            timing::add figures dis_width $dis_width
            dict lappend figures dis_peak [expr {100.0 * [wave::peak $wave v(dis) $guard $dis_fall] / $vdd}]
            if {$previous in {W F} && $sampled_before} {
                set wl_off [timing::edge $wave wl0 fall $early $late 0.3]
                timing::add figures dis_wl [expr {$dis_start - $wl_off}]
            }
            set rdlat_low [timing::edge $wave rdlat fall $t0 $t1 $half]
            timing::add figures rdlat_low [expr {$rdlat_low - $t0}]
            if {$wl_low ne ""} {
                timing::add figures rdlat_reset [expr {$rdlat_low - $wl_low}]
            }
        }
        if {$op ne "N"} {
            timing::add figures guard [expr {$guard - $t0}]
            if {$wl_low ne ""} {
                timing::add figures guard_gap [expr {$guard - $wl_low}]
            }
        }

        switch -- $op {
            S {
                set blpre_fall [timing::edge $wave blpre fall $guard $t1 $half]
                set pre_fall [timing::edge $wave pre fall $t0 $t1 $half]
                set pre_rise [wave::last $wave v(pre) $half rise [expr {$t0 - 10 * $ns}] $pre_fall]
                if {$pre_rise eq ""} { set pre_rise [wave::start $wave] }
                set drv_rise [timing::edge $wave drv rise $t0 $t1 $half]
                set hold_rise [timing::edge $wave hold rise $t0 $t1 $half]
                set pren_rise {}
                foreach name {pren0 pren15} {
                    set at [wave::cross $wave v($name) $half rise $t0]
                    if {$at eq "" || $at > $t1} {
                        set at [wave::last $wave v($name) $half rise [expr {$t0 - 10 * $ns}] $t0]
                    }
                    if {$at eq ""} {
                        error "[dict get $wave path]: $name never rises near [timing::ns $t0] ns"
                    }
                    lappend pren_rise $at
                }
                set pren_rise [wave::worst $pren_rise max]
                set compare [expr {max($drv_rise, $hold_rise)}]
                set prechn_rise [timing::edge $wave prechn rise $compare $t1 $half]
                set evalg_rise [timing::edge $wave evalg rise $compare $t1 $half]
                set evalg_fall [timing::edge $wave evalg fall $evalg_rise $t1 $half]
                set drv_fall [timing::edge $wave drv fall $compare $t1 $half]
                set hold_fall [timing::edge $wave hold fall $compare $t1 $half]
                set sae_fall [timing::edge $wave sae fall $t0 $t1 $half]
                set sae_rise [timing::edge $wave sae rise $sae_fall $t1 $half]
                set sae_high [timing::edge $wave sae rise $sae_fall $t1 [expr {0.95 * $vdd}]]
                set sae_low [wave::cross $wave v(sae) [expr {0.95 * $vdd}] fall $sae_high]
                if {$sae_low eq ""} { set sae_low $stop }
                set release [expr {max($evalg_fall, $drv_fall, $hold_fall)}]
                timing::add figures compare [expr {$compare - $t0}]
                timing::add figures compare_order [expr {min($drv_rise, $hold_rise) - max($blpre_fall, $pren_rise)}]
                timing::add figures precharge [expr {$pre_fall - $pre_rise}]
                timing::add figures line_precharge [expr {$blpre_fall - $guard}]
                timing::add figures evaluate [expr {$evalg_rise - $t0}]
                timing::add figures compare_length [expr {$evalg_rise - $compare}]
                timing::add figures prechn_evalg [expr {$evalg_rise - $prechn_rise}]
                timing::add figures sae_fall [expr {$sae_fall - $evalg_rise}]
                timing::add figures sae [expr {$sae_rise - $t0}]
                timing::add figures sae_evaluate [expr {$sae_rise - $evalg_rise}]
                timing::add figures ml_fall_allowed [expr {$sae_rise - $evalg_rise - 0.3 * $ns}]
                timing::add figures match_settled [expr {$sae_rise - $t0 + $timing::sense_settle * $ns}]
                timing::add figures sae_width [expr {$sae_low - $sae_high}]
                timing::add figures release_evaluate [expr {$evalg_fall - $evalg_rise}]
                timing::add figures release [expr {$release - $t0}]
                timing::add figures release_order [expr {min($drv_fall, $hold_fall) - $evalg_fall}]
                timing::add figures hold [expr {$release - $compare}]
                set quiet {dis rise rlen rise wlen rise wben rise rdlat fall}
            }
            R - F - W {
                set blpre_up [timing::edge $wave blpre rise $dis_fall $t1 $half]
                set blpre_fall [timing::edge $wave blpre fall $blpre_up $t1 $half]
                set rdlat_rise [timing::edge $wave rdlat rise $rdlat_low $t1 $half]
                timing::add figures read_precharge [expr {$blpre_fall - $blpre_up}]
                timing::add figures rdlat [expr {$rdlat_rise - $t0}]
                if {$op eq "W"} {
                    set line_edge $blpre_fall
                    set quiet {evalg rise sae fall}
                    if {![timing::quiet $wave rlen rise $t0 $rdlat_rise $half]} {
                        lappend problems "rlen rises before the write-back"
                    }
                    # the line of a code bit 0 is held while the other is driven
                    if {[timing::quiet $wave hold rise $blpre_fall $rdlat_rise $half]} {
                        lappend problems "hold does not rise in the drive phase"
                    }
                } else {
                    set line_edge [timing::edge $wave rl0 rise $t0 $t1 $half]
                    set pren_rise [wave::last $wave v(pren0) $half rise [expr {$t0 - 10 * $ns}] $line_edge]
                    if {$pren_rise eq ""} {
                        error "[dict get $wave path]: pren0 never rises before rl0 at [timing::ns $line_edge] ns"
                    }
                    timing::add figures rl [expr {$line_edge - $t0}]
                    timing::add figures preng_rl [expr {$line_edge - $pren_rise}]
                    set quiet {drv rise hold rise evalg rise sae fall}
                }
                timing::add figures rdlat_rl [expr {$rdlat_rise - $line_edge}]
                timing::add figures read_allowed [expr {$rdlat_rise - $line_edge - $margin * $ns}]
                if {$op eq "R"} {
                    lappend quiet wlen rise wben rise prechn rise
                } else {
                    set writeback_start [timing::edge $wave wlen rise $rdlat_rise $t1 $half]
                    timing::add figures writeback [expr {$writeback_start - $t0}]
                    timing::add figures writeback_rdlat [expr {$writeback_start - $rdlat_rise}]
                    if {$op eq "W"} {
                        set rl_rise [timing::edge $wave rl0 rise $rdlat_rise $t1 $half]
                        timing::add figures writeback_order [expr {$writeback_start - $rl_rise}]
                    }
                }
            }
            N {
                set quiet {dis rise blpre rise drv rise hold rise evalg rise rlen rise wlen rise
                           wben rise rdlat fall sae fall}
            }
        }

        # the previous cycle's enables are settled by 1 ns at every corner
        foreach {name direction} $quiet {
            if {![timing::quiet $wave $name $direction [expr {$t0 + 1.0 * $ns}] $t1 $half]} {
                lappend problems "$name [expr {$direction eq "rise" ? "rises" : "falls"}]"
            }
        }
        foreach problem $problems {
            puts "cycle $k ($op after $previous): $problem"
            incr errors
        }
        set sampled_before $sampled

        # request pins against their setup and hold
        foreach pin {srch wr rd sel0 data} {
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
    set kinds $timing::extras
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
    foreach {name kind} $timing::levels {
        if {![dict exists $figures $name]} {
            error "no cycle gave $name"
        }
        lappend lines [list ${name}_pct [wave::worst [dict get $figures $name] $kind]]
    }

    # the discharge must not depend on the request before it
    set peaks [dict get $figures dis_peak]
    lappend lines [list dis_peak_spread_pct [expr {[wave::worst $peaks max] - [wave::worst $peaks min]}]]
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
