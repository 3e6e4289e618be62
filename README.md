# NOTIS over-temperature monitor

NOTIS is an over-temperature monitor hard macro for a SKY130 (sky130A) microcontroller. It raises WARN at 80 C and SHDN at 105 C, untrimmed, from 1.62 V to 1.98 V and from -40 C to 125 C. A bandgap core makes a PTAT voltage and a reference, a resistor ladder divides the reference into two pairs of thresholds, and two continuous-time comparators hold the PTAT voltage against them. Each comparator's output selects its own lower tap once it trips, which gives the hysteresis.

The technique follows the over-temperature detector of the integrated class-D power amplifier for inductive powering of medical implants (Section II.D, Fig. 17 and 18), which ran from 5 V with a PTAT slope near 4 mV/C. At 1.8 V the PTAT slope is 1.6 mV/C, every input pair is a low-threshold PMOS, and the hysteresis step is two ladder units (9 mV, 5.5 C).

## Block diagram

```
 VDD ──┬──────────────────┬────────────────────┬───────────────────────────┐
       │                  │                    │                           │
  notis_startup      notis_bgr ◄──── PG ──── notis_opamp                   │
  (pulls PG low      M1..M5 on PG           (two-stage Miller,             │
   while VREF is     Q1, 8 x Q2, Q3          lvt input pair,               │
   low)              R1, R2, Rs (one unit)   INP = VB, INN = VA)           │
       ▲                  │  VA, VB ──────────►  IB ◄── IBOP               │
       └──── VREF ────────┤                                                │
                          ├── VREF ──► notis_ladder ── TSH TSL TWH TWL     │
                          └── VPTAT ─┐                   │   │   │   │     │
                                     ├─► notis_comp (SHDN) ◄─┴───┘   │     │
                                     └─► notis_comp (WARN) ◄─────────┴─────┘
```

| Cell | Ports | Content |
|---|---|---|
| notis | VDD VSS WARN SHDN | Top level, schematic, with estimated wire loads between blocks |
| notis_bgr | VDD VSS PG VA VB VREF VPTAT IBOP | pnp_05v5 core at 1:8 (Q2 as eight instances), pfet_01v8 mirrors, R1, R2 and the PTAT string Rs from one res_xhigh_po unit |
| notis_opamp | VDD VSS INP INN OUT IB | Two-stage Miller op-amp, pfet_01v8_lvt input pair, 11 pF MIM compensation |
| notis_startup | VDD VSS PG VREF | Pulls PG low while VREF is below about 0.56 V |
| notis_ladder | VREF VSS TSH TSL TWH TWL | res_xhigh_po ladder with four taps and end dummies |
| notis_comp | VDD VSS IN REFH REFL OUT BIASP | pfet_01v8_lvt pair, gain stage, inverter output, tap select driven from OUT |

The PTAT string sits in notis_bgr rather than in notis_ladder, so that R1, R2 and Rs are drawn from one identical unit in one array. The trip depends on Rs/R1 and R2/R1, not on the string's match to the ladder.

## Results

Every figure below is from the schematic (transistor level, kit devices, estimated wire loads). Corners: tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high), fast (ff, 1.98 V, 125 C, low). The trip, supply and top benches set their own temperatures. The start-up bench runs at 1.62 V at every corner.

| Figure | Specification | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Shutdown trip, rising | 93 C to 117 C | 105.98 C | 105.93 C | 105.82 C | met |
| Shutdown trip, rising, 30 mismatch samples at tt | 93 C to 117 C | 103.67 C to 109.37 C (mean 105.82, sigma 1.51) | | | met |
| Warning trip, rising | 68 C to 92 C | 80.85 C | 80.85 C | 80.79 C | met |
| Warning trip, rising, 30 mismatch samples at tt | 68 C to 92 C | 77.36 C to 83.21 C (mean 80.59, sigma 1.37) | | | met |
| Shutdown hysteresis | 3 C to 8 C | 5.59 C | 5.53 C | 5.53 C | met |
| Shutdown hysteresis, 30 mismatch samples | 3 C to 8 C | 5.42 C to 5.75 C | | | met |
| Warning hysteresis | 3 C to 8 C | 5.59 C | 5.64 C | 5.59 C | met |
| Warning hysteresis, 30 mismatch samples | 3 C to 8 C | 5.48 C to 5.75 C | | | met |
| Shutdown trip shift, 1.62 V to 1.98 V | at most 1.5 C | 0.106 C | 0.107 C | 0.108 C | met |
| Reference within 1 % after a 10 us ramp to 1.62 V | at most 50 us | 16.95 us | 30.39 us | 13.25 us | met |
| Both flags valid after the same ramp | at most 50 us | 7.43 us | 9.82 us | 10.15 us | met |
| Loop phase margin (Tian's method at PG) | at least 50 deg | 76.5 deg | 85.6 deg | 67.0 deg | met |
| Supply current at 1.8 V, 27 C | at most 40 uA | 26.08 uA | | | met |
| Whole circuit raises the right flags | 1 | 1 | 1 | 1 | met |
| Model shutdown trip against the transistors | at most 1 C | | | | model not built |
| Shutdown trip after one-point trim (stretch) | within 2 C | | | | trim not built |
| Logic bench, reset test, routing and slack | 0 failures, 0 unknowns, 0 violations, slack of at least 0 | | | | logic and flow not built |

These figures are from the schematic and come from one `signoff run signoff/notis.toml` on commit 7ff369b (SIGNOFF OPEN, 15 of 23 items met). The planted fault that swaps the op-amp's input pair was caught in the same run (the loop bench reads a margin of 0 degrees). The trips barely move across the corners because ngspice drops the temperature coefficient of res_xhigh_po and the trip is a ratio of resistors and mirrors. The kit's coefficient must be added back by the model, which is not built yet.

Two crossings of the corners were run once outside CI, on the same commit, with `signoff sim signoff/notis.toml startup loop --corner slow --at temp=125` and `--corner fast --at temp=-40`:

| Crossing | Reference settling | Flags valid | Phase margin |
|---|---|---|---|
| ss, 1.62 V, 125 C | 14.5 us | 11.3 us | 76.0 deg |
| ff, 1.62 V (start-up) or 1.98 V (loop), -40 C | 18.9 us | 7.8 us | 75.1 deg |

The other blocks' crossings (passives against transistors, the comparator and ladder benches) have not been run yet.

The rows that are not met, and the parts of the specification that are not built yet, are listed in `signoff/pending`, which CI prints.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice 45 and the sky130A PDK under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run the main job, the whole circuit's trips at the typical corner:

    signoff sim signoff/notis.toml trip --corner tt --samples 0

Run the tests and the whole sign-off (this is what CI runs):

    make check

`make BENCH CORNER=slow` runs one bench at one corner, and `make test` runs the pytest suite alone.

## Layout of the tree

| Folder | Contents |
|---|---|
| circuits/ | One hand-written subcircuit a file, and the top level notis.spice |
| benches/ | ngspice decks, one for each bench of the sign-off, and the block benches |
| notis/ | Python: trip extraction from the trip and supply benches, gm/ID tables |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| tests/ | pytest, the cases that the project writes (tests/cases) and the planted faults (tests/faults) |
| doc/ | Design review table and design failures |
