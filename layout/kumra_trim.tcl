source [file join [file dirname [info script]] common.tcl]

# shared with kumra_leak, whose replica MRk faces switch MSk across the east edge
set bit_y0 3.52
set bit_pitch 1.58
set iout_y 0.9
set vss_y 0.15
set vdd_y 12.995

file delete -force kumra_trim.mag
load kumra_trim
catch {cellname delete (UNNAMED)}
set row12 [device sky130_fd_pr__pfet_01v8 w 1 l 4 nf 12 guard 0 topc 1 botc 1 viagate 0]
set row6 [device sky130_fd_pr__pfet_01v8 w 1 l 4 nf 6 guard 0 topc 1 botc 1 viagate 0]
set row5 [device sky130_fd_pr__pfet_01v8 w 1 l 4 nf 5 guard 0 topc 1 botc 1 viagate 0]
set switch [device sky130_fd_pr__pfet_01v8 w 0.42 l 0.5 nf 1 guard 0 topc 1 botc 0 viagate 0]
set inverter_p [device sky130_fd_pr__pfet_01v8 w 0.42 l 0.5 nf 1 guard 0 topc 1 botc 0 viagate 0 viasrc 0]
set inverter_n [device sky130_fd_pr__nfet_01v8 w 0.42 l 0.5 nf 1 guard 0 topc 1 botc 0 viagate 0 viadrn 0]
load kumra_trim

# unit array
set finger_pitch 4.29
set row_pitch 1.64
set array_x 26.775
set array_y 1.9
proc finger_x {j} { global array_x finger_pitch; return [expr {$array_x + ($j - 6) * $finger_pitch}] }
proc row_y {r} { global array_y row_pitch; return [expr {$array_y + $r * $row_pitch}] }
proc strip_y {s} { global array_y row_pitch; return [expr {$array_y - 0.82 + $s * $row_pitch}] }

# drain of each pair of units, rows from the bottom, pairs from the west,
# with a dummy pair on VDD at two opposite corners
set pairs {
    {VDD IOUT IOUT IOUT IOUT}
    {SEG4 IOUT SEG4 IOUT SEG4}
    {IOUT SEG3 SEG0 SEG3 IOUT}
    {SEG4 SEG2 SEG1 SEG2 SEG4}
    {IOUT SEG3 IOUT SEG3 IOUT}
    {SEG4 IOUT SEG4 IOUT SEG4}
    {IOUT IOUT IOUT IOUT VDD}
}
# metal2 track of each drain net, as an offset from the row centre
set tracks {
    {IOUT 0.4}
    {SEG4 0.0 IOUT 0.4}
    {IOUT -0.4 SEG3 0.0 SEG0 0.4}
    {SEG4 0.0 SEG2 -0.4 SEG1 0.4}
    {SEG3 -0.4 IOUT 0.4}
    {SEG4 -0.4 IOUT 0.4}
    {IOUT 0.0}
}
set buses {IOUT SEG4 SEG3 SEG2 SEG1 SEG0}
proc bus_x {net} { global buses; return [expr {53.45 + 0.45 * [lsearch $buses $net]}] }
array set bus_vias {}

for {set r 0} {$r < 7} {incr r} {
    set y [row_y $r]
    # row 2 breaks its diffusion after the drain of MU0, and row 4 before
    # the drain of its single base unit, the point image of MU0
    if {$r == 2} {
        place $row6 ROW2W [expr {$array_x - 3 * $finger_pitch}] $y
        place $row5 ROW2E [expr {$array_x + 3.5 * $finger_pitch}] $y
    } elseif {$r == 4} {
        place $row5 ROW4W [expr {$array_x - 3.5 * $finger_pitch}] $y
        place $row6 ROW4E [expr {$array_x + 3 * $finger_pitch}] $y
    } else {
        place $row12 ROW$r $array_x $y
    }
    set offsets [lindex $tracks $r]
    set first {}
    for {set pair 0} {$pair < 5} {incr pair} {
        set net [lindex $pairs $r $pair]
        set x [finger_x [expr {2 * $pair + 2}]]
        if {$net eq "VDD"} {
            rect m1 [expr {[finger_x [expr {2 * $pair + 1}]] - 0.115}] [expr {$y - 0.115}] \
                [expr {[finger_x [expr {2 * $pair + 3}]] + 0.115}] [expr {$y + 0.115}]
            continue
        }
        via1 $x [expr {$y + [dict get $offsets $net]}]
        if {![dict exists $first $net]} { dict set first $net $x }
    }
    dict for {net x} $first {
        set track [expr {$y + [dict get $offsets $net]}]
        rect m2 [expr {$x - 0.16}] [expr {$track - 0.13}] [bus_x $net] [expr {$track + 0.13}]
        lappend bus_vias($net) $track
    }
}

