Layout
======

The macro kumra is drawn in Magic from eight short Tcl scripts in layout/,
one for each of the six leaves, one for the bias generator kumra_bias and one
for the macro, which places kumra_bias and kumra_mirror. The scripts share
their small helpers (internal units, rectangles, placement, pins and vias)
in layout/common.tcl. Every device comes from the PDK's Magic device
generators (sky130A.tcl). The scripts place the generated cells, add
dummies, taps and guard rings, and join them with straight metal runs.
``make layout`` writes CELL.mag and CELL.gds for every cell under
build/layout, and the macro's LEF view, kumra.lef, written by Magic. No GDS
or LEF is committed.

Floorplan
---------

The macro is 588.20 um wide and 145.30 um high. kumra_bias fills its west
part, and kumra_mirror stands at its east edge with the bottoms aligned and
a channel of 2.6 um between the two, which carries VDD down to the mirror
and IIN and VG across to it.

In kumra_bias the core fills the left of the block. Its resistor bank takes
two thirds of the core's width, the PMOS mirror array lies along the top
edge to the right of the bank, and the bipolar array with MNLS above it
forms a column at the core's right edge. The OTA sits in the free region
under the PMOS array, between the bank and the bipolar column. The core's
two ripple capacitors, CVA and CVE, lie over the right end of the resistor
bank with their bottom plates on VSS and VDD, and reach the VA and VE
trunks on metal3. The start-up cell stands to the right of the core at full
height, and the trim bank with the leakage replicas forms one row above the
start-up cell.

VDD and VSS run as metal1 and metal2 straps along the top and bottom of the
core and of the start-up cell, joined in the gap between the two. The trim
row takes VDD from the start-up cell's strap on metal1 in that gap and VSS
from the start-up cell's bottom strap on a metal1 run down the block's right
edge. The start-up cell is wider than the trim row, so the row's VSS strap
continues east on metal1 and its VDD strap on metal2 to the block's edge. Signals between the leaves run on metal3, with VX on metal4 down the
gap between the core and the start-up cell. The OTA's inputs reach the VA
and VB trunks under the core's resistor bank, VB on metal3 over the VA
trunk.

At the macro level VSS joins the bias generator's bottom strap to the
mirror's on metal1, and VDD comes down the channel on metal2 from the trim
row's top strap to the mirror's top strap. IIN leaves the trim bank's output
upward, runs east on metal3 over the replicas and down the channel. VG steps
up to metal4 from the core's VG run under the trim row, east of VX's metal4
column, crosses the TRIM columns, comes down the channel on metal3 and
bridges IIN's run on metal4 into the mirror. The supplies and outputs carry
under 1 uA, so the straps of 1 to 2 um are far wider than the current needs.

======  =========  =========================  ====================================
Pin     Layer      Edge                       Place
======  =========  =========================  ====================================
VDD     metal2     west                       core's top strap, y = 124.9 to 126.9
VSS     metal2     west and south             core's bottom strap, from the origin
TRIM0   metal4     north                      x = 424.8
TRIM1   metal4     north                      x = 422.0
TRIM2   metal4     north                      x = 418.8
TRIM3   metal4     north                      x = 415.6
TRIM4   metal4     north                      x = 412.8
OUT0    metal2     east                       y = 92.27
OUT1    metal2     east                       y = 70.70
OUT2    metal2     east                       y = 27.56
OUT3    metal2     east                       y = 5.99
======  =========  =========================  ====================================

The trim bank's TRIM pins are metal2 stubs at the 0.4 um minimum pitch, in
the channel between the start-up cell and the trim row. Each steps down on
metal2 to its own height, fans out to a pitch of about 3 um, rises on metal3
across the trim row and leaves north on metal4 over VX's metal3 run.

==============  ===========  ===========  ===========
Cell            Width (um)   Height (um)  Area (um2)
==============  ===========  ===========  ===========
kumra_core      360.62       126.90       45,763
kumra_ota       95.30        94.10        8,968
kumra_startup   93.40        124.99       11,674
kumra_trim      62.55        13.34        834
kumra_leak      18.98        13.34        253
kumra_bias      458.40       143.30       65,689
kumra_mirror    127.20       109.30       13,903
kumra           588.20       145.30       85,465
==============  ===========  ===========  ===========

The OTA is placed inside the core's outline, so the areas of the leaves add
up to more than the block. kumra_bias (0.066 mm2) exceeds the plan's
0.06 mm2 by about 9 %, most of it the start-up cell's resistor bank. The
mirror (0.0139 mm2) exceeds its 0.01 mm2 because each of its twenty fingers
has its own guard ring, and the macro (0.0855 mm2) exceeds the plan's
0.08 mm2 by about 7 %.

Matching
--------

Bipolars. Q1 and the eight Q2 devices form a 3 x 3 array from the PDK's
fixed-layout pnp_05v5_W3p40L3p40 cell at its 6.44 um pitch, with Q1 in the
centre. The Q2 emitters are joined by a metal1 ring around Q1.

