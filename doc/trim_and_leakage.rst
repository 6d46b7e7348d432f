Trim bank and leakage compensation
==================================

Trim bank
---------

kumra_trim copies the core mirror current onto IOUT, the input of the output
mirror. Every unit is a separate sky130_fd_pr__pfet_01v8 instance of W = 1 um,
L = 4 um, nf = 1, with its source and n-well on VDD and its gate on VG. It is
the same unit as the core mirror, where 48 units carry a core branch of about
100 nA at the typical corner (about 2.1 nA each).

A base segment of 33 units drives IOUT directly and is always on. Five binary
segments of 1, 2, 4, 8 and 16 units drive the internal nodes SEG0 to SEG4, and
each segment reaches IOUT through a PMOS switch in its drain. TRIM4 is the MSB.
Code 16 (TRIM4 high, all other bits low) gives 49 units and is the untrimmed
default. The MSB segment is the single array instance MU4[15:0]. Four more
units (MD[3:0]) have drain and source on VDD. They are the dummy pairs that
keep the unit array full and carry no current.

A bit that is high turns its segment on. Each bit drives a static CMOS
inverter, and the inverter output drives the switch gate. The trim pins are
CMOS levels and must be driven at all times, because a floating pin leaves
the switch gate undefined.

With a bit low, the switch gate is at VDD. The segment node then rises until
the segment units supply only what leaks through the off switch, so the
switch sits at VSG = 0 (slightly negative) and the segment units carry almost
no current. With a bit high, the switch gate is at VSS and the segment node
settles one switch VSG above VSS, about 0.75 to 1.05 V, as long as IOUT is
lower than that.

Trim range
~~~~~~~~~~

With B base units a part can be trimmed with one LSB to spare at each end
when its code-16 current lies between 100 (B + 16) / (B + 30) nA and
100 (B + 16) / (B + 1) nA. With B = 33 that is 77.8 to 144.1 nA, a ratio of
1.85. The resistor crossings set the span that the range must cover. At
27 C and 1.8 V the code-16 current falls to about 0.85 of its typical value
with ff transistors and high resistors and rises to about 1.21 with ss
transistors and low resistors, and mismatch adds a sigma of about 3.5 %. The
OTA offset is most of that sigma.

The code-16 current is set by the ratio of 49 trim units to the 48 units of a
core branch, so it sits 2 % above the branch current (103.6 nA at the
typical corner). Code 16 lies half an LSB above the middle of the range, and
the spread in LSB is wider at the low-current end, so a code-16 current a
little above 100 nA centres the two crossings. Both keep more than 1 LSB at
3 sigma (Results).

The base segment also sets the stop of the output mirror's gate-line
precharge, which must lie below the final line level at code 0. The stop
sits at 30 to 31 units of line current, so the code-0 current of 33 units keeps
the stop 6.1 % below the final level at ff with high resistors and 10.7 % at
the typical corner. More base units would raise that margin and narrow the
range.

Ports
~~~~~

========  =========  ==================================================
Port      Direction  Function
========  =========  ==================================================
VDD       supply     units, switch n-wells, inverters
VSS       supply     inverters
VG        input      gate of the core mirror
TRIM0     input      bit 0, LSB, 1 unit
TRIM1     input      bit 1, 2 units
TRIM2     input      bit 2, 4 units
TRIM3     input      bit 3, 8 units
TRIM4     input      bit 4, MSB, 16 units
IOUT      output     trim current into the output mirror input
SEG0-4    inout      segment nodes, for the switch replicas in kumra_leak
========  =========  ==================================================

Devices
~~~~~~~

=================  ==========  ==========  =====  =============================
Instance           Device      W/L (um)    Count  Reason for the size
=================  ==========  ==========  =====  =============================
MB[32:0]           pfet_01v8   1 / 4       33     core mirror unit
MU0 to MU4[15:0]   pfet_01v8   1 / 4       31     core mirror unit
MD[3:0]            pfet_01v8   1 / 4       4      dummies of the unit array
MS0 to MS4         pfet_01v8   0.42 / 0.5  5      smallest p+ drain on IOUT
MIP0 to MIP4       pfet_01v8   0.42 / 0.5  5      minimum inverter
MIN0 to MIN4       nfet_01v8   0.42 / 0.5  5      minimum inverter
=================  ==========  ==========  =====  =============================

