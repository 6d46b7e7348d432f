# mirror devices, W is the total over nf fingers
set in_w 80
set in_l 20
set in_nf 4
set out_w 80
set out_l 20
set out_nf 4
set dummy_l 4

# cascodes
set cas_w 4
set cas_l 1

# cascode bias leg and gate line precharge
set unit_w 1
set unit_l 4
set pb_count 8
set pq_count 6
set cb_w 0.42
set cb_l 8
set cb_count 5
set rq_w 15
set rq_l 20
set dq_w 0.42
set dq_l 0.5
set dq_count 4
set fq_w 16
set fq_l 0.5
set fq_nf 2
set fl_w 0.42
set fl_l 1

source [file join [file dirname [info script]] common.tcl]

file delete -force kumra_mirror.mag
load kumra_mirror
catch {cellname delete (UNNAMED)}

# device cells

set in_wf [expr {double($in_w) / $in_nf}]
set out_wf [expr {double($out_w) / $out_nf}]
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set in_cell [device $nfet w $in_wf l $in_l nf 1 guard 1]
set out_cell [device $nfet w $out_wf l $out_l nf 1 guard 1]
set dummy_cell [device $nfet w $out_wf l $dummy_l nf 1 guard 1]
set cas_cell [device $nfet w $cas_w l $cas_l nf 1 guard 1]
set unit_cell [device $pfet w $unit_w l $unit_l nf 1 guard 1]
set fl_cell [device $pfet w $fl_w l $fl_l nf 1 guard 1]
set rq_cell [device $nfet w $rq_w l $rq_l nf 1 guard 1]
set cb_cell [device $nfet w $cb_w l $cb_l nf $cb_count guard 1]
set dq_cell [device $nfet w $dq_w l $dq_l nf $dq_count guard 1]
set fq_cell [device $nfet w [expr {double($fq_w) / $fq_nf}] l $fq_l nf $fq_nf guard 1]
load kumra_mirror

foreach name {in out dummy cas unit fl rq cb dq fq} {
    lassign [half_size [set ${name}_cell]] ${name}_hx ${name}_hy
}

# in every guarded cell the source and drain stripes are centred 0.57 inside
# the ring's centre line and the gate contact strips 0.51 inside it
proc sd {hx} { return [expr {$hx - 0.57}] }
proc gate_y {hy} { return [expr {$hy - 0.51}] }

# stripe k of a multi-finger cell centred on x
proc stripe {x hx l k} { return [expr {$x - $hx + 0.57 + $k * ($l + 0.29)}] }

# metal1 bar over the top gate contacts of fingers k1 to k2, reaching x_end
proc gate_bar {x y hx hy l k1 k2 {x_end ""}} {
    set x1 [expr {[stripe $x $hx $l $k1] + 0.165}]
    set x2 [expr {[stripe $x $hx $l [expr {$k2 + 1}]] - 0.165}]
    if {$x_end ne ""} {
        set x1 [expr {min($x1, $x_end - 0.115)}]
        set x2 [expr {max($x2, $x_end + 0.115)}]
    }
    set gy [expr {$y + [gate_y $hy]}]
    rect m1 $x1 [expr {$gy - 0.115}] $x2 [expr {$gy + 0.115}]
}

# li from a stripe to the ring on the same side
proc tie_west {x hx y} { rect li [expr {$x - $hx}] [expr {$y - 0.1}] [expr {$x - [sd $hx] + 0.045}] [expr {$y + 0.1}] }
proc tie_east {x hx y} { rect li [expr {$x + [sd $hx] - 0.045}] [expr {$y - 0.1}] [expr {$x + $hx}] [expr {$y + 0.1}] }
proc tie_gate {x y hy} { rect li [expr {$x - 0.2}] [expr {$y + [gate_y $hy]}] [expr {$x + 0.2}] [expr {$y + $hy}] }

