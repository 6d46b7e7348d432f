# unit devices
set pu_w 1
set pu_l 4
set nu_w 1
set nu_l 8

# unit counts, gate net and drain net
set vg_units {{MTS VG TS 14} {MPL VG QN 6} {MSP VG SG 16} {MKE VG DE 5}}
set dg_units {{MPG DG DG 8} {MPO DG QA 8}}
set pair_units {{MPB VB DB 15} {MPE VE DE 5}}
set nmos_units {{MNB DB DB 4} {MNG DB DG 4} {MNE DE DE 4} {MNF DE QA 4}}
set pmos_cols 4
set nmos_cols 2

# small devices
set msu_w 0.42
set msu_l 8
set mi2n_w 0.42
set mi2n_l 1
set ma_w 1
set ma_l 1
set mb_w 1
set mb_l 1
set me_w 8
set me_l 1

# capacitor, W and L in um
set cqb_size 8

# resistor chains
set seg_l 112.5
set rsu_count 41
set rsg_count 6
set seg_dummies 2

source [file join [file dirname [info script]] common.tcl]

# local interconnect up to metal2 on a spot of li
proc li_via {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via1 $x $y
}

# horizontal and vertical metal2 runs 0.28 wide
proc hrun {x1 x2 y} { rect m2 $x1 [expr {$y - 0.14}] $x2 [expr {$y + 0.14}] }
proc vrun {x y1 y2} { rect m2 [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $y2 }

# tap bar with its own contact strip and metal1 along it
proc tap_strap {diffusion contact x1 y1 x2 y2} {
    tap_bar $diffusion $contact $x1 $y1 $x2 $y2
    set y [expr {($y1 + $y2) / 2.0}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.14}] [expr {$y - 0.145}] [expr {$x2 - 0.14}] [expr {$y + 0.145}]
}

# contacts and metal1 along a vertical ring side
proc ring_side {x y1 y2 {m1_lo ""} {m1_hi ""}} {
    if {$m1_lo eq ""} { set m1_lo $y1 }
    if {$m1_hi eq ""} { set m1_hi $y2 }
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
    rect m1 [expr {$x - 0.145}] $m1_lo [expr {$x + 0.145}] $m1_hi
}

file delete -force kumra_startup.mag
load kumra_startup
catch {cellname delete (UNNAMED)}

# device cells

set seg_count [expr {2 * $seg_dummies + $rsu_count + $rsg_count}]
set pu_cell [device sky130_fd_pr__pfet_01v8 w $pu_w l $pu_l nf 1 guard 1]
set nu_cell [device sky130_fd_pr__nfet_01v8 w $nu_w l $nu_l nf 1 guard 1]
# MSU and MSR as the replica MRX in kumra_leak: drain on the left contact, gate contact on top
set msu_cell [device sky130_fd_pr__pfet_01v8 w $msu_w l $msu_l nf 1 guard 0 topc 1 botc 0 viagate 0 viasrc 0]
set mi2n_cell [device sky130_fd_pr__nfet_01v8 w $mi2n_w l $mi2n_l nf 1 guard 1]
set ma_cell [device sky130_fd_pr__nfet_01v8 w $ma_w l $ma_l nf 1 guard 1]
set me_cell [device sky130_fd_pr__nfet_01v8 w $me_w l $me_l nf 1 guard 1]
set mb_cell [device sky130_fd_pr__pfet_01v8 w $mb_w l $mb_l nf 1 guard 1]
set cqb_cell [device sky130_fd_pr__cap_mim_m3_1 w $cqb_size l $cqb_size nx 1 ny 1]
set res_cell [device sky130_fd_pr__res_high_po_0p35 w 0.35 l $seg_l nx $seg_count guard 1]
load kumra_startup

lassign [half_size $pu_cell] pu_hx pu_hy
lassign [half_size $nu_cell] nu_hx nu_hy
lassign [half_size $mi2n_cell] mi2n_hx mi2n_hy
lassign [half_size $res_cell] ring_x ring_y

