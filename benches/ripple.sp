kumra ripple: 50 mV peak to peak at 1 MHz on VDD, loads on a quiet supply
.include $ROOT/spice/kumra_bias.spice
.include $ROOT/spice/kumra.spice

* supply: ramp, then ripple from 150 us
vramp ramp 0 pwl(0 0 10u {vdd})
vripple ramp vdd sin(0 -0.025 1meg 150u)
vquiet quiet 0 pwl(0 0 10u {vdd})

* code 16 through 1 kOhm, driven from the quiet supply
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
rt3 t3 0 1k
rt4 t4 quiet 1k

xdut vdd 0 t0 t1 t2 t3 t4 out0 out1 out2 out3 kumra

vo0 load0 out0 0
vo1 load1 out1 0
vo2 load2 out2 0
vo3 load3 out3 0
xfe0 load0 load0 quiet quiet sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfe1 load1 load1 quiet quiet sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfe2 load2 load2 quiet quiet sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfe3 load3 load3 quiet quiet sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.option method=gear
.control
save i(vo0) i(vo1) i(vo2) i(vo3)
tran 20n 300u 0 20n

* averages over whole ripple periods, before and long after the ripple starts
let shift = vector(4)
let k = 0
foreach out vo0 vo1 vo2 vo3
  meas tran quiet avg i($out) from=130u to=150u
  meas tran rippled avg i($out) from=280u to=300u
  let shift[k] = (rippled/quiet - 1)*100
  let k = k + 1
end
let worst = vecmax(abs(shift))
let signed = shift[0]
echo "shift_pct = $&worst"
echo "shift_out0_pct = $&signed"
.endc
.end
