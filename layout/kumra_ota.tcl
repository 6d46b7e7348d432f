source [file join [file dirname [info script]] common.tcl]

# contacts along the local interconnect of a horizontal ring side
proc ring_strap {x1 x2 y} {
    rect mcon [expr {$x1 + 0.06}] [expr {$y - 0.085}] [expr {$x2 - 0.06}] [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
}

file delete -force kumra_ota.mag
load kumra_ota
catch {cellname delete (UNNAMED)}

# device cells

set tail_rows 4
set tail_units 7
set pair_dummies 2
set pair_nf [expr {40 + 2 * $pair_dummies}]
set load_nf 12
set res_count 8

set unit_cell [device sky130_fd_pr__pfet_01v8 w 1 l 4 nf 1 guard 1]
set pair_cell [device sky130_fd_pr__pfet_01v8_lvt w 5 l 0.35 nf $pair_nf guard 1]
set load_cell [device sky130_fd_pr__nfet_01v8_lvt w 9 l 1.15 nf $load_nf guard 1 botc 0]
set res_cell [device sky130_fd_pr__res_high_po_0p35 w 0.35 l 55 nx $res_count guard 1]
set cap_cell [device sky130_fd_pr__cap_mim_m3_1 w 25 l 25 nx 1 ny 1]
load kumra_ota

lassign [half_size $unit_cell] tile_x tile_y
set tile_x [expr {2 * $tile_x}]
set tile_y [expr {2 * $tile_y}]
lassign [half_size $pair_cell] pair_hx pair_hy
lassign [half_size $load_cell] load_hx load_hy
lassign [half_size $res_cell] res_hx res_hy

# finger pitch and first stripe, from the ring width
set pair_pitch [expr {2.0 * ($pair_hx - 0.57) / $pair_nf}]
set load_pitch [expr {2.0 * ($load_hx - 0.57) / $load_nf}]

# the capacitor cell is centred on its bottom plate and contact column,
# while its fixed box covers the plate alone
set cap_bbox [cellname list property $cap_cell FIXED_BBOX]
set cap_hx [expr {-[lindex $cap_bbox 0] / 200.0}]
set cap_hy [expr {[lindex $cap_bbox 3] / 200.0}]
set plate_dx [expr {([lindex $cap_bbox 0] + [lindex $cap_bbox 2]) / 400.0}]

# floorplan: capacitor array at the lower left with its lower right unit
# left out for the input pair and the load, tail array above the
# capacitors, zero resistor up the right side

set strap 1.6
set cap_gap 1.2
set cap_x0 0.4
set cap_y0 2.0
set cap_pitch_x [expr {2 * $cap_hx + $cap_gap}]
set cap_pitch_y [expr {2 * $cap_hy + $cap_gap}]
proc cap_x {col} { global cap_x0 cap_hx cap_pitch_x; return [expr {$cap_x0 + $cap_hx + $col * $cap_pitch_x}] }
proc cap_y {row} { global cap_y0 cap_hy cap_pitch_y; return [expr {$cap_y0 + $cap_hy + $row * $cap_pitch_y}] }
set cap_units {{0 0} {1 0} {0 1} {1 1} {2 1} {0 2} {1 2} {2 2}}
set cap_right [expr {[cap_x 2] + $cap_hx}]
set cap_top [expr {[cap_y 2] + $cap_hy}]

set inp_x [expr {[cap_x 1] + $cap_hx + 0.68}]
set inn_x [expr {$inp_x + 0.9}]
set pair_x [expr {$inn_x + 0.965 + $pair_hx}]
set load_x $pair_x
set load_y [expr {$strap + 0.8 + $load_hy}]
set pair_y [expr {$load_y + $load_hy + 1.705 + $pair_hy}]

set res_x [expr {$cap_right + 1.22 + $res_hx}]
set res_y [expr {$pair_y + $pair_hy + 2.975 + $res_hy}]

set tail_x0 0.7
set tail_y0 [expr {$cap_top + 0.865}]
set tail_cols [expr {$tail_units + 2}]
set tail_right [expr {$tail_x0 + $tail_cols * $tile_x}]
set tail_top [expr {$tail_y0 + $tail_rows * $tile_y}]

set bias_x [expr {$tail_right + 1.0}]
set tail_collect_x [expr {$tail_right + 1.9}]
set tail_x [expr {$res_x + $res_hx + 1.255}]
set vdd_x [expr {$tail_x + 1.1}]
set n1_x [expr {$pair_x + $pair_hx + 1.135}]
set out_x [expr {$n1_x + 0.9}]

set width [expr {ceil(($vdd_x + 1.0) * 10.0) / 10.0}]
set height [expr {ceil(($tail_top + 1.9) * 10.0) / 10.0}]
set vdd_lo [expr {$tail_top - 0.145}]
if {$width > 97.0 || $height > 97.0} {
    error "kumra_ota is [format %.2f $width] x [format %.2f $height] um, over 97 x 97"
}

# supply straps, with gaps in metal2 for INP and INN below and BIAS above

rect m1 0 0 $width $strap
rect m2 0 0 [expr {$inp_x - 0.5}] $strap
rect m2 [expr {$inn_x + 0.5}] 0 $width $strap
rect m1 0 $vdd_lo $width $height
rect m2 0 [expr {$tail_top + 0.3}] [expr {$bias_x - 0.4}] $height
rect m2 [expr {$bias_x + 0.4}] [expr {$tail_top + 0.3}] $width $height
for {set x 1.0} {$x < $width - 2.0} {set x [expr {$x + 8.0}]} {
    if {abs($x - $inp_x) > 3.0} {
        rect via1 $x 0.3 [expr {$x + 1.5}] [expr {$strap - 0.3}]
    }
    if {abs($x - $bias_x) > 3.0} {
        rect via1 $x [expr {$tail_top + 0.45}] [expr {$x + 1.5}] [expr {$height - 0.3}]
    }
}

# capacitor array

foreach unit $cap_units {
    lassign $unit col row
    place $cap_cell CC$col$row [cap_x $col] [cap_y $row]
}

# bottom plates joined into one metal3 plate, which reaches down over the
# VSS strap
set col1_right [expr {[cap_x 1] + $cap_hx}]
rect m3 $cap_x0 [expr {[cap_y 1] - $cap_hy}] $cap_right $cap_top
rect m3 $cap_x0 $cap_y0 $col1_right [expr {[cap_y 1] - $cap_hy}]
rect m3 $cap_x0 0.2 $col1_right $cap_y0
for {set x 3.5} {$x < $col1_right - 2.0} {set x [expr {$x + 8.0}]} {
    rect via2 $x 0.5 [expr {$x + 3.0}] 1.1
}

# top plates (CZ) joined on metal4 through the gaps between rows, where
# the contact columns of the bottom plates are absent
set plate_hy [expr {$cap_hy - 0.395}]
foreach unit $cap_units {
    lassign $unit col row
    if {[lsearch $cap_units [list $col [expr {$row + 1}]]] < 0} { continue }
    set x [expr {[cap_x $col] + $plate_dx}]
    rect m4 [expr {$x - 0.3}] [expr {[cap_y $row] + $plate_hy - 0.1}] \
        [expr {$x + 0.3}] [expr {[cap_y [expr {$row + 1}]] - $plate_hy + 0.1}]
}
set join_y [expr {[cap_y 1] + $cap_hy + $cap_gap / 2.0}]
rect m4 [expr {[cap_x 0] + $plate_dx - 0.3}] [expr {$join_y - 0.25}] \
    [expr {[cap_x 2] + $plate_dx + 0.3}] [expr {$join_y + 0.25}]

# tail array, dummy units at both ends of each row

for {set row 0} {$row < $tail_rows} {incr row} {
    set yc [expr {$tail_y0 + ($row + 0.5) * $tile_y}]
    for {set col 0} {$col < $tail_cols} {incr col} {
        set xc [expr {$tail_x0 + ($col + 0.5) * $tile_x}]
        place $unit_cell MT$row$col $xc $yc

        # source to the well ring
        rect li [expr {$xc - 2.70}] [expr {$yc - 0.10}] [expr {$xc - 2.10}] [expr {$yc + 0.10}]

        if {$col == 0 || $col == $tail_cols - 1} {
            rect li [expr {$xc + 2.10}] [expr {$yc - 0.10}] [expr {$xc + 2.70}] [expr {$yc + 0.10}]
            rect li [expr {$xc - 0.20}] [expr {$yc + 0.85}] [expr {$xc + 0.20}] [expr {$yc + 1.30}]
            continue
        }
        rect m1 [expr {$xc + 2.0}] [expr {$yc - 0.44}] [expr {$xc + 2.29}] [expr {$yc - 0.06}]
        via1 [expr {$xc + 2.145}] [expr {$yc - 0.25}] v
        rect m1 [expr {$xc - 0.19}] [expr {$yc + 0.69}] [expr {$xc + 0.19}] [expr {$yc + 0.95}]
        rect via1 [expr {$xc - 0.13}] [expr {$yc + 0.69}] [expr {$xc + 0.13}] [expr {$yc + 0.95}]
    }

    # row tracks, TAIL of the second row carried on to the right side
    set first [expr {$tail_x0 + 1.5 * $tile_x}]
    set tail_end [expr {$row == 1 ? $tail_x + 0.2 : $tail_collect_x + 0.2}]
    rect m2 [expr {$first + 1.9}] [expr {$yc - 0.40}] $tail_end [expr {$yc - 0.10}]
    rect m2 [expr {$first - 0.3}] [expr {$yc + 0.67}] [expr {$bias_x + 0.2}] [expr {$yc + 0.97}]
    via1 $tail_collect_x [expr {$yc - 0.25}] v
    via1 $bias_x [expr {$yc + 0.82}] v
    if {$row == 1} { set tail_y [expr {$yc - 0.25}] }
}
set row0 [expr {$tail_y0 + 0.5 * $tile_y}]
set top_row [expr {$tail_y0 + ($tail_rows - 0.5) * $tile_y}]
rect m1 [expr {$tail_collect_x - 0.2}] [expr {$row0 - 0.41}] [expr {$tail_collect_x + 0.2}] [expr {$top_row - 0.09}]
rect m1 [expr {$bias_x - 0.2}] [expr {$row0 + 0.66}] [expr {$bias_x + 0.2}] [expr {$top_row + 0.98}]
rect m2 [expr {$bias_x - 0.15}] [expr {$top_row + 0.67}] [expr {$bias_x + 0.15}] $height

# well ring to the VDD strap along the top row
rect li [expr {$tail_x0 + 0.2}] [expr {$tail_top - 0.085}] [expr {$tail_right - 0.2}] [expr {$tail_top + 0.085}]
ring_strap [expr {$tail_x0 + 0.2}] [expr {$tail_right - 0.2}] $tail_top

# input pair: 20 units of two fingers around a drain, ABBA from the left
# (A = M1, B = M2), and two dummy fingers at each end. LVS drops a dummy
# only when its drain, gate and source share one net, so the gates go to
# TAIL too.

place $pair_cell M12 $pair_x $pair_y
proc pair_stripe {j} { global pair_x pair_hx pair_pitch; return [expr {$pair_x - $pair_hx + 0.57 + $j * $pair_pitch}] }
proc pair_finger {k} { global pair_pitch; return [expr {[pair_stripe $k] + $pair_pitch / 2.0}] }

# gate pads 0.32 beyond the ends of the 5 um fingers
set pad_dy [expr {2.5 + 0.32}]
set tail_track [expr {$pair_y + 1.6}]
set out_track $pair_y
set n1_track [expr {$pair_y - 1.6}]
set inp_track [expr {$pair_y + $pad_dy}]
set inn_track [expr {$pair_y - $pad_dy}]

# dummy gates to TAIL
set pad_y1 [expr {$pair_y + 2.735}]
set pad_y2 [expr {$pair_y + 2.905}]
rect li [expr {[pair_stripe 0] - 0.085}] $pad_y1 [expr {[pair_finger [expr {$pair_dummies - 1}]] + 0.175}] $pad_y2
rect li [expr {[pair_finger [expr {$pair_nf - $pair_dummies}]] - 0.175}] $pad_y1 [expr {[pair_stripe $pair_nf] + 0.085}] $pad_y2
for {set k 0} {$k < $pair_dummies} {incr k} {
    foreach j [list $k [expr {$pair_nf - $k}]] {
        set x [pair_stripe $j]
        rect li [expr {$x - 0.085}] [expr {$pair_y + 2.4}] [expr {$x + 0.085}] $pad_y2
    }
}

# every gate pad grown to the minimum metal1 area
for {set k 0} {$k < $pair_nf} {incr k} {
    set x [pair_finger $k]
    foreach y [list $inp_track $inn_track] {
        rect m1 [expr {$x - 0.155}] [expr {$y - 0.145}] [expr {$x + 0.155}] [expr {$y + 0.145}]
    }
}

# sources and the dummies' stripes on TAIL, then drains and gates by unit
for {set j 0} {$j <= $pair_nf} {incr j} {
    set active [expr {$j - $pair_dummies}]
    if {$active < 0 || $active > 40 || $active % 2 == 0} {
        via1 [pair_stripe $j] $tail_track v
    }
}
set a_fingers {}
set b_fingers {}
for {set u 0} {$u < 20} {incr u} {
    set j [expr {$pair_dummies + 2 * $u + 1}]
    set fingers [list [expr {$j - 1}] $j]
    if {$u % 4 == 0 || $u % 4 == 3} {
        via1 [pair_stripe $j] $n1_track v
        lappend a_fingers {*}$fingers
    } else {
        via1 [pair_stripe $j] $out_track v
        lappend b_fingers {*}$fingers
    }
}
foreach f $a_fingers { via1 [pair_finger $f] $inp_track h }
foreach f $b_fingers { via1 [pair_finger $f] $inn_track h }

# tracks, with INP and INN down to the bottom edge

rect m2 [expr {[pair_stripe 0] - 0.13}] [expr {$tail_track - 0.25}] [expr {$tail_x + 0.2}] [expr {$tail_track + 0.25}]
rect m2 [expr {[pair_stripe [expr {$pair_dummies + 3}]] - 0.13}] [expr {$out_track - 0.25}] [expr {$out_x + 0.15}] [expr {$out_track + 0.25}]
rect m2 [expr {[pair_stripe [expr {$pair_dummies + 1}]] - 0.13}] [expr {$n1_track - 0.25}] [expr {$n1_x + 0.15}] [expr {$n1_track + 0.25}]
rect m2 [expr {$inp_x - 0.15}] [expr {$inp_track - 0.16}] [expr {[pair_finger [lindex $a_fingers end]] + 0.16}] [expr {$inp_track + 0.16}]
rect m2 [expr {$inn_x - 0.15}] [expr {$inn_track - 0.16}] [expr {[pair_finger [lindex $b_fingers end]] + 0.16}] [expr {$inn_track + 0.16}]
rect m2 [expr {$inp_x - 0.15}] 0 [expr {$inp_x + 0.15}] [expr {$inp_track + 0.16}]
rect m2 [expr {$inn_x - 0.15}] 0 [expr {$inn_x + 0.15}] [expr {$inn_track + 0.16}]

# n-well ring of the pair to VDD along its top side
set pair_top [expr {$pair_y + $pair_hy}]
ring_strap [expr {$pair_x - $pair_hx + 0.2}] [expr {$pair_x + $pair_hx - 0.2}] $pair_top
rect m1 [expr {$pair_x - $pair_hx + 0.2}] [expr {$pair_top - 0.145}] [expr {$vdd_x + 0.4}] [expr {$pair_top + 0.145}]
rect m1 [expr {$vdd_x - 0.4}] [expr {$pair_top - 0.145}] [expr {$vdd_x + 0.4}] [expr {$vdd_lo + 0.1}]

# load: ML1 (A) and ML2 (B) fingers A BB AA BB AA B between one dummy
# finger at each end. With five fingers a side the ends are drains, so each
# dummy has all its terminals on that drain (N1 or OUT) for LVS to drop it.

place $load_cell ML12 $load_x $load_y
proc load_stripe {j} { global load_x load_hx load_pitch; return [expr {$load_x - $load_hx + 0.57 + $j * $load_pitch}] }
proc load_finger {k} { global load_pitch; return [expr {[load_stripe $k] + $load_pitch / 2.0}] }

# without bottom gate contacts the fingers sit 0.155 below the ring centre
set load_pad [expr {$load_y + 4.62}]
set load_n1 [expr {$load_y + 3.2}]
set load_out [expr {$load_y - 1.0}]
set load_drains {0 N1 1 N1 3 OUT 5 N1 7 OUT 9 N1 11 OUT 12 OUT}

# OUT dummy gate, sources to the ring, drains, N1 gate bar
rect m1 [expr {[load_finger [expr {$load_nf - 1}]] - 0.3}] [expr {$load_y + 4.3}] \
    [expr {[load_stripe $load_nf] + 0.115}] [expr {$load_pad + 0.115}]
foreach j {2 4 6 8 10} {
    set x [load_stripe $j]
    rect li [expr {$x - 0.085}] [expr {$load_y - $load_hy - 0.085}] [expr {$x + 0.085}] [expr {$load_y - 4.6}]
}
foreach {j net} $load_drains {
    via1 [load_stripe $j] [expr {$net eq "N1" ? $load_n1 : $load_out}] v
}
rect m1 [expr {[load_finger 0] - 0.555}] [expr {$load_pad - 0.115}] [expr {[load_finger 10] + 0.555}] [expr {$load_pad + 0.115}]
via1 [load_finger 10] $load_pad h
rect m2 [expr {[load_finger 10] - 0.16}] [expr {$load_n1 - 0.25}] [expr {[load_finger 10] + 0.16}] [expr {$load_pad + 0.13}]
rect m2 [expr {[load_stripe 0] - 0.13}] [expr {$load_n1 - 0.25}] [expr {$n1_x + 0.15}] [expr {$load_n1 + 0.25}]
rect m2 [expr {[load_stripe 3] - 0.13}] [expr {$load_out - 0.25}] $width [expr {$load_out + 0.25}]

# p-tap ring to the VSS strap
set load_bottom [expr {$load_y - $load_hy}]
ring_strap [expr {$load_x - $load_hx + 0.2}] [expr {$load_x + $load_hx - 0.2}] $load_bottom
rect m1 [expr {$load_x - $load_hx + 0.2}] 0 [expr {$load_x + $load_hx - 0.2}] $load_bottom

# N1 and OUT from the pair down to the load
rect m2 [expr {$n1_x - 0.15}] [expr {$load_n1 - 0.25}] [expr {$n1_x + 0.15}] [expr {$n1_track + 0.25}]
rect m2 [expr {$out_x - 0.15}] [expr {$load_out - 0.25}] [expr {$out_x + 0.15}] [expr {$out_track + 0.25}]

# zero resistor: six segments in series between one dummy at each end,
# both chain ends at the bottom (CZ left, OUT right)

place $res_cell RZ $res_x $res_y
proc seg_x {k} { global res_x; return [expr {$res_x - 2.905 + $k * 0.83}] }
set pad_top [expr {$res_y + $res_hy - 0.595}]
set pad_bottom [expr {$res_y - $res_hy + 0.595}]

for {set k 1} {$k < $res_count - 2} {incr k} {
    set edge [expr {$k % 2 == 1 ? $pad_top : $pad_bottom}]
    set inner [expr {$k % 2 == 1 ? $edge - 0.6 : $edge + 0.6}]
    rect m1 [expr {[seg_x $k] - 0.125}] [expr {min($edge, $inner)}] [expr {[seg_x [expr {$k + 1}]] + 0.125}] [expr {max($edge, $inner)}]
}
foreach k [list 0 [expr {$res_count - 1}]] {
    foreach side {1 -1} {
        set y1 [expr {$res_y + $side * ($res_hy - 0.695)}]
        set y2 [expr {$res_y + $side * ($res_hy + 0.005)}]
        rect li [expr {[seg_x $k] - 0.1}] [expr {min($y1, $y2)}] [expr {[seg_x $k] + 0.1}] [expr {max($y1, $y2)}]
    }
}

# guard ring to the capacitor bottom plate (VSS) at two heights
foreach y [list [expr {$res_y - 14.0}] [expr {$res_y + 14.0}]] {
    set x [expr {$res_x - $res_hx}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.4}] [expr {$x + 0.085}] [expr {$y + 0.4}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.3}] [expr {$x + 0.085}] [expr {$y + 0.3}]
    rect m1 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$cap_right - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
}