# floorplan: unit arrays in a column on the left, nets gathered on vertical
# metal1 buses in a channel east of them, resistor bank along the east edge

set strap 1.6
set array_x 2.4
set left_bus(VE) 0.6
set left_bus(VB) 1.4
set left_bus(VG) 0.6
set nmos_right [expr {$array_x + ($nmos_cols + 2) * 2 * $nu_hx}]
set pmos_right [expr {$array_x + ($pmos_cols + 2) * 2 * $pu_hx}]
set channel_x [expr {max($nmos_right, $pmos_right) + 1.1}]
# QA, the comparator's output, sits between two nets that stay still while it
# moves; a neighbour that moves against it slows the re-arm
set bus_nets {TS DB DE DG QN QB SG QA RS SU}
set i 0
foreach net $bus_nets {
    set bus($net) [expr {$channel_x + 0.8 * $i}]
    incr i
}
set bank_left [expr {$bus([lindex $bus_nets end]) + 1.4}]
set bank_x [expr {$bank_left + $ring_x}]
set bank_bottom 4.3
set bank_y [expr {$bank_bottom + $ring_y}]
set width [expr {ceil(($bank_x + $ring_x + 0.6) * 10.0) / 10.0}]
# SU leaves the bank at the top when RSU has an odd count of segments
set su_side [expr {$rsu_count % 2 ? 1 : -1}]
set vdd_lo [expr {$bank_y + $ring_y + ($su_side > 0 ? 1.3 : 0.5)}]
set height [expr {$vdd_lo + $strap}]

set track(RS) 2.4
set track(SU) [expr {$su_side > 0 ? $bank_y + $ring_y + 0.65 : 3.0}]
set track(VX) 3.6

# top row: MSR and MSU under the VDD strap, their n-tap bar, MI2N below MSR
set su_y [expr {$vdd_lo - 1.0}]
set su_x [expr {$channel_x - 5.6}]
set sr_x [expr {$su_x - 9.2}]
set su_tap [expr {$su_y - 1.2}]
set n_y [expr {$su_tap - 1.5 - $mi2n_hy}]
set mi2n_x $sr_x

# row planner: units interleaved by lag, or filled in order when that puts
# more than two gate nets or two drain nets in a row

proc row_nets {row} {
    set gates {}
    set drains {}
    foreach slot $row {
        if {$slot eq "dummy"} { continue }
        lassign $slot name gate drain
        if {[lsearch $gates $gate] < 0} { lappend gates $gate }
        if {$gate ne $drain && [lsearch $drains $drain] < 0} { lappend drains $drain }
    }
    return [list $gates $drains]
}

proc rows_fit {rows} {
    foreach row $rows {
        lassign [row_nets $row] gates drains
        if {[llength $gates] > 2 || [llength $drains] > 2} { return 0 }
    }
    return 1
}

proc chunk {sequence cols} {
    set rows {}
    while {[llength $sequence] % $cols} { lappend sequence dummy }
    for {set i 0} {$i < [llength $sequence]} {incr i $cols} {
        lappend rows [lrange $sequence $i [expr {$i + $cols - 1}]]
    }
    return $rows
}

# the middle two rows of every four are mirrored, which puts the units of
# each mirror pair on both columns of the array
proc mirror_rows {rows} {
    set out {}
    set r 0
    foreach row $rows {
        if {($r / 2) % 2} { set row [lreverse $row] }
        lappend out $row
        incr r
    }
    return $out
}

proc plan {units cols} {
    set total 0
    foreach unit $units { incr total [lindex $unit 3] }
    foreach unit $units { set placed([lindex $unit 0]) 0 }
    set sequence {}
    for {set i 0} {$i < $total} {incr i} {
        set best ""
        foreach unit $units {
            lassign $unit name gate drain count
            set lag [expr {double($count) * ($i + 1) / $total - $placed($name)}]
            if {$placed($name) < $count && ($best eq "" || $lag > $best_lag + 1e-9)} {
                set best $unit
                set best_lag $lag
            }
        }
        incr placed([lindex $best 0])
        lappend sequence [lrange $best 0 2]
    }
    set rows [chunk $sequence $cols]
    if {[rows_fit $rows]} { return [mirror_rows $rows] }

    set sequence {}
    foreach unit $units {
        for {set k 0} {$k < [lindex $unit 3]} {incr k} { lappend sequence [lrange $unit 0 2] }
    }
    set rows [chunk $sequence $cols]
    if {![rows_fit $rows]} { error "no row plan with two gate and two drain nets a row for $units" }
    return [mirror_rows $rows]
}