The switches are kept at minimum width because their drains are the only
trim junctions on IOUT apart from the base segment. L = 0.5 um is used for
the switches and inverters because the W = 0.42 um bins at L = 1 um print
model-card warnings (A2 clamped) at the slow corner, while L = 0.5 um prints
none at any corner. A one-finger device has one drain diffusion. A shared
drain between neighbouring switches can halve the drain perimeter on IOUT in
the layout.

Leakage of the bank
~~~~~~~~~~~~~~~~~~~

At the fast corner (1.98 V, 125 C) the model gives about 5 pA per um of p+
drain perimeter at a reverse bias of 1.3 V, nearly independent of the bias.
The subthreshold current of an off switch at VSG = 0 is below 1 pA, so the
leakage of an off segment into IOUT is set by the switch drain junction. With
all bits off, the bank puts 47 pA more into IOUT than the units' share, which
is 0.05 % of 100 nA and well inside the 0.5 % budget before compensation.

The units' share is measured with a separate copy of the base units in the
testbench, on the same VG, with its drains on their own 0.7 V source. The
unit drain junctions are part of the unit current, so they cancel in this
difference. The ideal share of the base units in the reference is not used,
because channel-length modulation makes a unit at 0.7 V carry 1 % to 2 % more
than a unit in the diode-connected reference, which would hide the leakage.

Leakage compensation
--------------------

kumra_leak contains a cut-off replica of every trim switch and of the
start-up device. Each replica has the geometry and orientation of its
original and is placed beside it.

The switch replicas MR0 to MR4 have their source on SEGk, their gate on VDD
and their drain on a common collector node. While bit k is low, SEGk sits near
VDD and the replica leaks like the off switch. While bit k is high, SEGk and the
collector both sit about 1 V below VDD, so the replica is cut off with VSG
near -1 V. The drain junction of each replica leaks into the collector at
any code, which matches the switch drain junction on IOUT, also present at
any code.

The collector feeds a cascoded NMOS mirror (MNC1, MNB1 into MNC2, MNB2) whose
output sinks the collected current from IOUT. The stacked diodes hold the
collector at two NMOS VGS at picoampere level (0.29 V at the fast corner,
0.67 V at tt and -20 C), which is close enough to IOUT because the junction
leakage saturates at a few Vt of reverse bias. The cascode keeps MNB2 at the drain
voltage of MNB1. All four devices have the same size, so the n+ drain
junction of MNC2 on IOUT, which removes current from IOUT, balances the one of
MNC1, which removes current from the collector.

The start-up replica MRX (W = 0.42 um, L = 8 um like MSU, gate and source on VDD) drains
into a second collector with the same cascoded mirror (MNXC1, MNXB1, MNXC2,
MNXB2), whose output sinks from VX. VX sits at one NMOS VGS at about 20 nA
(0.25 to 0.45 V). At the fast corner this collector sits at only 0.08 V and
MNXC2 keeps 0.23 V across it at VX = 0.25 V.

At the fast corner the n+ junctions on the internal nodes (STACK, SINK,
STACKX, SINKX) take about 13 pA per node, as much as the start-up replica
delivers. The mirrors stay accurate only because the input and output
stacks carry the same junctions, so the two stacks of each mirror must be
drawn alike, including the shared diffusion between the cascode and the
lower device.

The NMOS mirror devices are W = 0.42 um, L = 8 um. The long channel raises
the diode voltage at picoampere currents and lowers the drain-voltage
dependence of the mirror. An NMOS of L = 20 um fails the model
checks at the slow corner (negative Pclm), and L = 8 um passes at every
corner.

