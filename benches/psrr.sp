kumra psrr: output current against a small signal on VDD, loads on a quiet supply, code 16
.include $ROOT/spice/kumra_bias.spice
.include $ROOT/spice/kumra.spice

vsupply vdd 0 dc {vdd} ac 1
vquiet quiet 0 {vdd}

* code 16 through 1 kOhm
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

.control
save i(vo0)
op
let inom = abs(i(vo0))
set inom = "$&inom"
ac dec 10 10 10meg
* relative output change per volt of supply, in percent
let rel = mag(i(vo0))/$inom*100
wrdata psrr.dat rel
meas ac rel_1k find rel at=1k
meas ac rel_1meg find rel at=1meg
echo "rel_1k_pct_per_v = $&rel_1k"
echo "rel_1meg_pct_per_v = $&rel_1meg"
.endc
.end
