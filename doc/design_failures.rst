Design failures
===============

Failures met while the first circuit was built, each with its cause and
fix. Every one was seen in ngspice on the schematic.

PMOS ratio devices in the wrong model bin
-----------------------------------------

A core mirror of single PMOS devices of W = 54 um against trim units of
W = 1 um gave a ratio 4.5 % off, and pfet_01v8 at L = 8 um with a total W
of 2 to 4 um stopped ngspice at the slow corner with a negative Pclm (W = 4 um
at every corner). The kit's MOS models are binned by W and L, so devices of
one ratio that fall in different bins do not match. Every PMOS ratioed to VG
is now an array of separate W = 1 um, L = 4 um units, checked by an operating
point at every corner at -20 and 125 C.

OTA loop with 8 degrees of phase margin
---------------------------------------

With core units of L = 8 um and 1.8 pF on VX, the OTA loop had 8 degrees of
phase margin at the typical corner. The VG node carries the gates of all the
units and is driven only by the gm of MPD, so its pole sat near 20 kHz,
inside the loop's bandwidth. The units went to L = 4 um and the VX capacitor
to a 70 um x 70 um MIM (about 9.8 pF). The worst margin at the corners is now
56 degrees.

Ringing of the trapezoidal integrator
-------------------------------------

At the slow corner a transient showed VB and the output current flipping
sign on every step, as if the core oscillated. The AC loop showed 53 degrees
of margin, and the flipping went away with Gear integration, so it was the
trapezoidal rule ringing on a stiff node. Every transient bench sets
``method=gear``.

Start-up released inside the dead zone
--------------------------------------

The first start-up released when a copy of the core current lifted SG
against a leaking off device. That release happens at any current above a
few picoamperes. The trim bench found a mismatch sample at tt whose operating
point at code 24 sat at 12.5 nA with VA and VB at 0.16 V, held there by the
OTA offset with the start-up off. The turn-off now senses the drop across R1,
which is near zero in the dead zone and 45 to 71 mV in operation (see Bias
generator, Start-up).

Start-up gate short of VDD
--------------------------

The first comparator on the R1 drop used a 4:2 unit pair on a four-unit tail
against two copy units. SG settled 0.15 to 0.5 V below VDD, so the start-up
device stayed partly on. The pair's effective slope was 54 mV for each factor
of e, not the 34 mV assumed, so its VB side still carried 42 % of the tail at
the operating point. The pair went to 8:4 units with its n-wells on the
common source, the tail to five units and the copy to three, and SG now
settles within 40 mV of VDD.

Start-up relaxation at fast, -20 C
----------------------------------

A variant in which the comparator output drove an NMOS that pulled SG down
oscillated at the fast corner, -20 C, 10 us ramp. The comparator's output
was analog near its trip, so the start-up device was left half on while the
core current recovered from its overshoot, and the pull-down fired again
each time the current dipped. The comparator now returns its current
directly to SG against the copy units, so SG moves rail to rail for a small
current difference.

Gate-line follower too slow to settle
-------------------------------------

The output mirror first had a source follower from IIN to the gate line.
Its loop needed about 9.8 pF from IIN to the gate line for 70 degrees of
phase margin, and that capacitor had to be charged from the 100 nA input
before the follower conducted. In the whole macro the outputs took 437 us
to settle at tt. The follower, its bias and the capacitor were removed. The
gate line is now the input's own diode node through its cascode (a
wide-swing cascode), and the start-up's overdrive of the trim bank charges
it in a few microseconds. The slow corner settles in 83 us.

OTA pair without drain voltage at fs, 125 C
-------------------------------------------

