source [file join [file dirname [info script]] common.tcl]

file delete -force kumra_bias.mag
load kumra_bias
catch {cellname delete (UNNAMED)}

# placement
set ota_x 241.0
set ota_y 8.6
set column_x 364.0
set trim_y 128.5
set leak_x [expr {$column_x + 62.55}]
set top_y 144.0

place kumra_core core 0 0
place kumra_ota ota $ota_x $ota_y
place kumra_startup start $column_x 0
place kumra_trim trim $column_x $trim_y
place kumra_leak leak $leak_x $trim_y

# OTA inputs onto the core's trunks: VA is the top trunk, VB needs metal3 over it
set inp_x [expr {$ota_x + 56.0}]
set inn_x [expr {$ota_x + 56.9}]
rect metal2 [expr {$inp_x - 0.15}] 4.2 [expr {$inp_x + 0.15}] [expr {$ota_y + 0.3}]
rect metal2 [expr {$inn_x - 0.15}] 6.4 [expr {$inn_x + 0.15}] [expr {$ota_y + 0.3}]
via2 $inn_x 6.6 v
run3 $inn_x 6.6 $inn_x 3.6
via2 $inn_x 3.6 h

# OTA output onto the core's VX pin
set out_y [expr {$ota_y + 6.53}]
rect metal2 [expr {$ota_x + 95.0}] [expr {$out_y - 0.15}] [expr {$ota_x + 96.2}] [expr {$out_y + 0.15}]
via2 [expr {$ota_x + 96.0}] $out_y h
run3 [expr {$ota_x + 96.0}] $out_y [expr {$ota_x + 96.0}] 35.82
run3 [expr {$ota_x + 96.0}] 35.82 360.12 35.82
via2 360.12 35.82 h

# OTA bias onto the core's VG pin
set bias_x [expr {$ota_x + 50.56}]
rect metal2 [expr {$bias_x - 0.13}] [expr {$ota_y + 93.8}] [expr {$bias_x + 0.13}] 104.08
via2 $bias_x 104.08 h
run3 $bias_x 104.08 360.12 104.08
via2 360.12 104.08 h

# OTA supplies onto the core's straps
set rail_x [expr {$ota_x + 1.0}]
via2 $rail_x [expr {$ota_y + 93.5}] h
run3 $rail_x [expr {$ota_y + 93.5}] $rail_x 125.9
via2 $rail_x 125.9 h
via2 $rail_x [expr {$ota_y + 0.8}] h
run3 $rail_x [expr {$ota_y + 0.8}] $rail_x 1.0
via2 $rail_x 1.0 h

# start-up onto the core's pins through the gap between the two cells
via2 360.12 2.8 h
run3 360.12 2.8 362.6 2.8
run3 362.6 2.8 362.6 27.47
run3 362.6 27.47 363.9 27.47
via2 363.9 27.47 h
via2 360.12 3.6 h
run3 360.12 3.6 361.8 3.6
run3 361.8 3.6 361.8 29.11
run3 361.8 29.11 363.9 29.11
via2 363.9 29.11 h

# VX on metal4 down the gap, from the OTA's run to the start-up and up to the replicas
run3 360.12 35.82 363.4 35.82
via3 363.4 35.82
rect metal4 363.1 3.3 363.7 [expr {$top_y - 0.7}]
via3 363.4 3.6
run3 363.4 3.6 363.9 3.6
via2 363.9 3.6 h
set leak_vx_x [expr {$leak_x + 17.975}]
rect metal2 [expr {$leak_vx_x - 0.13}] [expr {$trim_y + 13.0}] [expr {$leak_vx_x + 0.13}] [expr {$top_y - 0.8}]
via2 $leak_vx_x [expr {$top_y - 1.0}] v
run3 363.4 [expr {$top_y - 1.0}] $leak_vx_x [expr {$top_y - 1.0}]
via3 363.4 [expr {$top_y - 1.0}]

# VG to the start-up and the trim bank
run3 360.12 104.08 361.0 104.08
run3 361.0 104.08 361.0 127.4
run3 361.0 44.41 361.0 104.08
run3 361.0 44.41 363.9 44.41
via2 363.9 44.41 h
set trim_vg_x [expr {$column_x + 3.035}]
rect metal2 [expr {$trim_vg_x - 0.13}] 127.2 [expr {$trim_vg_x + 0.13}] [expr {$trim_y + 0.3}]
run3 361.0 127.4 $trim_vg_x 127.4
via2 $trim_vg_x 127.4 v

# supplies: core and start-up side by side, the trim row above the start-up
rect metal1 360.3 124.2 364.5 125.5
rect metal1 360.3 0.3 364.5 1.3
rect metal1 362.3 124.2 362.7 [expr {$trim_y + 13.11}]
rect metal1 362.3 [expr {$trim_y + 12.88}] [expr {$column_x + 0.5}] [expr {$trim_y + 13.11}]

# trim row supplies east of the start-up cell: VSS down to its bottom strap,
# VDD on metal2 to the block's edge, where the macro takes it
set leak_east [expr {$leak_x + 18.98}]
set east_x [expr {$column_x + [lindex [cellname list property kumra_startup FIXED_BBOX] 2] / 200.0}]
rect metal1 [expr {$leak_east - 0.5}] $trim_y [expr {$east_x + 1.0}] [expr {$trim_y + 0.3}]
rect metal1 [expr {$east_x + 0.6}] 0.3 [expr {$east_x + 1.0}] [expr {$trim_y + 0.3}]
rect metal1 [expr {$east_x - 2.0}] 0.3 [expr {$east_x + 1.0}] 1.3
rect metal2 [expr {$leak_east - 0.6}] [expr {$trim_y + 12.865}] [expr {$east_x + 1.0}] [expr {$trim_y + 13.125}]

# ports of the drawn block
foreach bit {0 1 2 3 4} {
    set x [expr {$column_x + 54.0 + 0.4 * (4 - $bit)}]
    rect metal2 [expr {$x - 0.13}] 127.0 [expr {$x + 0.13}] [expr {$trim_y + 0.3}]
    pin TRIM$bit metal2 [expr {$x - 0.13}] 127.0 [expr {$x + 0.13}] 127.3
}
rect metal2 [expr {$leak_x - 0.3}] [expr {$trim_y + 0.77}] $leak_x [expr {$trim_y + 1.03}]
pin IOUT metal2 [expr {$leak_x - 0.3}] [expr {$trim_y + 0.77}] $leak_x [expr {$trim_y + 1.03}]
pin VG metal3 360.8 110.0 361.2 111.0
rect metal2 355.0 125.2 356.0 126.6
pin VDD metal2 355.0 125.2 356.0 126.6
rect metal2 355.0 0.4 356.0 1.6
pin VSS metal2 355.0 0.4 356.0 1.6

save kumra_bias
gds write kumra_bias
quit -noprompt