# field poly across the breaks keeps the poly pattern of rows 2 and 4 regular
rect poly [expr {[finger_x 6] + 0.22}] [expr {[strip_y 2] + 0.1}] [expr {[finger_x 7] - 0.22}] [expr {[strip_y 3] - 0.1}]
rect poly [expr {[finger_x 5] + 0.22}] [expr {[strip_y 4] + 0.1}] [expr {[finger_x 6] - 0.22}] [expr {[strip_y 5] - 0.1}]

# gate strips, fingers 1 to 10 on VG and the dummy fingers 0 and 11 on VDD
set vg_x [expr {[finger_x 0] + 2.0}]
for {set s 0} {$s < 8} {incr s} {
    set y [strip_y $s]
    rect li [expr {[finger_x 1] + 0.145}] [expr {$y - 0.085}] [expr {[finger_x 11] - 0.145}] [expr {$y + 0.085}]
    mcon [expr {[finger_x 1] + 0.55}] $y
    via1 [expr {[finger_x 1] + 0.55}] $y
    rect m1 [expr {[finger_x 1] + 0.39}] [expr {$y - 0.145}] [expr {[finger_x 1] + 0.71}] [expr {$y + 0.145}]
    rect m2 [expr {$vg_x - 0.13}] [expr {$y - 0.13}] [expr {[finger_x 1] + 0.71}] [expr {$y + 0.13}]
    mcon [expr {[finger_x 0] + 0.55}] $y
    rect m1 [expr {[finger_x 0] - 0.115}] [expr {$y - 0.145}] [expr {[finger_x 0] + 0.7}] [expr {$y + 0.145}]
    mcon [expr {[finger_x 12] - 0.55}] $y
    rect m1 [expr {[finger_x 12] - 0.7}] [expr {$y - 0.145}] [expr {[finger_x 12] + 0.115}] [expr {$y + 0.145}]
}
rect m2 [expr {$vg_x - 0.13}] 0.0 [expr {$vg_x + 0.13}] [expr {[strip_y 7] + 0.13}]
pin VG m2 [expr {$vg_x - 0.13}] 0.0 [expr {$vg_x + 0.13}] 0.3 3

# n-tap ring of the array
set ring_x1 [expr {[finger_x 0] - 0.735}]
set ring_x2 [expr {[finger_x 12] + 0.445}]
set ring_y1 0.5
set ring_y2 [expr {[strip_y 7] + 0.58}]
tap_bar nsd nsc $ring_x1 $ring_y1 [expr {$ring_x2 + 0.29}] [expr {$ring_y1 + 0.29}]
tap_bar nsd nsc $ring_x1 [expr {$ring_y2 - 0.29}] [expr {$ring_x2 + 0.29}] $ring_y2
tap_bar nsd nsc $ring_x1 $ring_y1 [expr {$ring_x1 + 0.29}] $ring_y2
tap_bar nsd nsc $ring_x2 $ring_y1 [expr {$ring_x2 + 0.29}] $ring_y2
set ring_bottom [expr {$ring_y1 + 0.145}]
set ring_top [expr {$ring_y2 - 0.145}]
strap [expr {$ring_x1 + 0.04}] [expr {$ring_bottom - 0.085}] [expr {$ring_x2 + 0.25}] [expr {$ring_bottom + 0.085}]
strap [expr {$ring_x1 + 0.04}] [expr {$ring_top - 0.085}] [expr {$ring_x2 + 0.25}] [expr {$ring_top + 0.085}]
if {abs($ring_top - $vdd_y) > 0.001} { error "VDD strap at $ring_top, not at $vdd_y" }
rect nwell [expr {$ring_x1 - 0.18}] [expr {$ring_y1 - 0.18}] [expr {$ring_x2 + 0.47}] [expr {$ring_y2 + 0.18}]

