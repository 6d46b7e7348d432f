source [file join [file dirname [info script]] common.tcl]

# shared with kumra_trim, whose switch MSk faces replica MRk across the west edge
set bit_y0 3.52
set bit_pitch 1.58
set iout_y 0.9
set vss_y 0.15
set vdd_y 12.995
set height 13.34

# start-up replica, the same device as MSU in kumra_startup
set startup_w 0.42
set startup_l 8

file delete -force kumra_leak.mag
load kumra_leak
catch {cellname delete (UNNAMED)}
set switch [device sky130_fd_pr__pfet_01v8 w 0.42 l 0.5 nf 1 guard 0 topc 1 botc 0 viagate 0]
# drain (COLLECTX) on the left contact, source on the right, as the start-up device
set startup [device sky130_fd_pr__pfet_01v8 w $startup_w l $startup_l nf 1 guard 0 topc 1 botc 0 viagate 0 viasrc 0]
# cascode on the left finger, lower device on the right, sharing the middle diffusion
set stack [device sky130_fd_pr__nfet_01v8 w 0.42 l 8 nf 2 guard 0 topc 1 botc 0 viagate 0 polycov 80]
load kumra_leak

# switch replicas, gates on VDD
set replica_x 1.0
set ntap_x [expr {$replica_x + 0.85}]
set top_bit [expr {$bit_y0 + 4 * $bit_pitch}]
for {set k 0} {$k < 5} {incr k} {
    set y [expr {$bit_y0 + $k * $bit_pitch}]
    place $switch MR$k $replica_x $y
    rect via1 [expr {$replica_x - 0.525}] [expr {$y - 0.31}] [expr {$replica_x - 0.265}] [expr {$y - 0.05}]
    rect m1 [expr {$replica_x - 0.525}] [expr {$y - 0.34}] [expr {$replica_x - 0.265}] [expr {$y - 0.02}]
    rect m2 0.0 [expr {$y - 0.31}] [expr {$replica_x - 0.235}] [expr {$y - 0.05}]
    pin SEG$k m2 0.0 [expr {$y - 0.31}] 0.3 [expr {$y - 0.05}] [expr {5 + $k}]
    rect li [expr {$replica_x - 0.25}] [expr {$y + 0.265}] [expr {$ntap_x + 0.23}] [expr {$y + 0.435}]
}
set replica_well_top [expr {$top_bit + 0.66}]
tap_bar nsd nsc $ntap_x [expr {$bit_y0 - 0.55}] [expr {$ntap_x + 0.29}] [expr {$top_bit + 0.48}]
rect nwell 0.0 [expr {$bit_y0 - 0.74}] [expr {$ntap_x + 0.47}] $replica_well_top
strap [expr {$ntap_x + 0.06}] $bit_y0 [expr {$ntap_x + 0.23}] [expr {$top_bit + 0.44}]
via1 [expr {$ntap_x + 0.145}] [expr {$top_bit + 0.3}] v
via1 [expr {$ntap_x + 0.145}] $vdd_y v
rect m2 [expr {$ntap_x + 0.015}] [expr {$top_bit + 0.3}] [expr {$ntap_x + 0.275}] $vdd_y

