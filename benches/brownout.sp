kumra brownout: supply dips to 0.4, 0.6, 0.8 and 1.2 V and a fast step from 1.62 to 1.98 V, recovery of every output
.include $ROOT/spice/kumra_bias.spice
.include $ROOT/spice/kumra.spice

* event timing
.param tsettle = 250u
.param window = 250u
.param period = {70u + window}
.param tdip1 = {tsettle}
.param tdip2 = {tsettle + period}
.param tdip3 = {tsettle + 2*period}
.param tdip4 = {tsettle + 3*period}
.param tlow = {tsettle + 4*period}
.param tstep = {tlow + 10u + window}
.param tend = {tstep + 1u + window}

* supply: four dips of 50 us with 10 us edges, then down to 1.62 V and a 1 us step to 1.98 V
vsup sup 0 pwl(0 0 10u {vdd}
+ {tdip1} {vdd} {tdip1+10u} 0.4 {tdip1+60u} 0.4 {tdip1+70u} {vdd}
+ {tdip2} {vdd} {tdip2+10u} 0.6 {tdip2+60u} 0.6 {tdip2+70u} {vdd}
+ {tdip3} {vdd} {tdip3+10u} 0.8 {tdip3+60u} 0.8 {tdip3+70u} {vdd}
+ {tdip4} {vdd} {tdip4+10u} 1.2 {tdip4+60u} 1.2 {tdip4+70u} {vdd}
+ {tlow} {vdd} {tlow+10u} 1.62 {tstep} 1.62 {tstep+1u} 1.98)
vmeter sup vdd 0
vpar par 0 {vdd}

* code 16 through 1 kOhm, the high pin on the supply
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

.option method=gear
.tran 0.1u {tend} 0 0.5u

.control
save i(vo0) i(vo1) i(vo2) i(vo3) v(par)
run
* timing as in the .param lines, which the control block cannot read
let vset = v(par)[0]
let win = 250e-6
let period = 70e-6 + win
let level = vector(4)
let level[0] = 0.4
let level[1] = 0.6
let level[2] = 0.8
let level[3] = 1.2
let recover = vector(5)
let shift = vector(5)
let finmin = vector(5)
let finmax = vector(5)
let tlow = 250e-6 + 4*period
let tstep = tlow + 10e-6 + win

let k = 0
while k < 5
  * before is the 20 us ahead of the event, regain is when the supply is back at 1.62 V
  if k < 4
    let tevent = 250e-6 + k*period
    let tregain = tevent + 60e-6 + 10e-6*(1.62 - level[k])/(vset - level[k])
  else
    let tevent = tstep
    let tregain = tstep + 1e-6
  end
  let tb0 = tevent - 20e-6
  let tf1 = tregain + win
  if k = 4
    let tf1 = time[length(time)-1]
  end
  let tf0 = tf1 - 20e-6

  * a failed measure keeps its old value, so each one starts from zero
  let b0 = 0
  let b1 = 0
  let b2 = 0
  let b3 = 0
  let f0 = 0
  let f1 = 0
  let f2 = 0
  let f3 = 0
  meas tran b0 avg i(vo0) from=$&tb0 to=$&tevent
  meas tran b1 avg i(vo1) from=$&tb0 to=$&tevent
  meas tran b2 avg i(vo2) from=$&tb0 to=$&tevent
  meas tran b3 avg i(vo3) from=$&tb0 to=$&tevent
  meas tran f0 avg i(vo0) from=$&tf0 to=$&tf1
  meas tran f1 avg i(vo1) from=$&tf0 to=$&tf1
  meas tran f2 avg i(vo2) from=$&tf0 to=$&tf1
  meas tran f3 avg i(vo3) from=$&tf0 to=$&tf1

  let fin = vector(4)
  let fin[0] = f0*1e9
  let fin[1] = f1*1e9
  let fin[2] = f2*1e9
  let fin[3] = f3*1e9
  let bef = vector(4)
  let bef[0] = b0*1e9
  let bef[1] = b1*1e9
  let bef[2] = b2*1e9
  let bef[3] = b3*1e9
  let finmin[k] = vecmin(fin)
  let finmax[k] = vecmax(fin)
  let shift[k] = 100*vecmax(abs(fin/bef - 1))

  * recovery: the last sample in the window with any output outside 2 % of its final value
  let dev0 = abs(i(vo0)*1e9/fin[0] - 1)
  let dev1 = abs(i(vo1)*1e9/fin[1] - 1)
  let dev2 = abs(i(vo2)*1e9/fin[2] - 1)
  let dev3 = abs(i(vo3)*1e9/fin[3] - 1)
  let out = (dev0 gt 0.02) + (dev1 gt 0.02) + (dev2 gt 0.02) + (dev3 gt 0.02)
  let inside = (time ge tregain) * (time le tf1)
  let tlast = vecmax(time * inside * (out gt 0))
  let recover[k] = (tlast - tregain)*1e6
  if recover[k] < 0
    let recover[k] = 0
  end

  * a wrong final state settles too, so the final currents are gated
  if finmin[k] < 70
    echo "brownout: event $&k ends below 70 nA"
    let recover[k] = win*1e6
  end
  if finmax[k] > 130
    echo "brownout: event $&k ends above 130 nA"
    let recover[k] = win*1e6
  end
  let k = k + 1
end

let rdip04 = recover[0]
let rdip06 = recover[1]
let rdip08 = recover[2]
let rdip12 = recover[3]
let rstep = recover[4]
let rmax = vecmax(recover)
let smax = vecmax(shift)
let fmin = vecmin(finmin)
let fmax = vecmax(finmax)
echo "recover_dip04_us = $&rdip04"
echo "recover_dip06_us = $&rdip06"
echo "recover_dip08_us = $&rdip08"
echo "recover_dip12_us = $&rdip12"
echo "recover_step_us = $&rstep"
echo "final_min_na = $&fmin"
echo "final_max_na = $&fmax"
echo "shift_pct = $&smax"
echo "recover_us = $&rmax"
.endc
.end