Leakage replicas in the macro
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The replicas bench of ``make curves`` trims the macro with its drawn leaves
extracted at the fast corner and sweeps it hot twice: as built, and with
kumra_leak left out of a copy of kumra_bias. Both trim to code 9. The
largest change of any output from its 27 C, 1.8 V value is

=====  =============  ================
Temp   With replicas  Without replicas
=====  =============  ================
125 C  +1.19 %        +1.23 %
150 C  +2.29 %        +2.49 %
=====  =============  ================

(run of 2026-12-24 on the circuit of 2919f1c). The replicas move the
trimmed drift by 0.04 % at 125 C and 0.20 % at 150 C; the larger leakage of
the switched-on units and of the mirror's drains is not compensated.

Ports
~~~~~

========  =========  ==================================================
Port      Direction  Function
========  =========  ==================================================
VDD       supply     replica sources and n-wells
VSS       supply     mirrors
VX        inout      compensated node of the start-up device
IOUT      inout      compensated node of the trim switches
SEG0-4    input      segment nodes of kumra_trim
========  =========  ==================================================

Devices
~~~~~~~

=======================  ==========  ==========  =====  ===========================
Instance                 Device      W/L (um)    Count  Reason for the size
=======================  ==========  ==========  =====  ===========================
MR0 to MR4               pfet_01v8   0.42 / 0.5  5      same as the trim switches
MRX                      pfet_01v8   0.42 / 8    1      same as the start-up device
MNC1, MNB1, MNC2, MNB2   nfet_01v8   0.42 / 8    4      IOUT mirror
MNXC1, MNXB1, MNXC2,     nfet_01v8   0.42 / 8    4      VX mirror
MNXB2
=======================  ==========  ==========  =====  ===========================

Testbench
---------

The trim currents below come from the whole macro, with the drawn leaves
extracted, in signoff sim runs of the codes and trim benches at 27 C and
1.8 V. The codes bench reads OUT0 at every code without mismatch. The trim
bench runs the production procedure on 30 mismatch samples a corner and
reads codes 0 and 31 for the range. The private corner ss_res_low (ss, low
resistors and capacitors) is the far end of the range from fast_res_high.

The leakage figures come from a block testbench on the schematic netlists,
outside CI, run with the earlier bank of 38 base units. It drives VG from a
diode-connected bank of core units fed with 100 nA from an ideal current
source, which stands in for the core. IOUT is held by a voltage source
(0.7 V unless stated), each trim pin is driven from a source at VSS or VDD
through 1 kOhm, and the start-up device is a sky130_fd_pr__pfet_01v8 with
gate and source on VDD and its drain on VX, which is held by a voltage
source. That testbench used the first start-up geometry, W = 1 um,
L = 2 um, for the device and MRX, so its VX figures are for that geometry
and were not run again with the drawn 0.42 / 8 pair, whose drain junction
is smaller. The switches, inverters and switch replicas are the same in the
present bank, and the bank leakage is set by the switch drains, so the IOUT
figures still apply. In the macro IOUT sits at the output mirror's
gate line, 0.33 to 0.50 V over the corners (see Output mirror, Operating
point).

Results
-------

OUT0 at 27 C and 1.8 V, no mismatch, from the codes bench.

=============  ========  ========  ========  ========  ========  ===========
Corner         Code 0    Code 8    Code 16   Code 24   Code 31   LSB
=============  ========  ========  ========  ========  ========  ===========
tt             70.24 nA  86.93 nA  103.58    120.28    134.92    2.084 nA
slow           63.80     78.96     94.09     109.26    122.56    1.894
fast           79.61     98.53     117.41    136.33    152.94    2.363
skew           82.43     102.08    121.70    141.36    158.61    2.455
fast_res_high  59.80     74.00     88.18     102.39    114.86    1.774
ss_res_low     84.95     105.15    125.30    145.50    163.22    2.522
=============  ========  ========  ========  ========  ========  ===========

The LSB is (I24 - I8) / 16, as the trim procedure takes it. The resistor
crossings put code 16 at 0.851 (fast_res_high) and 1.210 (ss_res_low) of its
typical value.

