lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require kumra::bench

# every code at 27 C and 1.8 V, for the datasheet's curves
kumra::bench::main {
    kumra::bench::begin
    kumra::bench::supply 1.8 27
    set channel [open [file join [kumra::bench::environment SIGNOFF_DIR] codes.dat] w]
    set lowest Inf
    set highest -Inf
    for {set code 0} {$code < 32} {incr code} {
        set currents [kumra::bench::currents $code]
        puts $channel "$code $currents"
        set lowest [expr {min($lowest, [lindex $currents 0])}]
        set highest [expr {max($highest, [lindex $currents 0])}]
    }
    close $channel
    kumra::bench::finish
    kumra::bench::figure code0_na [expr {$lowest * 1e9}]
    kumra::bench::figure code31_na [expr {$highest * 1e9}]
}
