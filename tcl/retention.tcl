#!/usr/bin/env tclsh
# tclsh tcl/retention.tcl OUT: writes OUT.sp (clock, request, select, data and hold sources of
# benches/retention.sp, and its saved nodes) and OUT.expect (what meas/retention.tcl checks)

namespace eval retention {
    variable words 3
    variable trits 16
    variable period 10.0
    variable edge 0.1
    # requests and data change this long before the CLK rise that registers them
    variable lead 5.0
    # select and data reach the drivers this long after the CLK rise
    variable registered 0.4
    # hold times, counted from the end of the last write-back
    variable holds {2000.0 5000.0}
    # match outputs are sampled this long after the CLK rise of their search
    variable sample 9.7
    # the pacer's corners are this far apart through every cycle with a request, and through
    # this long after a CLK rise with none, which only ends a write-back or a search
    variable pace 0.2
    variable idle 2.0
    # internal nodes of a cell, by cell index within the pair
    variable sb1 {sb1_0 sb1_1}
    variable sb0 {sb0_0 sb0_1}
    variable xor {xor_0 xor_1}
}

# the three words hold all 0, all 1 and all X
proc retention::trit {word column} {
    return [lindex {0 1 X} $word]
}

proc retention::code {trit} {
    return [dict get {0 {1 0} 1 {0 1} X {1 1}} $trit]
}

proc retention::node {word column kind} {
    variable $kind
    set pair [expr {$column / 2}]
    set cell [expr {$column % 2}]
    return "xrow$word.xpair${pair}_[lindex [set $kind] $cell]"
}

# CLK rises of the writes, by word, the one that ends the last write-back, and of each hold's
# two searches (all-0 key, then all-1 key); the X word is written first and the all-0 word
# last, so its stored lows are written beside the X cells of the other words
proc retention::schedule {} {
    variable words
    variable period
    variable holds
    set writes {}
    for {set w 0} {$w < $words} {incr w} {
        lappend writes [expr {($words - $w) * $period}]
    }
    set written [expr {($words + 1) * $period}]
    set searches {}
    foreach hold $holds {
        set first [expr {$written + $hold}]
        lappend searches [list $hold 0 $first] [list $hold 1 [expr {$first + $period}]]
    }
    return [list $writes $written $searches]
}

proc retention::level {value} {
    return [expr {$value ? "{vdd}" : 0}]
}

# piecewise-linear source from an initial level and a list of {time level} changes in ns;
# of two changes at one time the later in the list holds
proc retention::pwl {initial changes} {
    variable edge
    set at [dict create]
    foreach {t value} $changes { dict set at [format %.3f $t] $value }
    set points [list 0 [level $initial]]
    set previous $initial
    foreach t [lsort -real [dict keys $at]] {
        set value [dict get $at $t]
        if {$value == $previous} continue
        lappend points ${t}n [level $previous] [format %.3fn [expr {$t + $edge}]] [level $value]
        set previous $value
    }
    return "pwl([join $points { }])"
}

# a source of no function, with a corner every pace ns through each window {start end}
proc retention::pacer {windows} {
    variable pace
    set at [dict create]
    foreach window $windows {
        lassign $window start end
        set steps [expr {int(round(($end - $start) / $pace))}]
        for {set k 0} {$k <= $steps} {incr k} {
            dict set at [format %.3f [expr {$start + $k * $pace}]] 1
        }
    }
    set points [list 0 0]
    set level 0
    foreach t [lsort -real [dict keys $at]] {
        set level [expr {1 - $level}]
        lappend points ${t}n $level
    }
    return "pwl([join $points { }])"
}

# the source drives its net through a kit inverter, so it carries the complement
proc retention::source {out net changes} {
    set complement {}
    foreach {t value} $changes { lappend complement $t [expr {!$value}] }
    puts $out "v$net s_$net 0 [pwl 1 $complement]"
    puts $out "x$net s_$net VSS VSS VDD VDD [string toupper $net] sky130_fd_sc_hd__inv_2"
}

