Kumra datasheet
===============

Kumra is a 100 nA current reference with four cascoded NMOS sink outputs,
for a battery-free RFID temperature tag in SKY130. A current-mode (Banba)
bandgap core makes a current that holds over -20 to 125 C, a 5-bit PMOS bank
scales it, and a weak-inversion NMOS mirror copies it to four outputs. Each
part is trimmed at 27 C and 1.8 V by a Tcl procedure that measures its own
LSB. Cut-off replicas of the trim switches and of the idle start-up device
return the leakage of those devices to IOUT and VX (Trim bank and leakage
compensation).

.. image:: curves/layout.png
   :alt: drawn macro kumra

The macro is drawn, 588.2 um x 145.3 um (0.085 mm2): the bias generator
kumra_bias (core, OTA, start-up, replicas and trim bank, 0.066 mm2) to the
west and the output mirror kumra_mirror (0.014 mm2) at the east edge. Every
pin lies on the macro's edge, and Magic writes its LEF view.

Block diagram
-------------

::

   VDD ─┬──────────────┬──────────────────┬───────────────┬──────────────────┐
        │              │                  │               │                  │
   kumra_startup   kumra_core         kumra_ota       kumra_trim       kumra_mirror
   comparator on   MPD sets VG        INP = VA        33 base units    cascoded input,
   the R1 drop,    MP1 → VA → Q1      INN = VB        + 1,2,4,8,16     gate-line
   MSU pulls VX    MP2 → VB → R1 → Q2 OUT = VX        drain-switched   precharge, four
   up through RSU  MNLS (VX) → VG     RZ + CC on VX   → IOUT           cascoded sinks
        │              │                  │               │                  │
   kumra_leak: replica of MSU → VX, replicas of the trim switches → IOUT     OUT0..OUT3
   VSS ─┴──────────────┴──────────────────┴───────────────┴──────────────────┘

The OTA holds VA equal to VB. The PTAT current is the base-emitter
difference of Q1 and the eight Q2 devices over R1, the CTAT current is VA
over R2A and R2B, and the two add in each mirror branch. The OTA drives VX,
the gate of the level shift MNLS, whose drain current into the diode MPD
sets the mirror gate VG. The trim bank copies the branch current, scaled by
(33 + code) / 48, into IOUT.

.. image:: curves/kumra_core.png
   :alt: schematic of kumra_core

.. image:: curves/kumra_ota.png
   :alt: schematic of kumra_ota

Pins
----

============  =========  ==================  =====================================================
Pin           Direction  Layer, edge         Function
============  =========  ==================  =====================================================
VDD           supply     metal2, west        1.62 to 1.98 V
VSS           supply     metal2, west and    ground
                         south
TRIM0..TRIM4  input      metal4, north       trim code, CMOS levels, static and always driven;
                                             TRIM4 is the MSB and code 16 the untrimmed default
OUT0..OUT3    output     metal2, east        current sinks, 100 nA after trim, 0.3 to 1.4 V
============  =========  ==================  =====================================================

Pin positions are in Layout, Floorplan, and in the LEF view that
``make layout`` writes.

Operating conditions
--------------------

==========================  ==========  ==========  ========
Condition                   Minimum     Maximum     Unit
==========================  ==========  ==========  ========
Supply VDD                  1.62        1.98        V
Temperature                 -20         125         C
Output voltage              0.3         1.4         V
Supply ramp from 0 V        10 us       1 ms
==========================  ==========  ==========  ========

Each output is loaded by a sensor front-end input device (a diode-connected
sky130_fd_pr__pfet_01v8, W = 4 um, L = 2 um, from VDD) in every bench.

Electrical characteristics
--------------------------

Figures from ``signoff run`` of the three configurations in the clean CI
run of 2026-12-24 at 2919f1c, over the five corners of the lock: tt (1.8 V,
27 C), slow (ss, 1.62 V, -20 C, resistors and capacitors high), fast (ff,
1.98 V, 125 C, low), skew (fs, 1.62 V, 125 C, low) and fast_res_high (ff,
1.98 V, 125 C, high). The five drawn leaves are simulated from their
extraction and kumra_mirror from its schematic, with estimated wire loads on
the top's own nets; kumra_bias and the macro kumra are also simulated from
their flat extraction. Temperature and supply are swept where the
conditions say so. Mismatch figures are over 30 samples a corner.