# floorplan: the mirror array fills the cell above the VSS strap, the
# cascode column stands at its east end, and the precharge (west) and the
# cascode bias leg (east) share a band under the VDD strap with MRQ, which
# sits on the input's column

set strap 1.6
set ring_west 1.0
set row_hy [expr {max($in_hy, $out_hy)}]
set row_pitch [expr {2 * $row_hy}]
set array_y [expr {$strap + $cas_hy + 0.6}]
set array_top [expr {$array_y + 4 * $row_pitch}]
proc row_y {r} { global array_y row_hy; return [expr {$array_y + (2 * $r + 1) * $row_hy}] }
proc boundary_y {k} { global array_y row_pitch; return [expr {$array_y + $k * $row_pitch}] }

# columns west to east: dummy, four columns of outputs around the input's, dummy
set spine_west [expr {$ring_west + 2 * $dummy_hx}]
set x $spine_west
for {set c 0} {$c < 5} {incr c} {
    set hx [expr {$c == 2 ? $in_hx : $out_hx}]
    set col_x($c) [expr {$x + $hx}]
    set col_hx($c) $hx
    set x [expr {$x + 2 * $hx}]
}
set spine_east $x
set ring_east [expr {$spine_east + 2 * $dummy_hx}]
set centre_x $col_x(2)

# fingers of each row, west to east. MIN takes the centre column and every
# row holds one finger of each output, point-symmetric about the centre, so
# all five share the centroid and the four outputs have equal second moments
# in x and in y.
set plan {
    {0 1 in 2 3}
    {2 3 in 0 1}
    {1 0 in 3 2}
    {3 2 in 1 0}
}
foreach device {in 0 1 2 3} {
    set sx 0.0
    set sy 0.0
    for {set r 0} {$r < 4} {incr r} {
        set c [lsearch [lindex $plan $r] $device]
        set sx [expr {$sx + $col_x($c)}]
        set sy [expr {$sy + [row_y $r]}]
    }
    if {abs($sx / 4 - $centre_x) > 0.001 || abs($sy / 4 - [row_y 1.5]) > 0.001} {
        error "finger plan: $device is off the centroid"
    }
}

# metal2 tracks over every row, offsets from the row centre
set track(0) 3.5
set track(1) 2.1
set track(in) 0.7
set track(2) -0.7
set track(3) -2.1
set track(vss) -3.5
if {min($in_wf, $out_wf) < 2 * $track(0) + 0.6} { error "fingers too narrow for the drain tracks" }

# drain buses east of the array and the cascode column beyond them
set bus_order {0 1 in 2 3}
set i 0
foreach device $bus_order {
    set bus_x($device) [expr {$ring_east + 1.0 + 0.8 * $i}]
    incr i
}
set cas_x [expr {$bus_x(3) + 1.0 + $cas_hx}]
set casc_x [expr {$cas_x - $cas_hx}]
set cas_sd [sd $cas_hx]
set cas_y(0) [boundary_y 4]
set cas_y(1) [boundary_y 3]
set cas_y(in) [boundary_y 2]
set cas_y(2) [boundary_y 1]
set cas_y(3) [boundary_y 0]
set width [expr {ceil(($cas_x + $cas_hx + 0.5) * 10.0) / 10.0}]

# band: MRQ on the array's top ring, the PMOS rows under the VDD strap 0.2
# above MRQ's top gate contacts
set rq_y [expr {$array_top + $rq_hy}]
set vdd_lo [expr {$rq_y + $rq_hy - 0.395 + 0.2}]
set height [expr {ceil(($vdd_lo + $strap) * 10.0) / 10.0}]
set vdd_lo [expr {$height - $strap}]
set unit_y [expr {$vdd_lo - $unit_hy + 0.21}]
set band_y [expr {$array_top + 1.0}]
if {$height > 125.0} { error "kumra_mirror is [format %.2f $height] um high, over 125" }

# mirror array

