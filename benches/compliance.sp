kumra compliance: all four outputs swept together from 0.3 to 1.4 V at code 16
.include $ROOT/spice/kumra_bias.spice
.include $ROOT/spice/kumra.spice

vsup vdd 0 pwl(0 0 10u {vdd})

vhigh high 0 pwl(0 0 10u {vdd})
rb0 t0 0 1k
rb1 t1 0 1k
rb2 t2 0 1k
rb3 t3 0 1k
rb4 t4 high 1k

xdut vdd 0 t0 t1 t2 t3 t4 out0 out1 out2 out3 kumra

* output voltage: held while the macro starts, then swept slowly upwards
vout vout 0 pwl(0 0.85 150u 0.85 200u 0.3 250u 0.3 1350u 1.4)
rout vout vo 1k
vo0 vo out0 0
vo1 vo out1 0
vo2 vo out2 0
vo3 vo out3 0

.option method=gear
.control
save i(vo0) i(vo1) i(vo2) i(vo3) v(vout)
tran 0.2u 1350u 0 1u
wrdata compliance.dat v(vout) i(vo0)
let span = vector(4)
let k = 0
foreach out vo0 vo1 vo2 vo3
  meas tran inom find i($out) when v(vout)=0.85 cross=last
  meas tran ilow min i($out) from=250u to=1350u
  meas tran ihigh max i($out) from=250u to=1350u
  let span[k] = (ihigh - ilow)/inom*100
  let k = k + 1
end
let worst = vecmax(span)
echo "span_pct = $&worst"
.endc
.end
