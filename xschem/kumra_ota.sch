v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {28 core units, 51 nA tail, so the pair
sits nearer moderate inversion} 320 -180 0 0 0.2 0.2 {}
T {lvt pair, W/L 286 so its VSG stays above
-0.15 V at fs and 125 C, 35 um2 a side,
n-well on VDD} -390 10 0 0 0.2 0.2 {}
T {lvt load, W/L 39 and 52 um2, low VGS
leaves the pair 100 mV of VSD at fs,
125 C and 1.62 V} -390 110 0 0 0.2 0.2 {}
T {six 55 um segments, about 0.33 MOhm,
put a zero near the loop's 20 to 40 kHz
crossover} 780 100 0 0 0.2 0.2 {}
T {dominant pole at VX, 8 MIM units of
25 x 25 um (10 pF), each under the
generator's 30 um limit} 780 230 0 0 0.2 0.2 {}
N -400 -240 200 -240 {}
N -400 -160 160 -160 {}
N -400 -30 -40 -30 {}
N -400 320 0 320 {}
N 0 -90 0 -60 {}
N 0 -90 200 -90 {}
N 0 -30 200 -30 {}
N 0 0 0 60 {}
N 0 60 0 100 {}
N 0 60 80 60 {}
N 0 130 0 160 {}
N 0 160 0 320 {}
N 0 320 400 320 {}
N 40 130 80 130 {}
N 80 60 80 130 {}
N 80 130 360 130 {}
N 200 -240 200 -190 {}
N 200 -190 200 -160 {}
N 200 -130 200 -90 {}
N 200 -90 400 -90 {}
N 200 -30 200 -10 {}
N 200 -30 400 -30 {}
N 400 -90 400 -60 {}
N 400 0 400 40 {}
N 400 40 400 100 {}
N 400 40 900 40 {}
N 400 130 400 160 {}
N 400 160 400 320 {}
N 400 320 660 320 {}
N 440 -30 900 -30 {}
N 660 80 660 100 {}
N 660 160 660 180 {}
N 660 210 660 230 {}
N 660 290 660 320 {}
C {iopin.sym} -400 -240 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 320 0 1 {name=p2 lab=VSS}
C {iopin.sym} -400 -30 0 1 {name=p3 lab=INP}
C {iopin.sym} 900 -30 0 0 {name=p4 lab=INN}
C {iopin.sym} 900 40 0 0 {name=p5 lab=OUT}
C {iopin.sym} -400 -160 0 1 {name=p6 lab=BIAS}
C {sky130_fd_pr/pfet_01v8.sym} 180 -160 0 0 {name=MT[27:0] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 300 -90 0 0 {name=l1 lab=TAIL}
C {lab_pin.sym} 200 -10 0 0 {name=l2 lab=VDD}
C {lab_wire.sym} 60 60 0 0 {name=l3 lab=N1}
C {lab_pin.sym} 660 80 0 1 {name=l4 lab=OUT,rz[4:0]}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -30 0 0 {name=M1 L=0.35 W=100 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 180 0 1 {name=l5 lab=rz[4:0],CZ}
C {lab_pin.sym} 640 130 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 660 210 0 1 {name=l7 lab=CZ}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -30 0 1 {name=M2 L=0.35 W=100 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 20 130 0 1 {name=ML1 L=1.15 W=45 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 130 0 0 {name=ML2 L=1.15 W=45 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 260 0 0 {name=CC[7:0] W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 660 130 0 0 {name=RZ[5:0] L=55 model=res_high_po_0p35 spiceprefix=X mult=1}