array set bus_points {}
for {set r 0} {$r < 4} {incr r} {
    set y [row_y $r]

    # dummies at both ends, every terminal on the ring
    foreach {side x} [list W [expr {$ring_west + $dummy_hx}] E [expr {$ring_east - $dummy_hx}]] {
        place $dummy_cell DUMMY_$side$r $x $y
        tie_west $x $dummy_hx $y
        tie_east $x $dummy_hx $y
        tie_gate $x $y $dummy_hy
    }

    for {set c 0} {$c < 5} {incr c} {
        set device [lindex $plan $r $c]
        set x $col_x($c)
        if {$device eq "in"} {
            place $in_cell MIN_$r $x $y
            set hy $in_hy
        } else {
            place $out_cell MOUT${device}_$r $x $y
            set hy $out_hy
        }
        set sd [sd $col_hx($c)]

        # a shorter finger reaches the gate lines on the row boundaries
        if {$hy < $row_hy - 0.001} {
            rect m1 [expr {$x - 0.5}] [expr {$y - $row_hy}] [expr {$x + 0.5}] [expr {$y - $hy + 0.625}]
            rect m1 [expr {$x - 0.5}] [expr {$y + $hy - 0.625}] [expr {$x + 0.5}] [expr {$y + $row_hy}]
        }

        via1 [expr {$x - $sd}] [expr {$y + $track(vss)}] v
        set drain_x [expr {$x + $sd}]
        set ty [expr {$y + $track($device)}]
        via1 $drain_x $ty v
        rect m2 [expr {$drain_x - 0.13}] [expr {$ty - 0.15}] [expr {$bus_x($device) + 0.16}] [expr {$ty + 0.15}]
        via1 $bus_x($device) $ty
        lappend bus_points($device) $ty
    }

    # sources reach the risers on metal, because a drop of 0.1 mV in the
    # rings' li would move a weak-inversion output by about 0.3 %
    set ty [expr {$y + $track(vss)}]
    rect m2 [expr {$ring_west - 0.16}] [expr {$ty - 0.15}] [expr {$ring_east + 0.16}] [expr {$ty + 0.15}]
    via1 $ring_west $ty
    via1 $ring_east $ty
    foreach x [list $ring_west $ring_east] {
        rect mcon [expr {$x - 0.085}] [expr {$y - $dummy_hy + 0.3}] [expr {$x + 0.085}] [expr {$y + $dummy_hy - 0.3}]
    }
}

# gate line (IIN) on every row boundary, joined by a spine at each end of
# the active columns
for {set k 0} {$k <= 4} {incr k} {
    set y [boundary_y $k]
    rect m1 [expr {$spine_west - 0.15}] [expr {$y - 0.625}] [expr {$spine_east + 0.15}] [expr {$y + 0.625}]
}
set iin_y [expr {$band_y + 10.5}]
rect m1 [expr {$spine_west - 0.15}] [expr {$array_y - 0.625}] [expr {$spine_west + 0.15}] [expr {$iin_y + 0.2}]
rect m1 [expr {$spine_east - 0.15}] [expr {$array_y - 0.625}] [expr {$spine_east + 0.15}] [expr {$array_top + 0.625}]

# VSS risers on the outer ring sides, down onto the strap
foreach x [list $ring_west $ring_east] {
    rect m1 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] $array_top
}

# cascodes, drains east and sources west to their buses

foreach device {0 1 in 2 3} {
    set y $cas_y($device)
    place $cas_cell [expr {$device eq "in" ? "MCIN" : "MCAS$device"}] $cas_x $y
    set sy [expr {$y - 1.0}]
    via1 [expr {$cas_x - $cas_sd}] $sy v
    rect m2 [expr {$bus_x($device) - 0.16}] [expr {$sy - 0.15}] [expr {$cas_x - $cas_sd + 0.13}] [expr {$sy + 0.15}]
    via1 $bus_x($device) $sy
    lappend bus_points($device) $sy
    foreach side {1 -1} {
        set gy [expr {$y + $side * [gate_y $cas_hy]}]
        rect m1 [expr {$casc_x - 0.15}] [expr {$gy - 0.115}] [expr {$cas_x + $cas_l / 2.0 - 0.02}] [expr {$gy + 0.115}]
    }
}
foreach device $bus_order {
    set ys [lsort -real $bus_points($device)]
    rect m1 [expr {$bus_x($device) - 0.15}] [expr {[lindex $ys 0] - 0.16}] \
        [expr {$bus_x($device) + 0.15}] [expr {[lindex $ys end] + 0.16}]
}

