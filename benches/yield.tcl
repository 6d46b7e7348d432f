lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require kumra::trim
package require kumra::bench

# production trim at 27 C and 1.8 V, then all four outputs at the trimmed code
kumra::bench::main {
    kumra::bench::begin
    kumra::bench::supply 1.8 27
    set result [kumra::trim::run kumra::bench::measure]
    set code [dict get $result code]
    set currents [kumra::bench::currents $code]

    # untrimmed state at code 16, with the OTA's input difference and the R1 drop
    set values [kumra::bench::currents 16 {v(xdut.xbias.va) v(xdut.xbias.vb) v(xdut.xbias.ve)}]
    set untrimmed [lrange $values 0 3]
    lassign [lrange $values 4 end] va vb ve
    kumra::bench::finish

    set record [dict create corner [kumra::bench::environment SIGNOFF_CORNER] \
        seed [kumra::bench::environment SIGNOFF_SEED] code $code \
        lsb [dict get $result lsb] currents $currents untrimmed $untrimmed \
        offset [expr {$va - $vb}] drop [expr {$vb - $ve}] va $va]
    set channel [open [file join [kumra::bench::environment SIGNOFF_DIR] trim.result] w]
    puts $channel $record
    close $channel

    lassign [kumra::trim::extremes $currents] lowest highest
    kumra::bench::figure code $code
    kumra::bench::figure iout_min_na [expr {$lowest * 1e9}]
    kumra::bench::figure iout_max_na [expr {$highest * 1e9}]
}
