v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -120 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 560 0 1 {name=p2 lab=VSS}
C {iopin.sym} -300 0 0 1 {name=p3 lab=VG}
C {iopin.sym} -300 100 0 1 {name=p4 lab=IIN}
C {iopin.sym} 2800 60 0 0 {name=p5 lab=OUT0}
C {iopin.sym} 2800 100 0 0 {name=p6 lab=OUT1}
C {iopin.sym} 2800 140 0 0 {name=p7 lab=OUT2}
C {iopin.sym} 2800 180 0 0 {name=p8 lab=OUT3}
C {sky130_fd_pr/nfet_01v8.sym} 240 200 0 1 {name=MCIN L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {input cascode, same drain
voltage as the outputs} 350 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 400 0 1 {name=MIN L=20 W=80 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {input, identical to the outputs
for 0.3 % matching} 350 385 0 0 0.2 0.2 {}
N -300 100 220 100 {}
N 220 100 220 170 {}
N 220 100 320 100 {}
N 320 100 320 400 {}
N 320 400 320 480 {}
N 260 400 320 400 {}
N 220 230 220 300 {}
C {lab_wire.sym} 220 300 0 0 {name=l1 lab=NIN}
N 220 300 220 370 {}
N 220 430 220 560 {}
N 220 400 140 400 {}
N 140 400 140 560 {}
N 220 200 140 200 {}
C {lab_pin.sym} 140 200 0 0 {name=l2 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MCAS[3:0] L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {output cascodes, small so the cascode
gate line charges fast} 2560 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=MOUT[3:0] L=20 W=80 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {outputs, weak inversion
near 1600 um2 each} 2530 385 0 0 0.2 0.2 {}
N 2420 170 2420 120 {}
N 2420 120 2560 120 {}
C {lab_pin.sym} 2560 120 0 1 {name=l3 lab=OUT3,OUT2,OUT1,OUT0}
N 2420 230 2420 300 {}
C {lab_wire.sym} 2420 300 0 0 {name=l4 lab=N[3:0]}
N 2420 300 2420 370 {}
N 2420 200 2500 200 {}
C {lab_pin.sym} 2500 200 0 1 {name=l5 lab=VSS}
N 2420 430 2420 560 {}
N 2420 400 2500 400 {}
N 2500 400 2500 560 {}
N 2380 480 2380 400 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MPB[7:0] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {bias leg units, same unit
as the core mirror} 830 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 340 0 0 {name=MCB[4:0] L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {stack at high current density, holds
the mirror drains near 0.13 V} 860 325 0 0 0.2 0.2 {}
N -300 0 680 0 {}
N 720 -30 720 -120 {}
N 720 0 800 0 {}
N 800 0 800 -120 {}
N 720 30 720 200 {}
N 680 340 640 340 {}
N 640 340 640 200 {}
N 720 310 720 270 {}
C {lab_pin.sym} 720 270 0 1 {name=l6 lab=CASC,STACK[3:0]}
N 720 370 720 410 {}
C {lab_pin.sym} 720 410 0 1 {name=l7 lab=STACK[3:0],VSS}
N 720 340 800 340 {}
C {lab_pin.sym} 800 340 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MPQ[5:0] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {6 core units, reference
for the gate line level} 1530 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 320 0 1 {name=MDQ[3:0] L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {stack of 4, takes the excess
of MPQ over MRQ} 1140 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MRQ L=20 W=15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {line replica at L = 20, W/L 3/16 of MIN,
outruns MPQ 0.5 n Vt below the final line,
0.17 n Vt at code 0} 1530 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MFL L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {caps the precharge at a few uA, so an
overdriven VG cannot flood the line} 1930 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 320 2 1 {name=MFQ L=0.5 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {copies the excess about 150 times into the line,
off once PQ is low, two fingers with IIN on the
shared diffusion to halve its leaking junction} 1960 300 0 0 0.2 0.2 {}
N 1380 0 1340 0 {}
C {lab_pin.sym} 1340 0 0 0 {name=l9 lab=VG}
N 1420 -30 1420 -120 {}
N 1420 0 1500 0 {}
N 1500 0 1500 -120 {}
N 1420 30 1420 320 {}
N 1420 320 1420 370 {}
N 1280 320 1420 320 {}
N 1420 320 1650 320 {}
C {lab_wire.sym} 1650 320 0 0 {name=l10 lab=PQ}
N 1650 320 1780 320 {}
N 1240 290 1240 260 {}
C {lab_pin.sym} 1240 260 0 0 {name=l11 lab=PQ,mdq[2:0]}
N 1240 350 1240 380 {}
C {lab_pin.sym} 1240 380 0 0 {name=l12 lab=mdq[2:0],IIN}
N 1240 320 1160 320 {}
C {lab_pin.sym} 1160 320 0 0 {name=l13 lab=VSS}
N 1380 480 1380 400 {}
N 1420 430 1420 560 {}
N 1420 400 1500 400 {}
N 1500 400 1500 560 {}
N 1820 -30 1820 -120 {}
N 1820 0 1900 0 {}
N 1900 0 1900 -120 {}
N 1780 0 1740 0 {}
C {lab_pin.sym} 1740 0 0 0 {name=l14 lab=VSS}
N 1820 30 1820 120 {}
C {lab_wire.sym} 1820 120 0 0 {name=l15 lab=FD}
N 1820 120 1820 290 {}
N 1820 350 1820 480 {}
N 1820 320 1900 320 {}
C {lab_pin.sym} 1900 320 0 1 {name=l16 lab=VSS}
N -300 -120 720 -120 {}
N 720 -120 800 -120 {}
N 800 -120 1420 -120 {}
N 1420 -120 1500 -120 {}
N 1500 -120 1820 -120 {}
N 1820 -120 1900 -120 {}
N -300 560 140 560 {}
N 140 560 220 560 {}
N 220 560 1420 560 {}
N 1420 560 1500 560 {}
N 1500 560 2420 560 {}
N 2420 560 2500 560 {}
N 260 200 500 200 {}
C {lab_wire.sym} 500 200 0 0 {name=l17 lab=CASC}
N 500 200 640 200 {}
N 640 200 720 200 {}
N 720 200 2380 200 {}
N 320 480 1380 480 {}
N 1380 480 1820 480 {}
N 1820 480 2380 480 {}
