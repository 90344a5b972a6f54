namespace eval wave {}

# ngspice wrdata with wr_singlescale and wr_vecnames: a header of names, then rows
proc wave::load {path} {
    if {![file readable $path]} {
        error "$path: no waveform file"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 3} {
        error "$path: fewer than two samples"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "$path: header does not start with time"
    }
    set columns [lrepeat [llength $names] {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path:$number: [llength $fields] fields, not [llength $names]"
        }
        set i 0
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path:$number: '$field' is not a number"
            }
            lset columns $i end+1 $field
            incr i
        }
    }
    set time [lindex $columns 0]
    for {set i 1} {$i < [llength $time]} {incr i} {
        if {[lindex $time $i] <= [lindex $time $i-1]} {
            error "$path: time does not increase at sample $i"
        }
    }
    set wave [dict create path $path time $time]
    foreach name [lrange $names 1 end] column [lrange $columns 1 end] {
        dict set wave signal [string tolower $name] $column
    }
    return $wave
}

proc wave::signal {wave name} {
    set key [string tolower $name]
    if {![dict exists $wave signal $key]} {
        error "[dict get $wave path]: no signal $name"
    }
    return [dict get $wave signal $key]
}

proc wave::has {wave name} {
    return [dict exists $wave signal [string tolower $name]]
}

proc wave::start {wave} { return [lindex [dict get $wave time] 0] }
proc wave::stop {wave} { return [lindex [dict get $wave time] end] }

# linear interpolation; a time outside the record is an error
proc wave::at {wave name t} {
    set time [dict get $wave time]
    set values [signal $wave $name]
    if {$t < [lindex $time 0] || $t > [lindex $time end]} {
        error "[dict get $wave path]: $name asked at $t s, outside the record"
    }
    set low 0
    set high [expr {[llength $time] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $time $middle] <= $t} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $time $low]
    set t1 [lindex $time $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} { return $v0 }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# first crossing of level in direction rise or fall after time from; empty if none
proc wave::cross {wave name level direction {from -1e30}} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not '$direction'"
    }
    set time [dict get $wave time]
    set values [signal $wave $name]
    set previous_t {}
    set previous_v {}
    foreach t $time v $values {
        if {$previous_t ne "" && $t > $from} {
            set crossed [expr {$direction eq "rise"
                ? ($previous_v < $level && $v >= $level)
                : ($previous_v > $level && $v <= $level)}]
            if {$crossed} {
                set at [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
                if {$at >= $from} { return $at }
            }
        }
        set previous_t $t
        set previous_v $v
    }
    return {}
}

# the same, but a missing crossing is an error
proc wave::must_cross {wave name level direction {from -1e30}} {
    set at [cross $wave $name $level $direction $from]
    if {$at eq ""} {
        error "[dict get $wave path]: $name never [expr {$direction eq "rise" ? "rises" : "falls"}] through $level after $from s"
    }
    return $at
}

# last crossing of level in direction from time from up to time until; empty if none
proc wave::last {wave name level direction from until} {
    set found {}
    while {[set at [cross $wave $name $level $direction $from]] ne "" && $at <= $until} {
        set found $at
        set from [expr {$at + 1e-12}]
    }
    return $found
}

# time after which the signal stays within tolerance of target, up to time until
proc wave::settled {wave name target tolerance from until} {
    set time [dict get $wave time]
    set values [signal $wave $name]
    set last_out $from
    set inside 0
    foreach t $time v $values {
        if {$t < $from} continue
        if {$t > $until} break
        if {abs($v - $target) > $tolerance} {
            set last_out $t
            set inside 0
        } else {
            set inside 1
        }
    }
    if {!$inside} { return {} }
    if {$last_out == $from} { return $from }
    set index [lsearch -exact -real $time $last_out]
    set t0 $last_out
    set t1 [lindex $time [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    set edge [expr {$v1 > $v0 ? $target - $tolerance : $target + $tolerance}]
    if {$v1 == $v0} { return $t1 }
    return [expr {$t0 + ($edge - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
}

proc wave::worst {values sense} {
    if {[llength $values] == 0} {
        error "no value to take the worst of"
    }
    if {$sense eq "max"} { return [tcl::mathfunc::max {*}$values] }
    if {$sense eq "min"} { return [tcl::mathfunc::min {*}$values] }
    error "sense must be max or min, not '$sense'"
}

# highest value from t0 to t1, both inside the record
proc wave::peak {wave name t0 t1} {
    if {$t1 <= $t0} {
        error "peak from $t0 s to $t1 s is empty"
    }
    set peak [at $wave $name $t0]
    foreach t [dict get $wave time] v [signal $wave $name] {
        if {$t <= $t0} continue
        if {$t >= $t1} break
        if {$v > $peak} { set peak $v }
    }
    return [expr {max($peak, [at $wave $name $t1])}]
}

# digital level of an output: 1 above 90 % of vdd, 0 below 10 %, else undecided
proc wave::logic {value vdd} {
    if {$value >= 0.9 * $vdd} { return 1 }
    if {$value <= 0.1 * $vdd} { return 0 }
    return ?
}

proc wave::vdd {} {
    if {![info exists ::env(SIGNOFF_VDD)] || ![string is double -strict $::env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not set to a number"
    }
    return $::env(SIGNOFF_VDD)
}

proc wave::run_dir {} {
    if {![info exists ::env(SIGNOFF_DIR)] || ![file isdirectory $::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not a folder"
    }
    return $::env(SIGNOFF_DIR)
}

proc wave::figure {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}

# trapezoid integral of a signal from t0 to t1, both inside the record
proc wave::integral {wave name t0 t1} {
    if {$t1 <= $t0} {
        error "integral from $t0 s to $t1 s is empty"
    }
    set sum 0.0
    set previous_t $t0
    set previous_v [at $wave $name $t0]
    foreach t [dict get $wave time] v [signal $wave $name] {
        if {$t <= $t0} continue
        if {$t >= $t1} break
        set sum [expr {$sum + 0.5 * ($v + $previous_v) * ($t - $previous_t)}]
        set previous_t $t
        set previous_v $v
    }
    set v [at $wave $name $t1]
    return [expr {$sum + 0.5 * ($v + $previous_v) * ($t1 - $previous_t)}]
}

proc wave::mean {wave name t0 t1} {
    return [expr {[integral $wave $name $t0 $t1] / ($t1 - $t0)}]
}

# rows of a results table: {line-number text fields} for each line that is not blank or a
# comment, every row with exactly width fields
proc wave::read_rows {path width} {
    if {![file readable $path]} {
        error "$path: no expected results"
    }
    set channel [open $path r]
    set rows {}
    set number 0
    foreach line [split [read $channel] "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            close $channel
            error "$path:$number: malformed check '$line'"
        }
        lappend rows [list $number $line $fields]
    }
    close $channel
    if {[llength $rows] == 0} {
        error "$path: no check"
    }
    return $rows
}
