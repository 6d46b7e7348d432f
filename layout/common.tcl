# helpers shared by the layout scripts, coordinates in um
drc off
crashbackups stop
units internal
snap internal

# Magic's internal unit is 5 nm here
proc internal {value} { return [expr {int(round($value * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}

# instance with its origin at x y, named unless name is empty; getcell
# leaves the new instance selected for identify
proc place {cell name x y {orientation 0}} {
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    set instance [getcell $cell $orientation child 0 0 parent [internal $x] [internal $y]]
    if {$name ne ""} {
        identify $name
    }
    return $instance
}

proc device {name args} {
    return [magic::gencell_makecell sky130::$name {*}$args]
}

# half width and height of a generated cell (ring centre lines for devices)
proc half_size {cell} {
    set bbox [cellname list property $cell FIXED_BBOX]
    return [list [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 400.0}] \
        [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 400.0}]]
}

proc pin {name layer x1 y1 x2 y2 {index ""}} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    label $name c $layer
    if {$index eq ""} {
        port make
    } else {
        port make $index
    }
}

# via1 with metal1 and metal2 landings 0.32 long across (h) or along (v) y
proc via1 {x y {direction h}} {
    set dx [expr {$direction eq "h" ? 0.16 : 0.13}]
    set dy [expr {$direction eq "h" ? 0.13 : 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect m2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# via2 with its metal2 pad long across (h) or along (v) y
proc via2 {x y {direction h}} {
    if {$direction eq "h"} {
        rect metal2 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    } else {
        rect metal2 [expr {$x - 0.16}] [expr {$y - 0.21}] [expr {$x + 0.16}] [expr {$y + 0.21}]
    }
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect metal4 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# metal2 up to metal4
proc via_stack {x y} {
    foreach layer {m2 m3 m4} {
        rect $layer [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    }
    rect via2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# local interconnect to metal1 on a spot
proc mcon {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

# straight metal3 run, 0.4 wide, between two points on one axis
proc run3 {x1 y1 x2 y2} {
    rect metal3 [expr {min($x1, $x2) - 0.2}] [expr {min($y1, $y2) - 0.2}] \
        [expr {max($x1, $x2) + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

# tap diffusion 0.29 wide with a contact strip and local interconnect along it
proc tap_bar {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    if {($x2 - $x1) >= ($y2 - $y1)} {
        set y [expr {($y1 + $y2) / 2.0}]
        rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
        rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
        rect li [expr {$x - 0.085}] [expr {$y1 + 0.04}] [expr {$x + 0.085}] [expr {$y2 - 0.04}]
    }
}

# metal1 over a 0.17 wide run of local interconnect, joined by a strip of mcon
proc strap {x1 y1 x2 y2} {
    if {($x2 - $x1) >= ($y2 - $y1)} {
        rect mcon [expr {$x1 + 0.06}] $y1 [expr {$x2 - 0.06}] $y2
        rect m1 $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}]
    } else {
        rect mcon $x1 [expr {$y1 + 0.06}] $x2 [expr {$y2 - 0.06}]
        rect m1 [expr {$x1 - 0.03}] $y1 [expr {$x2 + 0.03}] $y2
    }
}
