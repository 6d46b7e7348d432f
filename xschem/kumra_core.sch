v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unit of every VG copy, W/L 1/4, one bin at every corner} 100 -120 0 0 0.2 0.2 {}
T {54 units, 100 nA a branch} 100 -100 0 0 0.2 0.2 {}
T {32 units, 60 nA of level shift} 460 -100 0 0 0.2 0.2 {}
T {lvt, W/L 94 at 60 nA, near the OTA load's density, so VX sits at one load VGS} 460 140 0 0 0.2 0.2 {}
T {1:8, Q2 as separate devices to match the common-centroid array} 100 300 0 0 0.2 0.2 {}
T {8 x 112.5 um, about 0.9 MOhm, sets the PTAT part} 460 300 0 0 0.2 0.2 {}
T {134 x 112.5 um each, about 14.7 MOhm, R2/R1 near 16.7 for zero first-order tc} 460 520 0 0 0.2 0.2 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=VX}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=VG}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=VA}
C {iopin.sym} -200 -50 0 0 {name=p6 lab=VB}
C {iopin.sym} -200 -20 0 0 {name=p7 lab=VE}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MP1[53:0] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=VG}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=VA}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 280 0 0 0 {name=MP2[53:0] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 260 0 0 0 {name=l6 lab=VG}
C {lab_pin.sym} 300 30 0 1 {name=l7 lab=VB}
C {lab_pin.sym} 300 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 460 0 0 0 {name=MPD[31:0] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 440 0 0 0 {name=l10 lab=VG}
C {lab_pin.sym} 480 30 0 1 {name=l11 lab=VG}
C {lab_pin.sym} 480 0 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 100 0 0 {name=MNLS L=1.15 W=108 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 70 0 1 {name=l13 lab=VG}
C {lab_pin.sym} 440 100 0 0 {name=l14 lab=VX}
C {lab_pin.sym} 480 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 480 100 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 100 240 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 120 210 0 1 {name=l17 lab=VA}
C {lab_pin.sym} 80 240 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 120 270 0 1 {name=l19 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 280 240 0 0 {name=Q2[7:0] model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 300 210 0 1 {name=l20 lab=VE}
C {lab_pin.sym} 260 240 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 300 270 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 240 0 0 {name=R1[7:0] L=112.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 460 210 0 1 {name=l23 lab=VB,r1[6:0]}
C {lab_pin.sym} 460 270 0 1 {name=l24 lab=r1[6:0],VE}
C {lab_pin.sym} 440 240 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 460 0 0 {name=R2A[133:0] L=112.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 460 430 0 1 {name=l26 lab=VA,r2a[132:0]}
C {lab_pin.sym} 460 490 0 1 {name=l27 lab=r2a[132:0],VSS}
C {lab_pin.sym} 440 460 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 460 0 0 {name=R2B[133:0] L=112.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 640 430 0 1 {name=l29 lab=VB,r2b[132:0]}
C {lab_pin.sym} 640 490 0 1 {name=l30 lab=r2b[132:0],VSS}
C {lab_pin.sym} 620 460 0 0 {name=l31 lab=VSS}
T {22 x 22 um, about 1 pF: VA's own ripple stays near VE's at 1 MHz, and the VA pole adds phase} 100 700 0 0 0.2 0.2 {}
T {10 x 10 um, about 0.2 pF: VE takes as much supply ripple as VA, so Q1 and Q2 rectify alike} 460 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 640 0 0 {name=CVA W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 100 610 0 1 {name=l32 lab=VA}
C {lab_pin.sym} 100 670 0 1 {name=l33 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 640 0 0 {name=CVE W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 460 610 0 1 {name=l34 lab=VE}
C {lab_pin.sym} 460 670 0 1 {name=l35 lab=VDD}
