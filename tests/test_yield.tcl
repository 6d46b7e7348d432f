package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] cases.tcl]
package require kumra::yield

proc record {corner seed currents} {
    dict create corner $corner seed $seed code 16 lsb 1.9e-9 currents $currents \
        untrimmed {102e-9 102e-9 102e-9 102e-9} offset -0.001 drop 0.055 va 0.6
}

# window edges
test inside-edges "97 and 103 nA are inside" -body {
    kumra::yield::inside {97.0e-9 103.0e-9 100.0e-9 100.0e-9}
} -result 1

test inside-low "one output at 96.9 nA is a miss" -body {
    kumra::yield::inside {100.0e-9 96.9e-9 100.0e-9 100.0e-9}
} -result 0

test inside-high "one output at 103.1 nA is a miss" -body {
    kumra::yield::inside {100.0e-9 100.0e-9 100.0e-9 103.1e-9}
} -result 0

# counts, with the miss first and last
set good [record tt 1 {100.0e-9 100.5e-9 99.5e-9 100.0e-9}]
set bad [record tt 2 {100.0e-9 100.0e-9 104.0e-9 100.0e-9}]
foreach {order records} [list first [list $bad $good $good] last [list $good $good $bad]] {
    test tally-$order "one miss in three, miss $order" -body {
        set entry [dict get [kumra::yield::tally $records {}] tt]
        list [dict get $entry samples] [dict get $entry inside] [dict get [lindex [dict get $entry misses] 0] seed]
    } -result {3 2 2}
}

test tally-lost "a sample without a result counts as a failure" -body {
    set entry [dict get [kumra::yield::tally [list $good] {tt 7}] tt]
    list [dict get $entry samples] [dict get $entry inside] [dict get $entry failed]
} -result {2 1 7}

test tally-corners "corners are counted apart" -body {
    set result [kumra::yield::tally [list $good [record slow 1 {90.0e-9 100.0e-9 100.0e-9 100.0e-9}]] {}]
    list [dict get $result tt inside] [dict get $result slow inside]
} -result {1 0}

# bad records fail
test record-garbled "a record that is not a dict fails" -body {
    kumra::yield::read_record "corner tt seed"
} -returnCodes error -match glob -result {record is not a dict*}

test record-good "a full record is read" -body {
    dict get [kumra::yield::read_record $good] code
} -result 16

test record-missing "a record without currents fails" -body {
    kumra::yield::read_record [dict remove $good currents]
} -returnCodes error -result {record lacks currents}

test record-short "a record with three currents fails" -body {
    kumra::yield::read_record [dict replace $good currents {1e-7 1e-7 1e-7}]
} -returnCodes error -match glob -result {*3 values in currents*}

test record-nan "a NaN current fails" -body {
    kumra::yield::read_record [dict replace $good untrimmed {1e-7 NaN 1e-7 1e-7}]
} -returnCodes error -match glob -result {*not finite*}

test record-offset "a garbled offset fails" -body {
    kumra::yield::read_record [dict replace $good offset 1.2.3]
} -returnCodes error -match glob -result {*offset is not a finite number*}

# OTA offset's share of the output error
test offset-known "1 mV against a 55 mV drop, PTAT share 16.75 x 55 / 600 over 1 plus that" -body {
    set r [expr {16.75 * 0.055 / 0.6}]
    cases::near [expr {-100.0 * 0.001 / 0.055 * $r / (1.0 + $r)}] [kumra::yield::offset_error 0.001 0.055 0.6] 1e-9
} -result 1

test offset-sign "VA above VB lowers the output" -body {
    expr {[kumra::yield::offset_error 0.001 0.055 0.6] < 0}
} -result 1

# statistics, in both orders
foreach {order values} {forward {1.0 2.0 4.0} reverse {4.0 2.0 1.0}} {
    test stats-$order "mean, sigma and extremes, $order order" -body {
        set result [kumra::yield::stats $values]
        list [cases::near 2.333333333 [dict get $result mean] 1e-9] \
            [cases::near 1.527525232 [dict get $result sigma] 1e-9] \
            [dict get $result min] [dict get $result max]
    } -result {1 1 1.0 4.0}
}

test stats-one "one value has no sigma" -body {
    kumra::yield::stats {1.0}
} -returnCodes error -match glob -result {*at least two*}

cleanupTests