Trim range and accuracy over 30 mismatch samples a corner, from the trim
bench. The margins are in LSB, each part in its own LSB.

=============  ==============  ==============  =======  =================
Corner         Code 0 to       100 nA to       Code     Trimmed outputs
               100 nA          code 31
=============  ==============  ==============  =======  =================
tt             10.90 to 17.31  13.78 to 20.26  11..17   98.79 to 101.43 nA
slow           15.44 to 22.44  8.64 to 15.72   15..22   98.41 to 101.29 nA
fast           5.59 to 11.33   19.76 to 25.57  5..11    98.25 to 101.48 nA
skew           4.24 to 9.76    21.33 to 26.92  4..9     97.47 to 101.51 nA
fast_res_high  18.78 to 26.13  4.96 to 12.38   19..26   98.87 to 101.13 nA
ss_res_low     3.08 to 8.55    22.53 to 28.07  3..8     97.90 to 101.56 nA
=============  ==============  ==============  =======  =================

At the two crossings the narrow margin has a mean of 8.70 LSB and a sigma of
1.88 LSB (fast_res_high, 100 nA to code 31) and a mean of 5.76 LSB and a
sigma of 1.40 LSB (ss_res_low, code 0 to 100 nA). At 3 sigma that leaves
3.05 and 1.57 LSB. Two other points were run with two draws of 30 samples
at each crossing. With 34 base units on core branches of 50 units (code 16
at 101.5 nA) the schematic netlists left 1.04 LSB at 3 sigma at
fast_res_high. With 35 base units on branches of 50 units the extracted
leaves left 0.54 and 0.50 LSB, and one sample kept only 0.85 LSB at
fast_res_high.

The gate-line precharge of the output mirror was checked at code 0 by
drawing a staircase of 1 nA steps out of the gate line and finding where
OUT0 stops following it by more than 1 %. Its stop lies 10.7 % below the
final line current at the typical corner and 6.1 % below at fast_res_high.
Over 30 mismatch samples at fast_res_high the mean is 6.5 % (sigma 1.8 %),
and in one sample the stop lies within the first step, less than 1.6 %
below the final current.

Leakage, from the block testbench on the schematic. Slow is ss, 1.62 V,
-20 C. Fast is ff, 1.98 V, 125 C. "Leak" says whether kumra_leak is
connected.

=============================================  =======  ====  ===========================
Figure                                         Corner   Leak  Value
=============================================  =======  ====  ===========================
SEG4 at code 16, IOUT at 1.0 V                 slow     yes   1.047 V
Bank leakage into IOUT, all bits off           fast     no    46.6 pA (0.047 %)
Bank leakage into IOUT, all bits off           fast     yes   -4.5 pA
Start-up device leakage into VX, VX at 0.25 V  fast     no    13.5 pA
Start-up device leakage into VX, VX at 0.25 V  fast     yes   -2.3 pA
Start-up device leakage into VX, VX at 0.45 V  fast     yes   -3.0 pA
kumra_leak current from VDD, codes 0 to 31     typical  yes   8 to 12 pA
kumra_leak current into VSS                    typical  yes   16 pA
=============================================  =======  ====  ===========================

The compensated leakage is slightly negative. The mirrors copy within
0.1 %, but the collector sits about 0.4 V below IOUT at the fast corner, so
the replica drain junctions see a larger reverse bias than the switch drains.
While a bit is on, the source junction of its replica leaks into the segment
node and reaches IOUT through the on switch, about 9 pA per segment at the
fast corner. The net current taken out of IOUT by kumra_leak therefore falls
from 51 pA at code 0 to 4 pA at code 31. At 27 C every junction shows about
1 pA, which is the simulator's gmin (1 pS) rather than device leakage.

At ss the first start-up geometry (W = 1 um, L = 2 um) printed a model-card
warning (Eta0 negative). The drawn MSU and MRX are 0.42 / 8.

An MSB segment of 8 units would put code 16 at 41 units, 84 % of its value.
