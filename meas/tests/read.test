package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. read.tcl]

set dir [makeDirectory read]

# piecewise-linear signals in ns and V, sampled every 0.05 ns from 0 to 62 ns
proc value {points t} {
    set previous_t {}
    foreach {pt pv} $points {
        if {$t <= $pt} {
            if {$previous_t eq ""} { return $pv }
            return [expr {$previous_v + ($pv - $previous_v) * ($t - $previous_t) / ($pt - $previous_t)}]
        }
        set previous_t $pt
        set previous_v $pv
    }
    return $previous_v
}

# refresh write-back from 35 to 40 ns, read from 51.1 ns (50 % of RL), latches decide at
# 54.1 ns; references at 1.10 V; BL0 falls 0.2 V/ns and BLB1 0.1 V/ns from 1.2 V, BLB0
# dips to 1.17 V, the write-back leaves BL0 at 1.78 V and BLB1 at 1.75 V
proc read_waves {name changes} {
    set signals [dict create \
        v(blpre) {0 0} \
        v(rl0) {0 0 51 0 51.2 1.8 55 1.8 55.2 0} \
        v(rdlat) {0 0 54 0 54.2 1.8} \
        v(wben) {0 0 35 0 35.1 1.8 40 1.8 40.1 0} \
        v(wl0) {0 0 35 0 35.1 1.8 40.05 1.8 40.15 0} \
        v(xcolsense0.ref) {0 1.1} \
        v(xcolsense1.ref) {0 1.1} \
        v(bl0) {0 1.2 35 1.2 35.5 1.78 40.2 1.78 41 1.2 51.1 1.2 54.1 0.6} \
        v(blb0) {0 1.2 51.1 1.2 53 1.17 54.1 1.2} \
        v(bl1) {0 1.2} \
        v(blb1) {0 1.2 35 1.2 35.5 1.75 40.2 1.75 41 1.2 51.1 1.2 54.1 0.9} \
        v(q1_0) {0 0 54.2 0 54.3 1.8} \
        v(q0_0) {0 0} \
        v(q1_1) {0 0} \
        v(q0_1) {0 0 54.2 0 54.3 1.8} \
        v(xrow0.xpair0_sb1_0) {0 0 51 0.82} \
        v(xrow0.xpair0_sb0_1) {0 0 51 0.8} \
        v(xrow0.xpair0_sb0_0) {0 0.03} \
        v(xrow0.xpair0_sb1_1) {0 0.06}]
    set signals [dict merge $signals $changes]
    set path [file join $::dir $name]
    set channel [open $path w]
    puts $channel " time [dict keys $signals]"
    for {set i 0} {$i <= 1240} {incr i} {
        set t [expr {$i * 0.05}]
        set row [format %.6e [expr {$t * 1e-9}]]
        dict for {signal points} $signals { append row " " [format %.6f [value $points $t]] }
        puts $channel $row
    }
    close $channel
    return $path
}

proc measure {name {changes {}}} {
    read_meas::measure [wave::load [read_waves $name $changes]] 1.8 0.04 0.02
}

proc ns {result key} { format %.3f [expr {[dict get $result $key] * 1e9}] }
proc mv {result key} { format %.1f [expr {[dict get $result $key] * 1e3}] }

test read-1 "read time of the slower line to its reference less the offset" -body {
    ns [measure slow.txt] t_read
} -result 1.400

test read-2 "the same worst read time with the slopes in the other columns" -body {
    ns [measure swapped.txt {v(bl0) {0 1.2 51.1 1.2 54.1 0.9} v(blb1) {0 1.2 51.1 1.2 54.1 0.6}}] t_read
} -result 1.400

test read-3 "a larger offset gives a later read" -body {
    set result [read_meas::measure [wave::load [read_waves larger.txt {}]] 1.8 0.08 0.02]
    ns $result t_read
} -result 1.800

test read-4 "opposite line margin above the reference plus the rise offset, the lower line" -body {
    mv [measure margin.txt] margin
} -result 50.0

test read-5 "the same margin with the dip on the other column" -body {
    mv [measure dip.txt {v(blb0) {0 1.2} v(bl1) {0 1.2 51.1 1.2 53 1.17 54.1 1.2}}] margin
} -result 50.0

