#!/usr/bin/env tclsh
# tclsh meas/read.tcl [WAVES]
source [file join [file dirname [info script]] wave.tcl]

namespace eval read_meas {
    # per column: the line that falls, the one that must stay, the column reference, the
    # latched outputs and their levels, the stored high and low of word 0
    variable columns {
        {fall v(bl0) stay v(blb0) reference v(xcolsense0.ref) latched {v(q1_0) 1 v(q0_0) 0}
            high v(xrow0.xpair0_sb1_0) low v(xrow0.xpair0_sb0_0)}
        {fall v(blb1) stay v(bl1) reference v(xcolsense1.ref) latched {v(q1_1) 0 v(q0_1) 1}
            high v(xrow0.xpair0_sb0_1) low v(xrow0.xpair0_sb1_1)}
    }
    # word 0 is refreshed in the third cycle and read in the fifth, from CLK rises every 10 ns
    variable refresh_cycle 3
    variable read_cycle 5
    variable period 10e-9
    variable limits [file join [file dirname [info script]] .. signoff shel.toml]
}

# a bound of the column latch's offset, in V: the max of an own row, which holds the mean
# plus three standard deviations of its mismatch samples (colsense_offset below the
# reference, colsense_offset_rise above it)
proc read_meas::offset {path {row colsense_offset}} {
    if {![file readable $path]} {
        error "$path: no configuration"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach block [regexp -all -inline -indices {\[\[spec\]\]} $text] {
        set rest [string range $text [lindex $block 1] end]
        set next [string first "\[\[" $rest 2]
        if {$next > 0} { set rest [string range $rest 0 [expr {$next - 1}]] }
        if {[regexp "\nname\\s*=\\s*\"$row\"" $rest]
                && [regexp {\nmax\s*=\s*([0-9.eE+-]+)} $rest -> bound]} {
            return [expr {$bound * 1e-3}]
        }
    }
    error "$path: no $row row with a max"
}

# a wave with one more signal, the difference of two others
proc read_meas::with_difference {wave name a b} {
    set difference {}
    foreach x [wave::signal $wave $a] y [wave::signal $wave $b] {
        lappend difference [expr {$x - $y}]
    }
    dict set wave signal $name $difference
    return $wave
}

# lowest value of a signal from t0 to t1, both inside the record
proc read_meas::lowest {wave name t0 t1} {
    set values [list [wave::at $wave $name $t0] [wave::at $wave $name $t1]]
    foreach t [dict get $wave time] v [wave::signal $wave $name] {
        if {$t > $t0 && $t < $t1} { lappend values $v }
    }
    return [wave::worst $values min]
}

proc read_meas::measure {wave vdd offset offset_rise} {
    variable columns
    variable refresh_cycle
    variable read_cycle
    variable period

    set half [expr {$vdd / 2}]
    set read_start [expr {$read_cycle * $period}]
    # the read's own RL rise, which stays up for at least 1 ns, not a glitch at the cycle start
    set rl [wave::must_cross $wave v(rl0) $half rise $read_start]
    set drop [wave::cross $wave v(rl0) $half fall $rl]
    while {$drop ne "" && $drop < $rl + 1e-9} {
        set rl [wave::must_cross $wave v(rl0) $half rise $drop]
        set drop [wave::cross $wave v(rl0) $half fall $rl]
    }
    if {$rl > $read_start + $period} {
        error "[dict get $wave path]: the read line does not rise in the read cycle"
    }
    set decide [wave::must_cross $wave v(rdlat) $half rise $rl]

    # RL can rise while the lines are still on their precharge, so the lines are judged
    # once BLPRE is below 10 % and the reference has taken its step
    set start $rl
    set off [expr {0.1 * $vdd}]
    if {[wave::at $wave v(blpre) $rl] > $off} {
        set start [wave::must_cross $wave v(blpre) $off fall $rl]
    }
    set refresh_start [expr {$refresh_cycle * $period}]
    set writeback [wave::must_cross $wave v(wben) $half rise $refresh_start]
    set closed [wave::must_cross $wave v(wl0) $half fall $writeback]

    set reads {}
    set margins {}
    set trips {}
    set highs {}
    set lows {}
    set drops {}
    set errors 0
    foreach column $columns {
        dict with column {}

        # falling line to the reference less the offset, and the line that stays above the
        # reference plus the offset until the latch decides
        set wave [with_difference $wave fall-reference $fall $reference]
        set level [expr {-$offset}]
        set at [wave::last $wave fall-reference $level fall $start $decide]
        # a line already below that level when the precharge ends is read there
        if {$at eq "" && [wave::at $wave fall-reference $start] < $level} {
            set at $start
        }
        if {$at eq "" || [wave::last $wave fall-reference $level rise $at $decide] ne ""} {
            error "[dict get $wave path]: $fall does not reach its reference less [format %.0f [expr {$offset * 1e3}]] mV before the latch decides"
        }
        lappend reads [expr {$at - $rl}]
        lappend trips [expr {[wave::at $wave $reference $at] - $offset}]
        set wave [with_difference $wave stay-reference $stay $reference]
        lappend margins [expr {[lowest $wave stay-reference $start $decide] - $offset_rise}]

        dict for {name level} $latched {
            if {[wave::logic [wave::at $wave $name [expr {$decide + 1e-9}]] $vdd] ne $level} {
                incr errors
            }
        }

        # what the refresh left: the high line at the close of the write-back, and the
        # stored levels once the word line is shut, the high one read with the read line up
        lappend drops [expr {$vdd - [wave::at $wave $fall [expr {$closed - 50e-12}]]}]
        lappend highs [wave::at $wave $high [expr {$rl + 0.3e-9}]]
        lappend lows [wave::at $wave $low [expr {$closed + 0.5e-9}]]
    }

    return [dict create \
        t_read [wave::worst $reads max] \
        margin [wave::worst $margins min] \
        trip [wave::worst $trips min] \
        t_decide [expr {$decide - $rl}] \
        errors $errors \
        high [wave::worst $highs min] \
        low [wave::worst $lows max] \
        drop [wave::worst $drops max]]
}

proc read_meas::report {result} {
    wave::figure t_read_ns [expr {[dict get $result t_read] * 1e9}]
    wave::figure v_opposite_margin_mv [expr {[dict get $result margin] * 1e3}]
    wave::figure v_trip [dict get $result trip]
    wave::figure t_rdlat_ns [expr {[dict get $result t_decide] * 1e9}]
    wave::figure v_high [dict get $result high]
    wave::figure v_low_mv [expr {[dict get $result low] * 1e3}]
    wave::figure v_writeback_drop_mv [expr {[dict get $result drop] * 1e3}]
    wave::figure read_errors [dict get $result errors] %d
}

if {[info exists argv0] && [file tail $argv0] eq "read.tcl"} {
    if {[catch {
        lassign $argv waves
        if {$waves eq ""} { set waves [file join [wave::run_dir] read.txt] }
        set offset [read_meas::offset $read_meas::limits colsense_offset]
        set offset_rise [read_meas::offset $read_meas::limits colsense_offset_rise]
        read_meas::report [read_meas::measure [wave::load $waves] [wave::vdd] $offset $offset_rise]
    } message]} {
        puts stderr "read: $message"
        exit 1
    }
}
