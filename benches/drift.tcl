lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require kumra::trim
package require kumra::bench

# The ends of the range are swept in the trimmed run's own session, because
# the parts at the ends of the spread are trimmed to codes 0 and 31.
kumra::bench::main {
    set vdd [kumra::bench::environment SIGNOFF_VDD]

    kumra::bench::begin
    kumra::bench::supply 1.8 27
    set result [kumra::trim::run kumra::bench::measure -range 1]
    set code [dict get $result code]

    set temps {}
    for {set celsius -20} {$celsius <= 125} {incr celsius 5} {
        lappend temps $celsius
    }

    # trimmed code first, then the ends of the range, each at the run's supply
    set sweeps [dict create]
    foreach swept [list $code 0 31] {
        kumra::bench::supply $vdd 27 $swept
        dict set sweeps $swept [kumra::bench::sweep $temps]
    }
    kumra::bench::finish

    # trimmed currents over temperature, for the datasheet's curves
    set channel [open [file join [kumra::bench::environment SIGNOFF_DIR] drift.dat] w]
    foreach celsius $temps row [dict get $sweeps $code] {
        puts $channel "$celsius $row"
    }
    close $channel

    foreach {prefix swept} [list "" $code code0_ 0 code31_ 31] {
        set reference [dict get $kumra::bench::outputs $swept]
        lassign [kumra::trim::deviation $reference [dict get $sweeps $swept]] rise fall
        kumra::bench::figure ${prefix}dev_max_pct $rise
        kumra::bench::figure ${prefix}dev_min_pct $fall
    }
    kumra::bench::figure code $code
}
