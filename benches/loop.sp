kumra loop: OTA loop gain opened at the OTA output by a Tian probe, trim code from {code}
* the blocks of kumra_bias are placed here one by one, so that VX can be opened
.include $ROOT/spice/kumra.spice

vdd vdd 0 {vdd}

* trim code through 1 kOhm
vb0 b0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb2 b2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vb3 b3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vb4 b4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
rb0 b0 t0 1k
rb1 b1 t1 1k
rb2 b2 t2 1k
rb3 b3 t3 1k
rb4 b4 t4 1k

xcore vdd 0 vx vg va vb ve kumra_core
xota vdd 0 va vb vy vg kumra_ota
xstart vdd 0 vx vg vb ve kumra_startup
xleak vdd 0 vx iin seg0 seg1 seg2 seg3 seg4 kumra_leak
xtrim vdd 0 vg t0 t1 t2 t3 t4 iin seg0 seg1 seg2 seg3 seg4 kumra_trim
xmirror vdd 0 vg iin out0 out1 out2 out3 kumra_mirror

* wire loads as in kumra_bias and kumra
cwvx vx 0 30f
cwvg vg 0 35f
cwva va 0 5f
cwvb vb 0 10f
cwve ve 0 10f
cwiin iin 0 10f

* front-end input devices
xfe0 out0 out0 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfe1 out1 out1 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfe2 out2 out2 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfe3 out3 out3 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* probe: vy is the OTA output, vx the core side; no DC current flows through it
vi vx vy dc 0 ac 1
ii 0 vx dc 0 ac 0

.control
op
ac dec 20 1 100meg
let vx1 = v(vx)
let iv1 = i(vi)
alter vi acmag=0
alter ii acmag=1
ac dec 20 1 100meg
let vx1 = ac1.vx1
let iv1 = ac1.iv1
let tian = 2*(iv1*v(vx) - vx1*i(vi)) + vx1 + i(vi)
let gain = -1/(1 - 1/tian)
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
meas ac dc_gain_db find gain_db at=1
meas ac ugf_hz when gain_db=0 fall=1
meas ac phase_ugf find phase when gain_db=0 fall=1
let pm = 180 + phase_ugf
let ugf = ugf_hz/1000
echo "pm_deg = $&pm"
echo "ugf_khz = $&ugf"
echo "gain_db = $&dc_gain_db"
.endc
.end