At fs, 1.62 V and 125 C the OTA tail sat at 0.296 V, below the pair's gates
(VA = 0.404 V), and the pair kept 14 mV of drain voltage. The loop gain fell
below 0 dB, VA - VB reached -18.7 mV and the macro gave 142.7 nA at code 16.
The pair (W/L 870 at 10 nA a side) ran so deep in weak inversion that its
VSG turned negative when hot. A low-threshold load alone raised the drain
voltage to 74 mV, and a series resistor between each mirror branch and its
bipolar node, which lifted the OTA's inputs by 0.14 V, gained 71 mV but let
the macro latch at 16 uA at the slow corner, because the lifted inputs leave
the pair's range at high current. The pair is now W = 100 um (W/L 286), the
tail 28 units, the load nfet_01v8_lvt at W/L 39 and MNLS nfet_01v8_lvt at
W/L 94. The pair keeps 110 mV at fs, 1.62 V, 125 C.

Supply ripple rectified through VA and VB
-----------------------------------------

50 mV peak to peak of 1 MHz ripple on VDD lowered every output by 1.2 % at
the typical corner. An AC run showed 34 % of the ripple on VA and 47 % on VB,
coupled through the gate-to-well capacitance of the wide pair, whose n-well
is on VDD. A capacitor from VG to VDD cut the ripple on the mirror's VSG from
10 % to 4 % but left VA and VB unchanged, cost 16 degrees of phase margin and
left the slow corner unable to start. Capacitors of 2 pF from VA and VB to
VSS removed the shift but cost 18 degrees. The smaller pair of the OTA
repair couples a third as much, and the shift is now at most 0.36 % (slow
corner).

Phase margin lost to the faster OTA
-----------------------------------

With the new pair and 28 tail units the loop crossed at 30 to 40 kHz and
kept 49 degrees at the fast corner, -20 C. The non-dominant poles at VG, VA
and VB lie between 60 and 150 kHz. A resistor of about 0.33 MOhm in series
with the VX capacitor puts a zero near the crossover, and the margin is now
at least 77 degrees on the schematic at the four corners and three
temperatures.

Start-up comparator tripping near zero drop
-------------------------------------------

The first comparator mirrored the VB-side share of an 8:4 pair into SG
against three core units, so it released where the VB side carried 3 of its
5 tail units, about n Vt ln(4/3). Any error in the ratio of the three units
to the tail moved the trip by 2.5 times its size, and 30 samples at the slow
corner gave 12.2 mV mean and 9.6 mV sigma, down to -22 mV. The VB-side share
is now compared with the VE-side share, each through its own mirror, so the
tail and the core current cancel and the trip is n Vt ln(8/5). The slow
corner gives 25.5 mV mean and 4.2 mV sigma over 30 samples.

Start-up comparator too slow at nanoampere currents
---------------------------------------------------

With mirrors of 64 um2 of gate a node, the comparator's nodes started from
cut-off at power-up and after each overdrive, and at a few nanoamperes they
took 50 to 100 us to settle. After a release the core could sag into the
dead zone and stay there until the comparator caught up (195 us at ff,
-20 C, 1.98 V). Two core units into each mirror input keep the mirrors
biased whichever way the pair is steered, and the comparator now re-arms
in 16 to 27 us with the core held at a few nanoamperes.

Core dropped after a hard release
---------------------------------

With the OTA's zero resistor, a start-up current into VX lifts VX above the
compensation capacitor by that current times RZ. The first start-up device
(about 6 uA at ss, -20 C and several times that hot) released while the
capacitor was still far below its operating level, VX fell back to it and
the core ended in the dead zone. The first start-up cell with the new OTA
ended dead at slow, sf at -20 C and ss with resistors low (10 us ramp). The
start-up current is now set by the diode MSR and RSG and held near 0.5 uA by
RSU in series with MSU, and MSP lifts SG over a few microseconds, so the
capacitor is charged before MSU is off.

Start-up relaxation with an unlimited long start-up device
----------------------------------------------------------

A long start-up device (W 0.42, L 16) with its gate pulled to VSS started
slow corners well but oscillated with the core at tt and at ff, -20 C,
1.98 V, ending at 134 and 215 nA: each kick overdrove the core, the loop
undershot into the dead zone and the comparator fired again. Limiting the
start-up current to about 0.5 uA with RSU removed the overdrive that fed it.

