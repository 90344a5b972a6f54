package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. energy.tcl]

set dir [makeDirectory energy]

proc write_file {name text} {
    set path [file join $::dir $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# the source delivers 1 mA (negative in ngspice) from 200 to 205 ns, 0.1 mA elsewhere
set currents [write_file currents.txt " time i(vmacro) v(match0) v(match1)
 0 -1e-4 0 0
 200e-9 -1e-4 0 0
 200.001e-9 -1e-3 0 0
 205e-9 -1e-3 0 0
 205.001e-9 -1e-4 0 1.8
 215e-9 -1e-4 0 1.8
"]

set expect [write_file search.expect "# time_ns node level op line
189.70 match0 0 17 20
189.70 match1 1 17 20
209.70 match0 0 18 21
209.70 match1 0 18 21
"]

test energy-1 "the last search starts at its own CLK rise" -body {
    expr {abs([lindex [energy::last_search $expect] 0] - 200e-9) < 1e-15}
} -result 1

test energy-2 "energy of a known current over one cycle, positive" -body {
    set e [energy::search_energy [wave::load $currents] vmacro 200e-9 1.8]
    expr {abs($e - 1.8 * (5e-9 * 1e-3 + 5e-9 * 1e-4)) < 1e-15}
} -result 1

test energy-3 "a window one cycle late gives the smaller energy" -body {
    set w [wave::load $currents]
    expr {[energy::search_energy $w vmacro 205e-9 1.8] < [energy::search_energy $w vmacro 200e-9 1.8] / 2}
} -result 1

test energy-4 "mean current of a window, positive" -body {
    expr {abs([energy::mean_current [wave::load $currents] vmacro {201e-9 204e-9}] - 1e-3) < 1e-12}
} -result 1

test energy-5 "a wrong match output of the last search counts" -body {
    lassign [energy::last_search $expect] start checks
    energy::search_errors [wave::load $currents] $checks 1.8
} -result 1

test energy-10 "searches split into runs at a non-search operation" -body {
    set runs [energy::search_runs [write_file runs.expect "# time_ns node level op line
189.70 match0 0 17 20
199.70 match0 1 18 21
229.70 match0 0 21 30
239.70 match0 1 22 31
249.70 match0 1 23 32
"]]
    list [llength $runs] [llength [lindex $runs 0]] [llength [lindex $runs 1]] [expr {abs([lindex $runs 0 end 0] - 200e-9) < 1e-15}] [expr {abs([lindex $runs 1 end 0] - 250e-9) < 1e-15}]
} -result {2 2 3 1 1}

test energy-11 "the last search of the last run, not of the first" -body {
    set path [write_file order.expect "# time_ns node level op line
229.70 match0 0 21 30
189.70 match0 0 17 20
"]
    expr {abs([lindex [energy::last_search $path] 0] - 230e-9) < 1e-15}
} -result 1

test energy-6 "an expect file with no search fails" -body {
    energy::last_search [write_file none.expect "# nothing\n"]
} -returnCodes error -match glob -result "*no search"

test energy-7 "a missing waveform fails" -body {
    wave::load [file join $dir absent.txt]
} -returnCodes error -match glob -result "*no waveform file"

test energy-8 "a missing supply current fails" -body {
    energy::search_energy [wave::load $currents] vprobe 200e-9 1.8
} -returnCodes error -match glob -result "*no signal i(vprobe)"

test energy-9 "no saved match output fails" -body {
    energy::search_errors [wave::load $currents] {{209.7 match7 0}} 1.8
} -returnCodes error -match glob -result "*no match output*"

cleanupTests
