package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. read.tcl]

set dir [makeDirectory read]

# piecewise-linear signals in ns and V, sampled every 0.05 ns from 0 to 64 ns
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

proc read_waves {name changes} {
    # word 0 stores 0 in column 0 and 1 in column 1; lines rest at 1.2 V, trip at 0.9 V
    set signals [dict create \
        v(bl0) {0 1.2 31 1.2 33 0.6 49 0.6 49.5 1.2 61 1.2 63 0.6 63.5 1.2} \
        v(blb0) {0 1.2} \
        v(bl1) {0 1.2} \
        v(blb1) {0 1.2 31 1.2 34 0.6 49 0.6 49.5 1.2 61 1.2 64 0.6} \
        v(rl0) {0 0 30.9 0 31.1 1.8 48.9 1.8 49.1 0 60.9 0 61.1 1.8 62.8 1.8 63 0} \
        v(wl0) {0 0 13.1 0 13.3 1.8 16.6 1.8 16.8 0} \
        v(rdlat) {0 0 30.9 0 31.1 1.8 48.9 1.8 49.1 0 60.9 0 61.1 1.8 62.8 1.8 63 0} \
        v(q1_0) {0 0 62 0 62.1 1.8} \
        v(q0_0) {0 0} \
        v(q1_1) {0 0} \
        v(q0_1) {0 0 62 0 62.1 1.8} \
        v(ramp) {0 1.8 60 0} \
        v(xtrip.s1) {0 0 29.9 0 30.1 1.8} \
        v(xword0.sb1_0) {0 0 16.9 0.75 20 0.7} \
        v(xword0.sb0_1) {0 0 16.9 0.8 20 0.7}]
    set signals [dict merge $signals $changes]
    set path [file join $::dir $name]
    set channel [open $path w]
    puts $channel " time [dict keys $signals]"
    for {set i 0} {$i <= 1280} {incr i} {
        set t [expr {$i * 0.05}]
        set row [format %.6e [expr {$t * 1e-9}]]
        dict for {signal points} $signals { append row " " [format %.6f [value $points $t]] }
        puts $channel $row
    }
    close $channel
    return $path
}

proc measure {name {changes {}}} {
    read_meas::measure [wave::load [read_waves $name $changes]] 1.8
}

proc ns {result key} { format %.3f [expr {[dict get $result $key] * 1e9}] }

test read-1 "trip from the replica ramp" -body {
    format %.3f [dict get [measure trip.txt] trip]
} -result 0.900

test read-2 "read time is the slower line, from the read-line edge to the trip" -body {
    # bl0 reaches 0.9 V at 32 ns and blb1 at 32.5 ns, both from the edge at 31 ns
    set result [measure slow.txt]
    list [ns $result t_read] [dict exists $result t_false]
} -result {1.500 0}

test read-3 "the slower line wins in either column" -body {
    set result [measure swapped.txt {
        v(bl0) {0 1.2 31 1.2 34 0.6 49 0.6 49.5 1.2 61 1.2 63 0.6 63.5 1.2}
        v(blb1) {0 1.2 31 1.2 33 0.6 49 0.6 49.5 1.2 61 1.2 64 0.6}}]
    ns $result t_read
} -result 1.500

test read-4 "false trip is the earlier opposite line, in both orders" -body {
    set one [measure false1.txt {v(blb0) {0 1.2 31 1.2 37 0.6} v(bl1) {0 1.2 31 1.2 39 0.6}}]
    set two [measure false2.txt {v(blb0) {0 1.2 31 1.2 39 0.6} v(bl1) {0 1.2 31 1.2 37 0.6}}]
    list [ns $one t_false] [ns $two t_false]
} -result {3.000 3.000}

test read-5 "without a false trip the held time is kept" -body {
    ns [measure held.txt] held
} -result 18.000

test read-6 "lines and latched trits at the capture edge" -body {
    set result [measure capture.txt]
    list [format %.3f [dict get $result v_true]] [format %.3f [dict get $result v_opposite]] \
        [ns $result t_rdlat] [dict get $result errors]
} -result {0.820 1.200 1.900 0}

test read-7 "a wrong latched bit and a swapped pair are counted" -body {
    set one [measure wrong1.txt {v(q0_0) {0 0 62 0 62.1 1.8}}]
    set two [measure wrong2.txt {v(q1_1) {0 0 62 0 62.1 1.8} v(q0_1) {0 0}}]
    list [dict get $one errors] [dict get $two errors]
} -result {1 2}

test read-8 "stored high is the lower cell, in both orders" -body {
    set one [measure high1.txt]
    set two [measure high2.txt {v(xword0.sb1_0) {0 0 16.9 0.8 20 0.7} v(xword0.sb0_1) {0 0 16.9 0.75 20 0.7}}]
    list [format %.3f [dict get $one v_high]] [format %.3f [dict get $two v_high]]
} -result {0.750 0.750}

test read-9 "a rising line is no read" -body {
    measure rising.txt {v(bl0) {0 0.6 31 0.6 33 1.2}}
} -returnCodes error -match glob -result "*v(bl0) does not reach the trip*"

test read-10 "a line that crosses only after the read line falls fails" -body {
    measure late.txt {v(bl0) {0 1.2 48.5 1.2 50.5 0.6}}
} -returnCodes error -match glob -result "*v(bl0) does not reach the trip*"

test read-11 "a missing signal fails" -body {
    set path [read_waves missing.txt {}]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {v(rdlat) v(other)} $text]
    close $channel
    read_meas::measure [wave::load $path] 1.8
} -returnCodes error -match glob -result "*no signal v(rdlat)"

test read-12 "one read instead of two fails" -body {
    measure oneread.txt {v(rl0) {0 0 30.9 0 31.1 1.8 48.9 1.8 49.1 0}}
} -returnCodes error -match glob -result "*1 reads of word 0, not 2"

test read-13 "a garbled file fails" -body {
    set path [file join $dir garbled.txt]
    set channel [open $path w]
    puts $channel " time v(bl0)\n 0 1.2\n 1e-9 1.x\n 2e-9 1.1"
    close $channel
    read_meas::measure [wave::load $path] 1.8
} -returnCodes error -match glob -result "*'1.x' is not a number"

test read-14 "the report prints the held time in place of a false trip" -body {
    read_meas::report [measure report.txt]
} -output "*t_read_ns = 1.5\nt_false_beyond_ns = 18\n*read_errors = 0\n" -match glob

test read-15 "opposite line margin at the end of the held read, worst of both columns" -body {
    set a [dict get [measure margin_a.txt {v(blb0) {0 1.2 31 1.2 40 1.1 49.5 1.1 50 1.2} v(bl1) {0 1.2 31 1.2 40 1.0 49.5 1.0 50 1.2}}] opposite_margin]
    set b [dict get [measure margin_b.txt {v(blb0) {0 1.2 31 1.2 40 1.0 49.5 1.0 50 1.2} v(bl1) {0 1.2 31 1.2 40 1.1 49.5 1.1 50 1.2}}] opposite_margin]
    list [format %.3f $a] [format %.3f $b]
} -result {0.100 0.100}

test read-16 "an opposite line below the trip gives a negative margin" -body {
    format %.3f [dict get [measure margin_c.txt {v(blb0) {0 1.2 31 1.2 40 0.8 49.5 0.8 50 1.2}}] opposite_margin]
} -result -0.100

cleanupTests
