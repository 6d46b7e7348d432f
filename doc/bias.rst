Bias generator
==============

kumra_bias holds the bandgap core, its OTA, the start-up, the leakage
replicas and the trim bank. This page covers the first three. The trim bank
and the replicas are described in Trim bank and leakage compensation.

Core
----

kumra_core is a current-mode (Banba) bandgap. Two branches of 48 PMOS units
(MP1, MP2) on the gate line VG feed VA and VB. VA carries Q1, one
pnp_05v5_W3p40L3p40, and VB carries R1 in series with Q2, eight separate
instances of the same device. R2A and R2B take the CTAT part from VA and VB
to VSS. The OTA holds VA equal to VB, so the PTAT current is the base-emitter
difference (kT/q ln 8) over R1 and the CTAT current is VA over R2.

Every resistor is a chain of res_high_po_0p35 segments of L = 112.5 um,
about 113 kOhm each: 8 in R1 and 134 in each of R2A and R2B. R2/R1 is 16.75,
near the 16.7 that cancels the resistor's own +514 ppm/K.

The OTA cannot hold VG itself, because a PMOS-input five-transistor OTA
cannot drive its output above its tail. It drives VX instead, the gate of the
level shift MNLS, and MNLS sinks the current of the diode MPD, which sets VG.
MNLS runs at about 2.3 times the OTA load current at 2.4 times its width, so
VX sits at one load VGS at every corner. MNLS inverts, so VA is the OTA's
non-inverting input.

Two MIM capacitors set the core's supply rejection. Supply ripple reaches VA
through the OTA pair's gate-to-well capacitance and the coupling of the VA
track to VG in the mirror array, and Q1 and Q2 rectify whatever ripple their
emitters carry. CVA (22 x 22 um, about 1 pF) from VA to VSS lowers VA's
share, and CVE (10 x 10 um, about 0.2 pF) from VE to VDD gives VE the same
share, so the two base-emitter voltages shift alike and the PTAT voltage
does not. CVA also adds phase to the loop. Both lie over the resistor bank.

All PMOS devices that are ratioed to the core mirror are separate
sky130_fd_pr__pfet_01v8 units of W = 1 um, L = 4 um. Wider devices fall into
other model bins, which move the ratio by several percent and at L = 8 um
fail the model checks at some corners.

Ports
~~~~~

========  =========  ==================================================
Port      Direction  Function
========  =========  ==================================================
VDD       supply     mirror sources and n-wells
VSS       supply     bipolar collectors and bases, resistors, MNLS
VX        input      gate of MNLS, driven by the OTA
VG        output     core mirror gate line
VA        output     Q1 branch, OTA non-inverting input
VB        output     Q2 branch, OTA inverting input
VE        output     Q2 emitters, for the start-up's sense of the R1 drop
========  =========  ==================================================

VE is a port beyond the plan's list, because the start-up senses the drop
across R1.

OTA
---

kumra_ota is a five-transistor OTA. The pfet_01v8_lvt pair is W = 100 um,
L = 0.35 um in 20 fingers (35 um2 a side), with its n-well on VDD. The load
is nfet_01v8_lvt, W = 45 um, L = 1.15 um (W/L 39, 52 um2). The tail is 28
core units (58 nA at the typical corner). The output drives VX, where eight
cap_mim_m3_1 units of 25 um x 25 um (about 10 pF in all) set the dominant
pole through RZ, six res_high_po_0p35 segments of L = 55 um (about
0.33 MOhm) in series.

The pair's drain voltage is the tightest figure of the block. The tail sits
one pair VSG above VA, and VA falls to about 0.40 V at 125 C, while the
pair's drains sit one load VGS above VSS. A wide pair in deep weak inversion
has a negative VSG when hot, so the pair is kept at W/L 286 and the load is
a low-threshold device at about 0.4 nA per square. MNLS in kumra_core runs
at nearly the same density (W/L 94 at 67 nA), so VX sits at one load VGS as
well and both pair devices see the same drain voltage.

The VG node carries the gates of about 250 units and has only the gm of
MPD to drive them, so its pole sits near 100 kHz, with the VA and VB poles
close by. RZ places a zero near the loop's 20 to 40 kHz crossover, which
returns the phase that those poles take.

The smaller pair also sets the block's supply rejection. The pair's gates
couple to its n-well, and so to VDD, and VA and VB are high-impedance nodes
at 1 MHz. With the first pair of 106 um2 a side, a third to a half of any
supply ripple appeared on VA and VB and was rectified by the bipolars. The
present pair couples about a third as much, and CVA and CVE in the core
balance what remains.

Start-up
--------

kumra_startup holds the start-up device MSU (sky130_fd_pr__pfet_01v8,
W = 0.42 um, L = 8 um), which pulls VX up through RSU while its gate SG is
low. SG is the diode node of MSR, a device of MSU's size, whose current is
drawn through MI2N and RSG while QB is high, so MSU copies it. RSU
(41 res_high_po_0p35 segments, about 4.6 MOhm) holds the start-up current
to 0.20 to 0.39 uA into VX at 0.3 V over the five corners, -20 to 125 C and
1.62 to 1.98 V. A larger current overdrives a cold core at 1.98 V: the kick
through RZ pulls VG down, the OTA answers by driving VX far below its
operating point, and the core sags with the OTA's tail until the R1 drop
falls below the comparator's trip, which fires the start-up again. When QB
falls, 16 core units (MSP[15:0]) lift SG to VDD over a few microseconds, so
the OTA takes over while the start-up current fades. In operation SG sits
within a few tens of microvolts of VDD, and MSU is at VSG = 0 like its
replica MRX in kumra_leak.

