package require Tcl 8.6
package require kumra::trim
package require kumra::model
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
    foreach key {corner seed code currents untrimmed offset drop va} {
        if {![dict exists $text $key]} {
            error "record lacks $key"
        }
    }
    foreach key {currents untrimmed} {
        set currents [dict get $text $key]
        if {[llength $currents] != 4} {
            error "record has [llength $currents] values in $key, not 4"
        }
        set index 0
        foreach current $currents {
            kumra::trim::check "$key output $index" $current
            incr index
        }
    }
    foreach key {offset drop va} {
        set value [dict get $text $key]
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "record's $key is not a finite number: \"$value\""
        }
    }
    if {!([dict get $text drop] > 0.0 && [dict get $text va] > 0.0)} {
        error "record's R1 drop and VA must be positive"
    }
    return $text
}

# Output error from the OTA's input difference, in percent. The OTA holds
# VB = VA - offset, so the PTAT voltage across R1 is short by the offset and
# the PTAT share of the current moves with it.
proc kumra::yield::offset_error {offset drop va} {
    set share [kumra::model::split $va $drop]
    return [expr {-100.0 * $offset / $drop * $share}]
}

proc kumra::yield::stats {values} {
    set count [llength $values]
    if {$count < 2} {
        error "statistics need at least two values"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [dict create mean $mean sigma [expr {sqrt($squares / ($count - 1))}] \
        min [tcl::mathfunc::min {*}$values] max [tcl::mathfunc::max {*}$values]]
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