Start state lost when nothing conducts
--------------------------------------

A comparator output that is low for a start held its state on capacitance to
VSS. Without a capacitor it rose with the supply through the PMOS drain
junctions, and with a 1 ms ramp no start happened at slow, sf at -20 C and
tt. A capacitor large enough to hold it made the re-arm too slow. The output
QB is now high for a start, so the same junctions and CQB carry it up with
the supply and any ramp from 0 V starts with MSU on.

Low-threshold comparator pair without drain voltage hot
-------------------------------------------------------

A pfet_01v8_lvt pair, chosen for current capacity at ss and -20 C, sat one
small VSG above VB at 125 C while its drains sat one NMOS VGS above VSS, so
it ran in triode, lost its ratio and held the start-up half on at skew (final
147 nA). The pair is pfet_01v8 core units again. The low current capacity
at ss and -20 C is covered by the bleed units.

Gate line flooded during the start-up overdrive
-----------------------------------------------

The precharge's reference is made from VG, so while the start-up overdrove
the core it asked for tens of microamperes and pushed the gate line 0.1 to
0.3 V above its final level at the hot corners, with outputs near 10 uA for
a few microseconds and a long decay after. MFL now caps the precharge at a
few microamperes, and RSU keeps the overdrive small at high supply.

Precharge gain lost at sf, -20 C
--------------------------------

The precharge mirror first had its diode at L = 2 um and its output at
L = 0.5 um. The threshold difference between the two lengths cut the gain
far below the W/L ratio at sf and -20 C, and the line took 60 us to reach
its precharge level there. The diode is now a stack of four L = 0.5 um
devices.

Start-up gate held up by junctions in a dip
-------------------------------------------

In the first circuit SG sat on its capacitor to VSS. In a dip to 0.4 or
0.6 V it was clamped to the falling supply only through the PMOS drain
junctions and came back at about 0.7 V, so the start-up device had 0.9 V of
drive and the slow corner took 134 and 178 us to recover. Now QB follows
the falling supply down to its NMOS junction clamp and CQB carries it back
up with the supply, so the start-up fires again after a deep dip. The slow
corner recovers in 55 to 62 us.

Low-threshold dip detector leaking hot
--------------------------------------

A dip detector that stored the supply on a capacitor through a
pfet_01v8_lvt diode and tied QB to VDD when the supply fell one low
threshold below it leaked through its low-threshold devices at VSG = 0. The
start-up cell drew 110 and 177 nA at the fast and skew corners with it and
47 and 48 nA without it. The brownout bench passes at the four corners
without it, so it was removed.

Trip measured on a hysteresis
-----------------------------

A variant with hysteresis on QB gave a DC sweep that jumped between the two
branches near the trip, and a slow transient ramp read 8 mV apart up and
down even without hysteresis, because the comparator integrates small
differences slowly near its trip. The hysteresis was dropped and the bench
takes the trip from a DC sweep of the core current.

Ripple rectified again on the extracted core
--------------------------------------------

With the drawn core, OTA, trim bank and replicas extracted, the ripple shift
rose to 0.58 to 1.25 % at the four corners, against at most 0.47 % on the
schematic. An AC run at the slow corner showed 38 % of the ripple on VA and
40 % on VB, against 18 % and 32 % on the schematic, from the coupling of the
VA and VB tracks in the core mirror array to VG (about 100 fF), which follows
VDD. The shift is the difference between the rectification in Q1, whose
emitter is VA, and in Q2, whose emitter VE sat behind R1 with 13 % of the
ripple. Three attempts were run at the slow corner with the leaves extracted.
Capacitors of 1 pF from VA and VB to VSS gave 0.03 to 0.13 % but 50 degrees
of phase margin at the fast corner, -20 C. A capacitor across R1 made VE
follow VB and gave 0.63, 0.44 and 0.30 % for 0.5, 1 and 2 pF, at a cost of
5 to 10 degrees, because it bypasses the resistor that sets the loop's gain.
1 pF on VA alone kept the margin and left 0.9 %.

