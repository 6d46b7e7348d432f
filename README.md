# Kumra

Kumra is a 100 nA current reference with four cascoded NMOS sink outputs, in SKY130, for a battery-free RFID temperature tag glued to a power module. A current-mode bandgap core makes a temperature-stable current, a 5-bit PMOS bank scales it, and a weak-inversion NMOS mirror copies it to four outputs. The code is trimmed in production at 27 C and 1.8 V from two measurements of the LSB on each part. Cut-off replicas of the trim switches and of the idle start-up device return their leakage, so the trimmed current holds at 125 C.

The whole reference is at transistor level: six leaf cells as xschem schematics, with hand-written SPICE above them. Five of them, the bias generator kumra_bias, are drawn in Magic (doc/layout.rst), and every row is simulated on their extracted netlists. The output mirror stays a schematic.

```
 VDD ──┬──────────────┬──────────────────┬────────────────┬──────────────────┐
       │              │                  │                │                  │
 kumra_startup   kumra_core          kumra_ota       kumra_trim        kumra_mirror
 MSU pulls VX    MPD diode sets VG   INP = VA        38 base units     wide-swing cascode
 up through RSU  MP1 → VA → Q1, R2A  INN = VB        + 1,2,4,8,16      input, gate-line
 until the drop  MP2 → VB → R1 → Q2  OUT = VX        drain-switched    precharge, four
 across R1 tops  MNLS (gate VX) → VG BIAS = VG       segments → IOUT   cascoded outputs
 the VE side     lvt, W/L 94         CC + RZ on VX
       │              │                  │                │                  │
 kumra_leak: replica of MSU → VX, replicas of the trim switches → IOUT       OUT0..OUT3
 VSS ──┴──────────────┴──────────────────┴────────────────┴──────────────────┘
```

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| TRIM0..TRIM4 | input | trim code, CMOS levels, static, always driven; TRIM4 is the MSB, code 16 is the untrimmed default |
| OUT0..OUT3 | output | 100 nA sinks after trim, 0.3 to 1.4 V |

## Results

From `signoff run signoff/kumra.toml` on this machine, 2026-12-23, with the five drawn leaves simulated from their extraction and kumra_mirror from its schematic (signoff's table labels every row "on the schematic", because the top's own wiring is an estimated load). Corners: tt, slow (ss, 1.62 V, -20 C, resistors and capacitors high), fast (ff, 1.98 V, 125 C, low) and skew (fs, 1.62 V, 125 C, low).

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| func_typical_low, func_typical_high | 95 to 105 nA | 101.6 nA | tt | met |
| func_corners_low, func_corners_high | 70 to 130 nA | 91.3 to 121.6 nA | slow, skew | met |
| supply_current, supply_current_stretch | at most 1000 (700) nA | 484.5 nA | tt | met |
| trim_accuracy_low, _high, 30 samples | 97 to 103 nA | 98.5 to 101.6 nA | tt | met |
| trim_range_low, _high, 30 samples | at least 1 LSB | 6.2 LSB | fast, slow | met |
| drift_high, drift_low (and stretch) | within ±5 (±3) % | +1.81, -1.19 % | skew, 1.62 V | met |
| output_compliance | at most 1 % | 0.45 % | fast, -20 C | met |
| phase_margin, phase_margin_design (project) | at least 55 (62) deg | 65.2 deg | fast, -20 C, code 0 | met |
| startup_time, startup_time_design (project) | at most 100 (75) us | 74.4 us | slow, 10 us ramp | met |
| pair_headroom (project) | at least 100 mV | 107 mV | skew | met |
| ripple_shift (project) | at most 0.5 % | 1.25 % | slow | missed, pending |
| startup_dead_zone_drive (project), 30 samples | at least 0.5 of VDD | 0.81 | skew | met |
| startup_trip_spread (project), 30 samples | sigma at most 4.8 mV | 4.15 mV | slow | met |
| brownout_recovery (project) | at most 100 us | 119.3 us | slow | missed, pending |
| brownout_shift (project) | at most 2 % | 0.35 % | fast | met |
| startup mismatch and final-current rows (project) | see signoff/kumra.toml | 83.6 to 121.5 nA | slow, skew | met |
| model_agreement | at most 1 % | not built | | pending |

`signoff run signoff/kumra_bias.toml` (the drawn block, 2026-12-23): DRC clean, LVS match, bias_startup_time 74.7 us at worst (slow, 10 us ramp) on the flat extraction, and the planted missing via in R1's chain caught by LVS. Everything not yet met or built is in `signoff/pending`, which `make check` prints.

## Set-up and run

```
make            # xschem netlists, then the whole macro at tt: the four output currents and the supply current
make layout     # Magic layouts of the five drawn leaves and of kumra_bias, under build/layout
make check      # tcltests of the trim procedure, then signoff run on both configurations in signoff/
make crossings  # the crossings outside the signed-off corners, recorded in doc/crossings.rst
```

`make check` is the test command, and `.ci/run` calls it on a fresh machine after installing what it uses. A clean `.ci/run` took 609 s on the 8-core development machine, 2026-12-23 (SIGNOFF OPEN for kumra, SIGNOFF PASS for kumra_bias). The models configuration alone used about 66 CPU minutes in an earlier run, so a 2-core machine should need about 35 minutes, above the 30 minutes that CI aims at. That 2-core time is an estimate and has not been run.

The project needs:

- `signoff`, the sign-off tool. It judges every row above against the locked limits in `signoff/kumra.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.
- ngspice 45, xschem, Magic, netgen, KLayout, tclsh 8.6 with tcllib, GNU make and patch.
- The SKY130 PDK (sky130A) under `$PDK_ROOT`, default `/opt/pdk`.

## Trim

The production trim procedure is the Tcl package `kumra::trim` in `tcl/`. It reads one output at codes 8 and 24, takes the LSB as their difference over 16, sets code = 8 + round((100 nA - I8) / LSB) clamped to 0..31 and reads again at that code. The trim and drift benches run the same package with an ngspice-backed measurement command. Its tcltests run with `make test`.

## Documents

The design notes are in doc/: Bias generator (core, OTA and start-up), Trim bank and leakage compensation, Output mirror, Layout, Crossings record (the crossings outside the signed-off corners, generated by `make crossings`), Design review of the plan (the review findings and the runs that cover them) and Design failures (failures met while building the circuit, with cause and fix). The trim procedure is described in Production trim procedure, in tcl/.
