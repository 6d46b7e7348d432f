# Kumra

Kumra is a 100 nA current reference with four cascoded NMOS sink outputs, in SKY130, for a battery-free RFID temperature tag glued to a power module. A current-mode bandgap core makes a temperature-stable current, a 5-bit PMOS bank scales it, and a weak-inversion NMOS mirror copies it to four outputs. The code is trimmed in production at 27 C and 1.8 V from two measurements of the LSB on each part. Cut-off replicas of the trim switches and of the idle start-up device return to IOUT and VX the leakage of those devices, which is a few tens of picoamperes at 125 C and moves the trimmed drift by 0.04 % at 125 C and 0.2 % at 150 C at the fast corner (Trim bank and leakage compensation, Leakage replicas in the macro); the larger leakage of the switched-on units and of the mirror's drains is not compensated.

The whole reference is at transistor level: six leaf cells as xschem schematics, with hand-written SPICE above them, all six drawn in Magic (Layout, in doc/). The macro kumra places the drawn bias generator kumra_bias and the drawn output mirror kumra_mirror with every pin on its edge, 588.2 um x 145.3 um (0.085 mm2), and Magic writes its LEF view. Every row is simulated on the extracted leaves, and the macro's compliance on its flat extraction.

```
 VDD ──┬──────────────┬──────────────────┬────────────────┬──────────────────┐
       │              │                  │                │                  │
 kumra_startup   kumra_core          kumra_ota       kumra_trim        kumra_mirror
 MSU pulls VX    MPD diode sets VG   INP = VA        33 base units     wide-swing cascode
 up through RSU  MP1 → VA → Q1, R2A  INN = VB        + 1,2,4,8,16      input, gate-line
 until the drop  MP2 → VB → R1 → Q2  OUT = VX        drain-switched    precharge, four
 across R1 tops  MNLS (gate VX) → VG BIAS = VG       segments → IOUT   cascoded outputs
 the VE side     lvt, W/L 94         CC + RZ on VX
       │              │                  │                │                  │
 kumra_leak: replica of MSU → VX, replicas of the trim switches → IOUT       OUT0..OUT3
 VSS ──┴──────────────┴──────────────────┴────────────────┴──────────────────┘
```

| Pin | Direction | Layer, edge | Function |
|---|---|---|---|
| VDD | supply | metal2, west | 1.62 to 1.98 V |
| VSS | supply | metal2, west and south | ground |
| TRIM0..TRIM4 | input | metal4, north | trim code, CMOS levels, static, always driven; TRIM4 is the MSB, code 16 is the untrimmed default |
| OUT0..OUT3 | output | metal2, east | 100 nA sinks after trim, 0.3 to 1.4 V |

## Results

From the clean `.ci/run` of 2026-12-24 at 2919f1c: `signoff run signoff/kumra.toml` gave SIGNOFF OPEN, with every row met but the project's start-up design target, which is on the pending list; the five drawn leaves are simulated from their extraction and kumra_mirror from its schematic (signoff's values list labels every run "configured", since each cell's view is set in the configuration and the top's own wiring is an estimated load). Corners: tt, slow (ss, 1.62 V, -20 C, resistors and capacitors high), fast (ff, 1.98 V, 125 C, low), skew (fs, 1.62 V, 125 C, low) and fast_res_high (ff, 1.98 V, 125 C, high).

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| func_typical_low, func_typical_high | 95 to 105 nA | 103.6 nA | tt | extracted | met |
| func_corners_low, func_corners_high | 70 to 130 nA | 89.7 to 124.1 nA | fast_res_high, skew | extracted | met |
| supply_current, supply_current_stretch | at most 1000 (700) nA | 533.8 nA | tt | extracted | met |
| trim_accuracy_low, _high, 30 samples, and the project's trim_accuracy_*_corners | 97 to 103 nA | 97.94 to 101.62 nA | fast, skew | extracted | met |
| trim_range_low, _high, 30 samples, and the project's trim_range_*_corners | at least 1 LSB | 3.92 LSB | fast_res_high | extracted | met |
| drift_high, drift_low (and stretch) | within ±5 (±3) % | +1.86, -1.22 % | skew, fast_res_high, 1.62 V | extracted | met |
| drift_code0_*, drift_code31_* (project) | within ±5 % | +2.06, -1.29 % | skew, 1.62 V | extracted | met |
| output_compliance | at most 1 % | 0.29 % | fast_res_high, -20 C | extracted | met |
| phase_margin, phase_margin_design (project) | at least 55 (62) deg | 68.8 deg | fast, -20 C, code 0 | extracted | met |
| startup_time | at most 100 us | 88.6 us | fast_res_high, 10 us ramp | extracted | met |
| startup_time_design (project) | at most 75 us | 88.6 us | fast_res_high, 10 us ramp | extracted | pending |
| model_agreement | at most 1 % | 0.21 % | fast_res_high | model against extracted | met |
| model_drift_high, model_drift_low (project) | within ±5 % | +1.97, -1.26 % | skew, fast | model | met |
| pair_headroom (project) | at least 100 mV | 106 mV | skew | extracted | met |
| ripple_shift (project) | at most 0.5 % | 0.31 % | slow | extracted | met |
| startup_dead_zone_drive (project), 30 samples | at least 0.5 of VDD | 0.807 | skew | extracted | met |
| startup_trip_spread (project), 30 samples | sigma at most 4.8 mV | 3.73 mV | slow | extracted | met |
| startup_rearm, startup_rearm_mismatch (project) | at most 50 us | 33.1 us | fast_res_high, sample 15 | extracted | met |
| brownout_recovery (project), dips of 50 us with 10 us edges to 0.4 to 1.2 V and a 1.62 to 1.98 V step | at most 100 us | 87.0 us | slow | extracted | met |
| brownout_recovery_cold (project), the same at tt, slow and fast | at most 100 us | 80.3 us | slow, -20 C, 1.98 V | extracted | met |
| overdrive_recovery, overdrive_recovery_cold (project) | at most 100 us | 78.1 us | slow, -20 C, 1.98 V | extracted | met |
| brownout_shift (project) | at most 2 % | 0.41 % | fast_res_high | extracted | met |
| startup mismatch and final-current rows (project) | see signoff/kumra.toml | 79.0 us; 85.0 to 124.0 nA | slow, fast_res_high, skew | extracted | met |

