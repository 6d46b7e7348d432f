# level shift, may still change in size and type
set mnls_model nfet_01v8_lvt
set mnls_w 108
set mnls_l 1.15
set mnls_nf 12

# ripple capacitors over the resistor bank, side in um: VA to VSS and VE to VDD
set cva_size 22
set cve_size 10

set unit_w 1
set unit_l 4
set mp1_count 48
set mp2_count 48
set mpd_count 32
set unit_rows 7

set seg_l 112.5
set r1_count 8
set r2_count 134
set seg_dummies 2

set cap_region 100

source [file join [file dirname [info script]] common.tcl]

# via1 with metal1 and metal2 landings reaching 0.06 past the cut in y
proc via1_pad {x y {wide 0.26} {high 0.26}} {
    set dx [expr {$wide / 2.0}]
    set dy [expr {$high / 2.0}]
    rect metal1 [expr {$x - $dx}] [expr {$y - $dy - 0.06}] [expr {$x + $dx}] [expr {$y + $dy + 0.06}]
    rect metal2 [expr {$x - $dx}] [expr {$y - $dy - 0.06}] [expr {$x + $dx}] [expr {$y + $dy + 0.06}]
    rect via1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

cellname create kumra_core
load kumra_core -quiet
box values 0 0 0 0

# device cells

set res_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l $seg_l nx [expr {2 * $seg_dummies + 2 * $r2_count + $r1_count}] guard 1]
set unit_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w $unit_w l $unit_l nf 1 guard 1]
set mnls_wf [expr {double($mnls_w) / $mnls_nf}]
set mnls_cell [magic::gencell_makecell sky130::sky130_fd_pr__$mnls_model \
    w $mnls_wf l $mnls_l nf $mnls_nf guard 1 botc 0]

# resistor order, left to right: dummies, R2A and R2B alternating,
# R1, R2B and R2A alternating (mirrored), dummies

set order {}
for {set i 0} {$i < $seg_dummies} {incr i} { lappend order [list D $i] }
set half [expr {$r2_count / 2}]
for {set k 0} {$k < $half} {incr k} { lappend order [list A $k] [list B $k] }
for {set k 0} {$k < $r1_count} {incr k} { lappend order [list R $k] }
for {set k $half} {$k < $r2_count} {incr k} { lappend order [list B $k] [list A $k] }
for {set i 0} {$i < $seg_dummies} {incr i} { lappend order [list D $i] }
set seg_count [llength $order]

set p 0
foreach item $order {
    set chain([lindex $item 0],[lindex $item 1]) $p
    incr p
}

# resistor bank: ring centre lines from the generator, 0.83 um pitch,
# contact pads ending 0.595 um inside the ring
lassign [half_size $res_cell] ring_x ring_y
set seg_pitch 0.83
set pad_out [expr {$ring_y - 0.595}]

# floorplan

set strap 2.0
set trunk_w 0.4
set bank_left 1.2
set bank_x [expr {$bank_left + $ring_x + 0.085}]
set bank_y [expr {$strap + 4.3 + $pad_out}]
set bank_bottom [expr {$bank_y - $pad_out}]
set bank_top [expr {$bank_y + $pad_out}]

set trunk(VA) [expr {$bank_bottom - 1.9}]
set trunk(VB) [expr {$bank_bottom - 2.7}]
set trunk(VE) [expr {$bank_bottom - 3.5}]

set top_strap_lo [expr {$bank_top + 2.0}]
set cell_top [expr {$top_strap_lo + $strap}]

set bank_right [expr {$bank_x + $ring_x + 0.085}]
set collector(VA) [expr {$bank_right + 1.0}]
set collector(VB) [expr {$bank_right + 2.0}]
set collector(VDD) [expr {$bank_right + 3.0}]

