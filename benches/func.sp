kumra func: whole macro from a 10 us supply ramp at code 16
.include $ROOT/spice/kumra_bias.spice
.include $ROOT/spice/kumra.spice

* supply, meter in the macro's VDD pin
vsup sup 0 pwl(0 0 10u {vdd})
vmeter sup vdd 0

* code 16 through 1 kOhm
vhigh high 0 pwl(0 0 10u {vdd})
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
rt3 t3 0 1k
rt4 t4 high 1k

xdut vdd 0 t0 t1 t2 t3 t4 out0 out1 out2 out3 kumra

* front-end input devices, fed ahead of the meter
vo0 load0 out0 0
vo1 load1 out1 0
vo2 load2 out2 0
vo3 load3 out3 0
xfe0 load0 load0 sup sup sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfe1 load1 load1 sup sup sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfe2 load2 load2 sup sup sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfe3 load3 load3 sup sup sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.option method=gear
.control
save i(vmeter) i(vo0) i(vo1) i(vo2) i(vo3) v(xdut.xbias.xota.tail) v(xdut.xbias.xota.n1) v(xdut.xbias.vx)
tran 0.1u 150u
meas tran i0 avg i(vo0) from=130u to=150u
meas tran i1 avg i(vo1) from=130u to=150u
meas tran i2 avg i(vo2) from=130u to=150u
meas tran i3 avg i(vo3) from=130u to=150u
meas tran isup avg i(vmeter) from=130u to=150u

* drain voltage left to the OTA input pair
meas tran vtail avg v(xdut.xbias.xota.tail) from=130u to=150u
meas tran vload avg v(xdut.xbias.xota.n1) from=130u to=150u
meas tran vout avg v(xdut.xbias.vx) from=130u to=150u
let vsd = (vtail - max(vload, vout))*1000
let iout0 = i0*1e9
let iout1 = i1*1e9
let iout2 = i2*1e9
let iout3 = i3*1e9
let ia = vector(4)
let ia[0] = iout0
let ia[1] = iout1
let ia[2] = iout2
let ia[3] = iout3
let imin = vecmin(ia)
let imax = vecmax(ia)
let err = vecmax(abs(ia - 100))
let idd = isup*1e9
echo "iout0_na = $&iout0"
echo "iout1_na = $&iout1"
echo "iout2_na = $&iout2"
echo "iout3_na = $&iout3"
echo "iout_min_na = $&imin"
echo "iout_max_na = $&imax"
echo "iout_err_pct = $&err"
echo "idd_na = $&idd"
echo "pair_vsd_mv = $&vsd"
.endc
.end
