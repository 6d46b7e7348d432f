Kumra datasheet
===============

Kumra is a 100 nA current reference with four cascoded NMOS sink outputs,
for a battery-free RFID temperature tag in SKY130. A current-mode (Banba)
bandgap core makes a current that holds over -20 to 125 C, a 5-bit PMOS bank
scales it, and a weak-inversion NMOS mirror copies it to four outputs. Each
part is trimmed at 27 C and 1.8 V by a Tcl procedure that measures its own
LSB. Cut-off replicas of the trim switches and of the idle start-up device
return their leakage, so the trimmed current holds at 125 C.

.. image:: curves/layout.png
   :alt: drawn kumra_bias

The bias generator kumra_bias (core, OTA, start-up, replicas and trim bank)
is drawn, 446.5 um x 143.3 um (0.064 mm2). The output mirror kumra_mirror is
a schematic with estimated wire loads.

Block diagram
-------------

::

   VDD ─┬──────────────┬──────────────────┬───────────────┬──────────────────┐
        │              │                  │               │                  │
   kumra_startup   kumra_core         kumra_ota       kumra_trim       kumra_mirror
   comparator on   MPD sets VG        INP = VA        38 base units    cascoded input,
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
(38 + code) / 54, into IOUT.

.. image:: curves/kumra_core.png
   :alt: schematic of kumra_core

.. image:: curves/kumra_ota.png
   :alt: schematic of kumra_ota

Pins
----

============  =========  =====================================================
Pin           Direction  Function
============  =========  =====================================================
VDD           supply     1.62 to 1.98 V
VSS           supply     ground
TRIM0..TRIM4  input      trim code, CMOS levels, static and always driven;
                         TRIM4 is the MSB and code 16 the untrimmed default
OUT0..OUT3    output     current sinks, 100 nA after trim, 0.3 to 1.4 V
============  =========  =====================================================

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

@@characteristics@@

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

@@errors@@

Behavioural model
-----------------

model/kumra.va is a static Verilog-A module, compiled by ``make model`` with
OpenVAF, with the macro's pins. Each output sinks

    I = gain_k (I_PTAT + I_CTAT) (base + code) / (base + 16)
        (1 + ksup (VDD - 1.8 V)) (1 + kout (V_OUT - vout_ref))

    I_PTAT = iptat (1 + kptat dT) / rho,  I_CTAT = ictat (1 - kvbe dT) / rho,
    rho = 1 + tcr1 dT + tcr2 dT^2,  dT = T - 27 C

where the code is read from the TRIM pins against half the supply. The model
bench (benches/model.tcl) fits the parameters at each corner from block runs
of the macro with its drawn leaves extracted: OUT0 to OUT3, VA and the drop
across R1 at -20, 0, 27, 60, 90 and 125 C; codes 8, 16 and 24; 1.62 and
1.98 V; and OUT0 lowered by 0.4 V. The PTAT share at 27 C comes from the
drop across R1 against VA and the ratio of R2 to R1 (134 to 8 segments),
kptat and kvbe are the relative slopes of that drop and of VA, and tcr1 and
tcr2 take what the resistors, mirrors and leakage leave. The bench then
compares the model with the transistors at -10, 15, 40, 75, 100 and 115 C,
none of them used by the fit, at code 16 and the corner's supply.

@@model@@

Curves
------

Every curve is from ``make curves``: the macro with its drawn leaves
extracted at the four corners of the lock, code 16 unless stated (@@curvesrun@@).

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

Change of the output per volt on VDD, loads on a quiet supply. @@psrr@@

.. image:: curves/rail.png
   :alt: other outputs while OUT0 is held at a rail

OUT1 while OUT0 is held at 0 V (250 to 301 us) and at VDD (550 to 601 us).
@@rail@@
