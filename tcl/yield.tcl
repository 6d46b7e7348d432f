package require Tcl 8.6
package require kumra::trim
package provide kumra::yield 1.0

namespace eval kumra::yield {
    variable low 97e-9
    variable high 103e-9
}

# one sample's record, as benches/yield.tcl writes it

proc kumra::yield::read_record {text} {
    if {[catch {dict size $text}]} {
        error "record is not a dict: \"[string range $text 0 60]\""
    }
    foreach key {corner seed code currents} {
        if {![dict exists $text $key]} {
            error "record lacks $key"
        }
    }
    set currents [dict get $text currents]
    if {[llength $currents] != 4} {
        error "record has [llength $currents] output currents, not 4"
    }
    set index 0
    foreach current $currents {
        kumra::trim::check "output $index" $current
        incr index
    }
    return $text
}

proc kumra::yield::inside {currents} {
    variable low
    variable high
    foreach current $currents {
        if {$current < $low || $current > $high} {
            return 0
        }
    }
    return 1
}

# Counts per corner from records and from samples that left no record (lost,
# a list of corner and seed pairs).
# Returns a dict corner -> {samples N inside N misses {record ...} failed {seed ...}}.

proc kumra::yield::tally {records lost} {
    set result [dict create]
    foreach record $records {
        set corner [dict get $record corner]
        if {![dict exists $result $corner]} {
            dict set result $corner [dict create samples 0 inside 0 misses {} failed {}]
        }
        dict with result $corner {
            incr samples
            if {[inside [dict get $record currents]]} {
                incr inside
            } else {
                lappend misses $record
            }
        }
    }
    foreach {corner seed} $lost {
        if {![dict exists $result $corner]} {
            dict set result $corner [dict create samples 0 inside 0 misses {} failed {}]
        }
        dict with result $corner {
            incr samples
            lappend failed $seed
        }
    }
    return $result
}