lassign [half_size $unit_cell] tile_x tile_y
set tile_x [expr {2 * $tile_x}]
set tile_y [expr {2 * $tile_y}]
set unit_total [expr {$mp1_count + $mp2_count + $mpd_count}]
set unit_cols [expr {($unit_total + $unit_rows - 1) / $unit_rows}]
set slot_total [expr {$unit_cols * $unit_rows}]
foreach count [list $mp1_count $mp2_count $mpd_count] {
    if {$count % 2} {
        error "unit count $count is odd and cannot be placed point-symmetric"
    }
}
set tile_cols [expr {$unit_cols + 2}]
set array_x [expr {$bank_right + 4.0}]
set array_top [expr {$top_strap_lo - 0.3}]
set array_y [expr {$array_top - $unit_rows * $tile_y}]
set array_right [expr {$array_x + $tile_cols * $tile_x}]

set region_lo [expr {$trunk(VA) + 1.0}]
set region_hi [expr {$array_y - 0.9}]

set pnp_pitch 6.44
set pnp_span [expr {2 * $pnp_pitch + 6.7}]
set sub_x [expr {$array_x + $cap_region + 1.5}]
set pnp_x $sub_x
set pnp_y $region_lo

lassign [half_size $mnls_cell] mnls_fx mnls_fy
set mnls_pitch [expr {2.0 * ($mnls_fx - 0.57) / $mnls_nf}]
set mnls_half_w [expr {$mnls_fy - 0.63}]
set sub_w [expr {max($pnp_span, 2 * $mnls_fx + 0.17)}]
set mnls_x [expr {$sub_x + $sub_w / 2.0}]
set mnls_y [expr {$pnp_y + 19.45 + 0.8 + $mnls_fy + 0.085}]

set vg_x [expr {max($array_right + 0.6, $mnls_x + $mnls_fx + 0.7)}]
set cell_right [expr {max($sub_x + $sub_w, $vg_x + 0.4) + 0.6}]

# supply straps and trunks

foreach layer {metal1 metal2} {
    rect $layer 0 0 $cell_right $strap
    rect $layer 0 $top_strap_lo $cell_right $cell_top
}
for {set x 1.0} {$x < $cell_right - 1.0} {set x [expr {$x + 10.0}]} {
    rect via1 $x 0.3 [expr {$x + 2.0}] [expr {$strap - 0.3}]
    rect via1 $x [expr {$top_strap_lo + 0.3}] [expr {$x + 2.0}] [expr {$cell_top - 0.3}]
}
foreach net {VA VB VE} {
    rect metal2 0 [expr {$trunk($net) - $trunk_w / 2}] $cell_right [expr {$trunk($net) + $trunk_w / 2}]
}

# resistor bank

place $res_cell "" $bank_x $bank_y

proc seg_x {p} {
    global bank_x ring_x seg_pitch
    return [expr {$bank_x - $ring_x + 0.74 + $p * $seg_pitch}]
}

# side +1 is the top end, -1 the bottom end
proc pad_edge {side} {
    global bank_y pad_out
    return [expr {$bank_y + $side * $pad_out}]
}