The fix balances the two emitters instead of quietening them. CVA (MIM,
22 x 22 um, about 1 pF) from VA to VSS lowers VA's ripple and adds phase,
and CVE (MIM, 10 x 10 um, about 0.2 pF) from VE to VDD gives VE as much
ripple as VA keeps, so Q1 and Q2 rectify alike. Both sit over the resistor
bank with their bottom plates on a supply. The shift is now 0.003 to 0.21 %
at the four corners and the phase margin at least 67.1 degrees, extracted
(signoff sim of the ripple and loop benches, 2026-12-23). A shift of 0.1 pF
either way in CVE moves the slow corner by about 0.4 %.

Brown-out recovery slowed by the extracted gate line
----------------------------------------------------

After a dip to 0.4 V the slow corner took 119 us to recover with the leaves
extracted, against 62 us on the schematic. In the dip VX stays on its
capacitor while VG falls with the supply. On the return VG rose with VDD to
0.95 V, 0.23 V above its operating level, so every core unit was nearly off.
The comparator, biased from core units, then held QB at only 0.5 V, MI2N
barely conducted, SG stayed at 0.8 V and MSU gave a few nanoamperes, so VG
came down only at the operating current of MNLS, with the extracted wiring
on it. A CQB of 4 x 4 um instead of 2 x 2 um let QB ride up to about 0.7 V
with the supply, and the four corners recovered in at most 88 us. The
crossing at ss, 1.62 V, -20 C with resistors low still took 105 us after the
dip to 0.4 V: QB sat between 0.4 and 0.7 V while the comparator's own bias
was low, MI2N let SG rise once before the core had started, and the start-up
fired a second time 20 us later. CQB is now 6 x 6 um, so QB rides up to
about 0.9 V, and that crossing recovers in 65 us and the four corners in 57
to 60 us, extracted (signoff sim of the brownout bench, 2026-12-23). A
3 x 3 um CQB took 157 us at the same crossing.

Start-up time at the hot crossings
----------------------------------

With the drawn leaves extracted, the 10 us ramp settles in 86.3 us at ff,
1.98 V, 125 C with resistors high, 85.4 us at ss, 1.62 V, 125 C with
resistors high, and 78.8 and 75.8 us at two more hot crossings (Crossings
record), against the project's 75 us. During a fast ramp CQB carries QB up
with the supply, and the comparator takes 1 to 2 us after the ramp to pull
it down, so the start-up holds VX high until then. VG then sits 0.14 V below
its final level for a few microseconds and the trim current, at about ten
times its final value, charges the mirror's gate line to 0.43 V against
0.315 V. The core settles within 20 us, and the rest is the gate line
discharging through the input device, about 3.5 time constants of 14 us.
Three attempts were run at ff, 125 C, resistors high on the schematic: 32
units of MSP instead of 16 gave 85.9 us, RSU 1.5 times longer gave 91.1 us,
and output mirror devices at a quarter of the area (W = 40 um, L = 10 um)
gave 34.0 us. The last doubles the output-to-output sigma against the 0.3 %
that the plan's after-trim budget holds, so it was not taken. The locked
start-up limit of 100 us holds at every crossing, and the row stays in
signoff/pending with its best figure.

Trim range short at fast transistors with high resistors
--------------------------------------------------------