test read-6 "decision level and latch delay" -body {
    set result [measure level.txt]
    list [format %.3f [dict get $result trip]] [ns $result t_decide]
} -result {1.060 3.000}

test read-7 "correct latches give no error, a wrong one counts" -body {
    list [dict get [measure right.txt] errors] [dict get [measure wrong.txt {v(q0_1) {0 0}}] errors]
} -result {0 1}

test read-8 "stored levels and the write-back drop, each the worst of two" -body {
    set result [measure levels.txt]
    list [format %.2f [dict get $result high]] [mv $result low] [mv $result drop]
} -result {0.80 60.0 50.0}

test read-9 "a line that stays above the level until the decision fails" -body {
    measure late.txt {v(blb1) {0 1.2 51.1 1.2 54.1 1.1 60 0.6}}
} -returnCodes error -match glob -result "*v(blb1) does not reach its reference less 40 mV*"

test read-9b "lines are judged from the end of a line precharge that overlaps RL" -body {
    set result [measure overlap.txt {
        v(blpre) {0 0 50.5 0 50.6 1.8 51.5 1.8 51.6 0}
        v(bl0) {0 1.2 35 1.2 35.5 1.78 40.2 1.78 41 1.2 50 1.2 50.5 0 51.3 1.2 54.1 0.6}
        v(blb0) {0 1.2 50 1.2 50.5 0 51.3 1.2 53 1.17 54.1 1.2}}]
    list [ns $result t_read] [mv $result margin]
} -result {1.400 50.0}

test read-9c "a line already below the level when the precharge ends is read there" -body {
    set result [measure early.txt {
        v(blpre) {0 0 50.5 0 50.6 1.8 51.5 1.8 51.6 0}
        v(bl0) {0 1.2 35 1.2 35.5 1.78 40.2 1.78 41 1.2 50 1.2 50.5 0 51.3 1.2 51.5 1.0 54.1 0.6}
        v(blb1) {0 1.2 35 1.2 35.5 1.75 40.2 1.75 41 1.2 50 1.2 50.5 0 51.3 1.2 51.5 1.0 54.1 0.9}}]
    ns $result t_read
} -result 0.490

test read-9d "a line below the level at the precharge end that rises back above it fails" -body {
    measure back.txt {
        v(blpre) {0 0 50.5 0 50.6 1.8 51.5 1.8 51.6 0}
        v(bl0) {0 1.2 35 1.2 35.5 1.78 40.2 1.78 41 1.2 50 1.2 50.5 0 51.3 1.2 51.5 1.0 53 1.2 54.1 1.2}}
} -returnCodes error -match glob -result "*v(bl0) does not reach its reference less 40 mV*"

test read-10 "no read in the read cycle fails" -body {
    measure noread.txt {v(rl0) {0 0}}
} -returnCodes error -match glob -result "*v(rl0) never rises*"

test read-11 "the offset bound comes from the colsense_offset row" -body {
    set path [file join $dir limits.toml]
    set channel [open $path w]
    puts $channel "\[\[spec\]\]\nname = \"read_time\"\nmax = 3.0\n\n\[\[spec\]\]\nname = \"colsense_offset\"\nfigure = \"colsense.offset_mv\"\nmax = 35\n\n\[\[spec\]\]\nname = \"colsense_offset_rise\"\nmax = 45\n"
    close $channel
    list [format %.3f [read_meas::offset $path]] [format %.3f [read_meas::offset $path colsense_offset_rise]]
} -result {0.035 0.045}

test read-12 "a configuration without the row fails" -body {
    set path [file join $dir norow.toml]
    set channel [open $path w]
    puts $channel "\[\[spec\]\]\nname = \"read_time\"\nmax = 3.0\n"
    close $channel
    read_meas::offset $path
} -returnCodes error -match glob -result "*no colsense_offset row*"

test read-13 "a missing waveform fails" -body {
    wave::load [file join $dir absent.txt]
} -returnCodes error -match glob -result "*no waveform file"

test read-14 "a missing reference fails" -body {
    set wave [wave::load [read_waves noref.txt {}]]
    dict unset wave signal v(xcolsense1.ref)
    read_meas::measure $wave 1.8 0.04 0.02
} -returnCodes error -match glob -result "*no signal v(xcolsense1.ref)"

cleanupTests
