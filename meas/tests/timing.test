package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. timing.tcl]

set dir [makeDirectory timing]

# digital waveforms from edge lists: each edge is a 20 ps ramp through the given time (ns)
proc make_waves {path edges {stop 70}} {
    set names [lsort [dict keys $edges]]
    set times {0}
    dict for {name list} $edges {
        foreach {t level} [lrange $list 1 end] {
            lappend times [format %.4f [expr {$t - 0.01}]] [format %.4f [expr {$t + 0.01}]]
        }
    }
    lappend times $stop
    set times [lsort -real -unique $times]
    set channel [open $path w]
    puts $channel " time [join [lmap name $names {string cat v( $name )}] { }]"
    foreach t $times {
        set row [list [format %.6e [expr {$t * 1e-9}]]]
        foreach name $names {
            set list [dict get $edges $name]
            set level [lindex $list 0]
            set value [expr {1.8 * $level}]
            foreach {at next} [lrange $list 1 end] {
                if {$t >= $at + 0.01} {
                    set level $next
                    set value [expr {1.8 * $level}]
                } elseif {$t > $at - 0.01} {
                    set value [expr {1.8 * ($level + ($next - $level) * ($t - $at + 0.01) / 0.02)}]
                    break
                } else {
                    break
                }
            }
            lappend row [format %.6f $value]
        }
        puts $channel " [join $row { }]"
    }
    close $channel
    return $path
}

# clock at 10, 20 ... 60 ns; cycles N W S F R N; the read cycles' capture times are given
proc cycle_edges {{capture_refresh 3.3} {capture_read 3.2}} {
    set r $capture_refresh
    set d $capture_read
    set edges [dict create \
        clk    {0 10 1 15 0 20 1 25 0 30 1 35 0 40 1 45 0 50 1 55 0 60 1 65 0} \
        srch   {0 29.6 1 30.25 0} \
        wr     {0 19.6 1 20.25 0 39.6 1 40.25 0} \
        rd     {0 39.6 1 40.25 0 49.6 1 50.3 0} \
        selq   {0 10.3 1 20.3 0 30.3 1 40.3 0 50.3 1 60.3 0} \
        preng  {1 10.1 0 10.9 1 20.1 0 20.9 1 30.1 0 30.9 1 40.1 0 40.9 1 50.1 0 50.9 1 60.1 0 60.9 1} \
        prechn {1 10.1 0 12 1 20.1 0 22 1 30.1 0 32 1 40.1 0 42 1 50.1 0 52 1 60.1 0 62 1} \
        blpre  {1 10.25 0 10.5 1 20.25 0 30.52 1 30.9 0 34.9 1 40.25 0 40.48 1 41 0
                50.55 1 51 0 [expr {50 + $d + 0.1}] 1 60.25 0 60.5 1} \
        wren   {0 20.45 1 30.12 0 [expr {40 + $r + 0.1}] 1 50.18 0} \
        ref    {0 [expr {40 + $r + 0.1}] 1 50.3 0} \
        wlen   {0 21 1 30.15 0 43.6 1 50.2 0} \
        srchen {0 30.9 1 34.9 0} \
        evalg  {0 32 1 34.9 0} \
        sae    {0 33.9 1 34.6 0} \
        rlen   {0 41 1 [expr {40 + $r}] 0 51 1 [expr {50 + $d}] 0} \
        rdlat  {0 41 1 [expr {40 + $r}] 0 51 1 [expr {50 + $d}] 0}]
    return [dict map {name list} $edges { subst $list }]
}

proc measured {edges corner} {
    set path [make_waves [file join $::dir waves.txt] $edges]
    timing::report [timing::measure [wave::load $path] 1.8 $corner] $corner
}

proc figure {lines name} {
    foreach line $lines {
        if {[lindex $line 0] eq $name} { return [format %.3f [lindex $line 1]] }
    }
    return missing
}