# CZ end to the top plate of the unit above the pair
set cz_y [expr {$pad_bottom + 1.0}]
set stack_x [expr {$cap_right + 0.9}]
via1 [seg_x 1] $cz_y v
rect m2 $stack_x [expr {$cz_y - 0.16}] [expr {[seg_x 1] + 0.13}] [expr {$cz_y + 0.16}]
via_stack $stack_x $cz_y
set plate_x [expr {[cap_x 2] + $plate_dx + $cap_hx - 4.0}]
rect m4 [expr {$plate_x - 0.3}] [expr {$cz_y - 0.3}] $stack_x [expr {$cz_y + 0.3}]
rect m4 [expr {$plate_x - 0.3}] [expr {$cz_y - 0.3}] [expr {$plate_x + 0.3}] [expr {[cap_y 1] - $plate_hy + 0.3}]

# OUT end down to the load's OUT track, in metal1 across the TAIL track
# and in metal2 across the pair's VDD strap
set hop_y [expr {$tail_track + 1.0}]
set out_seg [seg_x [expr {$res_count - 2}]]
via1 $out_seg $cz_y v
rect m2 [expr {$out_seg - 0.13}] [expr {$hop_y - 0.16}] [expr {$out_seg + 0.13}] [expr {$cz_y + 0.16}]
via1 $out_seg $hop_y v
rect m1 [expr {$out_seg - 0.13}] [expr {$load_out - 0.16}] [expr {$out_seg + 0.13}] [expr {$hop_y + 0.16}]
via1 $out_seg $load_out v