proc tie_to_ring {p side} {
    global bank_y pad_out ring_y
    set x [seg_x $p]
    set y1 [expr {$bank_y + $side * ($pad_out - 0.1)}]
    set y2 [expr {$bank_y + $side * ($ring_y + 0.005)}]
    rect locali [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
}

# met1 run one level out, or met2 run two levels out over via1 stubs
proc join_far {p q side layer} {
    set edge [pad_edge $side]
    set xp [seg_x $p]
    set xq [seg_x $q]
    if {$layer eq "metal1"} {
        set lo [expr {$edge + $side * 0.5}]
        set hi [expr {$edge + $side * 0.8}]
        foreach x [list $xp $xq] {
            rect metal1 [expr {$x - 0.125}] [expr {min($edge - $side * 0.1, $hi)}] \
                [expr {$x + 0.125}] [expr {max($edge - $side * 0.1, $hi)}]
        }
        rect metal1 [expr {min($xp, $xq) - 0.125}] [expr {min($lo, $hi)}] \
            [expr {max($xp, $xq) + 0.125}] [expr {max($lo, $hi)}]
    } else {
        set lo [expr {$edge + $side * 1.1}]
        set hi [expr {$edge + $side * 1.4}]
        set via_y [expr {$edge - $side * 0.3}]
        foreach x [list $xp $xq] {
            via1_pad $x $via_y
            rect metal2 [expr {$x - 0.16}] [expr {min($via_y - $side * 0.2, $hi)}] \
                [expr {$x + 0.16}] [expr {max($via_y - $side * 0.2, $hi)}]
        }
        rect metal2 [expr {min($xp, $xq) - 0.16}] [expr {min($lo, $hi)}] \
            [expr {max($xp, $xq) + 0.16}] [expr {max($lo, $hi)}]
    }
}

proc join_near {p q side} {
    set edge [pad_edge $side]
    rect metal1 [expr {[seg_x [expr {min($p, $q)}]] - 0.125}] [expr {min($edge, $edge - $side * 0.6)}] \
        [expr {[seg_x [expr {max($p, $q)}]] + 0.125}] [expr {max($edge, $edge - $side * 0.6)}]
}

# chains: the k-th joint sits at the top end for even k
set far_layer(A) metal1
set far_layer(B) metal2
set far_layer(R) metal1
set ends(A) {VA VSS}
set ends(B) {VB VSS}
set ends(R) {VB VE}
set length(A) $r2_count
set length(B) $r2_count
set length(R) $r1_count
set low_met1_spans {}

foreach name {A B R} {
    set n $length($name)
    for {set k 0} {$k < $n - 1} {incr k} {
        set p $chain($name,$k)
        set q $chain($name,[expr {$k + 1}])
        set side [expr {$k % 2 == 0 ? 1 : -1}]
        if {abs($p - $q) == 1} {
            join_near $p $q $side
        } else {
            join_far $p $q $side $far_layer($name)
            if {$side < 0 && $far_layer($name) eq "metal1"} {
                lappend low_met1_spans [list [expr {min($p, $q)}] [expr {max($p, $q)}]]
            }
        }
    }
    set first_side -1
    set last_side [expr {($n - 2) % 2 == 0 ? -1 : 1}]
    foreach p [list $chain($name,0) $chain($name,[expr {$n - 1}])] \
            side [list $first_side $last_side] net $ends($name) {
        if {$net eq "VSS"} {
            tie_to_ring $p $side
            continue
        }
        if {$side > 0} { error "terminal $net of chain $name at the top end" }
        foreach span $low_met1_spans {
            if {$p > [lindex $span 0] && $p < [lindex $span 1]} {
                error "terminal $net of chain $name under a met1 run"
            }
        }
        set x [seg_x $p]
        rect metal1 [expr {$x - 0.125}] [expr {$trunk($net) - 0.19}] [expr {$x + 0.125}] [expr {[pad_edge -1] + 0.1}]
        via1_pad $x $trunk($net)
    }
}

# dummy segments tied to the ring at both ends
set p 0
foreach item $order {
    if {[lindex $item 0] eq "D"} {
        tie_to_ring $p 1
        tie_to_ring $p -1
    }
    incr p
}

# ring taps down to VSS
foreach side {-1 1} {
    set x [expr {$bank_x + $side * $ring_x}]
    rect viali [expr {$x - 0.085}] [expr {$bank_y - $ring_y + 0.3}] [expr {$x + 0.085}] [expr {$bank_y + $ring_y - 0.3}]
    rect metal1 [expr {$x - 0.145}] 0 [expr {$x + 0.145}] [expr {$bank_y + $ring_y - 0.24}]
}

# PMOS array, point-symmetric about its centre
# slots left over are dummies like the row ends, an odd one at the centre

set half_units [expr {$slot_total / 2}]
set target(A) [expr {$mp1_count / 2}]
set target(B) [expr {$mp2_count / 2}]
set target(D) [expr {$mpd_count / 2}]
set target(X) [expr {($slot_total - $unit_total) / 2}]
foreach t {A B D X} { set placed($t) 0 }
for {set i 0} {$i < $half_units} {incr i} {
    set best ""
    foreach t {A B D X} {
        set lag [expr {double($target($t)) * ($i + 1) / $half_units - $placed($t)}]
        if {$best eq "" || $lag > $best_lag + 1e-9} {
            set best $t
            set best_lag $lag
        }
    }
    incr placed($best)
    set unit_type($i) $best
    set unit_type([expr {$slot_total - 1 - $i}]) $best
}
if {$slot_total % 2} {
    set unit_type($half_units) X
}

for {set row 0} {$row < $unit_rows} {incr row} {
    set yc [expr {$array_y + ($row + 0.5) * $tile_y}]
    for {set col 0} {$col < $tile_cols} {incr col} {
        set xc [expr {$array_x + ($col + 0.5) * $tile_x}]
        place $unit_cell "" $xc $yc
        if {$col == 0 || $col == $tile_cols - 1} {
            set type X
        } else {
            set type $unit_type([expr {$row * $unit_cols + $col - 1}])
        }

        # source to the well ring
        rect locali [expr {$xc - 2.70}] [expr {$yc - 0.10}] [expr {$xc - 2.10}] [expr {$yc + 0.10}]

        switch $type {
            A {
                rect metal1 [expr {$xc + 2.0}] [expr {$yc + 0.06}] [expr {$xc + 2.29}] [expr {$yc + 0.44}]
                via1_pad [expr {$xc + 2.145}] [expr {$yc + 0.25}]
            }
            B {
                rect metal1 [expr {$xc + 2.0}] [expr {$yc - 0.44}] [expr {$xc + 2.29}] [expr {$yc - 0.06}]
                via1_pad [expr {$xc + 2.145}] [expr {$yc - 0.25}]
            }
            D {
                rect metal1 [expr {$xc + 1.70}] [expr {$yc + 0.30}] [expr {$xc + 2.26}] [expr {$yc + 0.935}]
            }
            X {
                rect locali [expr {$xc + 2.10}] [expr {$yc - 0.10}] [expr {$xc + 2.70}] [expr {$yc + 0.10}]
                rect locali [expr {$xc - 0.20}] [expr {$yc + 0.85}] [expr {$xc + 0.20}] [expr {$yc + 1.30}]
            }
        }
        if {$type ne "X"} {
            rect metal1 [expr {$xc - 0.19}] [expr {$yc + 0.69}] [expr {$xc + 0.19}] [expr {$yc + 0.95}]
            rect via1 [expr {$xc - 0.13}] [expr {$yc + 0.69}] [expr {$xc + 0.13}] [expr {$yc + 0.95}]
        }
    }

    # row tracks
    rect metal2 $collector(VA) [expr {$yc + 0.10}] [expr {$array_right - 0.3}] [expr {$yc + 0.40}]
    rect metal2 $collector(VB) [expr {$yc - 0.40}] [expr {$array_right - 0.3}] [expr {$yc - 0.10}]
    rect metal2 [expr {$array_x + 0.3}] [expr {$yc + 0.67}] [expr {$vg_x + 0.4}] [expr {$yc + 0.97}]
    via1_pad [expr {$collector(VA) + 0.2}] [expr {$yc + 0.25}]
    via1_pad [expr {$collector(VB) + 0.2}] [expr {$yc - 0.25}]
    via1_pad [expr {$vg_x + 0.2}] [expr {$yc + 0.82}]
}

# well ring to VDD along the top row
rect viali [expr {$array_x + 0.3}] [expr {$array_top - 0.085}] [expr {$array_right - 0.3}] [expr {$array_top + 0.085}]
rect metal1 [expr {$array_x + 0.24}] [expr {$array_top - 0.145}] [expr {$array_right - 0.24}] $cell_top

# collectors
set top_track [expr {$array_y + ($unit_rows - 0.5) * $tile_y}]
rect metal1 $collector(VA) [expr {$trunk(VA) - 0.19}] [expr {$collector(VA) + 0.4}] [expr {$top_track + 0.44}]
rect metal1 $collector(VB) [expr {$trunk(VB) - 0.19}] [expr {$collector(VB) + 0.4}] [expr {$top_track + 0.06}]
via1_pad [expr {$collector(VA) + 0.2}] $trunk(VA)
via1_pad [expr {$collector(VB) + 0.2}] $trunk(VB)

# bipolar array, Q1 in the centre

for {set i 0} {$i < 3} {incr i} {
    for {set j 0} {$j < 3} {incr j} {
        set x0 [expr {$pnp_x + $i * $pnp_pitch}]
        set y0 [expr {$pnp_y + $j * $pnp_pitch}]
        box values [internal $x0] [internal $y0] [internal [expr {$x0 + 1}]] [internal [expr {$y0 + 1}]]
        sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40_draw \
            {nx 1 ny 1 deltax 0 deltay 0 nocell 1 xstep 6.44 ystep 6.44 class bjt}

        # base to collector
        rect locali [expr {$x0 + 0.55}] [expr {$y0 + 3.2}] [expr {$x0 + 1.0}] [expr {$y0 + 3.5}]
    }
}

# Q2 emitters joined around Q1
set e_lo 1.825
set e_hi [expr {2 * $pnp_pitch + 4.875}]
foreach offset [list 0 [expr {2 * $pnp_pitch}]] {
    rect metal1 [expr {$pnp_x + $e_lo}] [expr {$pnp_y + $offset + 2.8}] \
        [expr {$pnp_x + $e_hi}] [expr {$pnp_y + $offset + 3.9}]
    rect metal1 [expr {$pnp_x + $offset + 2.8}] [expr {$pnp_y + $e_lo}] \
        [expr {$pnp_x + $offset + 3.9}] [expr {$pnp_y + $e_hi}]
}
rect metal1 [expr {$pnp_x + 2.9}] [expr {$trunk(VE) - 0.19}] [expr {$pnp_x + 3.8}] [expr {$pnp_y + 3.0}]
via1_pad [expr {$pnp_x + 3.35}] $trunk(VE)

# Q1 emitter straight down to the VA trunk
set q1_x [expr {$pnp_x + $pnp_pitch + 3.35}]
set q1_y [expr {$pnp_y + $pnp_pitch + 3.35}]
rect via1 [expr {$q1_x - 0.6}] [expr {$q1_y - 0.6}] [expr {$q1_x + 0.6}] [expr {$q1_y + 0.6}]
rect metal2 [expr {$q1_x - 0.6}] [expr {$trunk(VA) - $trunk_w / 2}] [expr {$q1_x + 0.6}] [expr {$q1_y + 0.66}]

# collector ring to VSS
rect viali [expr {$pnp_x + 10.5}] [expr {$pnp_y + 0.29}] [expr {$pnp_x + $pnp_span - 0.7}] [expr {$pnp_y + 0.46}]
rect metal1 [expr {$pnp_x + 10.44}] [expr {$pnp_y + 0.23}] [expr {$pnp_x + $pnp_span - 0.64}] [expr {$pnp_y + 0.52}]
rect metal1 [expr {$pnp_x + 15.5}] 0 [expr {$pnp_x + 18.0}] [expr {$pnp_y + 0.52}]

# level shift

place $mnls_cell "" $mnls_x $mnls_y
set strip_lo [expr {$mnls_y - $mnls_half_w - 0.155}]
set drain_y [expr {$mnls_y - 0.155}]
set gate_lo [expr {$mnls_y + $mnls_half_w + 0.005}]
set gate_hi [expr {$mnls_y + $mnls_half_w + 0.235}]
for {set k 0} {$k <= $mnls_nf} {incr k} {
    set x [expr {$mnls_x + ($k - $mnls_nf / 2.0) * $mnls_pitch}]
    if {$k % 2 == 0} {
        rect locali [expr {$x - 0.085}] [expr {$mnls_y - $mnls_fy}] [expr {$x + 0.085}] [expr {$strip_lo + 0.05}]
    } else {
        via1_pad $x $drain_y
    }
}
set strip_first [expr {$mnls_x - $mnls_nf / 2.0 * $mnls_pitch}]
set strip_last [expr {$mnls_x + $mnls_nf / 2.0 * $mnls_pitch}]
rect metal1 [expr {$strip_first + 0.165}] $gate_lo [expr {$strip_last - 0.165}] $gate_hi
rect metal2 [expr {$strip_first + $mnls_pitch - 0.2}] [expr {$drain_y - 0.16}] [expr {$vg_x + 0.4}] [expr {$drain_y + 0.16}]

# VX from the last gate to the right edge
set gate_x [expr {$strip_last - $mnls_pitch / 2.0}]
rect metal1 [expr {$gate_x - 0.2}] $gate_lo [expr {$gate_x + 0.2}] [expr {$gate_hi + 0.4}]
via1_pad $gate_x [expr {$gate_hi + 0.22}]
set vx_y [expr {$gate_hi + 0.22}]
rect metal2 [expr {$gate_x - 0.2}] [expr {$vx_y - 0.19}] $cell_right [expr {$vx_y + 0.19}]

# substrate ties of the level shift and the bipolars joined
rect locali [expr {$mnls_x - 0.5}] [expr {$pnp_y + 19.3}] [expr {$mnls_x + 0.5}] [expr {$mnls_y - $mnls_fy}]

# VG collector down to the level shift drain
set vg_port_y [expr {$region_hi - 1.0}]
rect metal1 $vg_x [expr {$drain_y - 0.2}] [expr {$vg_x + 0.4}] [expr {$top_track + 1.04}]
via1_pad [expr {$vg_x + 0.2}] $drain_y
via1_pad [expr {$vg_x + 0.2}] $vg_port_y
rect metal2 $vg_x [expr {$vg_port_y - 0.19}] $cell_right [expr {$vg_port_y + 0.19}]

# ripple capacitors
# each sits over the resistor bank with its bottom plate on a supply, which
# shields the plate above from the segments. The top plate joins a via stack
# 2 um to its left, whose metal3 runs straight down to the node's trunk and
# keeps 1.5 um from any bottom plate (capm.11); the bottom plate leaves on
# metal3 at the right for its strap.
proc via34 {x y} {
    rect metal4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect metal3 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect via3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

proc via2_on {x y} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc ripple_cap {size x y node_y plate_y} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w $size l $size nx 1 ny 1]
    set bbox [cellname list property $cell FIXED_BBOX]
    set hx [expr {-[lindex $bbox 0] / 200.0}]
    set plate [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 400.0}]
    place $cell "" $x $y
    set sx [expr {$x - $hx - 2.0}]
    rect metal4 $sx [expr {$y - 0.3}] [expr {$x + $plate}] [expr {$y + 0.3}]
    via34 $sx $y
    rect metal3 [expr {$sx - 0.3}] [expr {$node_y - 0.3}] [expr {$sx + 0.3}] $y
    via2_on $sx $node_y
    set bx [expr {$x + $hx - 0.1}]
    rect metal3 $bx [expr {min($y, $plate_y) - 0.6}] [expr {$bx + 1.7}] [expr {max($y, $plate_y) + 0.6}]
    via2_on [expr {$bx + 1.0}] $plate_y
    return $cell
}