proc retention::write_deck {path} {
    variable words
    variable trits
    variable period
    variable lead
    variable registered
    variable pace
    variable idle
    lassign [schedule] writes written searches
    set stop [expr {[lindex $searches end 2] + $period + 1.0}]

    # the clock runs for the writes and the searches only, and rests low while words hold
    set rises [concat $writes $written]
    foreach search $searches { lappend rises [lindex $search 2] }
    lappend rises [expr {[lindex $searches 1 2] + $period}] [expr {[lindex $searches end 2] + $period}]
    set rises [lsort -real -unique $rises]
    set requests $writes
    foreach search $searches { lappend requests [lindex $search 2] }
    set windows {}
    foreach t $rises {
        if {$t in $requests} {
            lappend windows [list $t [expr {$t + $period}]]
        } else {
            lappend windows [list $t [expr {$t + $idle}]]
        }
    }
    set clock {}
    foreach t $rises {
        lappend clock $t 1 [expr {$t + $period / 2}] 0
    }

    # in time order, so that where one write's window ends as the next one's begins, the
    # later change keeps WR high
    set wr {}
    foreach t [lsort -real $writes] { lappend wr [expr {$t - $lead}] 1 [expr {$t - $lead + $period}] 0 }
    set srch {}
    set rest [list [expr {$written + $period / 2}] 1]
    foreach search $searches {
        set t [lindex $search 2]
        lappend srch [expr {$t - $lead}] 1 [expr {$t - $lead + $period}] 0
    }
    foreach first [list [lindex $searches 0 2] [lindex $searches 2 2]] {
        lappend rest [expr {$first - $lead}] 0 [expr {$first + 2 * $period + $period / 2}] 1
    }

    set out [open $path w]
    puts $out "* generated by tcl/retention.tcl, do not edit"
    puts $out ".param tstop=[format %.1fn $stop]"
    puts $out "vclk s_clk 0 [pwl 0 $clock]"
    puts $out "* a corner every $pace ns through each cycle with a request and for $idle ns after every"
    puts $out "* other CLK rise: ngspice cuts its step at every corner, so that no step spans the"
    puts $out "* decision of a column or match-line latch, while the steps grow to the bench's 10 ns"
    puts $out "* where the words hold and the clock rests"
    puts $out "vpace pace 0 [pacer $windows]"
    puts $out "rpace pace 0 1k"
    puts $out "xclk1 s_clk VSS VSS VDD VDD b_clk sky130_fd_sc_hd__inv_2"
    puts $out "xclk2 b_clk VSS VSS VDD VDD CLK sky130_fd_sc_hd__inv_8"
    source $out wr $wr
    source $out srch $srch
    source $out rd {}
    source $out rest $rest

    for {set w 0} {$w < $words} {incr w} {
        set t [expr {[lindex $writes $w] + $registered}]
        source $out sel$w [list $t 1 [expr {$t + $period}] 0]
    }

    # data: the written trit, then the search keys
    for {set c 0} {$c < $trits} {incr c} {
        set d1 {}
        set d0 {}
        for {set w 0} {$w < $words} {incr w} {
            set t [expr {[lindex $writes $w] + $registered}]
            lassign [code [trit $w $c]] c1 c0
            lappend d1 $t $c1
            lappend d0 $t $c0
        }
        foreach search $searches {
            lassign $search hold_time key t
            lassign [code $key] c1 c0
            lappend d1 [expr {$t + $registered}] $c1
            lappend d0 [expr {$t + $registered}] $c0
        }
        source $out d1_$c $d1
        source $out d0_$c $d0
    }

    set saved {v(evalg)}
    for {set w 0} {$w < $words} {incr w} {
        lappend saved "v(match$w)"
        for {set c 0} {$c < $trits} {incr c} {
            foreach kind {sb1 sb0 xor} { lappend saved "v([node $w $c $kind])" }
        }
    }
    for {set i 0} {$i < [llength $saved]} {incr i 8} {
        puts $out ".save [join [lrange $saved $i [expr {$i + 7}]] { }]"
    }
    close $out
}

# an xor check names its search's CLK rise, and the measurement reads the node at the end of
# that search's evaluate window; match and stored checks name their own sample time
proc retention::write_expect {path} {
    variable words
    variable trits
    variable sample
    variable lead
    lassign [schedule] writes written searches
    set out [open $path w]
    puts $out "# generated by tcl/retention.tcl, do not edit"
    puts $out "# time_ns node level hold_ns kind"
    foreach search $searches {
        lassign $search hold key t
        set before [format %.1f [expr {$t - $lead}]]
        for {set w 0} {$w < $words} {incr w} {
            set match 1
            for {set c 0} {$c < $trits} {incr c} {
                set trit [trit $w $c]
                set hit [expr {$trit eq "X" || $trit == $key}]
                if {!$hit} { set match 0 }
                puts $out "[format %.1f $t] [node $w $c xor] [expr {!$hit}] $hold xor"
                if {$key == 0} {
                    lassign [code $trit] c1 c0
                    puts $out "$before [node $w $c sb1] $c1 $hold stored"
                    puts $out "$before [node $w $c sb0] $c0 $hold stored"
                }
            }
            puts $out "[format %.1f [expr {$t + $sample}]] match$w $match $hold match"
        }
    }
    close $out
}

if {[info exists argv0] && [file tail $argv0] eq "retention.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tcl/retention.tcl OUT"
        exit 2
    }
    set out [lindex $argv 0]
    file mkdir [file dirname $out]
    retention::write_deck $out.sp
    retention::write_expect $out.expect
}
