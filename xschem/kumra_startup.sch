v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 -600 0 1 {name=p1 lab=VDD}
C {iopin.sym} -100 280 0 1 {name=p2 lab=VSS}
C {iopin.sym} 3120 -200 0 0 {name=p3 lab=VX}
C {iopin.sym} -100 -560 0 1 {name=p4 lab=VG}
C {iopin.sym} -100 -260 0 1 {name=p5 lab=VB}
C {iopin.sym} -100 -80 0 1 {name=p6 lab=VE}
N -100 -600 3020 -600 {}
N -100 280 3020 280 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -480 0 0 {name=MTS[13:0] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 580 -510 580 -600 {}
N 580 -480 580 -510 {}
T {tail, 14 core units,
follows the core current} 610 -530 0 0 0.2 0.2 {}
N -100 -560 1060 -560 {}
N 520 -560 520 -480 {}
N 520 -480 540 -480 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -260 0 0 {name=MPB[14:0] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 -260 0 0 {name=MPE[4:0] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 440 -260 440 -290 {}
N 440 -290 440 -360 {}
N 440 -360 820 -360 {}
N 820 -360 820 -290 {}
N 820 -260 820 -290 {}
N 580 -450 580 -360 {}
C {lab_wire.sym} 500 -360 0 0 {name=l1 lab=TS}
N -100 -260 400 -260 {}
N -100 -80 740 -80 {}
N 740 -80 740 -260 {}
N 740 -260 780 -260 {}
T {15:5 pair, the VB side
carries more below about
20 to 30 mV of R1 drop} 250 -340 0 0 0.2 0.2 {}
T {core units,
n-wells on TS} 860 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -480 0 0 {name=MKE[4:0] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1020 -510 1020 -600 {}
N 1020 -480 1020 -510 {}
N 960 -560 960 -480 {}
N 960 -480 980 -480 {}
N 1020 -450 1020 -140 {}
N 1020 -140 820 -140 {}
T {5 core units into DE hold QA low
while the tail is starved, and
charge DE so ME clears QB soon
after the core runs} 620 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 160 0 1 {name=MNB[3:0] L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 440 190 440 280 {}
N 440 160 440 190 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=MNG[3:0] L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 620 190 620 280 {}
N 620 160 620 190 {}
N 440 -230 440 130 {}
C {lab_wire.sym} 440 -20 1 0 {name=l2 lab=DB}
N 480 160 580 160 {}
N 530 160 530 80 {}
N 530 80 440 80 {}
T {4 units a side, 32 um2,
keep the trip sigma
near 3 mV} 250 200 0 0 0.2 0.2 {}
T {VB-side share,
turned up to VDD} 650 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 160 0 1 {name=MNE[3:0] L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 820 190 820 280 {}
N 820 160 820 190 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 160 0 0 {name=MNF[3:0] L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1340 190 1340 280 {}
N 1340 160 1340 190 {}
N 820 -230 820 130 {}
C {lab_wire.sym} 820 -20 1 0 {name=l3 lab=DE}
N 860 160 1300 160 {}
N 890 160 890 80 {}
N 890 80 820 80 {}
T {as MNB} 880 200 0 0 0.2 0.2 {}
T {VE-side share,
sinks from QA} 1370 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -480 0 1 {name=MPG[7:0] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1180 -510 1180 -600 {}
N 1180 -480 1180 -510 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -480 0 0 {name=MPO[7:0] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1340 -510 1340 -600 {}
N 1340 -480 1340 -510 {}
N 620 130 620 40 {}
N 620 40 1180 40 {}
N 1180 40 1180 -450 {}
C {lab_wire.sym} 1100 40 0 0 {name=l4 lab=DG}
N 1220 -480 1300 -480 {}
N 1260 -480 1260 -400 {}
N 1260 -400 1180 -400 {}
T {8 core units
a side} 1080 -420 0 0 0.2 0.2 {}
T {VB-side share,
sources into QA} 1370 -420 0 0 0.2 0.2 {}
N 1340 -450 1340 130 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -260 0 0 {name=CQB W=8 L=8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 2200 -290 2200 -600 {}
N 2200 -230 2200 -100 {}
N 1340 -100 1480 -100 {}
C {lab_wire.sym} 1420 -100 0 0 {name=l5 lab=QA}
T {8 x 8 um: carries QB
up with the supply, so a
ramp from 0 or the return
from a deep dip starts
with MSU fully on} 2260 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -480 0 0 {name=MSP[15:0] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2420 -510 2420 -600 {}
N 2420 -480 2420 -510 {}
C {lab_pin.sym} 2380 -480 0 0 {name=l6 lab=VG}
T {16 core units lift SG
once QB falls, and starve
MSR while VG is overdriven} 2450 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2660 -480 0 0 {name=MSR L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2680 -510 2680 -600 {}
N 2680 -480 2680 -510 {}
N 2640 -480 2620 -480 {}
N 2620 -480 2620 -400 {}
N 2620 -400 2680 -400 {}
T {diode, as MSU,
so MSU copies
its current} 2710 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -100 0 0 {name=MI2N L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2420 -450 2420 -130 {}
N 2680 -450 2680 -360 {}
N 2420 -360 2840 -360 {}
N 2840 -360 2840 -480 {}
N 2840 -480 2880 -480 {}
C {lab_wire.sym} 2520 -360 0 0 {name=l7 lab=SG}
N 2420 -100 2520 -100 {}
C {lab_pin.sym} 2520 -100 0 1 {name=l8 lab=VSS}
T {on while QB is high} 2450 -50 0 0 0.2 0.2 {}
N 2420 -70 2420 -10 {}
C {lab_wire.sym} 2420 -20 1 0 {name=l9 lab=RS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2420 60 0 0 {name=RSG[5:0] L=112.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2420 30 0 0 {name=l10 lab=RS,rsg[4:0]}
C {lab_pin.sym} 2420 90 0 0 {name=l11 lab=rsg[4:0],VSS}
N 2400 60 2300 60 {}
N 2300 60 2300 280 {}
T {6 segments, about 0.7 MOhm,
set the diode current} 2450 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -480 0 0 {name=MSU L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2920 -510 2920 -600 {}
N 2920 -480 2920 -510 {}
N 2920 -450 2920 -300 {}
C {lab_wire.sym} 2920 -330 1 0 {name=l12 lab=SU}
T {pulls VX up while SG is low,
long so its VSG stays
above VDD/2, replica MRX
in kumra_leak} 2950 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2920 -230 0 0 {name=RSU[40:0] L=112.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2920 -260 0 0 {name=l13 lab=SU,rsu[39:0]}
C {lab_pin.sym} 2920 -200 0 0 {name=l14 lab=rsu[39:0],VX}
N 2900 -230 2800 -230 {}
N 2800 -230 2800 280 {}
T {41 segments, about 4.6 MOhm, hold
the start-up current to 0.2 to 0.4 uA,
so a cold core at 1.98 V is not
driven far past its operating point} 2950 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -480 0 0 {name=MPL[5:0] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1520 -510 1520 -600 {}
N 1520 -480 1520 -510 {}
C {lab_pin.sym} 1480 -480 0 0 {name=l15 lab=VG}
N 1520 -450 1520 -130 {}
C {lab_wire.sym} 1600 -300 0 0 {name=l16 lab=QN}
T {6 core units: QN rises
soon after QA falls;
idle in operation} 1550 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -100 0 0 {name=MA L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1520 -70 1520 280 {}
N 1520 -100 1560 -100 {}
C {lab_pin.sym} 1560 -100 0 1 {name=l17 lab=VSS}
T {turns on a few hundred mV
up, leaks little hot
with QA at VSS} 1550 -40 0 0 0.2 0.2 {}
N 1520 -300 1680 -300 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 0 {name=MB L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1720 -330 1720 -600 {}
N 1720 -300 1720 -330 {}
N 1720 -270 1720 70 {}
T {charges CQB from VDD,
so the comparator
never has to} 1750 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=ME L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 100 0 0 {name=l18 lab=DE}
N 1720 130 1720 280 {}
N 1720 100 1760 100 {}
C {lab_pin.sym} 1760 100 0 1 {name=l19 lab=VSS}
T {16 times MNE: empties QB
within a few us once the core
runs, starved like the core
after a deep dip} 1750 150 0 0 0.2 0.2 {}
N 1720 -100 2380 -100 {}
C {lab_wire.sym} 2120 -100 0 0 {name=l20 lab=QB}
