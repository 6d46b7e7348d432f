lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require kumra::bench

# every code at 27 C and 1.8 V, for the datasheet's curves
kumra::bench::main {
    kumra::bench::begin
    kumra::bench::supply 1.8 27
    set channel [open [file join [kumra::bench::environment SIGNOFF_DIR] codes.dat] w]
    for {set code 0} {$code < 32} {incr code} {
        puts $channel "$code [kumra::bench::currents $code]"
    }
    close $channel
    kumra::bench::finish
    kumra::bench::figure code0_na [expr {[lindex [dict get $kumra::bench::outputs 0] 0] * 1e9}]
    kumra::bench::figure code31_na [expr {[lindex [dict get $kumra::bench::outputs 31] 0] * 1e9}]
}
