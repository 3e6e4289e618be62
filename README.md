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

All figures are from the schematic (transistor level, kit devices, estimated wire loads) and come from `signoff sim signoff/notis.toml BENCH --corner CORNER --samples 0`, run on this tree. Corners: tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high), fast (ff, 1.98 V, 125 C, low). The trip, supply and top benches set their own temperatures. The start-up bench runs at 1.62 V at every corner.

RESULTS_TABLE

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
| tests/ | pytest, with the cases that the project writes in tests/cases |
| doc/ | Design review table and design failures |
