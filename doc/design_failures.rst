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