# each mirror is one stack on origin y and the same stack flipped onto its
# gate contacts above it, the diode-connected input. side -1 turns the block
# so that its drains face east.
set mirror_x [expr {$replica_x + 0.395 + 8.29}]
set ring_x1 [expr {$mirror_x - 8.995}]
set ring_x2 [expr {$mirror_x + 8.705}]
set width [expr {$ring_x2 + 0.59}]
proc mirror {cell tag x y side} {
    set upper [expr {$y + 0.66}]
    if {$side > 0} {
        place $cell ${tag}_OUT $x $y
        place $cell ${tag}_IN $x $upper v
    } else {
        place $cell ${tag}_OUT $x $y h
        place $cell ${tag}_IN $x $upper 180
    }
    set drain [expr {$x - $side * 8.29}]
    set source [expr {$x + $side * 8.29}]
    # input diodes, upper c0 to the cascode gates and upper c1 to the lower gates
    rect li [expr {$drain - 0.085}] [expr {$y + 0.245}] [expr {$drain + 0.085}] $upper
    rect li [expr {min($drain - 0.085, $x - $side * 7.3)}] [expr {$y + 0.245}] [expr {max($drain + 0.085, $x - $side * 7.3)}] [expr {$y + 0.415}]
    rect li [expr {$x - 0.085}] [expr {$y + 0.245}] [expr {$x + 0.085}] $upper
    rect li [expr {min($x - 0.085 * $side, $x + $side * 1.0)}] [expr {$y + 0.245}] [expr {max($x - 0.085 * $side, $x + $side * 1.0)}] [expr {$y + 0.415}]
    # sources to the ring
    set bar [expr {$x + $side * 8.85}]
    rect li [expr {min($source, $bar)}] [expr {$y - 0.25}] [expr {max($source, $bar)}] [expr {$y - 0.08}]
    rect li [expr {min($source, $bar)}] [expr {$upper + 0.08}] [expr {max($source, $bar)}] [expr {$upper + 0.25}]
}
proc p_tap_ring {x1 y1 x2 y2} {
    tap_bar psd psc $x1 $y1 [expr {$x2 + 0.29}] [expr {$y1 + 0.29}]
    tap_bar psd psc $x1 [expr {$y2 - 0.29}] [expr {$x2 + 0.29}] $y2
    tap_bar psd psc $x1 $y1 [expr {$x1 + 0.29}] $y2
    tap_bar psd psc $x2 $y1 [expr {$x2 + 0.29}] $y2
}

# IOUT mirror below the replicas, inside a p-tap ring under the VSS strap
set iout_mirror_y [expr {$iout_y + 0.155}]
mirror $stack MI $mirror_x $iout_mirror_y 1
set lower_ring_top [expr {$iout_mirror_y + 1.585}]
p_tap_ring $ring_x1 0.13 $ring_x2 $lower_ring_top
strap [expr {$ring_x1 + 0.04}] 0.19 [expr {$ring_x2 + 0.25}] 0.36

# VX mirror above them, in its own ring
set upper_ring_bottom [expr {$replica_well_top + 0.13}]
set vx_mirror_y [expr {$upper_ring_bottom + 0.925}]
mirror $stack MV $mirror_x $vx_mirror_y -1
p_tap_ring $ring_x1 $upper_ring_bottom $ring_x2 [expr {$vx_mirror_y + 1.585}]
if {$vx_mirror_y + 1.585 > $height - 0.125} { error "VX mirror ring leaves the cell" }
# both rings on VSS along the east side, below the VDD strap
set riser_x [expr {$ring_x2 + 0.145}]
strap [expr {$riser_x - 0.085}] 0.51 [expr {$riser_x + 0.085}] [expr {$lower_ring_top - 0.04}]
strap [expr {$riser_x - 0.085}] [expr {$upper_ring_bottom + 0.04}] [expr {$riser_x + 0.085}] [expr {$vdd_y - 0.3}]
rect m1 [expr {$riser_x - 0.115}] 0.3 [expr {$riser_x + 0.115}] [expr {$vdd_y - 0.3}]