At ff with resistors and capacitors high, trimmed at 27 C and 1.8 V, two of
30 samples kept only 0.79 and 0.90 LSB between 100 nA and code 31. With B
base units the range with one LSB to spare covers code-16 currents in a
ratio of (B + 30) / (B + 1), 1.74 at 38 units, while the resistor corners
alone put the code-16 current at 0.85 to 1.21 of its typical value and
mismatch adds a sigma of about 3.7 %. The base segment is now 33 units and
each core branch 48 units instead of 54, so every unit copied from VG
carries 12.5 % more and code 16 (49 units) sits at 103.6 nA at the typical
corner. The resistors are unchanged. Over 30 samples the narrow margin is
at least 4.96 LSB at fast_res_high and 3.08 LSB at ss with resistors low,
3.05 and 1.57 LSB at 3 sigma (signoff sim of the trim bench, extracted).
Two other points were run. 35 base units on branches of 50 left 0.54 and
0.50 LSB at 3 sigma and one sample at 0.85 LSB, because the range narrows as
the base grows. 34 on 50 left 1.04 LSB at fast_res_high on the schematic.
Fewer base units lower the output mirror's precharge stop margin at code 0
(Output mirror, Gate line precharge).

Start-up comparator slow to re-arm
----------------------------------

The comparator re-armed 70 to 104 us after the start of a fall of the core
current into its dead zone at four corners, 173 us at fast_res_high and up
to 177 us with mismatch. Its bias comes from core units on VG and collapses
with the core current that it senses, and its output node QB carried CQB
(6 x 6 um), so a few hundred picoamperes had to charge about 70 fF. A floor
current that does not follow the core would need hundreds of megaohms per
nanoampere. The comparator now drives a small node QA with no capacitor,
routed on metal3, and a gain stage (MA, MPL, MB) charges QB and CQB from
VDD, while ME empties QB from DE once the core runs. Four steps were run.
The first two-stage circuit kept the old bleed units and gave a trip sigma
of 4.81 mV at the slow corner, over the 4.8 mV row, because the bleed units
enter every mirror ratio and the pair's slope is about 53 mV for each
factor of e. With one bleed unit on DE only, the extracted cell re-armed in
34 to 45 us against 22 to 31 us on the schematic, because QA carried 47 fF
of wiring, 19 fF of it to the DG tracks. With the tracks moved and a tail of
12 units the sample with the lowest trip (11.4 mV) took 48.1 us. The cell of
that repair had a tail of 14 units, a 9:5 pair and QA on metal3 (35 fF), and
re-armed in 24.1 to 32.4 us at the five corners and at most 34.7 us over 30
samples each at slow, skew and fast_res_high, with a trip sigma of 2.41 mV
(signoff sim of the startup_dead bench, extracted).

Brown-out margin at fast_res_high
---------------------------------

With the faster comparator, ME pulls QB down after a dip while the core is
only partly running, so at fast_res_high after the dip to 0.6 V the start-up
does not fire and the loop recovers by itself in 97.4 us (31.9 us with the
earlier comparator), inside the 100 us row. Four remedies were run. A
weaker ME left fast_res_high unchanged and raised the slow start-up to 77 to
84 us. A CQB of 8 to 12 um changed nothing. A separate kick node, or a
capacitor from QN to VSS, was worse. A 2 x 2 um MIM from VDD to QA gave
42.9 us at fast_res_high but raised the slow start-up to 75.8 us, over the
project's 75 us. The cell is left as built, with the brown-out rows met.

kumra_bias open on VG after the start-up array changed
------------------------------------------------------

The start-up cell's shorter pair array moved its VG pin off the height where
kumra_bias joins it, and LVS of kumra_bias found four gates unconnected. The
VG array is held at its old height, so every pin of the leaf stays where the
top meets it.

Output mirror guard rings out of step
-------------------------------------

MFL's guard ring shared a side with the first MPQ unit's ring, but the two
rings have different heights, so the generator's contacts along that side
were out of step (licon.2 in both decks). A 0.6 um gap with separate VDD
contact strips fixed it, and one n-well rectangle over both devices closed
the 0.07 um gap that the separation left between their wells (nwell.2a).
With the planted half-width fault the band's NMOS rings lost their tie to
VSS, because they were tied through the array's top ring, which is missing
over the narrower output columns. MFQ and MDQ are now tied to the west VSS
riser and MCB to MRQ's ring.