=====================================  ===========================  ========  ========  ========  ======
Parameter                              Conditions                   Min       Typ       Max       Unit
=====================================  ===========================  ========  ========  ========  ======
Output current, untrimmed              code 16, tt                            103.6               nA
Output current, untrimmed              code 16, every corner        89.7                124.1     nA
Output current after trim              27 C, 1.8 V, mismatch        97.94               101.62    nA
LSB                                    27 C, 1.8 V, mismatch        1.68                2.61      nA
Trim range to spare, below 100 nA      code 0, mismatch             3.98                          LSB
Trim range to spare, above 100 nA      code 31, mismatch            3.92                          LSB
Drift after trim                       -20 to 125 C, 1.62 to        -1.22               +1.86     %
                                       1.98 V, against 27 C, 1.8 V
Supply current, outputs excluded       code 16, tt                            533.8               nA
Output current change                  0.3 to 1.4 V                                     0.29      %
Output current change                  0.3 to 1.4 V, flat                               0.29      %
                                       extraction of the macro
Start-up time                          10 us ramp                                       88.6      us
Start-up time                          10 us ramp, flat                                 87.2      us
                                       extraction of kumra_bias
Start-up time                          1 ms ramp                                        0         us
Brown-out recovery                     dips of 50 us with 10 us     50.3                87.0      us
                                       edges to 0.4 to 1.2 V; step
                                       1.62 to 1.98 V
Brown-out recovery                     the same, tt, slow and fast  53.9                80.3      us
                                       at -20 C and 1.98 V
Recovery from an overdriven core       supply up                    19.0                70.3      us
Recovery from an overdriven core       tt, slow and fast at -20 C   68.9                78.1      us
                                       and 1.98 V
Output change after brown-out                                                           0.41      %
Average shift under supply ripple      50 mV pp, 1 MHz              0.09                0.31      %
OTA loop phase margin                  -20, 27, 125 C, codes 0, 31  68.8                          deg
OTA input pair drain-source voltage    code 16                      106                           mV
Start-up drive in the dead zone        VSG over VDD, mismatch       0.807
Start-up comparator trip, sigma        slow, mismatch                                   3.73      mV
Start-up comparator re-arm             slow, skew, fast_res_high,                       33.1      us
                                       mismatch
Model against transistors              -10 to 115 C, codes 0, 16                        0.21      %
                                       and 31
=====================================  ===========================  ========  ========  ========  ======

The start-up time counts from the supply reaching 1.62 V; with the 1 ms ramp
every output is settled by then. The brown-out recovery counts from the
supply regaining 1.62 V, or from the step's edge, until every output stays
within 2 % of its final value; each dip lasts 50 us between 10 us edges. The
recovery from an overdriven core starts with VX at VDD, VG at 0 V and the
supply up, and counts from the start-up's first firing. The worst start-up
time is at fast_res_high; at the slow corner it is 73.7 us.

Trim procedure
--------------

The procedure is the Tcl package ``kumra::trim`` (Production trim procedure,
in tcl/). At 27 C and 1.8 V it reads one output at codes 8 and 24, takes the
LSB as their difference over 16, programs

    code = 8 + round((100 nA - I8) / LSB)

clamped to 0 to 31, and reads that output again. A missing, non-numeric,
non-finite, zero or negative reading, a repeated reading at another code and
a reading above 1 uA (a unit slip at the tester) stop the procedure with a
message. The trim bench and the yield run call the same package with an
ngspice measurement command.

Offsets and errors before and after trim
----------------------------------------

Untrimmed, at code 16, the output spreads over the corners from 88.2 nA
(fast_res_high) to 121.7 nA (skew) without mismatch, and the yield record's
200 mismatch samples a corner widen that to 77.6 to 133.8 nA, a sigma of
3.7 % at every corner (Trim yield, run of 2026-12-23 at 8cd5d30). The trim
range covers code-16 currents from about 78 to 144 nA with one LSB to spare
at each end, and the trim_range rows hold that margin over 30 samples at
every corner.

The OTA's input difference VA - VB at code 16 has a sigma of 2.75 mV over
the same samples, against 1.7 mV in the plan, because the input pair was
reduced to 35 um2 a side to keep its drain voltage at the skew corner
(Design failures). It shortens or lengthens the PTAT voltage across R1, and
alone moves the output with a sigma of 3.0 %, about two thirds of the
untrimmed variance. The trim removes it at 27 C, and what remains is the
tilt that it gives the PTAT part over temperature.