Resistors. R1, R2A and R2B are 280 res_high_po_0p35 segments of
L = 112.5 um from one generator call, in the order two dummies, R2A and R2B
alternating, the eight segments of R1, R2B and R2A alternating, two dummies.
The right half mirrors the left, so the three resistors share one centroid.
Segments of a chain are joined at their ends in turn. The OTA's zero
resistor and the start-up cell's two chains are drawn the same way, with
dummies at both ends.

Core mirror. The 128 units of MP1, MP2 and MPD fill 7 rows of 19 slots with
a dummy at each row end, and the five spare slots hold dummies placed
point-symmetrically, one at the centre. The assignment is point-symmetric
about the array's centre, so the three groups share one centroid.

OTA. The input pair is one 44-finger device, 20 two-finger units in the
order A B B A repeated, with two dummy fingers at each end, so M1 and M2 share
a centroid. The load is one 12-finger device, A B B A A B B A A B with a
dummy at each end, whose centroids differ by 0.2 of a finger pitch because
each side has five fingers. The compensation capacitor's eight 25 x 25 um
units form a 3 x 3 array with one position left open for the pair and the
load, because the PDK's deck forbids devices under a MIM.

Trim bank. The 64 units and two dummy pairs (drain and source on VDD, at
opposite corners) form 7 rows of 12 fingers with a dummy at each row end and
a diffusion break in rows 2 and 4. Units come in pairs that share a drain.
The segments of 2, 4, 8 and 16 units have their centroids at the centre of
the array. The extracted junctions on IOUT (33 base units and five switch
drains) are 5.5 um2 and 51 um of perimeter, about 55 % of what the
schematic's default expressions assume (signoff extract of kumra_bias,
2026-12-23).

Output mirror. The twenty 20 x 20 um fingers of MIN and MOUT[3:0] form four
rows of five with a dummy at each row end. MIN takes the centre column and
every row holds one finger of each output, point-symmetric about the centre,
so the five devices share one centroid and the outputs have equal second
moments (Output mirror, Layout). The dummies are 4 um long to save 32 um of
width.

Replicas. kumra_leak abuts the east edge of kumra_trim. Each switch
replica MR0 to MR4 is the same generated cell as its switch MS0 to MS4, in
the same orientation, facing it 2 um away across the common edge. The two
stacks of each NMOS mirror are one two-finger cell and its flipped copy, so
their n+ junctions are identical. The start-up replica MRX is the same
generated cell as MSU, unrotated in both cells. It sits at the east end of
kumra_leak, which lies directly above the start-up cell, about 40 um
from MSU. The replicas stay in their own cell, kumra_leak, and are placed
beside their originals at the top level.

Checks
------

Every drawn cell is checked by signoff. The configuration of kind models
(signoff/kumra.toml) lists the six drawn leaves with their layouts, so it
extracts each with Magic and simulates every row on the extracted leaves.
It runs no DRC or LVS of its own. The configuration kumra_bias (kind analog)
checks the drawn bias generator, DRC with the PDK's KLayout deck and Magic's
rules and LVS against a schematic composed from its leaf netlists, and runs
the start-up bench on its flat extraction with the mirror's schematic as its
load. Its planted fault leaves out the via that joins the VE end of R1 to
its trunk. The configuration kumra_macro (kind analog) checks the drawn
macro the same way, checks its LEF view against the layout, and runs the
compliance bench on the flat extraction of the whole macro at the five
corners and three temperatures. Its planted fault leaves out the via
between OUT2's cascode drain and its run to the pin. signoff does not check
where pins lie, so the project's test of the LEF (tests/test_macro_pins.tcl,
in ``make test``) fails when a pin does not touch the macro's boundary or
lies on another side than the table above gives.

The wires of kumra_bias and of the macro between their cells are not
extracted in the models configuration, which simulates the leaves. They keep
loads in kumra_bias.spice and kumra.spice, taken as the capacitance of each
net in ``signoff extract`` of the drawn block less that of the same net in
its cells' own extractions (2026-12-23, at 8cd5d30). In kumra_bias these are
VX 26 fF, VG 16 fF, VB 6 fF, VE 5 fF and VA 1 fF, and in the macro VG 11 fF
and IIN 9 fF, rounded up in the netlists. IOUT and the SEG nodes join by
abutment, and the outputs leave at the mirror's own pins, so they add
nothing.

Schematic against extracted
---------------------------

The drawn leaves add about 100 fF from the VA and VB tracks to VG in the core
mirror array, which follows VDD. With them extracted the ripple shift first
rose from 0.47 to 1.25 % and the brown-out recovery from 62 to 119 us at the
slow corner (Design failures). CVA, CVE and the larger CQB were sized on the
extracted leaves. On the schematic, where VA couples less, CVE over-balances
the two emitters at -20 C, and the tt crossing at 1.62 V, -20 C gives 0.53 %
(Crossings record). The signed-off figures, extracted, are in the README's
results table with the run that made them. Schematic figures are from
signoff sim runs on the schematic netlists.
