Output mirror
=============

kumra_mirror copies the trim bank current on IIN to four sink outputs. Five
identical NMOS devices (the input MIN and the outputs MOUT[3:0]) share one
gate line and run in weak inversion. Each is W = 80 um, L = 20 um in four
fingers, about 1,600 um2, which gives an output-to-output sigma near 0.3 %
with the kit's nfet_01v8 mismatch coefficient. Every device has its own
cascode (MCIN and MCAS[3:0]), so the input and all four outputs see the same
drain voltage.

The input is a wide-swing cascode. The gate line is tied to IIN, the drain
of the input cascode, so the input device is diode-connected through its
cascode and the mirror drains sit below the gate line. There is no
gate-line driver and so no second feedback loop. The gate line is a single
node whose conductance is the gm of the input device. Its time constant,
taken from the last percent of a start-up transient, is 12.7 us at the slow
corner and 14.4 us at the fast corner, which puts the line's effective
capacitance near 38 pF.

The gate line is charged by the current that enters IIN. At 91 nA it would
take about 100 us to charge from 0 V at the slow corner, and the last 2 %
of any approach costs about four time constants on its own. The start-up's
overdrive of VG raises the trim bank current for a few microseconds, but
the charge it leaves on the line depends on the corner. Without a precharge
the line ended well short of its final level at -20 C and far above it at
125 C, so the line has a precharge of its own, described below.

The cascode gate line CASC is set by a bias leg of eight core mirror units
(MPB[7:0], the sky130_fd_pr__pfet_01v8 W = 1 um, L = 4 um unit on VG, about
2.08 nA each at the typical corner) into a stack of five long narrow NMOS devices (MCB[4:0]). The
stack runs at a much higher current density than the cascodes, so the mirror
drains sit near 0.13 V, enough to keep the mirror devices saturated while the
outputs hold down to 0.3 V. The cascodes are kept small (W = 4 um,
L = 1 um) because the bias leg charges their gates with under 15 nA at
start-up.

Gate line precharge
-------------------

Six core units (MPQ[5:0]) drive node PQ against MRQ, a copy of the input
device at the same L and 3/16 of its W/L whose gate is the gate line. While
the line is low, MRQ carries less than MPQ, and the excess flows from PQ
through the diode stack MDQ[3:0] into the line. MFQ, at about 150 times the
W/L of the stack, copies that excess into the line from VDD, so the
precharge tapers off as the line approaches the level where MRQ takes all of
MPQ's current. There PQ falls to a few millivolts and MFQ sits at a VGS of
about -0.3 V. MFL, a short PMOS with its gate on VSS, limits the precharge
to a few microamperes, because the reference follows VG and would otherwise
flood the line while the start-up overdrives the core.

From the device ratios, the precharge stops about 0.42 n Vt below the final
line level at code 16 and 0.69 n Vt below at code 31. At code 0 the trim
current is 33/49 of code 16 and the stop lies close under the final level.
It must stay below at every code and in every mismatch sample, because a
stop above the final level would hold the line there and add to every
output. A run that drew a staircase of 1 nA steps out of the gate line at
code 0 and found where OUT0 stops following it by more than 1 % put the stop
10.7 % below the final line current at the typical corner and 6.1 % below at
fast_res_high. Over 30 samples at fast_res_high the mean is 6.5 % and the
sigma 1.8 %, and in one sample the stop lies within the first step, less
than 1.6 % below (extracted leaves, 2026-12-23). Code 0 is the thinnest
margin of the cell. Five reference units instead of six would give about
20 %, at the cost of a longer final approach, which the start-up time at
fast_res_high cannot spare (Design failures, Start-up time at the hot
crossings), so the six units are kept. From the stop, the trim current
finishes the approach in about 3.5 time constants. The precharge draws the
six reference units (about 12.5 nA) in operation, through MRQ. The junction of
MFQ on IIN is the precharge's only leak into the line. MFQ has two fingers
with IIN on the shared diffusion, and at 125 C the outputs sit 0.05 % below
their value without the precharge.

Estimated wire loads are added in the level above (kumra.spice), not in this
cell.

Ports
-----

========  =========  ====================================================
Port      Direction  Function
========  =========  ====================================================
VDD       supply     bias leg units
VSS       supply     mirror sources and substrate
VG        input      gate of the core mirror, biases the cascode leg
IIN       input      trim bank current, about 100 nA (60 to 163 nA)
OUT0      output     sink, copy of IIN
OUT1      output     sink, copy of IIN
OUT2      output     sink, copy of IIN
OUT3      output     sink, copy of IIN
========  =========  ====================================================

Devices
-------

=============  ==================  ================  ==========================
Instance       Device              W / L / nf (um)   Role
=============  ==================  ================  ==========================
MIN            nfet_01v8           80 / 20 / 4       input mirror device
MOUT[3:0]      nfet_01v8           80 / 20 / 4       output mirror devices
MCIN           nfet_01v8           4 / 1 / 1         input cascode
MCAS[3:0]      nfet_01v8           4 / 1 / 1         output cascodes
MPB[7:0]       pfet_01v8           1 / 4 / 1         cascode bias leg units
MCB[4:0]       nfet_01v8           0.42 / 8 / 1      cascode bias stack
MPQ[5:0]       pfet_01v8           1 / 4 / 1         precharge reference units
MRQ            nfet_01v8           15 / 20 / 1       gate line replica
MDQ[3:0]       nfet_01v8           0.42 / 0.5 / 1    precharge diode stack
MFQ            nfet_01v8           16 / 0.5 / 2      precharge output
MFL            pfet_01v8           0.42 / 1 / 1      precharge current limit
=============  ==================  ================  ==========================