After trim, all four outputs of all 1,000 samples lie within 97 to 103 nA.
The error sigma is 0.64 to 0.81 % a corner and the extremes are -2.64 % and
+2.31 % (skew). The drift after trim, against each output's own 27 C,
1.8 V value, is +1.86 % and -1.22 % at worst without mismatch (skew and
fast_res_high, 1.62 V, CI run of 2026-12-24) and +3.11 % and -1.75 % over 20 mismatch samples at the fast
and skew corners (Crossings record).

========================================  ==========  ============================
After-trim error at 27 C                  Plan        As built
========================================  ==========  ============================
Quantisation, half an LSB                 1.15 %      0.9 to 1.2 % (LSB 1.8 to 2.5 nA)
LSB estimate and non-linearity of bank    0.5 %       in the total below
Output-to-output mismatch, 3.5 sigma      1.05 %      in the total below
Settling and measurement                  0.1 %       operating points, none
Total                                     2.8 %       -2.64 to +2.31 % over 1,000 samples
========================================  ==========  ============================

========================================  ==========  ============================
Drift after trim, -20 to 125 C            Plan        As built
========================================  ==========  ============================
Curvature, resistor tc2, supply, leakage  2.2 %       +1.86 / -1.22 %
Tilt from the OTA offset, 3 sigma         1.4 %       +3.11 / -1.75 % in all
Total                                     3.6 %       +3.11 / -1.75 %
========================================  ==========  ============================


Behavioural model
-----------------

model/kumra.va is a static Verilog-A module, compiled by ``make model`` with
OpenVAF, with the macro's pins. Each output sinks

    I = gain_k [ (I_PTAT + I_CTAT) S + L ] (1 + ksup (VDD - 1.8 V))
        (1 + kout (V_OUT - vout_ref))

    I_PTAT = iptat (1 + kptat dT) / rho,  I_CTAT = ictat (1 - kvbe dT) / rho,
    rho = 1 + tcr1 dT + tcr2 dT^2,  dT = T - 27 C

    S = (base + code u) / (base + 16 u),  u = 1 + ksw dT

    L = J(T) [ leak_on (code - 16) + leak_off (off - 4) ],
    J(T) = (T / T_L)^3 exp(Eg / k (1 / T_L - 1 / T)),  T_L = 125 C, Eg = 1.12 eV

where the code is read from the TRIM pins against half the supply and off is
the number of low bits, whose switches are off. S is the trim bank's scale,
in which each switched unit carries u of a base unit, and L the junction
leakage that the code adds to IOUT against code 16, per switched unit and
per off switch, with the temperature shape of a junction's saturation
current. The model bench (benches/model.tcl) fits the parameters at each
corner from block runs of the macro with every leaf extracted: OUT0 to OUT3,
VA and the drop across R1 at -20, 0, 27, 60, 90 and 125 C at code 16; the
mean output at codes 0 and 31 at the same temperatures; codes 8, 16 and 24;
1.62 and 1.98 V; and OUT0 lowered by 0.4 V. The PTAT share at 27 C comes
from the drop across R1 against VA and the ratio of R2 to R1 (134 to 8
segments), kptat and kvbe are the relative slopes of that drop and of VA,
and tcr1 and tcr2 take what the resistors, mirrors and leakage leave at
code 16. ksw, leak_on and leak_off are a least-squares fit of the ratio of
codes 0 and 31 to code 16 over temperature. The bench then compares the
model with the transistors at -10, 15, 40, 75, 100 and 115 C, none of them
used by the fit, at codes 0, 16 and 31 and the corner's supply.

Fitted by the model bench in the clean CI run of 2026-12-24 at 2919f1c
(each corner's card is written to kumra_model.spice in the bench's run
folder):

=============  ========  ========  ========  ========  ========  ========  ========  ========  ========
Corner         iptat     ictat     kptat     kvbe      tcr1      tcr2      base      ksup      kout
               (nA)      (nA)      (1/K)     (1/K)     (1/K)     (1/K2)              (1/V)     (1/V)