# one array of guarded units, dummies at both ends of every row. Sources go
# to the ring in li. Each row carries a gate track over the top gate contacts
# and one under the bottom ones, and two drain tracks. A track on VG, VB or VE
# runs west to its bus at the left edge, any other east into the channel.

set left_nets {VG VB VE}

# QA runs on metal3, tracks and bus, where it couples least to the gates
# and tracks below it; its capacitance sets the re-arm time
set upper_nets {QA}
set bus_points [dict create]

proc array_rows {rows x0 y0 hx hy cell gate_y tag} {
    global left_nets left_bus bus bus_points first_track upper_nets
    set pitch_x [expr {2 * $hx}]
    set pitch_y [expr {2 * $hy}]
    set sd [expr {$hx - 0.57}]
    set r 0
    foreach row $rows {
        set yc [expr {$y0 + ($r + 0.5) * $pitch_y}]
        lassign [row_nets $row] gates drains
        # a lone inner gate net runs under the row, away from its one drain track
        set side 1
        if {[llength $gates] == 1 && [llength $drains] == 1 && [lsearch $left_nets [lindex $gates 0]] < 0} {
            set side -1
        }
        set gate_track([lindex $gates 0]) [expr {$yc + $side * $gate_y}]
        set gate_side([lindex $gates 0]) $side
        if {[llength $gates] > 1} {
            set gate_track([lindex $gates 1]) [expr {$yc - $gate_y}]
            set gate_side([lindex $gates 1]) -1
        }
        set drain_track([lindex $drains 0]) [expr {$yc + 0.25}]
        if {[llength $drains] > 1} { set drain_track([lindex $drains 1]) [expr {$yc - 0.25}] }
        set slots [concat dummy $row dummy]
        set c 0
        foreach slot $slots {
            set xc [expr {$x0 + ($c + 0.5) * $pitch_x}]
            place $cell $tag${r}_$c $xc $yc
            rect li [expr {$xc - $hx}] [expr {$yc - 0.1}] [expr {$xc - $sd + 0.045}] [expr {$yc + 0.1}]
            if {$slot eq "dummy"} {
                rect li [expr {$xc + $sd - 0.045}] [expr {$yc - 0.1}] [expr {$xc + $hx}] [expr {$yc + 0.1}]
                rect li [expr {$xc - 0.2}] [expr {$yc + $gate_y}] [expr {$xc + 0.2}] [expr {$yc + $hy}]
            } else {
                lassign $slot name gate drain
                set side $gate_side($gate)
                set gy $gate_track($gate)
                via1 $xc $gy
                lappend xs($gy) $xc
                set track_net($gy) $gate
                if {$gate eq $drain} {
                    rect m1 [expr {$xc + $sd - 0.445}] [expr {$yc + $side * 0.3}] \
                        [expr {$xc + $sd + 0.115}] [expr {$yc + $side * ($gate_y + 0.115)}]
                } else {
                    set dy $drain_track($drain)
                    via1 [expr {$xc + $sd}] $dy v
                    if {[lsearch $upper_nets $drain] >= 0} { via2 [expr {$xc + $sd}] $dy v }
                    lappend xs($dy) [expr {$xc + $sd}]
                    set track_net($dy) $drain
                }
            }
            incr c
        }
        foreach y [array names xs] {
            set net $track_net($y)
            set lo [expr {[tcl::mathfunc::min {*}$xs($y)] - 0.16}]
            set hi [expr {[tcl::mathfunc::max {*}$xs($y)] + 0.16}]
            if {[lsearch $left_nets $net] >= 0} {
                set x $left_bus($net)
                if {![info exists first_track($net)]} {
                    set first_track($net) $y
                    set x 0
                }
                hrun $x $hi $y
                via1 $left_bus($net) $y
                dict lappend bus_points $net $y
            } else {
                if {[lsearch $upper_nets $net] >= 0} {
                    run3 [expr {$lo + 0.16}] $y $bus($net) $y
                } else {
                    hrun $lo [expr {$bus($net) + 0.16}] $y
                    via1 $bus($net) $y
                }
                dict lappend bus_points $net $y
            }
        }
        array unset xs
        array unset track_net
        array unset gate_track
        array unset gate_side
        array unset drain_track
        incr r
    }
    return [expr {$y0 + [llength $rows] * $pitch_y}]
}

