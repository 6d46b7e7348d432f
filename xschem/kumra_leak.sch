v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 -160 0 1 {name=p1 lab=VDD}
C {iopin.sym} -100 1040 0 1 {name=p2 lab=VSS}
C {iopin.sym} 1340 -20 0 0 {name=p3 lab=VX}
C {iopin.sym} 1340 720 0 0 {name=p4 lab=IOUT}
C {iopin.sym} -100 370 0 1 {name=p5 lab=SEG0}
C {iopin.sym} -100 500 0 1 {name=p6 lab=SEG1}
C {iopin.sym} -100 630 0 1 {name=p7 lab=SEG2}
C {iopin.sym} -100 760 0 1 {name=p8 lab=SEG3}
C {iopin.sym} -100 890 0 1 {name=p9 lab=SEG4}
N -100 -160 320 -160 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=MRX L=8 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
N 280 -60 260 -60 {}
N 260 -60 260 -160 {}
N 320 -60 320 -90 {}
N 320 -90 320 -160 {}
T {replica of the start-up device,
same size and orientation} 420 -80 0 0 0.2 0.2 {}
N 320 -30 320 20 {}
N 320 20 780 20 {}
C {lab_wire.sym} 520 20 0 0 {name=l1 lab=COLLECTX}
C {sky130_fd_pr/nfet_01v8.sym} 800 80 0 1 {name=MNXC1 L=8 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 1 {name=MNXB1 L=8 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 80 0 0 {name=MNXC2 L=8 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=MNXB2 L=8 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
N 850 80 850 20 {}
N 850 20 780 20 {}
N 780 20 780 50 {}
N 820 80 940 80 {}
N 780 110 780 170 {}
N 820 200 940 200 {}
N 850 200 850 140 {}
N 850 140 780 140 {}
C {lab_wire.sym} 935 200 0 0 {name=l2 lab=STACKX}
N 980 110 980 170 {}
C {lab_wire.sym} 980 120 1 0 {name=l3 lab=SINKX}
N 780 200 780 230 {}
N 780 230 780 280 {}
N 980 200 980 230 {}
N 980 230 980 280 {}
N 780 80 700 80 {}
C {lab_pin.sym} 700 80 0 0 {name=l4 lab=VSS}
N 980 80 1060 80 {}
C {lab_pin.sym} 1060 80 0 1 {name=l5 lab=VSS}
N 980 50 980 -20 {}
N 980 -20 1340 -20 {}
N 700 280 1000 280 {}
C {lab_pin.sym} 700 280 0 0 {name=l6 lab=VSS}
T {as mnc1. the collector
sits at two vgs at pa,
near vx at one vgs
at 20 na} 530 40 0 0 0.2 0.2 {}
T {as mnc1} 650 190 0 0 0.2 0.2 {}
T {same size as mnxc1. keeps mnxb2
at the drain voltage of mnxb1} 1120 60 0 0 0.2 0.2 {}
T {as mnb1} 1070 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 420 0 0 {name=MR0 L=0.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
N -100 370 320 370 {}
N 320 370 320 390 {}
C {lab_pin.sym} 280 420 0 0 {name=l7 lab=VDD}
N 320 420 400 420 {}
C {lab_pin.sym} 400 420 0 1 {name=l8 lab=VDD}
N 320 450 320 460 {}
N 320 460 620 460 {}
T {replica of ms0, same
size and orientation,
placed beside it} 450 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 550 0 0 {name=MR1 L=0.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
N -100 500 320 500 {}
N 320 500 320 520 {}
C {lab_pin.sym} 280 550 0 0 {name=l9 lab=VDD}
N 320 550 400 550 {}
C {lab_pin.sym} 400 550 0 1 {name=l10 lab=VDD}
N 320 580 320 590 {}
N 320 590 620 590 {}
T {replica of ms1, same
size and orientation,
placed beside it} 450 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 680 0 0 {name=MR2 L=0.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
N -100 630 320 630 {}
N 320 630 320 650 {}
C {lab_pin.sym} 280 680 0 0 {name=l11 lab=VDD}
N 320 680 400 680 {}
C {lab_pin.sym} 400 680 0 1 {name=l12 lab=VDD}
N 320 710 320 720 {}
N 320 720 620 720 {}
T {replica of ms2, same
size and orientation,
placed beside it} 450 655 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 810 0 0 {name=MR3 L=0.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
N -100 760 320 760 {}
N 320 760 320 780 {}
C {lab_pin.sym} 280 810 0 0 {name=l13 lab=VDD}
N 320 810 400 810 {}
C {lab_pin.sym} 400 810 0 1 {name=l14 lab=VDD}
N 320 840 320 850 {}
N 320 850 620 850 {}
T {replica of ms3, same
size and orientation,
placed beside it} 450 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 940 0 0 {name=MR4 L=0.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
N -100 890 320 890 {}
N 320 890 320 910 {}
C {lab_pin.sym} 280 940 0 0 {name=l15 lab=VDD}
N 320 940 400 940 {}
C {lab_pin.sym} 400 940 0 1 {name=l16 lab=VDD}
N 320 970 320 980 {}
N 320 980 620 980 {}
T {replica of ms4, same
size and orientation,
placed beside it} 450 915 0 0 0.2 0.2 {}
N 620 460 620 980 {}
C {lab_wire.sym} 620 530 1 0 {name=l17 lab=COLLECT}
N 620 760 780 760 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 820 0 1 {name=MNC1 L=8 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 940 0 1 {name=MNB1 L=8 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 820 0 0 {name=MNC2 L=8 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 940 0 0 {name=MNB2 L=8 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
N 850 820 850 760 {}
N 850 760 780 760 {}
N 780 760 780 790 {}
N 820 820 940 820 {}
N 780 850 780 910 {}
N 820 940 940 940 {}
N 850 940 850 880 {}
N 850 880 780 880 {}
C {lab_wire.sym} 935 940 0 0 {name=l18 lab=STACK}
N 980 850 980 910 {}
C {lab_wire.sym} 980 860 1 0 {name=l19 lab=SINK}
N 780 940 780 970 {}
N 780 970 780 1040 {}
N 980 940 980 970 {}
N 980 970 980 1040 {}
N 780 820 700 820 {}
C {lab_pin.sym} 700 820 0 0 {name=l20 lab=VSS}
N 980 820 1060 820 {}
C {lab_pin.sym} 1060 820 0 1 {name=l21 lab=VSS}
N 980 790 980 720 {}
N 980 720 1340 720 {}
N -100 1040 1000 1040 {}
T {w=0.42 l=8 raises the diode
voltage at pa currents. the
stacked diodes lift the
collector toward iout} 650 680 0 0 0.2 0.2 {}
T {as mnc1} 660 930 0 0 0.2 0.2 {}
T {same size as mnc1, so its n+ drain on
iout matches the one on the collector} 1120 800 0 0 0.2 0.2 {}
T {as mnb1, cascoded by mnc2
to the drain voltage of mnb1} 1070 925 0 0 0.2 0.2 {}