=============  ========  ========  ========  ========  ========  ========  ========  ========  ========
tt             62.62     40.96     3.469e-3  3.506e-3  5.54e-4   1.20e-6   33.69     6.50e-3   1.61e-3
slow           56.82     37.27     3.421e-3  3.493e-3  5.41e-4   1.47e-6   33.69     5.95e-3   1.46e-3
fast           71.06     46.35     3.551e-3  3.516e-3  5.81e-4   7.06e-7   33.69     7.21e-3   1.79e-3
skew           73.60     48.09     3.615e-3  3.501e-3  6.05e-4   2.52e-7   33.57     7.30e-3   1.32e-3
fast_res_high  53.41     34.77     3.573e-3  3.506e-3  6.03e-4   4.90e-7   33.70     7.21e-3   2.00e-3
=============  ========  ========  ========  ========  ========  ========  ========  ========  ========

=============  ========  ==========  ==========  ==========
Corner         ksw       leak_on     leak_off    vout_ref
               (1/K)     (pA)        (pA)        (V)
=============  ========  ==========  ==========  ==========
tt             8.07e-5   -4.75       -46.06      0.828
slow           7.85e-5   -4.06       -42.81      0.822
fast           8.21e-5   -5.74       -50.89      0.832
skew           6.86e-5   -4.94       -49.38      0.859
fast_res_high  8.48e-5   -4.58       -44.33      0.849
=============  ========  ==========  ==========  ==========

The four gains are 1 at every corner without mismatch. At tt, 27 C, 1.8 V
and code 16 the model gives iptat + ictat = 103.58 nA, and the func bench
103.61 nA on the transistors. Against the transistors, at codes 0, 16 and 31, the model is within
0.073 % (tt), 0.127 % (slow), 0.136 % (fast), 0.166 % (skew) and 0.206 %
(fast_res_high). Over every code from 0 to 31, -20 to 125 C and 1.62 to
1.98 V, each code against its own 27 C, 1.8 V value, the model drifts by
+0.54 to +1.97 % and -1.21 to -1.26 %, inside the project's row of ±5 %.
For the three codes at the six check temperatures the model's operating
points took 14 to 15 ms and the transistors' 29 to 42 s, so the model is
about 1,950 to 2,780 times faster (all from the same CI run). With R2A and R2B
at half length, a planted fault, the fitted model carries a fall of 9.8 to
11.1 % over the five corners in the same CI run's fault check, and the
drift row fails.

Curves
------

Every curve is from ``make curves``: the macro with its drawn leaves
extracted at the five corners of the lock, code 16 unless stated (run of
2026-12-24 on the circuit of 2919f1c).

.. image:: curves/temperature.png
   :alt: trimmed output current against temperature

Trimmed output against temperature, trimmed at 27 C and 1.8 V, at the
corner's supply.

.. image:: curves/compliance.png
   :alt: output current against output voltage

Output current against output voltage, all four outputs swept together.

.. image:: curves/codes.png
   :alt: output current against trim code

Output current against trim code at 27 C and 1.8 V.

.. image:: curves/startup.png
   :alt: start-up at both supply ramps

Start-up from 0 V at the 10 us and the 1 ms supply ramp.

.. image:: curves/psrr.png
   :alt: supply rejection against frequency

Change of the output per volt on VDD, loads on a quiet supply. At 1 MHz the
output moves by 39.5 % (skew) to 66.1 % (slow) per volt, so 50 mV peak to
peak of ripple modulates it by at most 1.7 % peak. The average shift that
the ripple leaves, which the trim cannot remove, is 0.09 to 0.31 % at the
five corners, worst at slow (ripple_shift, CI run of 2026-12-24 at 2919f1c).

.. image:: curves/rail.png
   :alt: other outputs while OUT0 is held at a rail

OUT1 while OUT0 is held at 0 V (250 to 301 us) and at VDD (550 to 601 us),
each through 1 kOhm. With OUT0 at 0 V its cascode's source collapses and
kicks the shared gate and cascode lines: the other three outputs move by up
to 27.9 % (tt) to 39.4 % (fast_res_high), most of it in spikes at the
edges, and are back within 2 % of their earlier value 20.8 to 26.2 us after
release. With OUT0 at VDD they move by up to 8.5 to 23.2 %, in spikes at
the edges, and are within 2 % as soon as it is released (benches/rail.sp,
same run).
