v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {28 core units, 51 nA tail, so the pair sits nearer moderate inversion} 100 -100 0 0 0.2 0.2 {}
T {lvt pair, W/L 286 so its VSG stays above -0.15 V at fs and 125 C, 35 um2 a side, n-well on VDD} 100 120 0 0 0.2 0.2 {}
T {lvt load, W/L 39 and 52 um2, low VGS leaves the pair 100 mV of VSD at fs, 125 C and 1.62 V} 100 340 0 0 0.2 0.2 {}
T {dominant pole at VX, 8 MIM units of 25 x 25 um (10 pF), each under the generator's 30 um limit} 460 340 0 0 0.2 0.2 {}
T {six 55 um segments, about 0.33 MOhm, put a zero near the loop's 20 to 40 kHz crossover} 640 340 0 0 0.2 0.2 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=INP}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=INN}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=OUT}
C {iopin.sym} -200 -50 0 0 {name=p6 lab=BIAS}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MT[27:0] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=BIAS}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 200 0 0 {name=M1 L=0.35 W=100 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 80 200 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 120 230 0 1 {name=l7 lab=N1}
C {lab_pin.sym} 120 200 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 200 0 0 {name=M2 L=0.35 W=100 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 170 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 260 200 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 300 230 0 1 {name=l11 lab=OUT}
C {lab_pin.sym} 300 200 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 400 0 0 {name=ML1 L=1.15 W=45 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l13 lab=N1}
C {lab_pin.sym} 80 400 0 0 {name=l14 lab=N1}
C {lab_pin.sym} 120 430 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 120 400 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 400 0 0 {name=ML2 L=1.15 W=45 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 370 0 1 {name=l17 lab=OUT}
C {lab_pin.sym} 260 400 0 0 {name=l18 lab=N1}
C {lab_pin.sym} 300 430 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 300 400 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 400 0 0 {name=CC[7:0] W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 460 370 0 1 {name=l21 lab=CZ}
C {lab_pin.sym} 460 430 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 400 0 0 {name=RZ[5:0] L=55 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 640 370 0 1 {name=l23 lab=OUT,rz[4:0]}
C {lab_pin.sym} 640 430 0 1 {name=l24 lab=rz[4:0],CZ}
C {lab_pin.sym} 620 400 0 0 {name=l25 lab=VSS}
