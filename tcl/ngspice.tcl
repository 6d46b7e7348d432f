package require Tcl 8.6
package provide kumra::ngspice 1.0

namespace eval kumra::ngspice {
    variable marker "@@kumra-ready@@"
    variable lineLimit 20000
    variable failures {
        {\merror\M}
        {transient op}
        {singular}
        {timestep too small}
        {not available or has zero length}
        {no such vector}
        {could not}
        {fatal}
        {aborted}
    }
}

# session

proc kumra::ngspice::start {deck {log ""} {before {}}} {
    set channel [open [list |ngspice -p -n 2>@1] r+]
    fconfigure $channel -buffering line -translation lf
    set session [dict create channel $channel log ""]
    if {$log ne ""} {
        dict set session log [open $log w]
    }
    talk $session {"set num_threads=1" "set numdgt=12"}
    if {[llength $before]} {
        talk $session $before
    }
    talk $session [list "source [file normalize $deck]"]
    return $session
}

proc kumra::ngspice::stop {session} {
    set channel [dict get $session channel]
    set log [dict get $session log]
    catch {
        puts $channel quit
        flush $channel
    }

    # read to the end so that ngspice never writes into a closed pipe
    while {[gets $channel line] >= 0} {
        if {$log ne ""} {
            puts $log $line
        }
    }
    set status [catch {close $channel} message]
    if {$log ne ""} {
        close $log
    }
    if {$status} {
        error "ngspice ended badly: $message"
    }
}

# one batch of commands

proc kumra::ngspice::talk {session commands} {
    variable marker
    variable lineLimit
    set channel [dict get $session channel]
    set log [dict get $session log]
    foreach command $commands {
        puts $channel $command
    }
    puts $channel "echo $marker"
    flush $channel

    set lines {}
    while {1} {
        if {[gets $channel line] < 0} {
            error "ngspice stopped before answering \"[lindex $commands end]\"\n[join [lrange $lines end-20 end] \n]"
        }
        if {$log ne ""} {
            puts $log $line
        }
        if {$line eq $marker} {
            break
        }
        lappend lines $line
        if {[llength $lines] > $lineLimit} {
            error "ngspice printed more than $lineLimit lines for \"[lindex $commands end]\""
        }
    }
    check $lines
    return $lines
}

# failure messages

proc kumra::ngspice::check {lines} {
    variable failures
    set stepping ""
    foreach line $lines {
        if {[regexp {^ngspice [0-9]+ -> } $line]} {
            continue
        }
        foreach pattern $failures {
            if {[regexp -nocase -- $pattern $line]} {
                error "ngspice reported: [string trim $line]"
            }
        }

        # a failed gmin step is normal when a later stepping method completes,
        # but the last one failing means the op fell back to a transient
        if {[regexp -nocase {stepping failed} $line]} {
            set stepping [string trim $line]
        } elseif {[regexp -nocase {stepping completed} $line]} {
            set stepping ""
        }
    }
    if {$stepping ne ""} {
        error "ngspice reported: $stepping"
    }
}

# printed values

proc kumra::ngspice::values {lines names} {
    set found [dict create]
    foreach line $lines {
        if {[regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            dict set found [string tolower $name] $value
        }
    }
    set result {}
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $found $key]} {
            error "ngspice printed no value for $name"
        }
        set value [dict get $found $key]
        if {![string is double -strict $value]} {
            error "ngspice printed \"$value\" for $name"
        }
        lappend result $value
    }
    return $result
}

# settings and operating points

proc kumra::ngspice::setup {session parameters} {
    set commands {}
    dict for {name value} $parameters {
        lappend commands "alterparam $name=$value"
    }
    lappend commands reset
    talk $session $commands
}

proc kumra::ngspice::operate {session temp names} {
    # reset restores the deck's own .temp, so the temperature is set before
    # every op, and destroy removes the last result so that a failed op can't
    # leave it behind to be read again
    talk $session [list "option temp=$temp" "destroy all" op]
    return [values [talk $session [list "print [join $names]"]] $names]
}
