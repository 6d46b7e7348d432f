lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require kumra::trim
package require kumra::bench

kumra::bench::main {
    set vdd [kumra::bench::environment SIGNOFF_VDD]

    kumra::bench::begin
    kumra::bench::supply 1.8 27
    set result [kumra::trim::run kumra::bench::measure]
    set code [dict get $result code]
    set reference [dict get $kumra::bench::outputs $code]

    # trimmed code at the run's supply
    kumra::bench::supply $vdd 27 $code
    set temps {}
    for {set celsius -20} {$celsius <= 125} {incr celsius 5} {
        lappend temps $celsius
    }
    set rows [kumra::bench::sweep $temps]
    kumra::bench::finish

    # trimmed currents over temperature, for the datasheet's curves
    set channel [open [file join [kumra::bench::environment SIGNOFF_DIR] drift.dat] w]
    foreach celsius $temps row $rows {
        puts $channel "$celsius $row"
    }
    close $channel

    lassign [kumra::trim::deviation $reference $rows] rise fall
    kumra::bench::figure dev_max_pct $rise
    kumra::bench::figure dev_min_pct $fall
    kumra::bench::figure code $code
}
