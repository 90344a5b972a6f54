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

# clock at 10, 20 ... 60 ns; cycles N W S F R N; the read lines of the refresh and the read
# rise at the given times
proc cycle_edges {{rl_refresh 40.95} {rl_read 51.0}} {
    set f $rl_refresh
    set r $rl_read
    set edges [dict create \
        clk     {0 10 1 15 0 20 1 25 0 30 1 35 0 40 1 45 0 50 1 55 0 60 1 65 0} \
        srch    {0 29.6 1 30.25 0} \
        wr      {0 19.6 1 20.25 0 39.6 1 40.25 0} \
        rd      {0 39.6 1 40.25 0 49.6 1 50.28 0} \
        sel0    {0 19.6 1 20.25 0 39.6 1 40.25 0 49.6 1 50.25 0} \
        data    {0 29.6 1 30.25 0 49.6 1 50.25 0} \
        sel_q0  {0 20.4 1 30.4 0 40.4 1 60.4 0} \
        sel_qn0 {1 20.4 0 30.4 1 40.4 0 60.4 1} \
        sel_q1  {1 20.4 0 30.4 1 40.4 0 60.4 1} \
        sel_qn1 {0 20.4 1 30.4 0 40.4 1 60.4 0} \
        d_q0    {0 30.4 1 40.4 0 50.35 1 60.4 0} \
        d_qn0   {1 30.4 0 40.4 1 50.35 0 60.4 1} \
        dis     {0 20.4 1 20.6 0 40.42 1 40.6 0 50.45 1 50.65 0} \
        blpre   {0 20.65 1 20.9 0 30.45 1 30.75 0 40.66 1 [expr {$f - 0.01}] 0 50.7 1 $r 0} \
        pre     {0 20.4 1 23.3 0 30.2 1 30.75 0 40.66 1 43.25 0 50.7 1 53.2 0} \
        pren0   {1 20.42 0 23.32 1 30.22 0 30.78 1 40.67 0 [expr {$f - 0.12}] 1
                 50.71 0 [expr {$r - 0.1}] 1} \
        pren15  {1 20.42 0 23.32 1 30.22 0 30.8 1 40.67 0 43.27 1 50.71 0 53.22 1} \
        drv     {0 20.9 1 23.1 0 30.85 1 32.75 0} \
        hold    {0 20.92 1 23.08 0 30.83 1 32.72 0} \
        prechn  {1 30.3 0 31.9 1} \
        evalg   {0 32.0 1 32.7 0} \
        sae     {1 31.95 0 34.0 1} \
        rdlat   {1 20.3 0 23.0 1 40.3 0 42.95 1 50.3 0 53.0 1} \
        rlen    {0 23.25 1 30.05 0 [expr {$f - 0.05}] 1 50.05 0 [expr {$r - 0.05}] 1 53.15 0} \
        rl0     {0 23.3 1 30.1 0 $f 1 50.1 0 $r 1 53.2 0} \
        wlen    {0 23.4 1 30.1 0 43.3 1 50.12 0} \
        wl0     {0 23.42 1 30.1 0 43.32 1 50.13 0} \
        wben    {0 23.45 1 30.13 0 43.35 1 50.14 0} \
        wbenn   {1 23.45 0 30.13 1 43.35 0 50.14 1}]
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
    lmap name {t_wl_low_ns t_guard_ns t_guard_gap_ns t_dis_wl_ns t_compare_ns t_compare_order_ns
               t_precharge_ns t_compare_length_ns t_sae_evaluate_ns t_match_settled_ns
               t_sae_width_ns t_hold_ns t_release_ns t_release_order_ns t_rl_ns t_rdlat_rl_ns
               t_rdlat_reset_ns t_writeback_order_ns t_writeback_length_ns t_preng_rl_ns
               t_prechn_evalg_ns t_sel_margin_ns t_pin_setup_ns t_pin_hold_ns errors} {
        figure $lines $name
    }
} -result [list 0.140 0.450 0.310 0.305 0.850 0.030 0.550 1.150 2.000 4.450 35.991 1.900 2.750 \
    0.020 1.000 2.000 0.160 0.100 6.700 0.100 0.100 0.210 0.400 0.280 0.000]

test timing-2 "figures printed without a bound" -body {
    set lines [measured [cycle_edges] tt_27C_1v80]
    lmap name {t_wlen_fall_ns t_wben_fall_ns t_line_precharge_ns t_read_precharge_ns
               t_discharge_ns t_evaluate_ns t_release_evaluate_ns t_sae_ns t_sae_fall_ns
               t_ml_fall_allowed_ns t_rdlat_ns t_read_allowed_ns t_writeback_ns
               t_writeback_rdlat_ns t_rdlat_low_ns} {
        figure $lines $name
    }
} -result {0.120 0.140 0.300 0.250 0.180 2.000 0.700 4.000 -0.050 1.700 3.000 1.200 3.400 0.400 0.300}

test timing-3 "slack against the tt, ss and ff bounds" -body {
    set result {}
    foreach corner {tt_27C_1v80 ss_n40C_1v62 ff_85C_1v98} {
        set lines [measured [cycle_edges] $corner]
        lappend result [figure $lines slack_wl_low_ns] [figure $lines slack_guard_ns] \
            [figure $lines slack_compare_length_ns]
    }
    set result
} -result {0.060 0.050 0.050 0.360 0.650 -1.250 0.010 missing 0.450}

