* settling measurement shared by the start-up benches, after each bench's own .tran
.option method=gear

.control
save i(vo0) i(vo1) i(vo2) i(vo3) v(tzero) v(vdd)
run
wrdata startup.dat v(vdd) i(vo0)
let tstart = v(tzero)[0]
let tstop = time[length(time)-1]
let tfrom = tstop - 20e-6
meas tran fin0 avg i(vo0) from=$&tfrom to=$&tstop
meas tran fin1 avg i(vo1) from=$&tfrom to=$&tstop
meas tran fin2 avg i(vo2) from=$&tfrom to=$&tstop
meas tran fin3 avg i(vo3) from=$&tfrom to=$&tstop

* settling: last crossing of the 2 % band around each output's final value
let dev0 = abs(i(vo0)/fin0 - 1)
let dev1 = abs(i(vo1)/fin1 - 1)
let dev2 = abs(i(vo2)/fin2 - 1)
let dev3 = abs(i(vo3)/fin3 - 1)
meas tran s0 when dev0=0.02 cross=last
meas tran s1 when dev1=0.02 cross=last
meas tran s2 when dev2=0.02 cross=last
meas tran s3 when dev3=0.02 cross=last
let slast = vector(4)
let slast[0] = s0
let slast[1] = s1
let slast[2] = s2
let slast[3] = s3
let settle = (vecmax(slast) - tstart)*1e6
if settle < 0
  let settle = 0
end

* a wrong final state settles too, so the final currents are gated
let fin = vector(4)
let fin[0] = fin0*1e9
let fin[1] = fin1*1e9
let fin[2] = fin2*1e9
let fin[3] = fin3*1e9
let fmin = vecmin(fin)
let fmax = vecmax(fin)
if fmin < 70
  echo "startup: an output ends below 70 nA, so it has not started"
  let settle = 500
end
if fmax > 130
  echo "startup: an output ends above 130 nA, so it has not started"
  let settle = 500
end
echo "final_min_na = $&fmin"
echo "final_max_na = $&fmax"
echo "settle_us = $&settle"
.endc
