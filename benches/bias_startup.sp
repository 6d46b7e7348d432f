kumra bias_startup: drawn bias generator from a supply ramp, loaded by the output mirror and the front end
* the output mirror's schematic is the drawn block's load here
.include $ROOT/build/xschem/kumra_mirror.spice

.param t0 = {ramp*1.62/vdd}
.param tend = {ramp*1.62/vdd + 500u}

vsup sup 0 pwl(0 0 {ramp} {vdd})
vmeter sup vdd 0
vt0 tzero 0 {t0}
rt0 tzero 0 1meg

* code 16 through 1 kOhm
vhigh high 0 pwl(0 0 {ramp} {vdd})
rb0 t0 0 1k
rb1 t1 0 1k
rb2 t2 0 1k
rb3 t3 0 1k
rb4 t4 high 1k

xbias vdd 0 t0 t1 t2 t3 t4 iin vg kumra_bias
xmirror vdd 0 vg iin out0 out1 out2 out3 kumra_mirror

* wire loads of the macro's own level
cwvg vg 0 15f
cwiin iin 0 10f

vo0 load0 out0 0
vo1 load1 out1 0
vo2 load2 out2 0
vo3 load3 out3 0
xfe0 load0 load0 sup sup sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfe1 load1 load1 sup sup sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfe2 load2 load2 sup sup sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfe3 load3 load3 sup sup sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.tran 0.1u {tend} 0 {tend/3000}
.include $ROOT/benches/settle.inc
.end
