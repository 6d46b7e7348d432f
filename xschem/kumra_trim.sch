v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -260 -320 0 1 {name=p1 lab=VDD}
C {iopin.sym} -260 1570 0 1 {name=p2 lab=VSS}
C {iopin.sym} -260 -260 0 1 {name=p3 lab=VG}
C {iopin.sym} -260 70 0 1 {name=p4 lab=TRIM0}
C {iopin.sym} -260 410 0 1 {name=p5 lab=TRIM1}
C {iopin.sym} -260 750 0 1 {name=p6 lab=TRIM2}
C {iopin.sym} -260 1090 0 1 {name=p7 lab=TRIM3}
C {iopin.sym} -260 1430 0 1 {name=p8 lab=TRIM4}
C {iopin.sym} 1400 -160 0 0 {name=p9 lab=IOUT}
C {iopin.sym} 1120 70 0 0 {name=p10 lab=SEG0}
C {iopin.sym} 1120 410 0 0 {name=p11 lab=SEG1}
C {iopin.sym} 1120 750 0 0 {name=p12 lab=SEG2}
C {iopin.sym} 1120 1090 0 0 {name=p13 lab=SEG3}
C {iopin.sym} 1120 1430 0 0 {name=p14 lab=SEG4}
C {sky130_fd_pr/pfet_01v8.sym} 600 -260 0 0 {name=MB[32:0] L=4 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
N -260 -320 620 -320 {}
N 620 -320 700 -320 {}
N 620 -290 620 -320 {}
N 620 -260 700 -260 {}
N 700 -260 700 -320 {}
N -260 -260 580 -260 {}
N 620 -230 620 -160 {}
N 620 -160 1320 -160 {}
N 1320 -160 1400 -160 {}
T {base segment, always on. 33 units put
code 16 at 49 units, one over a core branch} 730 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -260 0 0 {name=MD[3:0] L=4 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
T {array dummies, drain on vdd, keep
the unit array full} 1130 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 -260 0 0 {name=l25 lab=VG}
C {lab_pin.sym} 1100 -320 0 1 {name=l26 lab=VDD}
N 960 -260 980 -260 {}
N 1020 -290 1020 -320 {}
N 1020 -320 1100 -320 {}
N 1020 -260 1100 -260 {}
N 1020 -230 1020 -200 {}
N 1020 -200 1100 -200 {}
N 1100 -200 1100 -320 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MU0 L=4 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
T {segment 0, 1 unit} 730 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 140 0 0 {name=MS0 L=0.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
T {drain switch. minimum width keeps its p+ drain
on iout small. l=0.5 is the shortest bin clean
at every corner} 780 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIP0 L=0.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
T {bit inverter. its output at vdd holds
the off switch at vsg = 0} 130 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MIN0 L=0.5 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
T {minimum inverter, static cmos levels only} 130 125 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=VDD}
N -20 -60 20 -60 {}
N 20 -60 100 -60 {}
N 100 -60 620 -60 {}
N 620 -60 700 -60 {}
N 20 -30 20 -60 {}
N 620 -30 620 -60 {}
N 20 0 100 0 {}
N 100 0 100 -60 {}
N 620 0 700 0 {}
N 700 0 700 -60 {}
C {lab_pin.sym} -20 210 0 0 {name=l2 lab=VSS}
N -20 210 20 210 {}
N 20 210 100 210 {}
N 20 170 20 210 {}
N 20 140 100 140 {}
N 100 140 100 210 {}
N -260 70 -60 70 {}
N -60 70 -60 0 {}
N -60 0 -20 0 {}
N -60 70 -60 140 {}
N -60 140 -20 140 {}
N 20 30 20 70 {}
N 20 70 20 110 {}
N 20 70 400 70 {}
C {lab_wire.sym} 400 70 0 0 {name=l3 lab=GATE0}
N 400 70 520 70 {}
N 520 70 520 140 {}
N 520 140 580 140 {}
N 580 0 540 0 {}
C {lab_pin.sym} 540 0 0 0 {name=l4 lab=VG}
N 620 30 620 70 {}
N 620 70 620 110 {}
N 620 70 1120 70 {}
N 620 140 700 140 {}
C {lab_pin.sym} 700 140 0 1 {name=l5 lab=VDD}
N 620 170 620 210 {}
N 620 210 1320 210 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 340 0 0 {name=MU1[1:0] L=4 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
T {segment 1, 2 units} 730 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 480 0 0 {name=MS1 L=0.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
T {drain switch, as ms0} 780 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 340 0 0 {name=MIP1 L=0.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
T {inverter, as mip0} 130 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MIN1 L=0.5 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
T {inverter, as min0} 130 465 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 280 0 0 {name=l6 lab=VDD}
N -20 280 20 280 {}
N 20 280 100 280 {}
N 100 280 620 280 {}
N 620 280 700 280 {}
N 20 310 20 280 {}
N 620 310 620 280 {}
N 20 340 100 340 {}
N 100 340 100 280 {}
N 620 340 700 340 {}
N 700 340 700 280 {}
C {lab_pin.sym} -20 550 0 0 {name=l7 lab=VSS}
N -20 550 20 550 {}
N 20 550 100 550 {}
N 20 510 20 550 {}
N 20 480 100 480 {}
N 100 480 100 550 {}
N -260 410 -60 410 {}
N -60 410 -60 340 {}
N -60 340 -20 340 {}
N -60 410 -60 480 {}
N -60 480 -20 480 {}
N 20 370 20 410 {}
N 20 410 20 450 {}
N 20 410 400 410 {}
C {lab_wire.sym} 400 410 0 0 {name=l8 lab=GATE1}
N 400 410 520 410 {}
N 520 410 520 480 {}
N 520 480 580 480 {}
N 580 340 540 340 {}
C {lab_pin.sym} 540 340 0 0 {name=l9 lab=VG}
N 620 370 620 410 {}
N 620 410 620 450 {}
N 620 410 1120 410 {}
N 620 480 700 480 {}
C {lab_pin.sym} 700 480 0 1 {name=l10 lab=VDD}
N 620 510 620 550 {}
N 620 550 1320 550 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 680 0 0 {name=MU2[3:0] L=4 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
T {segment 2, 4 units} 730 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 820 0 0 {name=MS2 L=0.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
T {drain switch, as ms0} 780 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 680 0 0 {name=MIP2 L=0.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
T {inverter, as mip0} 130 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 820 0 0 {name=MIN2 L=0.5 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
T {inverter, as min0} 130 805 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 620 0 0 {name=l11 lab=VDD}
N -20 620 20 620 {}
N 20 620 100 620 {}
N 100 620 620 620 {}
N 620 620 700 620 {}
N 20 650 20 620 {}
N 620 650 620 620 {}
N 20 680 100 680 {}
N 100 680 100 620 {}
N 620 680 700 680 {}
N 700 680 700 620 {}
C {lab_pin.sym} -20 890 0 0 {name=l12 lab=VSS}
N -20 890 20 890 {}
N 20 890 100 890 {}
N 20 850 20 890 {}
N 20 820 100 820 {}
N 100 820 100 890 {}
N -260 750 -60 750 {}
N -60 750 -60 680 {}
N -60 680 -20 680 {}
N -60 750 -60 820 {}
N -60 820 -20 820 {}
N 20 710 20 750 {}
N 20 750 20 790 {}
N 20 750 400 750 {}
C {lab_wire.sym} 400 750 0 0 {name=l13 lab=GATE2}
N 400 750 520 750 {}
N 520 750 520 820 {}
N 520 820 580 820 {}
N 580 680 540 680 {}
C {lab_pin.sym} 540 680 0 0 {name=l14 lab=VG}
N 620 710 620 750 {}
N 620 750 620 790 {}
N 620 750 1120 750 {}
N 620 820 700 820 {}
C {lab_pin.sym} 700 820 0 1 {name=l15 lab=VDD}
N 620 850 620 890 {}
N 620 890 1320 890 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1020 0 0 {name=MU3[7:0] L=4 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
T {segment 3, 8 units} 730 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1160 0 0 {name=MS3 L=0.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
T {drain switch, as ms0} 780 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1020 0 0 {name=MIP3 L=0.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
T {inverter, as mip0} 130 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1160 0 0 {name=MIN3 L=0.5 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
T {inverter, as min0} 130 1145 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 960 0 0 {name=l16 lab=VDD}
N -20 960 20 960 {}
N 20 960 100 960 {}
N 100 960 620 960 {}
N 620 960 700 960 {}
N 20 990 20 960 {}
N 620 990 620 960 {}
N 20 1020 100 1020 {}
N 100 1020 100 960 {}
N 620 1020 700 1020 {}
N 700 1020 700 960 {}
C {lab_pin.sym} -20 1230 0 0 {name=l17 lab=VSS}
N -20 1230 20 1230 {}
N 20 1230 100 1230 {}
N 20 1190 20 1230 {}
N 20 1160 100 1160 {}
N 100 1160 100 1230 {}
N -260 1090 -60 1090 {}
N -60 1090 -60 1020 {}
N -60 1020 -20 1020 {}
N -60 1090 -60 1160 {}
N -60 1160 -20 1160 {}
N 20 1050 20 1090 {}
N 20 1090 20 1130 {}
N 20 1090 400 1090 {}
C {lab_wire.sym} 400 1090 0 0 {name=l18 lab=GATE3}
N 400 1090 520 1090 {}
N 520 1090 520 1160 {}
N 520 1160 580 1160 {}
N 580 1020 540 1020 {}
C {lab_pin.sym} 540 1020 0 0 {name=l19 lab=VG}
N 620 1050 620 1090 {}
N 620 1090 620 1130 {}
N 620 1090 1120 1090 {}
N 620 1160 700 1160 {}
C {lab_pin.sym} 700 1160 0 1 {name=l20 lab=VDD}
N 620 1190 620 1230 {}
N 620 1230 1320 1230 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1360 0 0 {name=MU4[15:0] L=4 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
T {segment 4, 16 units} 730 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=MS4 L=0.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
T {drain switch, as ms0} 780 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1360 0 0 {name=MIP4 L=0.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
T {inverter, as mip0} 130 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MIN4 L=0.5 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
T {inverter, as min0} 130 1485 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 1300 0 0 {name=l21 lab=VDD}
N -20 1300 20 1300 {}
N 20 1300 100 1300 {}
N 100 1300 620 1300 {}
N 620 1300 700 1300 {}
N 20 1330 20 1300 {}
N 620 1330 620 1300 {}
N 20 1360 100 1360 {}
N 100 1360 100 1300 {}
N 620 1360 700 1360 {}
N 700 1360 700 1300 {}
N -260 1570 20 1570 {}
N 20 1570 100 1570 {}
N 20 1530 20 1570 {}
N 20 1500 100 1500 {}
N 100 1500 100 1570 {}
N -260 1430 -60 1430 {}
N -60 1430 -60 1360 {}
N -60 1360 -20 1360 {}
N -60 1430 -60 1500 {}
N -60 1500 -20 1500 {}
N 20 1390 20 1430 {}
N 20 1430 20 1470 {}
N 20 1430 400 1430 {}
C {lab_wire.sym} 400 1430 0 0 {name=l22 lab=GATE4}
N 400 1430 520 1430 {}
N 520 1430 520 1500 {}
N 520 1500 580 1500 {}
N 580 1360 540 1360 {}
C {lab_pin.sym} 540 1360 0 0 {name=l23 lab=VG}
N 620 1390 620 1430 {}
N 620 1430 620 1470 {}
N 620 1430 1120 1430 {}
N 620 1500 700 1500 {}
C {lab_pin.sym} 700 1500 0 1 {name=l24 lab=VDD}
N 620 1530 620 1570 {}
N 620 1570 1320 1570 {}
N 1320 -160 1320 210 {}
N 1320 210 1320 550 {}
N 1320 550 1320 890 {}
N 1320 890 1320 1230 {}
N 1320 1230 1320 1570 {}
