package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] cases.tcl]
package require kumra::lef

set macro [kumra::lef::read [file join $cases::folder macro_edge.lef]]

test read-size "name and size of the macro" -body {
    list [dict get $macro name] [dict get $macro width] [dict get $macro height]
} -result {edge_macro 100.0 50.0}

test read-obstruction "the obstruction's rectangle is no pin's" -body {
    dict get $macro pins MIDDLE
} -result {{met2 50.0 25.0 51.0 25.5}}

# each side once, and width against height never swapped
foreach {pin side} {WEST west EAST east NORTH north SOUTH south} {
    test sides-$side "$pin touches the $side side only" -body {
        kumra::lef::sides $macro $pin
    } -result $side
}

test sides-inside "a pin inside the boundary touches no side" -body {
    kumra::lef::sides $macro MIDDLE
} -result {}

test inner-known "inner and missing pins are named, edge pins are not" -body {
    kumra::lef::inner $macro {WEST MIDDLE EAST OUT9}
} -result {{MIDDLE (inside)} {OUT9 (missing)}}

test inner-none "all edge pins pass" -body {
    kumra::lef::inner $macro {SOUTH NORTH}
} -result {}

# bad input fails
test read-garbled "a garbled coordinate fails" -body {
    kumra::lef::read [file join $cases::folder macro_garbled.lef]
} -returnCodes error -match glob -result {*RECT is not a number: "51.0x0"*}

test read-missing "a missing LEF fails" -body {
    kumra::lef::read [file join $cases::folder no_such.lef]
} -returnCodes error -match glob -result {no LEF at *}

test read-empty "a file with no macro fails" -body {
    kumra::lef::read [file join $cases::folder known_code.case]
} -returnCodes error -match glob -result {no MACRO in *}

cleanupTests
