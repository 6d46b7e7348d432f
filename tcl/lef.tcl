package require Tcl 8.6
package provide kumra::lef 1.0

# Reads a macro's LEF abstract. Coordinates are in microns.
namespace eval kumra::lef {}

proc kumra::lef::number {label value} {
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]} {
        error "$label is not a number: \"$value\""
    }
    return [expr {double($value)}]
}

# macro name, size and each pin's rectangles:
# {name NAME width W height H pins {PIN {{layer x1 y1 x2 y2} ...} ...}}

proc kumra::lef::read {path} {
    if {![file exists $path]} {
        error "no LEF at $path"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel

    set macro ""
    set width ""
    set height ""
    set pins [dict create]
    set pin ""
    set layer ""
    set inPort 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} [string map {; " ; "} $line]]
        set keyword [lindex $words 0]
        switch -- $keyword {
            MACRO {
                if {$macro ne ""} {
                    error "line $number: a second MACRO ([lindex $words 1]) in $path"
                }
                set macro [lindex $words 1]
            }
            SIZE {
                if {[llength $words] < 4 || [lindex $words 2] ne "BY"} {
                    error "line $number: SIZE is not \"SIZE w BY h\": [string trim $line]"
                }
                set width [number "line $number: width" [lindex $words 1]]
                set height [number "line $number: height" [lindex $words 3]]
            }
            ORIGIN {
                if {[number "line $number: origin x" [lindex $words 1]] != 0.0
                        || [number "line $number: origin y" [lindex $words 2]] != 0.0} {
                    error "line $number: ORIGIN is not 0 0"
                }
            }
            PIN {
                set pin [lindex $words 1]
                dict set pins $pin {}
            }
            PORT { set inPort 1 }
            LAYER {
                set layer [lindex $words 1]
            }
            RECT {
                if {$inPort && $pin ne ""} {
                    if {[llength $words] < 5} {
                        error "line $number: RECT needs four numbers: [string trim $line]"
                    }
                    set box [list $layer]
                    foreach value [lrange $words 1 4] {
                        lappend box [number "line $number: RECT" $value]
                    }
                    dict lappend pins $pin $box
                }
            }
            END {
                set what [lindex $words 1]
                if {$what eq $pin && $pin ne ""} {
                    set pin ""
                    set inPort 0
                } elseif {$what eq "" && $inPort} {
                    set inPort 0
                }
            }
        }
    }
    if {$macro eq ""} {
        error "no MACRO in $path"
    }
    if {$width eq ""} {
        error "macro $macro has no SIZE in $path"
    }
    return [dict create name $macro width $width height $height pins $pins]
}

# Sides of the macro's boundary that one of the pin's rectangles touches,
# within tolerance: west, east, south, north.

proc kumra::lef::sides {macro pin {tolerance 0.001}} {
    if {![dict exists $macro pins $pin]} {
        error "macro [dict get $macro name] has no pin $pin"
    }
    set boxes [dict get $macro pins $pin]
    if {[llength $boxes] == 0} {
        error "pin $pin of [dict get $macro name] has no rectangle"
    }
    set width [dict get $macro width]
    set height [dict get $macro height]
    set sides {}
    foreach box $boxes {
        lassign $box layer x1 y1 x2 y2
        foreach {side touches} [list \
                west [expr {min($x1, $x2) <= $tolerance}] \
                east [expr {max($x1, $x2) >= $width - $tolerance}] \
                south [expr {min($y1, $y2) <= $tolerance}] \
                north [expr {max($y1, $y2) >= $height - $tolerance}]] {
            if {$touches && $side ni $sides} {
                lappend sides $side
            }
        }
    }
    return $sides
}

# pins of the list that are missing or lie wholly inside the boundary

proc kumra::lef::inner {macro names} {
    set found {}
    foreach name $names {
        if {![dict exists $macro pins $name]} {
            lappend found "$name (missing)"
        } elseif {[llength [sides $macro $name]] == 0} {
            lappend found "$name (inside)"
        }
    }
    return $found
}
