v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=VX}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=VG}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=VB}
C {iopin.sym} -200 -50 0 0 {name=p6 lab=VE}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MTS[7:0] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=VG}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=TS}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VDD}
T {tail, 8 core units, follows the core current} 180 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 200 0 0 {name=MPB[7:0] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l5 lab=TS}
C {lab_pin.sym} 80 200 0 0 {name=l6 lab=VB}
C {lab_pin.sym} 120 230 0 1 {name=l7 lab=DB}
C {lab_pin.sym} 120 200 0 1 {name=l8 lab=TS}
T {8:5 pair, the VB side carries more below about 25 mV of R1 drop} 180 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=MPE[4:0] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l9 lab=TS}
C {lab_pin.sym} 80 400 0 0 {name=l10 lab=VE}
C {lab_pin.sym} 120 430 0 1 {name=l11 lab=DE}
C {lab_pin.sym} 120 400 0 1 {name=l12 lab=TS}
T {core units, n-wells on TS} 180 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 600 0 0 {name=MNB[3:0] L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 570 0 1 {name=l13 lab=DB}
C {lab_pin.sym} 80 600 0 0 {name=l14 lab=DB}
C {lab_pin.sym} 120 630 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 120 600 0 1 {name=l16 lab=VSS}
T {4 units a side, 32 um2, keep the trip sigma near 4 mV} 180 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 800 0 0 {name=MNG[3:0] L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 770 0 1 {name=l17 lab=DG}
C {lab_pin.sym} 80 800 0 0 {name=l18 lab=DB}
C {lab_pin.sym} 120 830 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 120 800 0 1 {name=l20 lab=VSS}
T {VB-side share, turned up to VDD} 180 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MPG[7:0] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 680 0 0 0 {name=l22 lab=DG}
C {lab_pin.sym} 720 30 0 1 {name=l23 lab=DG}
C {lab_pin.sym} 720 0 0 1 {name=l24 lab=VDD}
T {8 core units a side} 780 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=MPO[7:0] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 680 200 0 0 {name=l26 lab=DG}
C {lab_pin.sym} 720 230 0 1 {name=l27 lab=QB}
C {lab_pin.sym} 720 200 0 1 {name=l28 lab=VDD}
T {VB-side share, sources into QB} 780 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 400 0 0 {name=CQB W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 370 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 700 430 0 1 {name=l30 lab=QB}
T {4 x 4 um: QB rides up to about 0.7 V with the supply, so a ramp from 0 or the return from a deep dip starts with MSU on} 780 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=MNE[3:0] L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l31 lab=DE}
C {lab_pin.sym} 680 600 0 0 {name=l32 lab=DE}
C {lab_pin.sym} 720 630 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 720 600 0 1 {name=l34 lab=VSS}
T {as MNB} 780 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=MNF[3:0] L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l35 lab=QB}
C {lab_pin.sym} 680 800 0 0 {name=l36 lab=DE}
C {lab_pin.sym} 720 830 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 720 800 0 1 {name=l38 lab=VSS}
T {VE-side share, sinks from QB} 780 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MKB[1:0] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1280 0 0 0 {name=l40 lab=VG}
C {lab_pin.sym} 1320 30 0 1 {name=l41 lab=DB}
C {lab_pin.sym} 1320 0 0 1 {name=l42 lab=VDD}
T {2 core units into each side keep the mirrors biased while the pair is steered hard} 1380 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=MKE[1:0] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1280 200 0 0 {name=l44 lab=VG}
C {lab_pin.sym} 1320 230 0 1 {name=l45 lab=DE}
C {lab_pin.sym} 1320 200 0 1 {name=l46 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MSP[15:0] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1880 0 0 0 {name=l48 lab=VG}
C {lab_pin.sym} 1920 30 0 1 {name=l49 lab=SG}
C {lab_pin.sym} 1920 0 0 1 {name=l50 lab=VDD}
T {16 core units lift SG once QB falls, and starve MSR while VG is overdriven} 1980 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 200 0 0 {name=MSR L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 170 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1880 200 0 0 {name=l52 lab=SG}
C {lab_pin.sym} 1920 230 0 1 {name=l53 lab=SG}
C {lab_pin.sym} 1920 200 0 1 {name=l54 lab=VDD}
T {diode, as MSU, so MSU copies its current} 1980 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 400 0 0 {name=MI2N L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 370 0 1 {name=l55 lab=SG}
C {lab_pin.sym} 1880 400 0 0 {name=l56 lab=QB}
C {lab_pin.sym} 1920 430 0 1 {name=l57 lab=RS}
C {lab_pin.sym} 1920 400 0 1 {name=l58 lab=VSS}
T {on while QB is high} 1980 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 600 0 0 {name=RSG[5:0] L=112.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 570 0 1 {name=l59 lab=RS,rsg[4:0]}
C {lab_pin.sym} 1900 630 0 1 {name=l60 lab=rsg[4:0],VSS}
C {lab_pin.sym} 1880 600 0 0 {name=l61 lab=VSS}
T {6 segments, about 0.7 MOhm, set the diode current} 1980 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MSU L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 2480 0 0 0 {name=l63 lab=SG}
C {lab_pin.sym} 2520 30 0 1 {name=l64 lab=SU}
C {lab_pin.sym} 2520 0 0 1 {name=l65 lab=VDD}
T {pulls VX up while SG is low, long so its VSG stays above VDD/2, replica MRX in kumra_leak} 2580 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 400 0 0 {name=RSU[26:0] L=112.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2500 370 0 1 {name=l66 lab=SU,rsu[25:0]}
C {lab_pin.sym} 2500 430 0 1 {name=l67 lab=rsu[25:0],VX}
C {lab_pin.sym} 2480 400 0 0 {name=l68 lab=VSS}
T {27 segments, about 3 MOhm, hold the start-up current between 0.3 and 0.55 uA at every corner} 2580 390 0 0 0.2 0.2 {}
