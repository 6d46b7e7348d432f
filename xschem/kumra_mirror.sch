v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=VG}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=IIN}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=OUT0}
C {iopin.sym} -200 -50 0 0 {name=p6 lab=OUT1}
C {iopin.sym} -200 -20 0 0 {name=p7 lab=OUT2}
C {iopin.sym} -200 10 0 0 {name=p8 lab=OUT3}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MCIN L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l1 lab=IIN}
C {lab_pin.sym} 80 200 0 0 {name=l2 lab=CASC}
C {lab_pin.sym} 120 230 0 1 {name=l3 lab=NIN}
C {lab_pin.sym} 120 200 0 1 {name=l4 lab=VSS}
T {input cascode, same drain voltage as the outputs} 180 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=MIN L=20 W=80 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l5 lab=NIN}
C {lab_pin.sym} 80 400 0 0 {name=l6 lab=IIN}
C {lab_pin.sym} 120 430 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 400 0 1 {name=l8 lab=VSS}
T {input, identical to the outputs for 0.3 % matching} 180 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MCAS[3:0] L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l9 lab=OUT3,OUT2,OUT1,OUT0}
C {lab_pin.sym} 680 200 0 0 {name=l10 lab=CASC}
C {lab_pin.sym} 720 230 0 1 {name=l11 lab=N[3:0]}
C {lab_pin.sym} 720 200 0 1 {name=l12 lab=VSS}
T {output cascodes, small so the cascode gate line charges fast} 780 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=MOUT[3:0] L=20 W=80 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l13 lab=N[3:0]}
C {lab_pin.sym} 680 400 0 0 {name=l14 lab=IIN}
C {lab_pin.sym} 720 430 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 720 400 0 1 {name=l16 lab=VSS}
T {outputs, weak inversion near 1600 um2 each} 780 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPB[7:0] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1280 0 0 0 {name=l18 lab=VG}
C {lab_pin.sym} 1320 30 0 1 {name=l19 lab=CASC}
C {lab_pin.sym} 1320 0 0 1 {name=l20 lab=VDD}
T {bias leg units, same unit as the core mirror} 1380 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MCB[4:0] L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l21 lab=CASC,STACK[3:0]}
C {lab_pin.sym} 1280 200 0 0 {name=l22 lab=CASC}
C {lab_pin.sym} 1320 230 0 1 {name=l23 lab=STACK[3:0],VSS}
C {lab_pin.sym} 1320 200 0 1 {name=l24 lab=VSS}
T {stack at high current density, holds the mirror drains near 0.13 V} 1380 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MPQ[5:0] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1880 0 0 0 {name=l26 lab=VG}
C {lab_pin.sym} 1920 30 0 1 {name=l27 lab=PQ}
C {lab_pin.sym} 1920 0 0 1 {name=l28 lab=VDD}
T {6 core units, reference for the gate line level} 1980 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=MDQ[3:0] L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 170 0 1 {name=l29 lab=PQ,mdq[2:0]}
C {lab_pin.sym} 1880 200 0 0 {name=l30 lab=PQ}
C {lab_pin.sym} 1920 230 0 1 {name=l31 lab=mdq[2:0],IIN}
C {lab_pin.sym} 1920 200 0 1 {name=l32 lab=VSS}
T {stack of 4, takes the excess of MPQ over MRQ} 1980 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 400 0 0 {name=MRQ L=20 W=15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 370 0 1 {name=l33 lab=PQ}
C {lab_pin.sym} 1880 400 0 0 {name=l34 lab=IIN}
C {lab_pin.sym} 1920 430 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1920 400 0 1 {name=l36 lab=VSS}
T {line replica at L = 20, W/L 3/16 of MIN, outruns MPQ 0.5 n Vt below the final line, 0.17 n Vt at code 0} 1980 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MFL L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 2480 0 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 2520 30 0 1 {name=l39 lab=FD}
C {lab_pin.sym} 2520 0 0 1 {name=l40 lab=VDD}
T {caps the precharge at a few uA, so an overdriven VG cannot flood the line} 2580 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 200 0 0 {name=MFQ L=0.5 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 170 0 1 {name=l41 lab=IIN}
C {lab_pin.sym} 2480 200 0 0 {name=l42 lab=PQ}
C {lab_pin.sym} 2520 230 0 1 {name=l43 lab=FD}
C {lab_pin.sym} 2520 200 0 1 {name=l44 lab=VSS}
T {copies the excess about 150 times into the line, off once PQ is low, two fingers with IIN on the shared diffusion to halve its leaking junction} 2580 190 0 0 0.2 0.2 {}