test timing-1 "edges of a known cycle sequence" -body {
    set lines [measured [cycle_edges] tt_27C_1v80]
    lmap name {t_wl_low_ns t_guard_ns t_guard_gap_ns t_compare_ns t_precharge_ns t_compare_length_ns
               t_sae_evaluate_ns t_hold_ns t_rl_ns t_rdlat_rl_ns t_writeback_rl_ns
               t_writeback_length_ns t_sel_margin_ns t_preng_rl_ns t_pin_setup_ns t_pin_hold_ns errors} {
        figure $lines $name
    }
} -result {0.200 0.550 0.350 0.900 0.800 1.100 1.900 4.000 1.000 2.200 0.300 6.600 0.100 0.100 0.400 0.300 0.000}

test timing-2 "slack against the tt, ss and ff bounds" -body {
    set result {}
    foreach corner {tt_27C_1v80 ss_n40C_1v62 ff_85C_1v98} {
        set lines [measured [cycle_edges] $corner]
        lappend result [figure $lines slack_wl_low_ns] [figure $lines slack_guard_ns] \
            [figure $lines slack_compare_length_ns]
    }
    set result
} -result {0.000 -0.050 0.000 0.300 0.550 -1.300 -0.050 missing 0.400}

test timing-3 "sf takes the ss bound of a latest time and the ff bound of an earliest one" -body {
    set lines [measured [cycle_edges] sf_85C_1v62]
    list [figure $lines slack_wl_low_ns] [figure $lines slack_compare_length_ns] \
        [figure $lines slack_rdlat_rl_ns] [figure $lines t_read_allowed_ns]
} -result {0.300 0.400 missing 1.900}

test timing-4 "the shorter read is the worst in either order" -body {
    list [figure [measured [cycle_edges 3.3 3.2] tt_27C_1v80] t_rdlat_rl_ns] \
         [figure [measured [cycle_edges 3.2 3.3] tt_27C_1v80] t_rdlat_rl_ns]
} -result {2.200 2.200}

test timing-5 "a search enable in a read cycle is counted" -body {
    set edges [cycle_edges]
    dict set edges srchen {0 30.9 1 34.9 0 52 1 52.5 0}
    figure [measured $edges tt_27C_1v80] errors
} -output "cycle 4 (R after F): srchen rises\n" -result 1.000

test timing-6 "a sense enable that never rises fails" -body {
    set edges [cycle_edges]
    dict set edges sae {0}
    measured $edges tt_27C_1v80
} -returnCodes error -match glob -result "*sae does not rise*"

test timing-7 "a missing output fails" -body {
    set edges [cycle_edges]
    dict unset edges rdlat
    measured $edges tt_27C_1v80
} -returnCodes error -match glob -result "*no signal v(rdlat)"

test timing-8 "an undecided request pin fails" -body {
    set edges [cycle_edges]
    dict set edges wr {0 19.6 0.5 20.25 0 39.6 1 40.25 0}
    measured $edges tt_27C_1v80
} -returnCodes error -match glob -result "*wr undecided at the clock edge*"

test timing-9 "an unknown corner fails" -body {
    measured [cycle_edges] xx_27C_1v80
} -returnCodes error -match glob -result "*is not tt, ss, ff, sf or fs"

test timing-10 "a record without a refresh fails" -body {
    set edges [cycle_edges]
    dict set edges wr {0 19.6 1 20.25 0}
    dict set edges wlen {0 21 1 30.15 0}
    dict set edges wren {0 20.45 1 30.12 0}
    dict set edges ref {0}
    measured $edges tt_27C_1v80
} -returnCodes error -match glob -result "no cycle gave *"

test timing-11 "a garbled waveform file fails" -body {
    set path [file join $dir garbled.txt]
    set channel [open $path w]
    puts $channel " time v(clk)\n 0 0\n 1e-9 x\n 2e-9 1.8"
    close $channel
    timing::measure [wave::load $path] 1.8 tt_27C_1v80
} -returnCodes error -match glob -result "*'x' is not a number"

cleanupTests