# source columns, including the outer contacts of the dummies
foreach j {0 1 3 5 7 9 11 12} {
    rect m1 [expr {[finger_x $j] - 0.115}] [expr {$ring_bottom - 0.115}] [expr {[finger_x $j] + 0.115}] [expr {$ring_top + 0.115}]
}

# bit rows, inverter then switch at the east edge
set trim_x 55.6
set rise_x 56.15
set ptap_x 56.5
set nfet_x 57.6
set pfet_x 59.6
set switch_x 61.55
set width [expr {$switch_x + 1.0}]
set well_x [expr {$nfet_x + 1.25}]
set ntap_x [expr {$pfet_x + 0.85}]
set gate_x [expr {$pfet_x + 0.75}]

for {set k 0} {$k < 5} {incr k} {
    set y [expr {$bit_y0 + $k * $bit_pitch}]
    place $inverter_n MIN$k $nfet_x [expr {$y - 0.025}]
    place $inverter_p MIP$k $pfet_x $y
    place $switch MS$k $switch_x $y

    # TRIMk comes up from the south edge in local interconnect
    set x [expr {$trim_x - 0.4 * $k}]
    rect li [expr {$x - 0.085}] 0.45 [expr {$x + 0.085}] [expr {$y + 0.435}]
    rect li [expr {$x - 0.085}] [expr {$y + 0.265}] [expr {$rise_x + 0.085}] [expr {$y + 0.435}]
    mcon $rise_x [expr {$y + 0.35}]
    mcon $nfet_x [expr {$y + 0.305}]
    mcon $pfet_x [expr {$y + 0.35}]
    rect m1 [expr {$rise_x - 0.115}] [expr {$y + 0.24}] [expr {$pfet_x + 0.115}] [expr {$y + 0.42}]
    mcon $x 0.6
    via1 $x 0.6 v
    rect m2 [expr {$x - 0.13}] 0.0 [expr {$x + 0.13}] 0.76
    pin TRIM$k m2 [expr {$x - 0.13}] 0.0 [expr {$x + 0.13}] 0.3 [expr {4 + $k}]

    # sources to the taps
    rect li [expr {$ptap_x + 0.06}] [expr {$y - 0.30}] [expr {$nfet_x - 0.31}] [expr {$y - 0.06}]
    rect li [expr {$pfet_x + 0.31}] [expr {$y - 0.30}] [expr {$ntap_x + 0.23}] [expr {$y - 0.06}]

    # GATEk
    rect m1 [expr {$nfet_x + 0.28}] [expr {$y - 0.30}] [expr {$gate_x + 0.115}] [expr {$y - 0.06}]
    rect m1 [expr {$gate_x - 0.115}] [expr {$y - 0.30}] [expr {$gate_x + 0.115}] [expr {$y + 0.435}]
    rect m1 [expr {$gate_x - 0.115}] [expr {$y + 0.265}] [expr {$switch_x + 0.115}] [expr {$y + 0.435}]
    mcon $switch_x [expr {$y + 0.35}]

    # SEGk from its bus over the switch source to the east edge
    rect via1 [expr {$switch_x - 0.525}] [expr {$y - 0.31}] [expr {$switch_x - 0.265}] [expr {$y - 0.05}]
    rect m1 [expr {$switch_x - 0.525}] [expr {$y - 0.34}] [expr {$switch_x - 0.265}] [expr {$y - 0.02}]
    rect m2 [expr {[bus_x SEG$k] - 0.13}] [expr {$y - 0.31}] $width [expr {$y - 0.05}]
    lappend bus_vias(SEG$k) [expr {$y - 0.18}]
    pin SEG$k m2 [expr {$width - 0.3}] [expr {$y - 0.31}] $width [expr {$y - 0.05}] [expr {10 + $k}]
}
set top_bit [expr {$bit_y0 + 4 * $bit_pitch}]

