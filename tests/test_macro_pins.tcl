package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] cases.tcl]
package require kumra::lef

# the built macro's abstract, from make layout
set path [file join [file dirname [file normalize [info script]]] .. build layout kumra.lef]
set pins {VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 OUT0 OUT1 OUT2 OUT3}

test macro-edge "every pin of the macro touches its boundary" -body {
    kumra::lef::inner [kumra::lef::read $path] $pins
} -result {}

test macro-pins "the macro has exactly its schematic's pins" -body {
    lsort [dict keys [dict get [kumra::lef::read $path] pins]]
} -result [lsort $pins]

test macro-sides "supplies west, trim bits north, outputs east" -body {
    set macro [kumra::lef::read $path]
    lmap pin $pins {expr {[lindex [list west north east] [expr {[string match TRIM* $pin] ? 1 : [string match OUT* $pin] ? 2 : 0}]] in [kumra::lef::sides $macro $pin]}}
} -result {1 1 1 1 1 1 1 1 1 1 1}

cleanupTests