test timing-4 "sf takes the ss bound of a latest time and the ff bound of an earliest one" -body {
    set lines [measured [cycle_edges] sf_85C_1v62]
    list [figure $lines slack_guard_ns] [figure $lines slack_compare_length_ns] \
        [figure $lines slack_rdlat_rl_ns] [figure $lines t_read_allowed_ns]
} -result {0.650 0.450 missing 1.700}

test timing-5 "the latest read line and the shortest read are the worst in either order" -body {
    set result {}
    foreach {refresh read} {40.9 51.0 41.0 50.9} {
        set lines [measured [cycle_edges $refresh $read] tt_27C_1v80]
        lappend result [figure $lines t_rl_ns] [figure $lines t_rdlat_rl_ns]
    }
    set result
} -result {1.000 2.000 1.000 1.950}

test timing-6 "a discharge before the word line is low gives a negative margin" -body {
    set edges [cycle_edges]
    dict set edges wl0 {0 23.42 1 30.1 0 43.32 1 50.5 0}
    set lines [measured $edges tt_27C_1v80]
    list [figure $lines t_dis_wl_ns] [figure $lines slack_dis_wl_ns]
} -result {-0.065 -0.065}

test timing-7 "a drive enable in a read cycle is counted" -body {
    set edges [cycle_edges]
    dict set edges drv {0 20.9 1 23.1 0 30.85 1 32.75 0 52 1 52.5 0}
    figure [measured $edges tt_27C_1v80] errors
} -output "cycle 4 (R after F): drv rises\n" -result 1.000

test timing-8 "a read line before the write-back of a write is counted" -body {
    set edges [cycle_edges]
    dict set edges rlen {0 21.0 1 21.2 0 23.25 1 30.05 0 40.9 1 50.05 0 50.95 1 53.15 0}
    figure [measured $edges tt_27C_1v80] errors
} -output "cycle 1 (W after N): rlen rises before the write-back\n" -result 1.000

test timing-9 "a register that keeps its old value is counted" -body {
    set edges [cycle_edges]
    dict set edges sel_qn1 {0 20.4 1 30.4 0 40.4 1}
    figure [measured $edges tt_27C_1v80] errors
} -output "cycle 5 (N after R): sel_qn1 is not 0\n" -result 1.000

test timing-10 "a sense enable short of the rail fails" -body {
    set edges [cycle_edges]
    dict set edges sae {1 31.95 0 34.0 0.9}
    measured $edges tt_27C_1v80
} -returnCodes error -match glob -result "*sae does not rise*"

test timing-16 "the narrowest discharge at the rail, its lowest peak and their spread, in either order" -body {
    set result {}
    foreach dis {{0 20.4 1 20.6 0 40.42 1 40.6 0 50.45 1 50.65 0}
                 {0 20.4 1 20.6 0 40.42 1 40.62 0 50.45 0.96 50.6 0}
                 {0 20.4 0.93 20.6 0 40.42 1 40.62 0 50.45 1 50.6 0}} {
        set edges [cycle_edges]
        dict set edges dis $dis
        set lines [measured $edges tt_27C_1v80]
        lappend result [figure $lines t_dis_width_ns] [figure $lines dis_peak_pct] \
            [figure $lines dis_peak_spread_pct]
    }
    set result
} -result {0.164 100.000 0.000 0.132 96.000 4.000 0.134 93.000 7.000}

test timing-17 "a discharge that stops short of the rail has no width there" -body {
    set edges [cycle_edges]
    dict set edges dis {0 20.4 1 20.6 0 40.42 0.8 40.6 0 50.45 1 50.65 0}
    set lines [measured $edges tt_27C_1v80]
    list [figure $lines t_dis_width_ns] [figure $lines dis_peak_pct] [figure $lines t_discharge_ns]
} -result {0.000 80.000 0.175}

test timing-11 "a missing output fails" -body {
    set edges [cycle_edges]
    dict unset edges wben
    measured $edges tt_27C_1v80
} -returnCodes error -match glob -result "*no signal v(wben)"

test timing-12 "an undecided request pin fails" -body {
    set edges [cycle_edges]
    dict set edges wr {0 19.6 0.5 20.25 0 39.6 1 40.25 0}
    measured $edges tt_27C_1v80
} -returnCodes error -match glob -result "*wr undecided at 20.000 ns"

test timing-13 "a search requested with a write fails" -body {
    set edges [cycle_edges]
    dict set edges wr {0 19.6 1 20.25 0 29.6 1 30.25 0 39.6 1 40.25 0}
    measured $edges tt_27C_1v80
} -returnCodes error -match glob -result "*search requested with read or write at 30.000 ns"

test timing-14 "a record without a search fails" -body {
    set edges [cycle_edges]
    dict set edges srch {0}
    measured $edges tt_27C_1v80
} -returnCodes error -match glob -output "*cycle 2 (N after W): evalg rises*" -result "no cycle gave *"

test timing-15 "an unknown corner fails" -body {
    measured [cycle_edges] xx_27C_1v80
} -returnCodes error -match glob -result "*is not tt, ss, ff, sf or fs"

test timing-16 "a garbled waveform file fails" -body {
    set path [file join $dir garbled.txt]
    set channel [open $path w]
    puts $channel " time v(clk)\n 0 0\n 1e-9 x\n 2e-9 1.8"
    close $channel
    timing::measure [wave::load $path] 1.8 tt_27C_1v80
} -returnCodes error -match glob -result "*'x' is not a number"

cleanupTests