# switch drains to IOUT, which leaves by the east edge low down and meets
# its bus above the bit rows
set link_y 12.3
rect m1 [expr {$switch_x + 0.28}] [expr {$iout_y - 0.16}] [expr {$switch_x + 0.51}] [expr {$link_y + 0.16}]
via1 [expr {$switch_x + 0.395}] $iout_y v
via1 [expr {$switch_x + 0.395}] $link_y v
rect m2 [expr {$switch_x + 0.265}] [expr {$iout_y - 0.13}] $width [expr {$iout_y + 0.13}]
rect m2 [expr {[bus_x IOUT] - 0.13}] [expr {$link_y - 0.13}] [expr {$switch_x + 0.525}] [expr {$link_y + 0.13}]
lappend bus_vias(IOUT) $link_y
pin IOUT m2 [expr {$width - 0.3}] [expr {$iout_y - 0.13}] $width [expr {$iout_y + 0.13}] 9

foreach net $buses {
    set ys [lsort -real $bus_vias($net)]
    foreach y $ys { via1 [bus_x $net] $y }
    rect m1 [expr {[bus_x $net] - 0.13}] [expr {[lindex $ys 0] - 0.16}] [expr {[bus_x $net] + 0.13}] [expr {[lindex $ys end] + 0.16}]
}

# p-tap ring of the inverter nfets, joined to the VSS strap
set tap_ring_x2 [expr {$nfet_x + 0.81}]
set tap_ring_y1 [expr {$bit_y0 - 1.0}]
set tap_ring_y2 [expr {$top_bit + 0.93}]
tap_bar psd psc $ptap_x $tap_ring_y1 [expr {$tap_ring_x2 + 0.29}] [expr {$tap_ring_y1 + 0.29}]
tap_bar psd psc $ptap_x [expr {$tap_ring_y2 - 0.29}] [expr {$tap_ring_x2 + 0.29}] $tap_ring_y2
tap_bar psd psc $ptap_x $tap_ring_y1 [expr {$ptap_x + 0.29}] $tap_ring_y2
tap_bar psd psc $tap_ring_x2 $tap_ring_y1 [expr {$tap_ring_x2 + 0.29}] $tap_ring_y2
mcon [expr {$ptap_x + 0.145}] [expr {$tap_ring_y1 + 0.145}]
rect m1 [expr {$ptap_x + 0.03}] $vss_y [expr {$ptap_x + 0.26}] [expr {$tap_ring_y1 + 0.29}]

# n-tap column and n-well of the switches and inverter pfets
set ntap_top [expr {$top_bit + 1.45}]
tap_bar nsd nsc $ntap_x [expr {$bit_y0 - 0.55}] [expr {$ntap_x + 0.29}] $ntap_top
rect nwell $well_x [expr {$bit_y0 - 0.9}] $width [expr {$ntap_top + 0.18}]
strap [expr {$ntap_x + 0.06}] [expr {$top_bit + 0.8}] [expr {$ntap_x + 0.23}] [expr {$ntap_top - 0.04}]
rect m1 [expr {$ntap_x + 0.03}] [expr {$top_bit + 0.8}] [expr {$ntap_x + 0.26}] $vdd_y

# supply straps across the whole cell, with metal2 at both ends
set height [expr {$ring_y2 + 0.2}]
rect m1 0.0 [expr {$vss_y - 0.15}] $width [expr {$vss_y + 0.15}]
rect m1 0.0 [expr {$vdd_y - 0.115}] $width [expr {$vdd_y + 0.115}]
foreach x [list 0.3 [expr {$width - 0.3}]] {
    foreach y [list $vss_y $vdd_y] { via1 $x $y }
    rect m2 [expr {$x - 0.3}] [expr {$vss_y - 0.13}] [expr {$x + 0.3}] [expr {$vss_y + 0.13}]
    rect m2 [expr {$x - 0.3}] [expr {$vdd_y - 0.13}] [expr {$x + 0.3}] [expr {$vdd_y + 0.13}]
}
pin VDD m1 1.0 [expr {$vdd_y - 0.115}] 2.0 [expr {$vdd_y + 0.115}] 1
pin VSS m1 1.0 [expr {$vss_y - 0.15}] 2.0 [expr {$vss_y + 0.15}] 2

property FIXED_BBOX "0 0 [internal $width] [internal $height]"
puts "kumra_trim: width [format %.3f $width] um, height [format %.3f $height] um"
select top cell
writeall force
gds write kumra_trim
quit -noprompt
