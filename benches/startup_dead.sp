kumra startup_dead: start-up cell held at the core's dead zone, drive of the start-up device and comparator trips

vsup sup 0 {vdd}
vmeter sup vdd 0

* core current set by a sink on VG through the core's own diode MPD: 67 nA of level shift in operation
* (32 units against 48 in each 100 nA branch), 3 nA in the dead zone
* the core's level shift is held off below VSS, so the sink alone sets VG
ils vg 0 pwl(0 67n 50u 67n 70u 3n)
vxoff xoff 0 -0.3

xcore vdd 0 xoff vg va vb ve kumra_core
xota vdd 0 va vb vx vg kumra_ota
xstart vdd 0 vx vg vb ve kumra_startup

* wire loads as in kumra_bias and kumra
cwvx vx 0 30f
cwvg vg 0 35f
cwva va 0 5f
cwvb vb 0 10f
cwve ve 0 10f

.option method=gear
.tran 0.2u 600u 0 1u

.control
save v(vdd) v(xstart.sg) v(vb) v(ve)
run
let vsg = v(vdd) - v(xstart.sg)
let drop = (v(vb) - v(ve))*1e3
let half = v(vdd)[0]/2

* released in operation, before the current is taken down
let vsg_op = 0
let drop_op = 0
meas tran vsg_op avg vsg from=40u to=50u
meas tran drop_op avg drop from=40u to=50u

* dead zone, 530 us after the current was taken down
let vsg_dead = 0
let drop_dead = 1e3
meas tran vsg_dead avg vsg from=580u to=600u
meas tran drop_dead avg drop from=580u to=600u
let frac = vsg_dead/v(vdd)[0]
let vsg_op_mv = vsg_op*1e3

* time from the start of the fall into the dead zone until MSU is half on
let tdead = 1
meas tran tdead when vsg=$&half rise=1 from=50u to=600u
let rearm_us = (tdead - 50e-6)*1e6

echo "startup_vsg_op_mv = $&vsg_op_mv"
echo "drop_op_mv = $&drop_op"
echo "drop_dead_mv = $&drop_dead"
echo "rearm_time_us = $&rearm_us"
echo "startup_vsg_v = $&vsg_dead"
echo "startup_vsg_frac = $&frac"

* trip: R1 drop where VSG passes mid-supply on a sweep of the core current
dc ils 3n 80n 0.25n
let half = v(vdd)[0]/2
let dropdc = (v(vb) - v(ve))*1e3
let vsgdc = v(vdd) - v(xstart.sg)
let trip = -1e3
meas dc trip find dropdc when vsgdc=$&half cross=1
echo "trip_mv = $&trip"
.endc
.end