The four planted faults were caught: the output mirror at half width (func_typical_low, 51.5 nA), R2A and R2B at half length (model_drift_low, -11.1 %), and the trim procedure's LSB over 8 codes and code step with the wrong sign (the tcltests of `make test`). `signoff run signoff/kumra_bias.toml` (the drawn block) gave SIGNOFF PASS: DRC clean, LVS match, bias_startup_time 87.2 us at worst (fast_res_high, 10 us ramp) on the flat extraction, and the planted missing via in R1's chain caught by LVS. `signoff run signoff/kumra_macro.toml` (the drawn macro) gave SIGNOFF PASS: DRC clean, LVS match, the LEF view's pins and size, macro_output_compliance 0.29 % on the flat extraction, and the planted missing via on OUT2 caught by LVS.

Outside CI: `make yield` put all 1,000 samples (200 at each of the five corners) within 97 to 103 nA after trim (Trim yield, run of 2026-12-23 at 8cd5d30, before the start-up's repair for the cold brown-out), and `make crossings` met every row at the eleven crossings but one: start-up reaches 86.3 us against the project's 75 us at four hot crossings (Crossings record, run of 2026-12-23 at 765fa60, an earlier circuit), which stays in `signoff/pending` with its three recorded attempts. `make check` prints that list.

## Model

model/kumra.va is a static Verilog-A model of the four output currents against temperature, supply, trim code and output voltage. Besides the core's PTAT and CTAT parts it carries the trim bank's own terms: the temperature coefficient of a switched unit against a base unit, and the junction leakage that each switched unit and each off switch adds. The model bench fits its parameters at each corner from block runs of the extracted leaves at codes 0, 8, 16, 24 and 31, checks it against the transistors at codes 0, 16 and 31 at temperatures the fit did not use, and records the drift of every code over temperature and supply, each against its own 27 C, 1.8 V value. The equations and the fitted parameters are in the datasheet.

## Set-up and run

```
make            # xschem netlists, then the whole macro at tt: the four output currents and the supply current
make layout     # Magic layouts of the six leaves, kumra_bias and the macro kumra with its LEF, under build/layout
make model      # the Verilog-A model, compiled by OpenVAF into build/model/kumra.osdi
make check      # tcltests, then signoff run on the three configurations in signoff/
make crossings  # the crossings outside the signed-off corners, recorded in doc/crossings.rst
make yield      # the production trim over 200 mismatch samples a corner, recorded in doc/yield.rst
make curves     # the datasheet's curves and pictures, under doc/curves, and the replicas' contribution
```

`make check` is the test command, and `.ci/run` calls it on a fresh machine after installing what it uses. A clean `.ci/run` took 1982 s on the 8-core development machine with nothing else running, 2026-12-24 at 2919f1c (SIGNOFF OPEN for kumra with the start-up design target pending, SIGNOFF PASS for kumra_bias and kumra_macro). It used about 214 CPU minutes, so a 2-core machine should need about 110 minutes, above the 30 minutes that CI aims at. That 2-core time is an estimate and has not been run.

The project needs:

- `signoff`, the sign-off tool. It judges every row above against the locked limits in `signoff/kumra.limits.toml` (the macro's rows, on the extracted leaves), `signoff/kumra_bias.limits.toml` (the drawn bias generator) and `signoff/kumra_macro.limits.toml` (the drawn macro), and runs DRC, LVS, the LEF check and the planted faults. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which `make check` prints first.
- ngspice 45, xschem, Magic, netgen, KLayout, OpenVAF, tclsh 8.6 with tcllib, GNU make and patch.
- The SKY130 PDK (sky130A) under `$PDK_ROOT`, default `/opt/pdk`.
- For `make curves` only: gnuplot (Debian's gnuplot-nox, which is not installed on the machine image and comes from Debian's packages), ImageMagick's `convert`, and the Python of `$PYTHON_EXE` with the klayout module.

## Trim

The production trim procedure is the Tcl package `kumra::trim` in `tcl/`. It reads one output at codes 8 and 24, takes the LSB as their difference over 16, sets code = 8 + round((100 nA - I8) / LSB) clamped to 0..31 and reads again at that code. The trim and drift benches run the same package with an ngspice-backed measurement command. Its tcltests run with `make test`.

## Documents

The datasheet (Kumra datasheet, in doc/) gives pins, operating conditions, electrical characteristics, the trim procedure, errors before and after trim, the model and the curves. The design notes are in doc/: Bias generator (core, OTA and start-up), Trim bank and leakage compensation, Output mirror, Layout, Crossings record (generated by `make crossings`), Trim yield (generated by `make yield`), Design review (the review findings and the runs that cover them) and Design failures (failures met while building the circuit, with cause and fix). The trim procedure is described in Production trim procedure, in tcl/.