# cascode rings on a li line down onto the VSS strap
set cas_ring [expr {$cas_x + $cas_hx}]
rect li [expr {$cas_ring - 0.085}] 0.4 [expr {$cas_ring + 0.085}] [expr {$cas_y(0) + $cas_hy}]
mcon $cas_ring 0.7
mcon $cas_ring 1.1

# MCIN drain onto the gate line's east spine
set iin_run [expr {$cas_y(in) + 1.0}]
set cas_drain [expr {$cas_x + $cas_sd}]
via1 $cas_drain $iin_run v
rect m2 [expr {$spine_east - 0.13}] [expr {$iin_run - 0.15}] [expr {$cas_drain + 0.13}] [expr {$iin_run + 0.15}]
via1 $spine_east $iin_run v

# output cascode drains to their pins on the east edge, one via each
foreach k {0 1 2 3} {
    set y [expr {$cas_y($k) + 1.0}]
    via1 $cas_drain $y v
    rect m2 [expr {$cas_drain - 0.13}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]
    pin OUT$k m2 [expr {$width - 0.3}] [expr {$y - 0.15}] $width [expr {$y + 0.15}] [expr {5 + $k}]
}

# MRQ on the input's column, its bottom gate contacts on the top gate line

place $rq_cell MRQ $centre_x $rq_y
tie_west $centre_x $rq_hx $rq_y
set rq_drain [expr {$centre_x + [sd $rq_hx]}]
via1 $rq_drain $unit_y v

# PMOS rows under the VDD strap, MFL and MPQ west of MRQ and MPB east

proc unit_row {x0 count tag} {
    global unit_cell unit_hx unit_hy unit_y
    set xs {}
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$x0 + (2 * $i + 1) * $unit_hx}]
        place $unit_cell ${tag}_$i $x $unit_y
        tie_west $x $unit_hx $unit_y
        via1 [expr {$x + [sd $unit_hx]}] $unit_y v
        lappend xs $x
    }
    set gy [expr {$unit_y - [gate_y $unit_hy]}]
    rect m1 [expr {[lindex $xs 0] - 1.98}] [expr {$gy - 0.115}] [expr {[lindex $xs end] + 1.98}] [expr {$gy + 0.115}]
    return $xs
}

set fl_x [expr {$ring_west + $fl_hx}]
set fl_y [expr {$unit_y + $unit_hy - $fl_hy}]
place $fl_cell MFL $fl_x $fl_y
tie_west $fl_x $fl_hx $fl_y
# MFL keeps its ring apart from the units' ring, whose contacts would
# otherwise sit too close to its own along the shared side
set pq_x0 [expr {$ring_west + 2 * $fl_hx + 0.6}]
set pq_xs [unit_row $pq_x0 $pq_count MPQ]
rect nwell [expr {$fl_x - $fl_hx - 0.265}] [expr {$unit_y - $unit_hy - 0.265}] \
    [expr {$pq_x0 + 0.3}] [expr {$unit_y + $unit_hy + 0.265}]