# supply straps, metal2 and the pins at the west end

rect m1 0 0 $width $strap
rect m1 0 $vdd_lo $width $height
foreach y [list [expr {$strap / 2.0}] [expr {$vdd_lo + $strap / 2.0}]] {
    rect m2 0 [expr {$y - 0.7}] 3.0 [expr {$y + 0.7}]
    rect via1 0.3 [expr {$y - 0.5}] 2.7 [expr {$y + 0.5}]
}
pin VDD m2 0 $vdd_lo 3.0 $height 1
pin VSS m2 0 0 3.0 $strap 2

# NMOS mirror units on VSS

set nmos_y0 4.6
set nmos_rows [plan $nmos_units $nmos_cols]
set nmos_top [array_rows $nmos_rows $array_x $nmos_y0 $nu_hx $nu_hy $nu_cell [expr {$nu_w / 2.0 + 0.275}] MN]
ring_side $array_x $nmos_y0 $nmos_top 0 $nmos_top
ring_side $nmos_right $nmos_y0 $nmos_top 0 $nmos_top

# comparator pair, n-well and ring on TS

set pair_y0 [expr {$nmos_top + 1.8}]
set pair_rows [plan $pair_units $pmos_cols]
set pair_top [array_rows $pair_rows $array_x $pair_y0 $pu_hx $pu_hy $pu_cell [expr {$pu_w / 2.0 + 0.32}] MP]
ring_side $pmos_right $pair_y0 $pair_top $pair_y0 [expr {$pair_top + 0.16}]
via1 $pmos_right $pair_top
hrun $pmos_right [expr {$bus(TS) + 0.16}] $pair_top
via1 $bus(TS) $pair_top
dict lappend bus_points TS $pair_top

# VG and DG units on VDD, ring tied to the VDD strap along the west side

# room for five pair rows, so VG keeps the pin height that kumra_bias meets
set pmos_y0 [expr {max($pair_top, $pair_y0 + 10 * $pu_hy) + 2.0}]
set pmos_rows [concat [plan $vg_units $pmos_cols] [plan $dg_units $pmos_cols]]
set pmos_top [array_rows $pmos_rows $array_x $pmos_y0 $pu_hx $pu_hy $pu_cell [expr {$pu_w / 2.0 + 0.32}] MV]
ring_side $array_x $pmos_y0 $pmos_top $pmos_y0 $height

# gate buses at the west edge

foreach net {VB VE} {
    set ys [dict get $bus_points $net]
    rect m1 [expr {$left_bus($net) - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.16}] \
        [expr {$left_bus($net) + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.16}]
}
set ys [dict get $bus_points VG]
rect m1 [expr {$left_bus(VG) - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.16}] \
    [expr {$left_bus(VG) + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.16}]
set port_index(VG) 4
set port_index(VB) 5
set port_index(VE) 6
foreach net {VG VB VE} {
    pin $net m2 0 [expr {$first_track($net) - 0.14}] 0.3 [expr {$first_track($net) + 0.14}] $port_index($net)
}

# resistor bank: dummies, RSU from VX to SU, RSG from RS to VSS, dummies

