kumra overdrive: supply up, core started overdriven with the start-up just released
.include $ROOT/spice/kumra_bias.spice
.include $ROOT/spice/kumra.spice

.param tend = 500u

vsup sup 0 {vdd}
vmeter sup vdd 0
vt0 tzero 0 0
rt0 tzero 0 1meg

* code 16 through 1 kOhm
rb0 t0 0 1k
rb1 t1 0 1k
rb2 t2 0 1k
rb3 t3 0 1k
rb4 t4 sup 1k

xdut vdd 0 t0 t1 t2 t3 t4 out0 out1 out2 out3 kumra

vo0 load0 out0 0
vo1 load1 out1 0
vo2 load2 out2 0
vo3 load3 out3 0
xfe0 load0 load0 sup sup sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfe1 load1 load1 sup sup sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfe2 load2 load2 sup sup sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfe3 load3 load3 sup sup sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VX pulled up and the gate line down, as a start-up pulse leaves them, with the start-up
* released, supply up; uic starts every other node, the VX capacitor among them, at 0 V
.ic v(sup)={vdd} v(vdd)={vdd} v(xdut.xbias.vx)={vdd} v(xdut.vg)=0 v(xdut.xbias.xstart.qb)=0 v(xdut.xbias.xstart.sg)={vdd}
.tran 0.1u {tend} 0 {tend/3000} uic
.save v(xdut.xbias.xstart.sg)

.include $ROOT/benches/settle.inc

* the core first falls into its dead zone, so recovery counts from the first firing of the
* start-up (MSU half on); a start-up that fires again and again never settles
.control
let on = (v(vdd) - v(xdut.xbias.xstart.sg)) gt (v(vdd)[0]/2)
let tfire = vecmin(time + 1 - on)
if tfire > 0.5
  let tfire = 0
end
let fire = tfire*1e6
let recover = settle - fire
if recover < 0
  let recover = 0
end
echo "fire_us = $&fire"
echo "recover_us = $&recover"
.endc
.end