Operating point
---------------

Whole macro at code 16 with every leaf extracted and each output loaded by
its front-end device, the last 10 us of a 150 us run (signoff sim of the
func deck with more probes, 2026-12-23, at 8cd5d30).

=====================  ========  ========  ========  ========  =============
Node                   tt        slow      fast      skew      fast_res_high
=====================  ========  ========  ========  ========  =============
IIN and gate line      0.436 V   0.496 V   0.330 V   0.373 V   0.315 V
cascode gate (CASC)    0.661 V   0.709 V   0.599 V   0.679 V   0.573 V
input drain (NIN)      0.141 V   0.134 V   0.169 V   0.194 V   0.159 V
=====================  ========  ========  ========  ========  =============

The trim bank therefore works into about 0.3 to 0.5 V, well inside its
headroom at 1.62 V.

Layout
------

The cell is 127.2 um wide and 109.3 um high (13,903 um2). The mirror array
fills it above the VSS strap, and the five cascodes stand in a column at the
array's east end. A band under the VDD strap holds MRQ on the input's
column, with the precharge (MFL, MPQ[5:0], MFQ and MDQ[3:0]) to its west and
the cascode bias leg (MPB[7:0] and MCB[4:0]) to its east. Every device comes
from the PDK's generators with its own guard ring, and within the mirror
array and the PMOS rows the rings of neighbouring devices coincide.

Each finger of the five mirror devices is a separate 20 x 20 um device, and
every finger has its source on the west side. The twenty fingers form four
rows of five with a dummy at each row end.

=====  ========  ========  ========  ========  ========
Row    Column 0  Column 1  Column 2  Column 3  Column 4
=====  ========  ========  ========  ========  ========
3      MOUT3     MOUT2     MIN       MOUT1     MOUT0
2      MOUT1     MOUT0     MIN       MOUT3     MOUT2
1      MOUT2     MOUT3     MIN       MOUT0     MOUT1
0      MOUT0     MOUT1     MIN       MOUT2     MOUT3
=====  ========  ========  ========  ========  ========

MIN takes the centre column, and each row holds one finger of every output.
The arrangement is point-symmetric about the centre of the array, so all
five devices share one centroid and the four outputs have equal second
moments in x and in y. Only a saddle-shaped gradient is left uncancelled
between outputs. The dummies have the fingers' W and an L of 4 um, with
every terminal on the ring. They give the end fingers the same neighbouring
poly and diffusion as the inner ones. Dummies at the full L would add 32 um
to the width.

The sources reach VSS risers at both ends of the array on a metal2 track in
every row, not through the rings, because a drop of 0.1 mV in the rings'
local interconnect would move a weak-inversion output by about 0.3 %. The
gate line runs in metal1 over the gate contacts on every row boundary, and
the five lines are joined by a spine at each end of the active columns. IIN
arrives from the west edge on the west spine, MCIN's drain joins the east
spine, and MRQ's gate contacts lie on the top line. Each drain has its own
metal2 track in every row to a bus east of the array. The cascodes sit on
the row boundaries, MCIN in the middle, and each has the same source and
drain runs, so the four outputs leave on equal runs of 1.0 fF each.

========  ==================  ===================================
Port      Layer               Place
========  ==================  ===================================
VDD       metal1 and metal2   strap along the top edge, 1.6 um
VSS       metal1 and metal2   strap along the bottom edge, 1.6 um
VG        metal3              west edge, y = 105.76 um
IIN       metal3              west edge, y = 102.77 um
OUT0      metal2              east edge, y = 92.27 um
OUT1      metal2              east edge, y = 70.70 um
OUT2      metal2              east edge, y = 27.56 um
OUT3      metal2              east edge, y = 5.99 um
========  ==================  ===================================

The extraction adds 374 fF of wiring to IIN, under 1 % of the gate line's
capacitance. Each mirror drain (NIN, N[3:0]) carries 51 to 54 fF, CASC
46 fF and VG 49 fF. The separate fingers give each mirror device 23.2 um2 of
drain junction, twice what the schematic's expressions assume for four
shared fingers, and the input has the same.

Results
-------

With the cell drawn, the extracted mirror changes the macro's figures by
little: func at tt 101.57 nA on either netlist, the worst compliance span
0.451 % on the schematic and 0.452 % extracted (fast, -20 C), and the
10 us start-up 73.7 against 74.2 us at the slow corner (signoff sim runs
before and after the layout, 2026-12-23, with the earlier trim bank). The
signed-off figures with the present circuit are in the Kumra datasheet,
Electrical characteristics.

Not run
-------

No mismatch samples have been run on this cell alone. The trim rows run the
whole macro with 30 samples at each corner, which includes the mirror's
mismatch, but the output-to-output sigma has not been taken out on its own.

The precharge's stop has been simulated at code 0 only, where its margin is
least. At codes 16 and 31 it is worked out from the device ratios above.