proc seg_x {p} {
    global bank_x ring_x
    return [expr {$bank_x - $ring_x + 0.74 + $p * 0.83}]
}
set pad_out [expr {$ring_y - 0.595}]
proc pad_edge {side} {
    global bank_y pad_out
    return [expr {$bank_y + $side * $pad_out}]
}
proc tie_to_ring {p side} {
    global bank_y pad_out ring_y
    set x [seg_x $p]
    rect li [expr {$x - 0.1}] [expr {$bank_y + $side * ($pad_out - 0.1)}] \
        [expr {$x + 0.1}] [expr {$bank_y + $side * ($ring_y + 0.005)}]
}
proc join_near {p side} {
    set edge [pad_edge $side]
    rect m1 [expr {[seg_x $p] - 0.125}] $edge [expr {[seg_x [expr {$p + 1}]] + 0.125}] \
        [expr {$edge - $side * 0.6}]
}

place $res_cell RB $bank_x $bank_y
set p $seg_dummies
set chain_start(RSU) $p
incr p $rsu_count
set chain_start(RSG) $p
incr p $rsg_count
foreach name {RSU RSG} count [list $rsu_count $rsg_count] {
    for {set k 0} {$k < $count - 1} {incr k} {
        join_near [expr {$chain_start($name) + $k}] [expr {$k % 2 == 0 ? 1 : -1}]
    }
}
for {set i 0} {$i < $seg_dummies} {incr i} {
    foreach q [list $i [expr {$seg_count - 1 - $i}]] {
        tie_to_ring $q 1
        tie_to_ring $q -1
    }
}
set last [expr {$chain_start(RSG) + $rsg_count - 1}]
tie_to_ring $last [expr {($rsg_count - 2) % 2 == 0 ? -1 : 1}]

# chain ends, stubs out to tracks beyond the bank
set end(VX) $chain_start(RSU)
set end(SU) [expr {$chain_start(RSU) + $rsu_count - 1}]
set end(RS) $chain_start(RSG)
set side(VX) -1
set side(SU) $su_side
set side(RS) -1
foreach net {VX SU RS} {
    set x [seg_x $end($net)]
    set y [expr {[pad_edge $side($net)] - $side($net) * 0.3}]
    via1 $x $y v
    vrun $x $track($net) $y
}
hrun 0 [expr {[seg_x $end(VX)] + 0.14}] $track(VX)
pin VX m2 0 [expr {$track(VX) - 0.14}] 0.3 [expr {$track(VX) + 0.14}] 3
foreach net {SU RS} {
    hrun [expr {$bus($net) - 0.16}] [expr {[seg_x $end($net)] + 0.14}] $track($net)
    via1 $bus($net) $track($net)
    dict lappend bus_points $net $track($net)
}

# ring on VSS along both sides
foreach x [list $bank_left [expr {$bank_x + $ring_x}]] {
    ring_side $x $bank_bottom [expr {$bank_y + $ring_y}] 0 [expr {$bank_y + $ring_y - 0.24}]
}

# start-up device MSU at the top edge, MSR to its west, sources and n-well on VDD

set su_sd [expr {$msu_l / 2.0 + 0.145}]
place $msu_cell MSU $su_x $su_y
place $msu_cell MSR $sr_x $su_y
set tap_left [expr {$sr_x - $su_sd}]
rect nwell [expr {$tap_left - 0.325}] [expr {$su_tap - 0.18}] [expr {$su_x + $su_sd + 0.5}] [expr {$su_y + 0.53}]
tap_strap nsd nsc $tap_left $su_tap [expr {$su_x + $su_sd + 0.3}] [expr {$su_tap + 0.29}]
set su_tap_mid [expr {$su_tap + 0.145}]
foreach x [list $sr_x $su_x] {
    rect li [expr {$x + $su_sd - 0.085}] $su_tap_mid [expr {$x + $su_sd + 0.085}] [expr {$su_y - 0.2}]
}
rect m1 [expr {$su_x + $su_sd - 0.3}] $su_tap [expr {$su_x + $su_sd}] $vdd_lo