# start-up replica at the east end, between the mirrors, gate and source on
# an n-tap bar above it. Its gate contact is centred 0.35 um above the device
# origin, which holds for W = 0.42 only.
set startup_sd [expr {$startup_l / 2.0 + 0.145}]
set startup_x [expr {$width - 3.9 - $startup_sd}]
set startup_y 6.35
set startup_gate [expr {$startup_y + 0.35}]
place $startup MRX $startup_x $startup_y
set startup_tap_y [expr {$startup_y + 0.95}]
set startup_tap_x1 [expr {$startup_x - $startup_sd - 0.25}]
set startup_tap_x2 [expr {$startup_x + $startup_sd + 0.25}]
tap_bar nsd nsc $startup_tap_x1 $startup_tap_y $startup_tap_x2 [expr {$startup_tap_y + 0.29}]
rect li [expr {$startup_x - 0.3}] [expr {$startup_gate - 0.085}] [expr {$startup_x + 0.3}] [expr {$startup_tap_y + 0.2}]
rect li [expr {$startup_x + $startup_sd - 0.085}] [expr {$startup_y - 0.1}] [expr {$startup_x + $startup_sd + 0.085}] [expr {$startup_tap_y + 0.2}]
rect li [expr {$startup_x + $startup_l / 2.0 - 0.1}] [expr {$startup_gate - 0.085}] [expr {$startup_x + $startup_sd + 0.085}] [expr {$startup_gate + 0.085}]
rect nwell [expr {$startup_tap_x1 - 0.18}] [expr {$startup_y - 0.75}] [expr {$startup_tap_x2 + 0.18}] [expr {$startup_tap_y + 0.47}]
set startup_tap_mid [expr {$startup_tap_y + 0.145}]
strap [expr {$startup_x - 0.8}] [expr {$startup_tap_mid - 0.085}] [expr {$startup_x + 0.8}] [expr {$startup_tap_mid + 0.085}]
via1 [expr {$startup_x + 0.4}] $startup_tap_mid v
via1 [expr {$startup_x + 0.4}] $vdd_y v
rect m2 [expr {$startup_x + 0.27}] $startup_tap_mid [expr {$startup_x + 0.53}] $vdd_y

# IOUT from the west edge to the output drain of its mirror
set iout_drain_x [expr {$mirror_x - 8.29}]
via1 $iout_drain_x $iout_y v
rect m2 0.0 [expr {$iout_y - 0.13}] [expr {$iout_drain_x + 0.13}] [expr {$iout_y + 0.13}]
pin IOUT m2 0.0 [expr {$iout_y - 0.13}] 0.3 [expr {$iout_y + 0.13}] 4

# replica drains (COLLECT) straight down onto the input drain
rect m1 [expr {$replica_x + 0.28}] [expr {$iout_mirror_y + 0.6}] [expr {$replica_x + 0.51}] [expr {$top_bit + 0.03}]

# start-up replica drain (COLLECTX) under the device and up to the input
# drain of the VX mirror, east of the mirror's middle contacts
set startup_drain_x [expr {$startup_x - $startup_sd}]
set collect_x [expr {$width - 3.525}]
set vx_drain_x [expr {$mirror_x + 8.29}]
set vx_upper_y [expr {$vx_mirror_y + 0.66}]
rect m1 [expr {$startup_drain_x - 0.115}] [expr {$startup_y - 0.95}] [expr {$startup_drain_x + 0.115}] [expr {$startup_y - 0.1}]
rect m1 [expr {$startup_drain_x - 0.115}] [expr {$startup_y - 0.95}] [expr {$collect_x + 0.115}] [expr {$startup_y - 0.67}]
rect m1 [expr {$collect_x - 0.115}] [expr {$startup_y - 0.95}] [expr {$collect_x + 0.115}] [expr {$vx_upper_y + 0.3}]
rect m1 [expr {$collect_x - 0.115}] [expr {$vx_upper_y + 0.05}] [expr {$vx_drain_x + 0.115}] [expr {$vx_upper_y + 0.3}]

# VX leaves by the north edge
set vx_y [expr {$vx_mirror_y - 0.155}]
via1 $vx_drain_x $vx_y v
rect m2 [expr {$vx_drain_x - 0.13}] $vx_y [expr {$vx_drain_x + 0.13}] $height
pin VX m2 [expr {$vx_drain_x - 0.13}] [expr {$height - 0.3}] [expr {$vx_drain_x + 0.13}] $height 3

# supply straps across the whole cell, with metal2 at both ends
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
puts "kumra_leak: width [format %.3f $width] um, height [format %.3f $height] um"
select top cell
writeall force
gds write kumra_leak
quit -noprompt