The release is decided by a comparator on the drop across R1. In operation
this drop is the PTAT voltage, 45 mV at -20 C to 71 mV at 125 C. In the
loop's dead zone the bipolars carry almost no current and the drop is near
zero. A tail of 14 core units (MTS[13:0]) feeds a pair of core units,
fifteen on VB (MPB[14:0]) and five on VE (MPE[4:0]), with their n-wells on
the common source. Each side's current is mirrored by four NMOS units of
W = 1 um, L = 8 um. The VE-side share (MNE, MNF) sinks from the comparator
output QA, and the VB-side share (MNB, MNG) is turned up to VDD by eight
core units a side (MPG, MPO) and sources into QA. Five more core units
(MKE[4:0]) feed the VE side alone. QA rises while the VB side carries more,
which happens below a drop of about 20 mV at the slow corner and 24 to
30 mV at the others.

The comparator's currents follow the core current that it senses, so in the
dead zone they fall to about a nanoampere in all. QA is therefore kept
small: it carries no capacitor, and it is routed on metal3, tracks and
bus, where it couples least to the gates and tracks below it (about 35 fF
of wiring). A gain stage after it does the heavy work. QA drives MA
(nfet_01v8, W = 1 um, L = 1 um) against six core units (MPL[5:0]), and the
node between them, QN, drives MB (pfet_01v8, W = 1 um, L = 1 um), which
pulls QB to VDD. QB is emptied by ME (nfet_01v8, W = 8 um, L = 1 um, gate on
DE, 16 times the current of MNE) once the core runs and QA has fallen.
MPL, MB and ME draw no current in operation, because QA then sits near VSS
and QN at VDD.

MKE keeps QA low when the pair's tail is starved, as it is at the slow
corner with the supply below its range, so the comparator does not drift
towards a start during a shallow dip and fire the start-up on the return.
With five units it also charges DE, and with six units MPL charges QN, soon
after the core current returns, so ME clears QB and the start-up releases
before its pulse has driven the core far past its operating point. The
fifteen VB units restore part of the trip that MKE takes away.

Because the two shares are compared with each other, the tail and the core
current cancel, and the trip's spread comes from the pair, the three
mirrors and MKE. The table gives the trip over 30 mismatch samples, from the
startup_dead bench with the drawn leaves extracted (signoff sim, default
seed, 2026-12-24).

==============  ================  =======
Corner          Trip              Sigma
==============  ================  =======
slow            9.6 to 23.9 mV    3.73 mV
skew            19.1 to 32.3 mV   3.47 mV
fast_res_high   22.4 to 35.3 mV   3.37 mV
==============  ================  =======

The same bench takes the core current from 60 nA to 3 nA over 20 us and
times MSU to half on from the start of that fall. Without mismatch this
takes 22.8 us (tt), 25.4 us (slow), 23.5 us (fast), 25.5 us (skew) and
29.1 us (fast_res_high), and over the 30 samples 22.6 to 30.8 us at the
slow corner, 22.8 to 29.8 us at the skew corner and 26.8 to 33.1 us at
fast_res_high. In the dead zone MSU's VSG is at least 0.71 of VDD in every
sample.

QB is coupled to VDD by CQB (MIM, 8 x 8 um). A supply ramp from 0 V carries
QB up with it, and MB holds it there while QA is high, so the start-up is on
before any core current flows. After a deep dip CQB carries QB up on the
return while the core, and with it ME, is still starved, so the start-up
fires again with MSU fully on. A dip that leaves the core running is
decided by the comparator, as at power-up. A fast supply step leaves SG on
VDD through MSP, so MSU stays off.

The start-up cell draws 72 nA at the typical corner and 59 to 83 nA at the
other corners (func deck with the cell's supply metered, extracted leaves,
2026-12-24). Nothing but the comparator draws static current.

Operating point
~~~~~~~~~~~~~~~

Whole macro at code 16 with every leaf extracted, the last 10 us of a
150 us run from a 10 us supply ramp (signoff sim of the func deck with more
probes, 2026-12-23, at 8cd5d30).

====================  ========  ========  ========  ========  =============
Node                  tt        slow      fast      skew      fast_res_high
====================  ========  ========  ========  ========  =============
VA                    0.606 V   0.704 V   0.394 V   0.397 V   0.396 V
VA - VB               -0.64 mV  -0.26 mV  -2.85 mV  -3.49 mV  -3.26 mV
VB - VE (R1 drop)     55.3 mV   46.6 mV   75.3 mV   76.0 mV   75.8 mV
VX                    0.239 V   0.319 V   0.096 V   0.154 V   0.083 V
VG                    0.997 V   0.711 V   1.372 V   1.042 V   1.390 V
OTA tail              0.781 V   1.028 V   0.347 V   0.274 V   0.337 V
pair VSD, smallest    531 mV    703 mV    232 mV    106 mV    234 mV
SG                    1.800 V   1.620 V   1.980 V   1.620 V   1.980 V
====================  ========  ========  ========  ========  =============

At 125 C the loop gain falls to 18 to 21 dB, and VA - VB grows to about
3 mV at the three hot corners. The drift after trim still stays within the
specification's 5 % at every corner and supply (Kumra datasheet, Electrical
characteristics).

Results
~~~~~~~

The signed-off figures of the bias generator (phase margin, start-up time,
brown-out recovery, start-up drive in the dead zone, supply current) are in
the Kumra datasheet, Electrical characteristics, with the run that made
them.
