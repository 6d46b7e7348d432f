v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VX}
C {iopin.sym} -200 120 0 0 {name=p4 lab=IOUT}
C {iopin.sym} -200 160 0 0 {name=p5 lab=SEG0}
C {iopin.sym} -200 200 0 0 {name=p6 lab=SEG1}
C {iopin.sym} -200 240 0 0 {name=p7 lab=SEG2}
C {iopin.sym} -200 280 0 0 {name=p8 lab=SEG3}
C {iopin.sym} -200 320 0 0 {name=p9 lab=SEG4}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MR0 L=0.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=SEG0}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=COLLECT}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VDD}
T {replica of ms0, same size and orientation, placed beside it} 180 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MR1 L=0.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=SEG1}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=COLLECT}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VDD}
T {replica of ms1, same size and orientation, placed beside it} 580 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MR2 L=0.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l9 lab=SEG2}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 920 30 0 1 {name=l11 lab=COLLECT}
C {lab_pin.sym} 920 0 0 1 {name=l12 lab=VDD}
T {replica of ms2, same size and orientation, placed beside it} 980 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MR3 L=0.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l13 lab=SEG3}
C {lab_pin.sym} 1280 0 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 1320 30 0 1 {name=l15 lab=COLLECT}
C {lab_pin.sym} 1320 0 0 1 {name=l16 lab=VDD}
T {replica of ms3, same size and orientation, placed beside it} 1380 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MR4 L=0.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l17 lab=SEG4}
C {lab_pin.sym} 1680 0 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 1720 30 0 1 {name=l19 lab=COLLECT}
C {lab_pin.sym} 1720 0 0 1 {name=l20 lab=VDD}
T {replica of ms4, same size and orientation, placed beside it} 1780 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 250 0 0 {name=MNC1 L=8 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 220 0 1 {name=l21 lab=COLLECT}
C {lab_pin.sym} 80 250 0 0 {name=l22 lab=COLLECT}
C {lab_pin.sym} 120 280 0 1 {name=l23 lab=STACK}
C {lab_pin.sym} 120 250 0 1 {name=l24 lab=VSS}
T {w=0.42 l=8 raises the diode voltage at pa currents. the stacked diodes lift the collector toward iout} 180 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 450 0 0 {name=MNB1 L=8 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 420 0 1 {name=l25 lab=STACK}
C {lab_pin.sym} 80 450 0 0 {name=l26 lab=STACK}
C {lab_pin.sym} 120 480 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 120 450 0 1 {name=l28 lab=VSS}
T {as mnc1} 180 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 250 0 0 {name=MNC2 L=8 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 220 0 1 {name=l29 lab=IOUT}
C {lab_pin.sym} 480 250 0 0 {name=l30 lab=COLLECT}
C {lab_pin.sym} 520 280 0 1 {name=l31 lab=SINK}
C {lab_pin.sym} 520 250 0 1 {name=l32 lab=VSS}
T {same size as mnc1, so its n+ drain on iout matches the one on the collector} 580 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 450 0 0 {name=MNB2 L=8 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 420 0 1 {name=l33 lab=SINK}
C {lab_pin.sym} 480 450 0 0 {name=l34 lab=STACK}
C {lab_pin.sym} 520 480 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 520 450 0 1 {name=l36 lab=VSS}
T {as mnb1, cascoded by mnc2 to the drain voltage of mnb1} 580 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 250 0 0 {name=MRX L=8 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 880 250 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 920 280 0 1 {name=l39 lab=COLLECTX}
C {lab_pin.sym} 920 250 0 1 {name=l40 lab=VDD}
T {replica of the start-up device, same size and orientation} 980 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 450 0 0 {name=MNXC1 L=8 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 420 0 1 {name=l41 lab=COLLECTX}
C {lab_pin.sym} 880 450 0 0 {name=l42 lab=COLLECTX}
C {lab_pin.sym} 920 480 0 1 {name=l43 lab=STACKX}
C {lab_pin.sym} 920 450 0 1 {name=l44 lab=VSS}
T {as mnc1. the collector sits at two vgs at pa, near vx at one vgs at 20 na} 980 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 650 0 0 {name=MNXB1 L=8 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 620 0 1 {name=l45 lab=STACKX}
C {lab_pin.sym} 880 650 0 0 {name=l46 lab=STACKX}
C {lab_pin.sym} 920 680 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 920 650 0 1 {name=l48 lab=VSS}
T {as mnc1} 980 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 450 0 0 {name=MNXC2 L=8 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 420 0 1 {name=l49 lab=VX}
C {lab_pin.sym} 1280 450 0 0 {name=l50 lab=COLLECTX}
C {lab_pin.sym} 1320 480 0 1 {name=l51 lab=SINKX}
C {lab_pin.sym} 1320 450 0 1 {name=l52 lab=VSS}
T {same size as mnxc1. keeps mnxb2 at the drain voltage of mnxb1} 1380 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 650 0 0 {name=MNXB2 L=8 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 620 0 1 {name=l53 lab=SINKX}
C {lab_pin.sym} 1280 650 0 0 {name=l54 lab=STACKX}
C {lab_pin.sym} 1320 680 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1320 650 0 1 {name=l56 lab=VSS}
T {as mnb1} 1380 600 0 0 0.2 0.2 {}
