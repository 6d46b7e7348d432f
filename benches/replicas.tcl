lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require kumra::trim
package require kumra::bench

# The macro is trimmed and swept hot twice: as built, and with kumra_leak
# left out of a copy of kumra_bias written into the deck, so the difference
# is what the replicas return.

proc bare_macro {} {
    set root $kumra::bench::root
    set lines {}
    foreach {file from to} {kumra_bias.spice kumra_bias kumra_bias_bare kumra.spice kumra kumra_bare} {
        set channel [open [file join $root spice $file]]
        foreach line [split [read $channel] \n] {
            if {[regexp -nocase {^\s*xleak\s} $line]} {
                continue
            }
            if {[regexp -nocase {^\s*\.subckt\s} $line]} {
                set line [regsub -nocase "^(\\s*\\.subckt\\s+)$from\\M" $line "\\1$to"]
            }
            if {$file eq "kumra.spice"} {
                set line [regsub -nocase {\mkumra_bias\s*$} $line kumra_bias_bare]
            }
            lappend lines $line
        }
        close $channel
    }
    return $lines
}

proc hot_drift {name device temps} {
    set folder [kumra::bench::environment SIGNOFF_DIR]
    set kumra::bench::outputs [dict create]
    set deck [kumra::bench::deck [file join $folder $name.sp] $device]
    set kumra::bench::session [kumra::ngspice::start $deck [file join $folder $name.log]]
    kumra::bench::supply 1.8 27
    set code [dict get [kumra::trim::run kumra::bench::measure] code]
    set reference [dict get $kumra::bench::outputs $code]
    kumra::bench::supply [kumra::bench::environment SIGNOFF_VDD] 27 $code
    set rows [kumra::bench::sweep $temps]
    kumra::bench::finish
    set result {}
    foreach temp $temps row $rows {
        lassign [kumra::trim::deviation $reference [list $row]] rise fall
        lappend result $temp [expr {abs($rise) > abs($fall) ? $rise : $fall}]
    }
    return [list $code $result]
}

kumra::bench::main {
    set temps {125 150}
    set netlist ".include [file normalize [kumra::bench::environment SIGNOFF_NETLIST]]"
    set built [list $netlist \
        ".include [file join $kumra::bench::root spice kumra_bias.spice]" \
        ".include [file join $kumra::bench::root spice kumra.spice]" \
        "xdut vdd 0 trim0 trim1 trim2 trim3 trim4 out0 out1 out2 out3 kumra"]
    set bare [concat [list $netlist] [bare_macro] \
        [list "xdut vdd 0 trim0 trim1 trim2 trim3 trim4 out0 out1 out2 out3 kumra_bare"]]

    foreach {name device} [list with $built without $bare] {
        lassign [hot_drift $name $device $temps] code deviations
        kumra::bench::figure ${name}_code $code
        foreach {temp deviation} $deviations {
            kumra::bench::figure ${name}_dev_${temp}_pct $deviation
        }
    }
}
