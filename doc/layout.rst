Layout
======

kumra_bias is drawn in Magic from six short Tcl scripts in layout/, one per
leaf and one for the top. Every device comes from the PDK's Magic device
generators (sky130A.tcl). The scripts place the generated cells, add dummies,
taps and guard rings, and join them with straight metal runs. ``make layout``
writes CELL.mag and CELL.gds for every cell under build/layout. No GDS is
committed. kumra_mirror stays a schematic with estimated wire loads.

Floorplan
---------

The core fills the left of the block. Its resistor bank takes two thirds of
the core's width, the PMOS mirror array lies along the top edge to the right
of the bank, and the bipolar array with MNLS above it forms a column at the
core's right edge. The OTA sits in the free region under the PMOS array,
between the bank and the bipolar column. The core's two ripple capacitors,
CVA and CVE, lie over the right end of the resistor bank with their bottom
plates on VSS and VDD, and reach the VA and VE trunks on metal3. The
start-up cell stands to the
right of the core at full height, and the trim bank with the leakage
replicas forms one row above the start-up cell.

VDD and VSS run as metal1 and metal2 straps along the top and bottom of the
core and of the start-up cell, joined in the gap between the two. The trim
row takes VDD from the start-up cell's strap on metal1 in that gap and VSS
from the start-up cell's bottom strap on a metal1 run down the block's right
edge. Signals between the cells run on metal3, with VX on metal4 down the gap
between the core and the start-up cell. The OTA's inputs reach the VA and VB
trunks under the core's resistor bank, VB on metal3 over the VA trunk.

==============  ===========  ===========  ===========
Cell            Width (um)   Height (um)  Area (um2)
==============  ===========  ===========  ===========
kumra_core      360.62       126.90       45,763
kumra_ota       95.30        94.10        8,968
kumra_startup   80.20        124.99       10,024
kumra_trim      62.55        13.34        834
kumra_leak      18.98        13.34        253
kumra_bias      446.53       143.30       63,988
==============  ===========  ===========  ===========

The OTA is placed inside the core's outline, so the areas of the leaves add up
to more than the block. The block (0.064 mm2) exceeds the plan's 0.06 mm2 by about 7 %.
Most of the excess is the start-up cell's resistor bank (33 segments), which
the repaired start-up needs to limit its current.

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

Core mirror. The 140 units of MP1, MP2 and MPD form 7 rows of 20 with a
dummy at each row end. The assignment is point-symmetric about the array's
centre, so the three groups share one centroid.

OTA. The input pair is one 44-finger device, 20 two-finger units in the
order A B B A repeated, with two dummy fingers at each end, so M1 and M2 share
a centroid. The load is one 12-finger device, A B B A A B B A A B with a
dummy at each end, whose centroids differ by 0.2 of a finger pitch because
each side has five fingers. The compensation capacitor's eight 25 x 25 um
units form a 3 x 3 array with one position left open for the pair and the
load, because the PDK's deck forbids devices under a MIM.

Trim bank. The 69 units form 7 rows of 12 fingers with a dummy at each row
end. Units come in pairs that share a drain. The segments of 2, 4, 8 and 16
units have their centroids at the centre of the array. The junctions on IOUT
are about half of those that the schematic's default expressions assume
(6.1 um2 and 56 um of perimeter against 11.6 um2 and 105 um).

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

Each leaf and the top are checked by signoff. The configuration of kind
models (signoff/kumra.toml) lists the five drawn leaves with their layouts,
so it extracts each with Magic and simulates every row on the extracted
leaves. It runs no DRC or LVS of its own; the leaves are checked inside the
whole block. The configuration of kind analog (signoff/kumra_bias.toml)
checks the whole block, DRC with the PDK's KLayout deck and Magic's rules and
LVS against a schematic composed from the leaf netlists, and runs the start-up
bench on its flat extraction. Its planted fault leaves out the via that joins
the VE end of R1 to its trunk, which LVS must find.

The top's own wires are not extracted in the models configuration. They keep
loads in kumra_bias.spice, taken from the drawn top as the capacitance of
each net in ``signoff extract`` of kumra_bias less that of the same net in
the leaves' own extractions (2026-12-23): VX 26 fF, VG 16 fF, VB 6 fF, VE
5 fF and VA 1 fF, rounded up in the netlist. IOUT and the SEG nodes join by
abutment and add nothing.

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
