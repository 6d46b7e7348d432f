Bias generator
==============

kumra_bias holds the bandgap core, its OTA, the start-up, the leakage
replicas and the trim bank. This page covers the first three. The trim bank
and the replicas are described in Trim bank and leakage compensation.

Core
----

kumra_core is a current-mode (Banba) bandgap. Two branches of 54 PMOS units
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
MNLS runs at three times the OTA load current at three times its width, so VX
sits at one load VGS at every corner. MNLS inverts, so VA is the OTA's
non-inverting input.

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
core units (51 nA at the typical corner). The output drives VX, where eight
cap_mim_m3_1 units of 25 um x 25 um (about 10 pF in all) set the dominant
pole through RZ, six res_high_po_0p35 segments of L = 55 um (about
0.33 MOhm) in series.

The pair's drain voltage is the tightest figure of the block. The tail sits
one pair VSG above VA, and VA falls to about 0.40 V at 125 C, while the
pair's drains sit one load VGS above VSS. A wide pair in deep weak inversion
has a negative VSG when hot, so the pair is kept at W/L 286 and the load is
a low-threshold device at about 0.4 nA per square. MNLS in kumra_core runs
at nearly the same density (W/L 94 at 60 nA), so VX sits at one load VGS as
well and both pair devices see the same drain voltage.

The VG node carries the gates of about 250 units and has only the gm of
MPD to drive them, so its pole sits near 100 kHz, with the VA and VB poles
close by. RZ places a zero near the loop's 20 to 40 kHz crossover, which
returns the phase that those poles take.

The smaller pair also sets the block's supply rejection. The pair's gates
couple to its n-well, and so to VDD, and VA and VB are high-impedance nodes
at 1 MHz. With the first pair of 106 um2 a side, a third to a half of any
supply ripple appeared on VA and VB and was rectified by the bipolars. The
present pair couples about a third as much.

Start-up
--------

kumra_startup holds the start-up device MSU (sky130_fd_pr__pfet_01v8,
W = 1 um, L = 2 um), which pulls VX up while its gate SG is low. SG is held
low by a small MIM capacitor while the supply ramps, and by the off device
MPDN before the core conducts.

The release is decided by a comparator on the drop across R1. In operation
this drop is the PTAT voltage, 45 mV at -20 C to 71 mV at 125 C. In the
loop's dead zone the bipolars carry almost no current and the drop is near
zero, while VA and VB are equal to within an OTA offset. A 2:1 PMOS pair
(MPB[7:0] on VB, MPE[3:0] on VE, n-wells on their common source) steers
the tail of five core units. Its VB side is mirrored by MND and MNC into SG,
against three core units pulling SG up. The pair splits the tail equally
at a drop of n Vt ln 2, about 23 mV at 27 C. Below that, more than three
units are pulled from SG and the start-up device stays on. Above it the copy
wins and SG goes to within 30 to 40 mV of VDD, so the start-up device is off.

Because the trip voltage and the drop across R1 are both proportional to
absolute temperature, the release lies at a fixed share of the Q2 current
at every temperature, well past the dead zone. The comparator's tail follows
the core current, so it draws nothing when the core is off and 9 nA in
operation.

The start-up device does not sit at exactly VSG = 0. SG stays 30 to 40 mV
below VDD, where the copy units leave saturation. Its leakage into VX is
therefore a few times that of its replica in kumra_leak, which sits at
VSG = 0.

Operating point
~~~~~~~~~~~~~~~

Whole macro at code 16, from an operating point run on the schematic outside
CI.

====================  ============  ==============  ===============
Node                  tt, 27 C      ss, 1.62 V,     ff, 1.98 V,
                      1.8 V         -20 C           125 C
====================  ============  ==============  ===============
VA                    0.606 V       0.704 V         0.395 V
VB - VE (R1 drop)     55 mV         47 mV           76 mV
VX                    0.362 V       0.439 V         0.219 V
VG                    1.004 V       0.717 V         1.381 V
SG                    1.764 V       1.586 V         1.947 V
OTA tail              0.750 V       0.999 V         0.318 V
====================  ============  ==============  ===============

At the fast corner, 125 C, the OTA tail sits below VA and the pair keeps
only about 90 mV of drain voltage, so its loop gain falls to about 15 dB.
That is the largest source of the drift at the fast corner and is the first
item of the corner work.

Results
~~~~~~~

From ``signoff run signoff/kumra.toml`` on the schematic, 2026-12-23.

==================================================  ==========  =======================
Figure                                              Value       Where
==================================================  ==========  =======================
OTA loop phase margin, worst                        56.4 deg    fast, -20 C, code 0
start-up time, worst                                83 us       slow, 10 us ramp
final output current after start-up, 10 samples     86.2 nA     slow, 1 ms ramp
supply current, outputs excluded                    432 nA      tt
==================================================  ==========  =======================
