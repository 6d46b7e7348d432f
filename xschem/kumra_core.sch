v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unit of every VG copy, W/L 1/4, one bin at every corner} 100 -320 0 0 0.2 0.2 {}
T {48 units, 100 nA a branch} 100 -300 0 0 0.2 0.2 {}
T {32 units, 67 nA of level shift} 880 -300 0 0 0.2 0.2 {}
T {lvt, W/L 94 at 67 nA, near the OTA load's density,
so VX sits at one load VGS} 1020 60 0 0 0.2 0.2 {}
T {1:8, Q2 as separate devices to match
the common-centroid array} 140 300 0 0 0.2 0.2 {}
T {8 x 112.5 um, about 0.9 MOhm,
sets the PTAT part} 200 20 0 0 0.2 0.2 {}
T {134 x 112.5 um each, about 14.7 MOhm,
R2/R1 near 16.7 for zero first-order tc} 480 300 0 0 0.2 0.2 {}
T {22 x 22 um, about 1 pF: VA's own ripple stays near
VE's at 1 MHz, and the VA pole adds phase} -320 300 0 0 0.2 0.2 {}
T {10 x 10 um, about 0.2 pF: VE takes as
much supply ripple as VA, so Q1 and
Q2 rectify alike} 770 160 0 0 0.2 0.2 {}
N -330 -260 180 -260 {}
N -330 -40 -200 -40 {}
N -330 280 -200 280 {}
N -200 -40 -200 -10 {}
N -200 -40 180 -40 {}
N -200 50 -200 280 {}
N -200 280 -80 280 {}
N -80 40 -80 280 {}
N -80 40 -60 40 {}
N -80 280 140 280 {}
N -40 -10 -40 10 {}
N -40 70 -40 90 {}
N 140 180 140 280 {}
N 140 280 180 280 {}
N 180 -260 180 -190 {}
N 180 -260 400 -260 {}
N 180 -190 180 -160 {}
N 180 -130 180 -40 {}
N 180 -40 180 150 {}
N 180 210 180 280 {}
N 180 280 360 280 {}
N 220 -160 290 -160 {}
N 290 -160 290 -100 {}
N 290 -160 360 -160 {}
N 290 -100 920 -100 {}
N 360 180 360 280 {}
N 360 280 400 280 {}
N 400 -260 400 -190 {}
N 400 -260 960 -260 {}
N 400 -190 400 -160 {}
N 400 -130 400 -40 {}
N 400 -40 460 -40 {}
N 400 -10 400 10 {}
N 400 70 400 90 {}
N 400 120 400 150 {}
N 400 120 660 120 {}
N 400 210 400 280 {}
N 400 280 960 280 {}
N 600 -10 600 10 {}
N 600 70 600 90 {}
N 660 120 660 160 {}
N 660 120 760 120 {}
N 660 220 660 240 {}
N 920 -160 920 -100 {}
N 920 -100 960 -100 {}
N 960 -260 960 -190 {}
N 960 -190 960 -160 {}
N 960 -130 960 -100 {}
N 960 -100 960 10 {}
N 960 -100 1160 -100 {}
N 960 40 960 70 {}
N 960 70 960 280 {}
N 1000 40 1160 40 {}
C {iopin.sym} -330 -260 0 1 {name=p1 lab=VDD}
C {iopin.sym} -330 280 0 1 {name=p2 lab=VSS}
C {iopin.sym} 1160 40 0 0 {name=p3 lab=VX}
C {iopin.sym} 1160 -100 0 0 {name=p4 lab=VG}
C {iopin.sym} -330 -40 0 1 {name=p5 lab=VA}
C {iopin.sym} 460 -40 0 0 {name=p6 lab=VB}
C {iopin.sym} 760 120 0 0 {name=p7 lab=VE}
C {sky130_fd_pr/pfet_01v8.sym} 200 -160 0 1 {name=MP1[47:0] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 380 -160 0 0 {name=MP2[47:0] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 940 -160 0 0 {name=MPD[31:0] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 40 0 1 {name=MNLS L=1.15 W=108 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 160 180 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 380 180 0 0 {name=Q2[7:0] model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 40 0 0 {name=R1[7:0] L=112.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -10 0 1 {name=l23 lab=VB,r1[6:0]}
C {lab_pin.sym} 400 90 0 1 {name=l24 lab=r1[6:0],VE}
C {lab_pin.sym} 380 40 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -40 40 0 0 {name=R2A[133:0] L=112.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -40 -10 0 1 {name=l26 lab=VA,r2a[132:0]}
C {lab_pin.sym} -40 90 0 1 {name=l27 lab=r2a[132:0],VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 40 0 0 {name=R2B[133:0] L=112.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -10 0 1 {name=l29 lab=VB,r2b[132:0]}
C {lab_pin.sym} 600 90 0 1 {name=l30 lab=r2b[132:0],VSS}
C {lab_pin.sym} 580 40 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 20 0 0 {name=CVA W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 190 0 0 {name=CVE W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 660 240 0 1 {name=l35 lab=VDD}