set cva_x [expr {$bank_right - 30.0}]
set cva_y [expr {$bank_bottom + 5.0 + $cva_size / 2.0}]
set cva_cell [ripple_cap $cva_size $cva_x $cva_y $trunk(VA) [expr {$strap / 2.0}]]
set cve_x [expr {$cva_x - $cva_size / 2.0 - 12.0 - $cve_size / 2.0}]
set cve_cell [ripple_cap $cve_size $cve_x $cva_y $trunk(VE) [expr {$cell_top - $strap / 2.0}]]

# ports

set edge [expr {$cell_right - 1.0}]
pin VSS metal2 $edge 0 $cell_right $strap
pin VDD metal2 $edge $top_strap_lo $cell_right $cell_top
foreach net {VA VB VE} {
    pin $net metal2 $edge [expr {$trunk($net) - $trunk_w / 2}] $cell_right [expr {$trunk($net) + $trunk_w / 2}]
}
pin VG metal2 $edge [expr {$vg_port_y - 0.19}] $cell_right [expr {$vg_port_y + 0.19}]
pin VX metal2 $edge [expr {$vx_y - 0.19}] $cell_right [expr {$vx_y + 0.19}]

# write out

puts "kumra_core size [format %.2f $cell_right] x [format %.2f $cell_top] um"
save kumra_core
set cells [list $res_cell $unit_cell $mnls_cell $cva_cell $cve_cell]
foreach cell $cells {
    writeall force $cell
}
gds write kumra_core.gds
quit -noprompt