set pb_x0 [expr {$centre_x + $rq_hx + 1.6}]
set pb_xs [unit_row $pb_x0 $pb_count MPB]
set unit_sd [sd $unit_hx]
set vdd_ring [expr {$unit_y + $unit_hy}]
foreach {x1 x2} [list [expr {$fl_x - $fl_hx}] [expr {$fl_x + $fl_hx}] \
    $pq_x0 [expr {[lindex $pq_xs end] + $unit_hx}] \
    $pb_x0 [expr {[lindex $pb_xs end] + $unit_hx}]] {
    rect mcon [expr {$x1 + 0.2}] [expr {$vdd_ring - 0.085}] [expr {$x2 - 0.2}] [expr {$vdd_ring + 0.085}]
}

# PQ track from the MPQ drains over MRQ to its drain
rect m2 [expr {[lindex $pq_xs 0] + $unit_sd - 0.13}] [expr {$unit_y - 0.15}] [expr {$rq_drain + 0.13}] [expr {$unit_y + 0.15}]

# CASC track from the MPB drains to the cascode gate line
rect m2 [expr {[lindex $pb_xs 0] + $unit_sd - 0.13}] [expr {$unit_y - 0.15}] [expr {$casc_x + 0.16}] [expr {$unit_y + 0.15}]
via1 $casc_x $unit_y v
rect m1 [expr {$casc_x - 0.15}] [expr {$cas_y(3) - [gate_y $cas_hy] - 0.115}] [expr {$casc_x + 0.15}] [expr {$unit_y + 0.16}]

# VG on metal3 from the west edge to both rows
set vg_y [expr {$unit_y - [gate_y $unit_hy]}]
foreach x [list [lindex $pq_xs 0] [lindex $pb_xs 0]] {
    via1 $x $vg_y
    via2 $x $vg_y
}
run3 0.2 $vg_y [lindex $pb_xs 0] $vg_y
pin VG m3 0 [expr {$vg_y - 0.2}] 0.4 [expr {$vg_y + 0.2}] 3

# MFL gate to the west VSS riser, carried up from the array
set fl_gate [expr {$fl_y - [gate_y $fl_hy]}]
rect m1 [expr {$ring_west - 0.3}] $array_top [expr {$ring_west + 0.3}] [expr {$fl_gate + 0.115}]
rect m1 [expr {$ring_west - 0.3}] [expr {$fl_gate - 0.115}] $fl_x [expr {$fl_gate + 0.115}]

# band NMOS on one line above the array

proc band_nmos {cell tag x hy} {
    global band_y
    set y [expr {$band_y + $hy}]
    place $cell $tag $x $y
    return $y
}

# li between two ring sides at height y
proc ring_link {x1 x2 y} { rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}] }

# MFQ, IIN on the shared middle diffusion and FD on both outer ones
set fq_x [expr {$spine_west + 1.2 + $fq_hx}]
set fq_y [band_nmos $fq_cell MFQ $fq_x $fq_hy]
gate_bar $fq_x $fq_y $fq_hx $fq_hy $fq_l 0 [expr {$fq_nf - 1}]
set fd_y [expr {$fq_y + 2.0}]
set fq_iin [expr {$fq_y - 2.0}]
via1 [stripe $fq_x $fq_hx $fq_l 0] $fd_y v
via1 [stripe $fq_x $fq_hx $fq_l 2] $fd_y v
via1 [stripe $fq_x $fq_hx $fq_l 1] $fq_iin v

# MDQ, IIN at its west end and PQ (drain and gates) at its east end
set dq_x [expr {$fq_x + $fq_hx + 1.5 + $dq_hx}]
set dq_y [band_nmos $dq_cell MDQ $dq_x $dq_hy]
set dq_pq [stripe $dq_x $dq_hx $dq_l $dq_count]
set dq_iin [stripe $dq_x $dq_hx $dq_l 0]
gate_bar $dq_x $dq_y $dq_hx $dq_hy $dq_l 0 [expr {$dq_count - 1}] $dq_pq
rect m1 [expr {$dq_pq - 0.115}] $dq_y [expr {$dq_pq + 0.115}] [expr {$dq_y + [gate_y $dq_hy]}]
via1 $dq_iin $dq_y v