# TAIL from the tail array down the right side to the pair
rect m2 [expr {$tail_x - 0.2}] [expr {$tail_track - 0.25}] [expr {$tail_x + 0.2}] [expr {$tail_y + 0.15}]

# ports and internal nets

pin VSS m2 0 0 2.0 $strap
pin VDD m2 0 [expr {$height - 1.2}] 2.0 $height
pin BIAS m2 [expr {$bias_x - 0.15}] [expr {$height - 0.3}] [expr {$bias_x + 0.15}] $height
pin INP m2 [expr {$inp_x - 0.15}] 0 [expr {$inp_x + 0.15}] 0.3
pin INN m2 [expr {$inn_x - 0.15}] 0 [expr {$inn_x + 0.15}] 0.3
pin OUT m2 [expr {$width - 0.3}] [expr {$load_out - 0.25}] $width [expr {$load_out + 0.25}]
box values [internal [expr {$tail_x - 0.2}]] [internal 50.0] [internal [expr {$tail_x + 0.2}]] [internal 50.4]
label TAIL c m2
box values [internal [expr {$n1_x - 0.15}]] [internal [expr {$load_n1 + 1.0}]] [internal [expr {$n1_x + 0.15}]] [internal [expr {$load_n1 + 1.4}]]
label N1 c m2

# write out

property FIXED_BBOX "0 0 [internal $width] [internal $height]"
puts "kumra_ota size [format %.2f $width] x [format %.2f $height] um"
select top cell
writeall force
gds write kumra_ota
quit -noprompt
