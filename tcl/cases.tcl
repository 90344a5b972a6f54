namespace eval cases {
    variable words 16
    variable trits 16
}

proc cases::fail {path line message} {
    error "$path:$line: $message" {} [list CASES $path $line]
}

proc cases::parse_trits {path line text} {
    variable trits
    set word [string toupper [string map {" " "" "_" ""} $text]]
    if {[string length $word] != $trits} {
        fail $path $line "word has [string length $word] trits, not $trits"
    }
    foreach char [split $word ""] {
        if {[string first $char "01X-"] < 0} {
            fail $path $line "bad trit character '$char' (use 0, 1, X or -)"
        }
    }
    return $word
}

proc cases::parse_address {path line text} {
    variable words
    if {![string is integer -strict $text] || $text < 0 || $text >= $words} {
        fail $path $line "bad word address '$text'"
    }
    return [expr {$text}]
}

# one operation a line: write A TRITS, search TRITS, read A, refresh A, nop
proc cases::read {path} {
    if {[catch {open $path r} channel]} {
        error "$path: cannot open case file"
    }
    set text [::read $channel]
    close $channel

    set operations {}
    set number 0
    foreach raw [split $text "\n"] {
        incr number
        set body [string trim [lindex [split $raw "#"] 0]]
        if {$body eq ""} continue
        set fields [regexp -all -inline {\S+} $body]
        set op [string tolower [lindex $fields 0]]
        switch -- $op {
            write {
                if {[llength $fields] < 3} { fail $path $number "write needs an address and a word" }
                set address [parse_address $path $number [lindex $fields 1]]
                set word [parse_trits $path $number [join [lrange $fields 2 end] ""]]
                lappend operations [list write $address $word $number]
            }
            search {
                if {[llength $fields] < 2} { fail $path $number "search needs a key" }
                set word [parse_trits $path $number [join [lrange $fields 1 end] ""]]
                lappend operations [list search {} $word $number]
            }
            read - refresh {
                if {[llength $fields] != 2} { fail $path $number "$op needs exactly one address" }
                set address [parse_address $path $number [lindex $fields 1]]
                lappend operations [list $op $address {} $number]
            }
            nop {
                if {[llength $fields] != 1} { fail $path $number "nop takes no argument" }
                lappend operations [list nop {} {} $number]
            }
            default {
                fail $path $number "unknown operation '[lindex $fields 0]'"
            }
        }
    }
    if {[llength $operations] == 0} {
        error "$path: no operation"
    }
    return $operations
}

# (c1, c0): stored as (Sb1, Sb0), searched as (D1, D0), read as (Q1, Q0)
proc cases::code {trit} {
    switch -- $trit {
        0 { return {1 0} }
        1 { return {0 1} }
        X { return {1 1} }
        - { return {0 0} }
    }
    error "bad trit '$trit'"
}

proc cases::trit {c1 c0} {
    return [lindex {- 1 0 X} [expr {2 * $c1 + $c0}]]
}