# MFQ and MDQ rings onto the west VSS riser, under the IIN spine
set link_y [expr {$fq_y - $fq_hy + 1.3}]
ring_link $ring_west [expr {$fq_x - $fq_hx}] $link_y
mcon $ring_west $link_y
ring_link [expr {$fq_x + $fq_hx}] [expr {$dq_x - $dq_hx}] $dq_y

# IIN from the west spine to MFQ and MDQ, and from the west edge
rect m2 [expr {$spine_west - 0.13}] [expr {$fq_iin - 0.15}] [expr {$dq_iin + 0.13}] [expr {$fq_iin + 0.15}]
rect m2 [expr {$dq_iin - 0.13}] [expr {$dq_y - 0.16}] [expr {$dq_iin + 0.13}] [expr {$fq_iin + 0.15}]
via1 $spine_west $fq_iin v
via1 $spine_west $iin_y v
via2 $spine_west $iin_y
run3 0.2 $iin_y $spine_west $iin_y
pin IIN m3 0 [expr {$iin_y - 0.2}] 0.4 [expr {$iin_y + 0.2}] 4

# FD from MFQ to the MFL drain
set fl_drain [expr {$fl_x + [sd $fl_hx]}]
rect m2 [expr {$fl_drain - 0.13}] [expr {$fd_y - 0.15}] [expr {[stripe $fq_x $fq_hx $fq_l 2] + 0.13}] [expr {$fd_y + 0.15}]
rect m2 [expr {$fl_drain - 0.13}] [expr {$fd_y - 0.15}] [expr {$fl_drain + 0.13}] [expr {$fl_y + 0.16}]
via1 $fl_drain $fl_y v

# PQ down from its track to the MFQ and MDQ gates
foreach {x y hy} [list [expr {$fq_x + 0.4}] $fq_y $fq_hy [expr {$dq_x + 1.0}] $dq_y $dq_hy] {
    set gy [expr {$y + [gate_y $hy]}]
    via1 $x $gy
    rect m2 [expr {$x - 0.13}] $gy [expr {$x + 0.13}] $unit_y
}

# MCB stack below the MPB row: VSS at its west end, CASC (drain and gates)
# at its east end
set cb_x [expr {$pb_x0 + $cb_hx}]
set cb_y [band_nmos $cb_cell MCB $cb_x $cb_hy]
set cb_casc [stripe $cb_x $cb_hx $cb_l $cb_count]
tie_west $cb_x $cb_hx $cb_y
ring_link [expr {$centre_x + $rq_hx}] $pb_x0 $cb_y
gate_bar $cb_x $cb_y $cb_hx $cb_hy $cb_l 0 [expr {$cb_count - 1}] $cb_casc
rect m1 [expr {$cb_casc - 0.115}] $cb_y [expr {$cb_casc + 0.115}] [expr {$cb_y + [gate_y $cb_hy]}]
via1 $cb_casc $cb_y v
rect m2 [expr {$cb_casc - 0.13}] [expr {$cb_y - 0.15}] [expr {$casc_x + 0.16}] [expr {$cb_y + 0.15}]
via1 $casc_x $cb_y v

# supply straps across the whole cell

foreach {y1 y2} [list 0 $strap $vdd_lo $height] {
    rect m1 0 $y1 $width $y2
    rect m2 0 $y1 $width $y2
    for {set x 0.5} {$x < $width - 2.0} {set x [expr {$x + 4.0}]} {
        rect via1 $x [expr {$y1 + 0.3}] [expr {$x + 2.0}] [expr {$y2 - 0.3}]
    }
}
pin VDD m2 0 $vdd_lo $width $height 1
pin VSS m2 0 0 $width $strap 2

property FIXED_BBOX "0 0 [internal $width] [internal $height]"
puts "kumra_mirror: width [format %.3f $width] um, height [format %.3f $height] um"
select top cell
writeall force
gds write kumra_mirror
quit -noprompt