# SG: MSR diode and both gates on one li strip
set gate_lo [expr {$su_y + 0.265}]
set gate_hi [expr {$su_y + 0.435}]
rect li [expr {$sr_x - $su_sd - 0.085}] [expr {$su_y - 0.2}] [expr {$sr_x - $su_sd + 0.085}] $gate_hi
rect li [expr {$sr_x - $su_sd - 0.085}] $gate_lo [expr {$sr_x - $msu_l / 2.0}] $gate_hi
rect li [expr {$sr_x + $msu_l / 2.0 - 0.1}] $gate_lo [expr {$su_x - $msu_l / 2.0 + 0.1}] $gate_hi
set sg_x [expr {$sr_x + $su_sd + 0.45}]
set sg_y [expr {$su_y + 0.35}]
li_via $sg_x $sg_y
hrun [expr {$sg_x - 0.16}] [expr {$bus(SG) + 0.16}] $sg_y
via1 $bus(SG) $sg_y
dict lappend bus_points SG $sg_y

# SU from the MSU drain
set su_drain [expr {$su_y - 0.18}]
via1 [expr {$su_x - $su_sd}] $su_drain v
hrun [expr {$su_x - $su_sd - 0.13}] [expr {$bus(SU) + 0.16}] $su_drain
via1 $bus(SU) $su_drain
dict lappend bus_points SU $su_drain

# MI2N in its own ring on VSS

place $mi2n_cell MI2N $mi2n_x $n_y
set mi2n_sd [expr {$mi2n_l / 2.0 + 0.145}]
set mi2n_gate [expr {$mi2n_w / 2.0 + 0.275}]

# QB from the gate into the channel
set qb_y [expr {$n_y - 1.9}]
via1 $mi2n_x [expr {$n_y - $mi2n_gate}]
vrun $mi2n_x $qb_y [expr {$n_y - $mi2n_gate}]
hrun [expr {$mi2n_x - 0.14}] [expr {$bus(QB) + 0.16}] $qb_y
via1 $bus(QB) $qb_y
dict lappend bus_points QB $qb_y

# drain on SG, source on RS
via1 [expr {$mi2n_x + $mi2n_sd}] $n_y v
hrun [expr {$mi2n_x + $mi2n_sd - 0.13}] [expr {$bus(SG) + 0.16}] $n_y
via1 $bus(SG) $n_y
dict lappend bus_points SG $n_y
set rs_y [expr {$n_y + 1.4}]
via1 [expr {$mi2n_x - $mi2n_sd}] $n_y v
vrun [expr {$mi2n_x - $mi2n_sd}] $n_y $rs_y
hrun [expr {$mi2n_x - $mi2n_sd - 0.14}] [expr {$bus(RS) + 0.16}] $rs_y
via1 $bus(RS) $rs_y
dict lappend bus_points RS $rs_y

# ring to the VSS side of the bank
set vss_x [expr {$mi2n_x + $mi2n_hx}]
set vss_y [expr {$n_y - $mi2n_hy}]
li_via $vss_x $vss_y
hrun [expr {$vss_x - 0.16}] [expr {$bank_left + 0.16}] $vss_y
via1 $bank_left $vss_y

# output stages between the VG array and MI2N: ME, MA and MB upwards, each in
# its own ring. Gates leave from the bottom contact, drains at the device centre.

proc stage_device {cell name x y w l gate_off gate_net drain_net} {
    global bus bus_points upper_nets
    lassign [half_size $cell] hx hy
    place $cell $name $x $y
    set sd [expr {$l / 2.0 + 0.145}]
    rect li [expr {$x - $hx}] [expr {$y - 0.1}] [expr {$x - $sd + 0.045}] [expr {$y + 0.1}]
    set gy [expr {$y - $gate_off}]
    set ty [expr {$gy - 0.7}]
    via1 $x $gy
    if {[lsearch $upper_nets $gate_net] >= 0} {
        via2 $x $gy v
        run3 $x $ty $x $gy
        run3 $x $ty $bus($gate_net) $ty
    } else {
        vrun $x $ty $gy
        hrun [expr {$x - 0.14}] [expr {$bus($gate_net) + 0.16}] $ty
        via1 $bus($gate_net) $ty
    }
    dict lappend bus_points $gate_net $ty
    via1 [expr {$x + $sd}] $y v
    hrun [expr {$x + $sd - 0.13}] [expr {$bus($drain_net) + 0.16}] $y
    via1 $bus($drain_net) $y
    dict lappend bus_points $drain_net $y
    return [list $hx $hy]
}

