package require Tcl 8.6
package require kumra::ngspice
package provide kumra::bench 1.0

namespace eval kumra::bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable meters {vout0 vout1 vout2 vout3}
    variable session {}
    variable temp 27
    variable level 1.8
    variable outputs [dict create]
}

proc kumra::bench::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set (run under signoff)"
    }
    return $::env($name)
}

# testbench deck, around the transistors or around other lines that define
# and place the device under test on the same nodes

proc kumra::bench::deck {path {device {}}} {
    variable root
    set header [file normalize [environment SIGNOFF_HEADER]]
    set load "sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"
    if {[llength $device] == 0} {
        set device [list ".include [file normalize [environment SIGNOFF_NETLIST]]" \
            ".include [file join $root spice kumra_bias.spice]" \
            ".include [file join $root spice kumra.spice]" \
            "xdut vdd 0 trim0 trim1 trim2 trim3 trim4 out0 out1 out2 out3 kumra"]
    }

    set lines [list "kumra testbench" ".include $header" {*}$device]
    lappend lines "" ".param bit0=0 bit1=0 bit2=0 bit3=0 bit4=1 shift=0"

    lappend lines "" "* supply through a meter"
    lappend lines "vsupply supply 0 {vdd}" "vidd supply vdd 0"

    lappend lines "" "* trim pins driven through 1 kOhm"
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "vbit$bit level$bit 0 {bit$bit*vdd}" "rbit$bit level$bit trim$bit 1k"
    }

    lappend lines "" "* front-end input device on each output, OUT0 lowered by {shift}"
    for {set output 0} {$output < 4} {incr output} {
        lappend lines "xload$output load$output load$output vdd vdd $load"
        lappend lines "vout$output load$output out$output [expr {$output ? 0 : {{shift}}}]"
    }
    lappend lines "" ".end"

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# session in the run folder

proc kumra::bench::begin {} {
    variable session
    set folder [environment SIGNOFF_DIR]
    set path [deck [file join $folder kumra_trim.sp]]
    set session [kumra::ngspice::start $path [file join $folder ngspice.log]]
}

proc kumra::bench::finish {} {
    variable session
    kumra::ngspice::stop $session
    set session {}
}

proc kumra::bench::bits {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "code $code is outside 0 to 31"
    }
    set bits [dict create]
    for {set bit 0} {$bit < 5} {incr bit} {
        dict set bits bit$bit [expr {($code >> $bit) & 1}]
    }
    return $bits
}

proc kumra::bench::supply {vdd celsius {code ""}} {
    variable session
    variable temp
    variable level
    set parameters [dict create vdd $vdd]
    set level $vdd
    if {$code ne ""} {
        set parameters [dict merge $parameters [bits $code]]
    }
    kumra::ngspice::setup $session $parameters
    set temp $celsius
}

# output currents at one code

# The trim pins are set by altering their sources, because a reset reloads
# the whole netlist and costs more than the operating point itself.
# Probes are more vectors read from the same operating point, returned after
# the four currents.
proc kumra::bench::currents {code {probes {}}} {
    variable session
    variable meters
    variable temp
    variable level
    variable outputs
    set commands {}
    dict for {bit value} [bits $code] {
        lappend commands "alter v$bit dc = [expr {$value * $level}]"
    }
    kumra::ngspice::talk $session $commands
    set names [lmap meter $meters {string cat $meter #branch}]
    set values [kumra::ngspice::operate $session $temp [concat $names $probes]]
    dict set outputs $code [lrange $values 0 3]
    return $values
}

# measurement command for the trim procedure (OUT0, amperes)

proc kumra::bench::measure {code} {
    return [lindex [currents $code] 0]
}

proc kumra::bench::sweep {temps} {
    variable session
    variable meters
    set names [lmap meter $meters {string cat $meter #branch}]
    set rows {}
    foreach point $temps {
        lappend rows [kumra::ngspice::operate $session $point $names]
    }
    return $rows
}

# figures

proc kumra::bench::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc kumra::bench::main {body} {
    if {[catch {uplevel 1 $body} message]} {
        variable session
        if {$session ne ""} {
            catch {kumra::ngspice::stop $session}
        }
        puts stderr "error: $message"
        exit 1
    }
    exit 0
}