Macro routes on the trim pins' pitch
------------------------------------

The trim bank's TRIM pins are metal2 stubs at 0.4 um pitch, the minimum for
0.26 um wires, so no via2 fits on them. A first macro script stepped up on
each stub and failed metal2 spacing, and its small via3 cuts left TRIM0 to
TRIM4 unconnected (LVS). The macro now steps each stub down on metal2 to its
own height, fans out, and rises on metal3 and metal4 through the common
via3 of the layout helpers. IOUT leaves upward on a metal2 stub clear of the
trim bank's via1 landing before its via2.

Start-up cycling after a dip, cold at 1.98 V
--------------------------------------------

At -20 C and 1.98 V, after the brown-out bench's dip to 0.6 V, the start-up
fired about every 20 us for the whole 250 us window at tt and slow, with the
outputs swinging from 87 to 289 nA; fast recovered there in 48.9 us. From an
overdriven core with the supply up (the overdrive bench) tt, slow and fast
took 465 to 476 us there (signoff sim of both benches, extracted, at
f608b47). The five corners of the lock recovered from both. With slow
transistors at -20 C the cycle starts between 1.7 and 1.8 V.

The start-up current, about 0.45 uA at 1.98 V, passed through RZ
(0.33 MOhm) and lifted VX by about 140 mV at once. MNLS, in weak inversion,
then pulled VG down by 0.15 V within 0.6 us, so the core overshot: VB rose
to 1.3 V and the R1 drop to 0.6 V. Once ME cleared QB, the OTA drove VX down
to 0.23 V, the core current and with it the OTA's tail fell to about a
fifth, and VX climbed back at 1 to 2 mV/us. Meanwhile the R1 drop fell to 2
to 16 mV, below the trip, and the comparator, which re-arms in about 20 us,
fired again before the loop had come back. The cold PTAT drop lies closest
to the trip, and the kick is largest at the high supply.

Four changes were run on the extracted leaves, with the start-up cell's
devices changed in its netlist (signoff sim of the brownout, overdrive,
startup and startup_dead benches). Driving the start-up into the plate of
the VX capacitor instead of VX removed the kick and the cycle, but the slow
start-up took 84.9 us, fast_res_high 103.6 us and the slow brown-out
103.7 us. Taps of RZ at a half and a third for RSU raised the slow start-up
to 80 to 82 us. RSU alone at 1.3 to 1.5 times its length ended the cycle
but raised the slow start-up to 76 to 78 us, over the project's 75 us; more
capacitance on DE, a weaker MB and DE mirrors of L = 4 um cycled longer or
re-armed later. The cell as built combines a longer RSU with a faster
release: 41 segments (about 4.6 MOhm, 0.20 to 0.39 uA of start-up current),
five MKE units, so DE charges and ME clears QB soon after the core runs,
six MPL units, so QN follows QA sooner, fifteen MPB units, which restore
part of the trip that MKE takes away, and CQB of 8 x 8 um, so QB rides high
enough after a deep dip for a full first firing.

On the drawn cells (signoff sim, extracted, 2026-12-24) the brown-out bench
recovers in 53.9 to 80.3 us at tt, slow and fast at -20 C and 1.98 V and in
50.3 to 87.0 us at the five corners, and the overdrive bench in 68.9 to
78.1 us and 19.0 to 70.3 us there. At the eleven crossings of the
Crossings record the brown-out bench recovers in 47.8 to 92.8 us, slowest
with typical transistors at -20 C and 1.62 V. The start-up takes 73.7 us at the slow
corner and 88.6 us at fast_res_high (87.4 us before), the trip sigma at the
slow corner is 3.73 mV (2.41 mV before) and the re-arm at most 33.1 us over
the mismatch samples. The macro draws 533.8 nA at tt, the start-up cell
72 nA of it.