set stage_x $mi2n_x
set me_y [expr {$pmos_top + 7.0}]
set ma_y [expr {$me_y + 11.0}]
set mb_y [expr {$ma_y + 7.0}]
lassign [stage_device $me_cell ME $stage_x $me_y $me_w $me_l [expr {$me_w / 2.0 + 0.275}] DE QB] me_hx me_hy
lassign [stage_device $ma_cell MA $stage_x $ma_y $ma_w $ma_l [expr {$ma_w / 2.0 + 0.275}] QA QN] ma_hx ma_hy
lassign [stage_device $mb_cell MB $stage_x $mb_y $mb_w $mb_l [expr {$mb_w / 2.0 + 0.32}] QN QB] mb_hx mb_hy

# NMOS rings to the VSS side of the bank, the PMOS ring to the VDD side of the array
foreach y [list [expr {$me_y + $me_hy}] [expr {$ma_y + $ma_hy}]] hx [list $me_hx $ma_hx] {
    set x [expr {$stage_x + $hx}]
    li_via $x $y
    hrun [expr {$x - 0.16}] [expr {$bank_left + 0.16}] $y
    via1 $bank_left $y
}
set x [expr {$stage_x - $mb_hx}]
set y [expr {$mb_y + $mb_hy}]
li_via $x $y
hrun [expr {$array_x - 0.16}] [expr {$x + 0.16}] $y
via1 $array_x $y

# MIM capacitor CQB from VDD to QB, beside ME so that no gate run passes under
# its bottom plate. The via stack of the top plate keeps its metal3 1.5 um from
# the bottom plate (capm.11).

set cap_bbox [cellname list property $cqb_cell FIXED_BBOX]
set cqb_hx [expr {-[lindex $cap_bbox 0] / 200.0}]
set cqb_hy [expr {[lindex $cap_bbox 3] / 200.0}]
set cqb_plate [expr {([lindex $cap_bbox 0] + [lindex $cap_bbox 2]) / 400.0}]
set cqb_x [expr {$stage_x - $me_hx - 1.5 - $cqb_hx}]
set cqb_y $me_y
place $cqb_cell CQB $cqb_x $cqb_y
set stack_x [expr {$cqb_x - $cqb_hx - 2.0}]
rect m4 $stack_x [expr {$cqb_y - 0.3}] [expr {$cqb_x + $cqb_plate}] [expr {$cqb_y + 0.3}]
via_stack $stack_x $cqb_y
vrun $stack_x $pmos_top $cqb_y
li_via $stack_x $pmos_top

# bottom plate onto ME's drain run
set me_drain [expr {$stage_x + $me_l / 2.0 + 0.145}]
run3 [expr {$cqb_x + $cqb_hx - 0.2}] $cqb_y $me_drain $cqb_y
via2 $me_drain $cqb_y v

# channel buses

foreach net $bus_nets {
    set ys [dict get $bus_points $net]
    set lo [tcl::mathfunc::min {*}$ys]
    set hi [tcl::mathfunc::max {*}$ys]
    if {[lsearch $upper_nets $net] >= 0} {
        run3 $bus($net) $lo $bus($net) $hi
    } else {
        rect m1 [expr {$bus($net) - 0.15}] [expr {$lo - 0.16}] [expr {$bus($net) + 0.15}] [expr {$hi + 0.16}]
    }
}

# write out

property FIXED_BBOX "0 0 [internal $width] [internal $height]"
puts "kumra_startup: width [format %.3f $width] um, height [format %.3f $height] um"
select top cell
writeall force
gds write kumra_startup
quit -noprompt
