kumra rail: OUT0 held at 0 V and then at VDD for 50 us each, the other outputs during and after
.include $ROOT/spice/kumra_bias.spice
.include $ROOT/spice/kumra.spice

vsup vdd 0 pwl(0 0 10u {vdd})

* code 16 through 1 kOhm
vhigh high 0 pwl(0 0 10u {vdd})
rb0 t0 0 1k
rb1 t1 0 1k
rb2 t2 0 1k
rb3 t3 0 1k
rb4 t4 high 1k

xdut vdd 0 t0 t1 t2 t3 t4 out0 out1 out2 out3 kumra

vo0 load0 out0 0
vo1 load1 out1 0
vo2 load2 out2 0
vo3 load3 out3 0
xfe0 load0 load0 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfe1 load1 load1 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfe2 load2 load2 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfe3 load3 load3 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUT0 pulled to VSS from 250 us and to VDD from 550 us, 50 us each, through 1 kOhm switches
.model hold sw vt=0.5 vh=0.1 ron=1k roff=1t
vlow lowctl 0 pwl(0 0 250u 0 251u 1 300u 1 301u 0)
vtop topctl 0 pwl(0 0 550u 0 551u 1 600u 1 601u 0)
slow out0 0 lowctl 0 hold
stop out0 vdd topctl 0 hold

.option method=gear
.tran 0.1u 850u 0 0.5u

.control
save i(vo1) i(vo2) i(vo3) v(out0)
run
wrdata rail.dat i(vo1) v(out0)
let shift = vector(2)
let recover = vector(2)
let k = 0
while k < 2
  let ton = 250e-6 + k*300e-6
  let toff = ton + 51e-6
  let tb = ton - 20e-6
  let b1 = 0
  let b2 = 0
  let b3 = 0
  meas tran b1 avg i(vo1) from=$&tb to=$&ton
  meas tran b2 avg i(vo2) from=$&tb to=$&ton
  meas tran b3 avg i(vo3) from=$&tb to=$&ton
  let dev1 = abs(i(vo1)/b1 - 1)
  let dev2 = abs(i(vo2)/b2 - 1)
  let dev3 = abs(i(vo3)/b3 - 1)
  let dev = (dev1 gt dev2)*dev1 + (dev2 ge dev1)*dev2
  let dev = (dev gt dev3)*dev + (dev3 ge dev)*dev3
  let during = (time ge ton) * (time le toff)
  let shift[k] = 100*vecmax(dev*during)
  * recovery: the last sample after release with any other output 2 % from its value before
  let after = (time ge toff) * (time le toff + 248e-6)
  let tlast = vecmax(time * after * (dev gt 0.02))
  let recover[k] = (tlast - toff)*1e6
  if recover[k] < 0
    let recover[k] = 0
  end
  let k = k + 1
end
let shift_low = shift[0]
let recover_low = recover[0]
let shift_high = shift[1]
let recover_high = recover[1]
echo "held_low_shift_pct = $&shift_low"
echo "held_low_recover_us = $&recover_low"
echo "held_high_shift_pct = $&shift_high"
echo "held_high_recover_us = $&recover_high"
.endc
.end
