source [file join [file dirname [info script]] common.tcl]

# A port's layer and rectangle in a drawn cell, in um, read from its .mag
# in the working folder
proc port_box {cell name} {
    set channel [open $cell.mag]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp {^[rf]label\s+(\S+)\s+(?:\S+\s+)?(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+.*\s(\S+)$} $line -> layer x1 y1 x2 y2 label]
                && $label eq $name} {
            return [list $layer [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        }
    }
    error "no port $name in $cell.mag"
}

proc cell_size {cell} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
}

proc centre {box} {
    lassign $box layer x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

lassign [cell_size kumra_bias] bias_w bias_h
lassign [cell_size kumra_mirror] mirror_w mirror_h

file delete -force kumra.mag
load kumra
catch {cellname delete (UNNAMED)}

# placement: the mirror east of the bias generator, bottoms aligned, with a
# channel between them for VDD, IIN and VG
set gap 2.6
set mirror_x [expr {$bias_w + $gap}]
set top_y [expr {$bias_h + 2.0}]
place kumra_bias bias 0 0
place kumra_mirror mirror $mirror_x 0

# ports of the two cells, in the macro's coordinates
foreach name {TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IOUT VG VDD VSS} {
    set bias($name) [port_box kumra_bias $name]
}
foreach name {VG IIN VDD VSS OUT0 OUT1 OUT2 OUT3} {
    lassign [port_box kumra_mirror $name] layer x1 y1 x2 y2
    set mirror($name) [list $layer [expr {$x1 + $mirror_x}] $y1 [expr {$x2 + $mirror_x}] $y2]
}

# VSS: the bias generator's bottom strap onto the mirror's, on metal1
lassign $mirror(VSS) layer mx1 my1 mx2 my2
rect metal1 [expr {$bias_w - 1.0}] 0.2 [expr {$mirror_x + 1.0}] [expr {$my2 - 0.2}]

# VDD: the trim row's top strap down the channel onto the mirror's top strap
lassign $mirror(VDD) layer mx1 vdd_lo mx2 vdd_hi
set vdd_x [expr {$bias_w + 1.4}]
set trim_vdd_y [expr {$bias_h - 1.805}]
rect metal2 [expr {$bias_w - 1.0}] [expr {$trim_vdd_y - 0.13}] [expr {$vdd_x + 0.5}] [expr {$trim_vdd_y + 0.13}]
rect metal2 [expr {$vdd_x - 0.5}] $vdd_lo [expr {$vdd_x + 0.5}] [expr {$trim_vdd_y + 0.13}]
rect metal2 [expr {$vdd_x - 0.5}] $vdd_lo [expr {$mirror_x + 1.0}] $vdd_hi

# IIN: from the trim bank's output up clear of its neighbours, east over the
# replicas and down the channel
lassign [centre $bias(IOUT)] iout_x iout_y
lassign [centre $mirror(IIN)] iin_x iin_y
set iin_run_x [expr {$bias_w + 1.15}]
set iin_y0 [expr {$iout_y + 1.2}]
rect metal2 [expr {$iout_x - 0.16}] [expr {$iout_y - 0.13}] [expr {$iout_x + 0.16}] [expr {$iin_y0 + 0.3}]
via2 $iout_x $iin_y0 v
run3 $iout_x $iin_y0 $iin_run_x $iin_y0
run3 $iin_run_x $iin_y0 $iin_run_x $iin_y
run3 $iin_run_x $iin_y [expr {$mirror_x + 0.2}] $iin_y

# VG: from the core's VG run under the trim row up to metal4, east over the
# TRIM columns, down the channel on metal3 and over IIN's run on metal4
# into the mirror; VX's metal4 column lies west of the step up
lassign [centre $mirror(VG)] mvg_x mvg_y
set vg_run_y 127.4
set vg_up_x 366.0
set vg_run_x [expr {$bias_w + 0.3}]
via3 $vg_up_x $vg_run_y
rect metal4 $vg_up_x [expr {$vg_run_y - 0.22}] $vg_run_x [expr {$vg_run_y + 0.22}]
via3 $vg_run_x $vg_run_y
run3 $vg_run_x $vg_run_y $vg_run_x $mvg_y
via3 $vg_run_x $mvg_y
rect metal4 $vg_run_x [expr {$mvg_y - 0.22}] [expr {$mirror_x - 0.4}] [expr {$mvg_y + 0.22}]
via3 [expr {$mirror_x - 0.4}] $mvg_y
run3 [expr {$mirror_x - 0.4}] $mvg_y [expr {$mirror_x + 0.2}] $mvg_y

# TRIM0 to TRIM4: the pins' metal2 stubs sit at the minimum pitch, so each
# steps down on metal2 to its own height, fans out, and rises on metal3
# across the trim row to metal4, which leaves north over the VX run
lassign $bias(TRIM0) layer tx1 trim_pin_lo tx2 trim_pin_hi
set cross_y [expr {$bias_h - 1.3}]
foreach bit {0 1 2 3 4} drop {0.5 1.2 1.9 1.2 0.5} shift {5.2 2.8 0.0 -2.8 -5.2} {
    lassign [centre $bias(TRIM$bit)] x y
    set level [expr {$trim_pin_lo - $drop}]
    set out_x [expr {$x + $shift}]
    rect metal2 [expr {$x - 0.13}] [expr {$level - 0.14}] [expr {$x + 0.13}] $trim_pin_hi
    if {$shift != 0.0} {
        rect metal2 [expr {min($x, $out_x) - 0.13}] [expr {$level - 0.14}] [expr {max($x, $out_x) + 0.13}] [expr {$level + 0.14}]
    }
    via2 $out_x $level [expr {$shift == 0.0 ? "v" : "h"}]
    run3 $out_x $level $out_x $cross_y
    via3 $out_x $cross_y
    rect metal4 [expr {$out_x - 0.3}] $cross_y [expr {$out_x + 0.3}] $top_y
    set trim_x($bit) $out_x
}

# pins on the macro's edge, in the schematic's order: supplies on the straps
# at the west edge, trim bits at the north edge, outputs on the east edge
lassign $bias(VDD) layer x1 y1 x2 y2
pin VDD metal2 0 [expr {$y1 - 0.3}] 2.0 [expr {$y2 + 0.3}] 1
pin VSS metal2 0 0 2.0 1.6 2
foreach bit {0 1 2 3 4} {
    pin TRIM$bit metal4 [expr {$trim_x($bit) - 0.3}] [expr {$top_y - 0.6}] [expr {$trim_x($bit) + 0.3}] $top_y [expr {3 + $bit}]
}
foreach output {0 1 2 3} {
    lassign $mirror(OUT$output) layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
    pin OUT$output $layer $x1 $y1 $x2 $y2 [expr {8 + $output}]
}

save kumra
gds write kumra
lef write -hide
quit -noprompt
