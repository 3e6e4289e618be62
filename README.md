# NOTIS over-temperature monitor

NOTIS is an over-temperature monitor hard macro for a SKY130 (sky130A) microcontroller. It raises WARN at 80 C and SHDN at 105 C, untrimmed, from 1.62 V to 1.98 V and from -40 C to 125 C. A bandgap core makes a PTAT voltage and a reference, a resistor ladder divides the reference into two pairs of thresholds, and two continuous-time comparators hold the PTAT voltage against them. Each comparator's output selects its own lower tap once it trips, which gives the hysteresis. Four static trim pins move the shutdown taps in steps of 1.4 C. A third output, VALID, is high only while the flags can be trusted, and while it is low both flags are forced high. A small block of logic, notis_ctrl, deglitches both flags on a 1 MHz clock for the host and drives its POWER_DOWN and DRIVER_OFF controls.

The technique follows the over-temperature detector of the integrated class-D power amplifier for inductive powering of medical implants (Section II.D, Fig. 17 and 18), which ran from 5 V with a PTAT slope near 4 mV/C. At 1.8 V the PTAT slope is 1.6 mV/C, every input pair is a low-threshold PMOS, and the hysteresis step is two ladder units (9 mV, 5.5 C).

The datasheet, with the pins, the electrical characteristics, the typical curves and the trim procedure, is [doc/datasheet.md](doc/datasheet.md).

## Block diagram

```
 VDD ──┬──────────────────┬────────────────────┬───────────────────────────┐
       │                  │                    │                           │
  notis_startup      notis_bgr ◄──── PG ──── notis_opamp                   │
  (biases the op-amp M1..M5 on PG           (two-stage Miller,             │
   while VREF is     Q1, 8 x Q2, Q3          lvt input pair,               │
   low; VALID)       R1, R2, Rs (one unit)   INP = VB, INN = VA)           │
    ▲   │   └──► IBOP ◄───┤  VA, VB ──────────►  IB ◄── IBOP               │
    └───┼─ VREF ──────────┤                                                │
        │                 ├── VREF ──► notis_ladder ── TSH TSL TWH TWL     │
      VALID               │            ▲ TRIM3..0      │   │   │   │       │
        │                 └── VPTAT ─┐                 │   │   │   │       │
        ├──────────────────────────► ├─► notis_comp (SHDN) ◄─┴───┘   │     │
        └──────────────────────────► └─► notis_comp (WARN) ◄─────────┴─────┘
```
| Cell | Ports | Content |
|---|---|---|
| notis | VDD VSS WARN SHDN VALID TRIM0 TRIM1 TRIM2 TRIM3 | Top level: the five blocks, drawn with the wires between them by layout/notis.tcl |
| notis_bgr | VDD VSS PG VA VB VREF VPTAT IBOP | pnp_05v5 core at 1:8 (Q2 as eight instances), pfet_01v8 mirrors, R1, R2 and the PTAT string Rs from one res_xhigh_po unit. Drawn |
| notis_opamp | VDD VSS INP INN OUT IB | Two-stage Miller op-amp, pfet_01v8_lvt input pair, 11 pF MIM compensation. Drawn |
| notis_startup | VDD VSS PG VREF IBOP VALID | Sends about 0.5 uA into the op-amp's bias while VREF is below about 0.65 V, so the op-amp pulls PG down itself. Decides VALID from a supply sense, the start-up's release, a hold and a supply-fall detector. Drawn |
| notis_ladder | VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TSH TSL TWH TWL | res_xhigh_po ladder with four taps and a trim selector on the shutdown taps. Drawn |
| notis_comp | VDD VSS IN REFH REFL OUT BIASP VALID | pfet_01v8_lvt pair with its body at VDD, a 13 us low-pass on the difference of its inputs, gain stage, decision node with the tap select, output forced high while VALID is low |
| notis_ctrl | clk rst_n valid warn shdn power_down driver_off | SystemVerilog on the host's 1 MHz clock: synchronisers, four-sample filters, POWER_DOWN and DRIVER_OFF (rtl/notis_ctrl.sv) |

The PTAT string sits in notis_bgr rather than in notis_ladder, so that R1, R2 and Rs are drawn from one identical unit in one array. The trip depends on Rs/R1 and R2/R1, not on the string's match to the ladder.

Each comparator low-passes the difference of its two inputs (a 9.1 MOhm resistor in each, and 0.45 pF with the pair's gates across the filtered nodes). A 20 mV supply step with 100 ns edges moves VPTAT against the taps by up to 50 mV for about 2 us while the core's loop recovers, and a flag held at mid-band of its 9 mV hysteresis would otherwise follow it. The filter carries no DC current, so it moves no trip.

## Trim

TRIM3..TRIM0 are static inputs from the host's fuses or registers, read as a two's complement code from -8 to +7. The code 0000, which blank fuses and reset registers read, is the untrimmed setting. The selector, two trees of transmission gates inside notis_ladder, picks TSH and TSL together from a fine section of half units (two short units in parallel), so the hysteresis stays two short units at every code. A higher code raises both shutdown taps and the shutdown trip.

| Code | TRIM3..0 | Shutdown trip, rising, tt |
|---|---|---|
| -8 | 1000 | 94.87 C |
| 0 | 0000 | 105.98 C |
| +7 | 0111 | 115.71 C |

The step is 1.39 C at both ends (`make trim-codes`, run once outside CI on commit 165b71f, drawn core from its extraction).

The one-point trim approaches the rising trip from below, because SHDN has hysteresis. The die is held at 105 C plus half a step (105.7 C) with code +7 written and SHDN low. The code is then stepped down one code at a time, every pin changing in one write with 100 ns edges, and each code is held for 100 us so that the taps settle through the comparator's input filter. The first code at which SHDN rises is kept, which puts the trimmed rising trip within half a step of 105 C. The trim bench (`python3 -m notis.trim`, a command bench) does this on each of 30 mismatch samples at tt in one transient that carries the comparator's state, stopping once SHDN rises, then bisects that sample's trimmed rising trip on the same netlist and mismatch draw.

## VALID and fail-safe flags

A flag that cannot be trusted reads asserted, and VALID says when the flags can be trusted. notis_startup decides it by time rather than by level, because VREF alone has nothing to be judged against. VALID rises once three conditions have held together for a while:

- The supply sense reads a good supply: 8/11 of VDD, from a 7.9 MOhm divider, above VREF. It acts near 1.49 V falling at tt and slow, so never inside the operating range.
- The start-up has let go: VREF is above the threshold of the start-up's sense inverter, about 0.65 V.
- A hold has run out: a PG-mirrored current of about 40 nA charges 1.1 pF to the threshold of an inverter, about 18 us at tt. Losing either of the first two conditions empties it at once.

VALID is the NOR of the three, with a fourth pull-down from a supply-fall detector. VREF falls with the supply, so the sense cannot see a fast fall, and the core can collapse before KICK rises. The charged hold capacitor keeps the old supply, and a regular pfet from it, whose gate follows VDD one VSG down through a diode at about 8 nA and 0.15 pF, pulls VALID low once VDD has fallen about 0.2 V below the hold. The hold keeps its charge through the dip, so the same detector holds VALID low at the bottom of a dip to 0.5 V, where the NOR has no drive left, and KICK or the sense empties the hold as before. VALID is a CMOS output, low when the macro is unpowered.

While VALID is low, each comparator's pin is forced high. The force acts after the tap select, so the comparator's own decision still chooses its tap and the trim keeps its reach. A switch pair across each of the two filter resistors holds the filter at the present difference of its inputs, so that at the release the comparator decides from its inputs and not from the start-up's transient. The force lifts 0.1 us to 0.2 us after the switches open, and a falling VALID forces the pins at once. notis_ctrl takes VALID low as a reset (see Control logic).

With the die at least 3 C above a flag's rising trip, that flag is high from the end of a 10 us supply ramp on. With the die at least 3 C below a falling trip, the flag is right within 50 us of the start of the ramp. In a supply dip the flags are forced high once VALID falls, and are right within 50 us of the supply's return. Inside a hysteresis band a power-up may leave a flag high, which is the safe side.

![Hot power-up and three supply dips at tt, die at 112 C](doc/dip_hot.png)

The start-up no longer pulls PG. While VREF is low it sends about 0.5 uA into the op-amp's bias (IBOP), so the op-amp is biased before the core runs and pulls PG down at its own slew rate, and the core rises once instead of collapsing and starting again.

## Control logic

notis_ctrl runs on the host's 1 MHz clock. Each flag passes a two-flop synchroniser and a filter that changes state only after four equal samples that differ from it. POWER_DOWN follows the filtered warning or shutdown, and DRIVER_OFF follows the filtered shutdown, so it is set by SHDN and held until SHDN has cleared. Reset (rst_n, asserted low) sets the synchronisers and filters to the asserted state, and the outputs come from the filter state alone, so both outputs are asserted from reset until four clean samples say otherwise.

The flags are valid only 50 us after the supply ramp starts, so a counter keeps both filters from clearing until 50 clocks after reset is released. Reset is released on a clock edge through a two-flop reset synchroniser, so an output first clears on the 53rd rising clock edge after rst_n rises. The host must not release rst_n before the supply ramp starts. The filters may set at any time.

The macro's VALID output is low while its flags cannot be trusted (unpowered, during the start-up and during a supply dip). VALID low resets the logic as rst_n low does: both outputs are asserted at once, and the synchronisers, filters and settling counter restart. Its release goes through the same reset synchroniser, so after VALID rises an output can first clear on the 53rd rising clock edge, and only if its flag has read low on the four clocks before. A VALID at x or z in simulation is taken as low.

| Port | Direction | Description |
|---|---|---|
| clk | Input | 1 MHz clock |
| rst_n | Input | Asynchronous reset, asserted low, released on a clock edge |
| valid | Input | VALID from NOTIS, asynchronous to clk. Low acts as rst_n low |
| warn, shdn | Input | WARN and SHDN from NOTIS, asynchronous to clk |
| power_down | Output | Filtered warning or shutdown |
| driver_off | Output | Filtered shutdown, held until it clears |

- The testbench (tb/notis_ctrl_tb.sv) compares both outputs on every cycle with a cycle model written apart from the RTL (tb/notis_ctrl_model.sv). It runs directed sequences (a power-up with VALID low past the release of reset, reset and then VALID released with each flag high and low, a flag falling during the settling time, glitches of one to three cycles and pulses of four and five, SHDN clearing while WARN holds, both flags together, chatter at the band edges, reset asserted mid-run, VALID falling while both outputs are clear, VALID glitches low from 1 ns to 650 ns and high for up to three cycles, VALID toggling while the flags chatter) and 40,000 seeded random cycles with VALID mostly high, and counts its failures.
- The reset test (tb/notis_ctrl_reset_tb.sv) holds each flag and VALID at 0, 1, x or z through reset and the synchroniser, then the flags at 0 or 1 and VALID at 1, in 256 instances, and later takes VALID from 1 to its held level mid-run. It counts every unknown on either output from the first clock after reset (logic.reset_unknowns), and every output deasserted while VALID is held at 0, x or z as a failure. tb/run_logic.sh adds these to the testbench's failures and prints the sum as logic.failures.
- flow/run.sh takes notis_ctrl through the kit's stock OpenROAD flow on sky130hd with the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V, the faster of the two ff views) corners, then reads the routed block again at each corner on its own, with its extracted parasitics and a 5 % derate. The flag, VALID and reset inputs are asynchronous and end on synchronisers, so their wires are bounded to 20 ns instead of being timed against the clock.
- In the whole-circuit bench the logic runs in Icarus beside the transistors through ngspice's d_cosim (tb/notis_ctrl_cosim.sv packs the ports into one input and one output vector). The clock and reset come through 1 kOhm and 10 fF with 10 ns edges, and each flag and VALID is read at half the supply. d_cosim serves one analysis a run, so the bench is a command (notis/top.py) that runs each of its transients in an ngspice run of its own. Besides the power-ups at -40 C and 125 C and the state-started run, it powers up with the die at 112 C and dips the supply to 0.5 V for 20 us with 1 us edges from 150 us. VALID must be high from 90 us, so that the settling count has run out before the dip, and DRIVER_OFF and POWER_DOWN must stay above 0.9 VDD through the whole run.

## Layout

The bandgap core, the op-amp, the ladder, the comparator and the start-up are drawn by Magic scripts with the kit's device generators, one file a block under layout/, with the shared procedures in layout/common.tcl. `make layout` writes build/layout/CELL.gds for each, and doc/layout_png.py draws the pictures below from them.

| Cell | Size | Matching as drawn |
|---|---|---|
| notis_bgr | 373.7 um x 105.5 um | Q1 at the centre of a 3 x 3 pnp array with the eight Q2 around it, Q3 beside it. R1, R2 and Rs as one interleaved array of 28 units in one orientation, with a shorted dummy at each end. M1 to M4 in one row of four fingers each, in the order M2 M3 M1 M4 M4 M1 M3 M2, with dummy fingers at both ends |
| notis_opamp | 178.5 um x 198.0 um | Input pair as 16 fingers of w 20 each, ABBA ABBA ABBA ABBA above BAAB BAAB BAAB BAAB. Load mirror ABBA. Bias, tail and second-stage source as fingers of one width on one diffusion. Cc as six 30 um x 30 um MIM units |
| notis_ladder | 153.0 um x 54.7 um | 78 units of one width and orientation in chain order, the short units around the taps between the long groups, a shorted dummy at each end. The trim selector beside the fine section |
| notis_comp | 130.2 um x 97.2 um | Input pair as four units of two fingers (w 7.5) for each device, ABBA above BAAB, with a dummy at each end of both rows, in one n-well on VDD. Load mirror as the two fingers of one device around a shared source, with dummies. Each 9.1 MOhm filter resistor as 14 series units of 87.5 um, the two interleaved in one array with a shorted dummy at each end, and both MIM capacitors over the array |
| notis_startup | 196.9 um x 106.5 um | PMOS row (kick and op-amp bias, sense load and bias, hold mirror, the detector's diode, the NOR) above an NMOS row, each pin on an m2 stub down to an m3 track of its net in the channel between them. The sense pair and its load side by side with a dummy at each end. The detector in an n-well of its own on the hold. The 11-unit divider as one column of res_xhigh_po units of one orientation with a dummy at each end. The hold and fall capacitors as MIM below the rows |

![notis_bgr](doc/notis_bgr.png)
![notis_opamp](doc/notis_opamp.png)
![notis_ladder](doc/notis_ladder.png)
![notis_comp](doc/notis_comp.png)
![notis_startup](doc/notis_startup.png)

One drawn notis_comp (12652 um2) serves both comparators. Its small devices (gain stage, inverters, tap and filter switches, VALID buffers, release delay and output NAND) stand in one row of pfets over one row of nfets, each net on an m2 track of its own in each channel, and the nets between blocks run on m3 trunks beside the filter array. A 1225 um resistor cannot stand beside the pair, so each filter resistor is split into 14 units in the schematic as well, which lowers it by 0.03 %. The filtered nodes hold the input difference at high impedance, so their trunks and tracks run between their own two inputs, with release and the pair's outputs further off.

Every port and every inner net that a bench names is labelled on metal. Every block and the whole macro are clean in the kit's KLayout deck and in Magic, and match their schematics in LVS.

### The macro

layout/notis.tcl places the five blocks and draws the wires between them, with no router. The macro is 606.0 um x 338.0 um (204,830 um2). The bandgap core spans the top, with the start-up beside its right end, where IBOP, VREF and PG leave the core. The op-amp sits under the core's left end with its input trunks right under the core's VA and VB tracks. The two comparators stand side by side under the core's right end, their pins facing down into a channel above the ladder.

- Each instance carries its schematic instance's name (xbgr, xopamp, xstart, xladder, xshdn, xwarn). In the macro's flat extraction signoff names each net as in the schematic (xshdn/outb becomes xshdn_outb), so a bench's path such as xdut.xshdn.outb still reaches it. A node between resistors in series is merged away in LVS and keeps its name only through a label in the top cell, so the ladder's base_fine, which the benches hold at power-up, is labelled there.
- In the channel the wires run on m4 across and on m3 up and down. Over the blocks they run on m4 up and down and on m5 across. VPTAT and VREF come down the gap between the op-amp and the shutdown comparator, and the taps reach the comparators from the ladder's upper edge, apart from TSL, which leaves the ladder's lower edge and comes up over it on m4.
- VDD joins an m4 spine on the left edge and VSS one on the right edge, through m5 straps over the core's VDD strap, over the core's pnp tap ring and across the channel.
- Every port is on m4 at the lower edge: VDD and VSS as the spines, the flags, VALID and the trim inputs as 0.5 um wires.

![notis](doc/notis.png)

## Views

An SoC integrator takes the macro's layout, its abstract and two Verilog views, which `make views` writes into build/views/ and the default `make` writes before its checks. They are never committed.

| File | View |
|---|---|
| build/views/notis.gds | The drawn macro, written by layout/notis.tcl |
| build/views/notis.lef | LEF abstract: the ports as pins on met4, obstructions over the rest, written by Magic from the same layout |
| build/views/notis.v | Black box of notis for SoC netlists, marked `(* blackbox *)` |
| build/views/notis_model.v | Behavioural model with the same ports |

Both are written by notis/views.py. It takes the ports in the order of the `.subckt notis` line of circuits/notis.spice and their directions from the datasheet's pin table, and fails if the two disagree. The model's figures are read from the datasheet's tables (the typ column of the electrical characteristics for the trips, hysteresis, trim step and VALID's release, and the pin table for the bottom of the supply range), so a change of the datasheet changes the model.

The model takes the die temperature and the supply as two real variables set by hierarchical assignment, die_temperature_c (27 C unless set) and supply_v (1.8 V unless set, which powers the macro up at time 0). VDD and VSS are not read. While VALID is high the flags follow the temperature with the datasheet's trips, hysteresis and trim step. VALID is low while the supply is below the bottom of its range and for the release time after it returns, both flags are high while VALID is low, and all three outputs are low at 0 V. The model leaves out the part's spread, the comparator's filter delay and the part's own supply sense, which acts near 1.5 V. The datasheet's Integration views section lists its parameters and what it leaves out.

- The model's bench (tb/notis_model_tb.sv, run by tb/run_model.sh or `make model-view`) runs the model in Icarus. It ramps the die through both trips in 0.01 C steps at codes 0000, +7 and -8, powers the macro up with a supply step, dips the supply with the die at 112 C and 27 C, and lowers it slowly in 1 mV steps. It prints the trips, the trim step, VALID's release and the supply at which VALID falls, and a count of samples that break the fail-safe checks (an output high at 0 V, VALID other than due, a flag low while VALID is low, a flag wrong while VALID is high with the die clear of its band). notis/views.py then prints each figure's difference from the datasheet's.
- It is the `views` bench of signoff/notis.toml, a command with `no_corners`, and its rows views_shutdown_rise to views_failsafe hold each difference to the bench's step (0.01 C, 0.1 us or 1 mV) and the failures to 0. Two planted faults, the flags left unforced while VALID is low and the shutdown trips swapped, fail views_failsafe (1192 failures) and views_shutdown_rise (5.55 C) in copies of commit c7e8086 run outside CI.
- tests/test_views.py checks the black box's ports against the `.subckt notis` line, runs the bench and compares the model's trips with the datasheet's within the bench's step, and lints both views with Verilator.

`signoff sim signoff/notis.toml views` on commit c7e8086 met every row, with every difference 0.0000 at the printed precision and no failure. The same bench built once on that commit with Verilator 5.046 (`--binary --timing`) gave the same figures.

## Results

The figures below come from the CI script, `.ci/run`, run on this design machine on a clean clone of commit e27e185. The two sign-off configurations are named in the Source column:

- notis (signoff/notis.toml, the specification's rows): every bench that holds the whole circuit (trip, supply, supply-step, start-up, power-up, dip, supply current, the whole circuit with its logic, the trim search and the model's transistor trip) runs on the drawn macro's flat extraction, every block and the wires between them (capacitance only). The block benches run on their leaves' own extractions, except that the comparator's (comp_block, the loop bench and the model's comparator deck) simulate its schematic (signoff/pending). signoff prints the whole-circuit rows as "met on the schematic" because the benches' load inverters, the kit's sky130_fd_sc_hd__inv_1, are schematics.
- notis_core (signoff/notis_core.toml, the drawn row): the rising shutdown trip on the same flat extraction of the macro, with DRC and LVS of every block and of the macro, and the macro's LEF.

Corners: tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high), fast (ff, 1.98 V, 125 C, low), sf (1.62 V, -40 C) and fs (1.62 V, 125 C). The trip, supply, supply-step, power-up, dip, top, model and trim benches set their own temperatures. The start-up, power-up and dip benches run at 1.62 V at every corner.

| Figure | Specification | tt | slow | fast | sf | fs | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Shutdown trip, rising | 93 C to 117 C | 106.00 C | 105.95 C | 105.95 C | 105.53 C | 106.06 C | notis | met |
| Shutdown trip, rising, 30 samples | 93 C to 117 C | 103.00 C to 108.14 C (mean 106.18, sigma 1.29) | | | | | notis | met |
| Warning trip, rising | 68 C to 92 C | 80.90 C | 80.84 C | 80.88 C | 80.46 C | 81.00 C | notis | met |
| Warning trip, rising, 30 samples | 68 C to 92 C | 78.11 C to 83.88 C (mean 81.26, sigma 1.14) | | | | | notis | met |
| Shutdown hysteresis | 3 C to 8 C | 5.55 C | 5.55 C | 5.55 C | 5.55 C | 5.54 C | notis | met |
| Shutdown hysteresis, 30 samples | 3 C to 8 C | 5.47 C to 5.64 C | | | | | notis | met |
| Warning hysteresis | 3 C to 8 C | 5.62 C | 5.62 C | 5.61 C | 5.61 C | 5.61 C | notis | met |
| Warning hysteresis, 30 samples | 3 C to 8 C | 5.48 C to 5.75 C | | | | | notis | met |
| Shutdown trip shift, 1.62 V to 1.98 V | at most 1.5 C | 0.115 C | 0.105 C | 0.127 C | 0.107 C | 0.081 C | notis | met |
| Reference within 1 % after a 10 us ramp to 1.62 V | at most 50 us | 16.1 us | 20.6 us | 13.3 us | 22.0 us | 13.1 us | notis | met |
| Both flags valid after the same ramp | at most 50 us | 32.0 us | 44.1 us | 9.0 us | 37.9 us | 9.0 us | notis | met |
| Loop phase margin (Tian's method at PG) | at least 50 deg | 77.4 deg | 86.5 deg | 68.1 deg | 84.7 deg | 70.8 deg | notis | met |
| Supply current at 1.8 V, 27 C | at most 40 uA | 26.2 uA | | | | | notis | met |
| Whole circuit with its logic does its job (power-ups at -40 C and 125 C, a state-started run with a trim write, a dip to 0.5 V at 112 C) | 1 | 1 | 1 | 1 | 1 | 1 | notis, logic in Icarus | met |
| Model shutdown trip against the transistors | at most 1 C | 0.011 C | 0.017 C | 0.034 C | 0.018 C | 0.003 C | model and notis | met |
| Shutdown trip after one-point trim, 30 samples (stretch) | within 2 C | error 0.03 C to 0.66 C | | | | | notis | met |
| Logic bench failures, reset unknowns | 0, 0 | 0, 0 | | | | | RTL in Icarus | met |
| Routed logic, DRC violations | 0 | 0 | | | | | OpenROAD flow | met |
| Setup and hold slack at the slow corner, 5 % derate | at least 0 ns | 19.37 ns, 0.63 ns | | | | | OpenROAD flow | met |
| Setup and hold slack at the fast corner, 5 % derate | at least 0 ns | 19.83 ns, 0.16 ns | | | | | OpenROAD flow | met |
| Shutdown trip, rising, drawn macro (the drawn row) | 93 C to 117 C | 106.00 C | 105.95 C | 105.95 C | 105.53 C | 106.06 C | notis_core | met |
| Comparator systematic offset, shutdown (own row) | within 0.5 mV | 0.04 mV | 0.06 mV | 0.01 mV | 0.02 mV | 0.14 mV | notis, comparator schematic | met |
| Comparator systematic offset, warning (own row) | within 0.5 mV | 0.04 mV | 0.07 mV | 0.01 mV | 0.02 mV | 0.15 mV | notis, comparator schematic | met |
| Comparator input pair, VSD less VDSAT of the worse device, shutdown (own row) | at least 50 mV | 309 mV | 331 mV | 284 mV | 425 mV | 126 mV | notis, comparator schematic | met |
| Flag changes under 20 mV supply steps at mid-band (own row) | 0 | 0 | 0 | 0 | 0 | 0 | notis | met |
| Reference peak during the ramp (own row) | at most 1.2 V | 1.341 V | 1.123 V | 1.439 V | 1.133 V | 1.462 V | notis | open at tt, fast and fs |
| Reference within 1 %, rising once (own row) | at most 25 us | 16.1 us | 20.6 us | 13.3 us | 22.0 us | 13.1 us | notis | met |
| VALID's release after the ramp (own row) | at most 45 us | 31.8 us | 43.9 us | 21.5 us | 37.6 us | 25.1 us | notis | met |
| VREF at VALID's release against its settled value (own row) | within 2 % | 0.008 % | 0.023 % | 0.009 % | 0.026 % | 0.004 % | notis | met |
| VPTAT less the worse upper tap at the release, against its final value (own row) | within 0.5 mV | -0.02 mV | -0.07 mV | 0.09 mV | -0.03 mV | -0.14 mV | notis | met |
| Power-ups at 109 C and 84 C: lowest flag above its trip after the ramp (own row) | at least 0.9 VDD | 0.9996 | 0.9999 | 0.9994 | 0.9995 | 0.9995 | notis | met |
| Power-up at 84 C: shutdown flag right (own row) | at most 50 us | 28.2 us | 33.6 us | 23.7 us | 24.1 us | 27.6 us | notis | met |
| Power-ups at 97.5 C and 72 C: flags below their trips right (own row) | at most 50 us | 29.1 us | 34.7 us | 24.3 us | 24.9 us | 28.4 us | notis | met |
| Power-up at 97.5 C: lowest warning flag after the ramp (own row) | at least 0.9 VDD | 0.9996 | 0.9996 | 0.9995 | 0.9995 | 0.9995 | notis | met |
| Dips at 112 C: lowest SHDN while the supply is above 1.2 V (own row) | at least 0.5 VDD | 0.999 | 0.999 | 1.000 | 0.999 | 0.999 | notis | met |
| Dips: time VALID reads above half the supply at the bottom (own row) | 0 us | 0 us | 0 us | 0 us | 0 us | 0 us | notis | met |
| Dips at 112 C and -40 C: flags right after the supply returns (own row) | at most 50 us | 23.6 us | 29.0 us | 19.0 us | 21.2 us | 22.3 us | notis | met |
| Supply current, highest of 1.62 V and 1.98 V at -40 C and 125 C, as simulated with the resistor body TC dropped (own stretch row) | at most 40 uA | 37.0 uA | 31.9 uA | 43.9 uA | 36.3 uA | 38.7 uA | notis | missed at fast |

In that run signoff/notis.toml ended SIGNOFF OPEN, with every row met but VREF's peak, which stands in signoff/pending with its best figures, and its eight planted faults caught. signoff/notis_core.toml ended SIGNOFF PASS, with every block and the macro clean in DRC and LVS, the macro's LEF checked, the drawn row met at the five corners, and its four planted layout faults caught by LVS. On the flat macro the trips read as they did in the CI script's run on 3ba81a4, with the leaves extracted apart, the comparators as schematics and the blocks joined by the schematic: the rising shutdown trip read 105.94 C and 106.07 C at fast and fs then and 105.95 C and 106.06 C now, and every other corner's trips, and the warning trips, are the same to the printed 0.01 C. So the wires between the blocks and the comparators' extraction move the trips by less than the search's resolution of 0.05 C. The 30 samples are other draws than that run's (104.23 C to 107.76 C), which simulated another netlist under the same seed.

The trips barely move across the corners because ngspice drops the temperature coefficient of res_xhigh_po and the trip is a ratio of resistors and mirrors. The model adds the kit's coefficient back and reports the shift apart, about +1.1 C on the shutdown trip and +0.7 C on the warning trip (see Model below).

The core current is PTAT, so the supply current is highest hot. Over both ends of the supply and of temperature it reaches 43.9 uA at fast, 1.98 V and 125 C as simulated, above the 40 uA that the specification sets at tt, 1.8 V and 27 C only. That figure is ngspice's operating point, which drops the resistor body TC, so a part draws more when hot, since the core current (dVBE over res_xhigh_po) rises as the resistors fall. The project's own stretch row at 40 uA is missed there, and stands in signoff/pending.

Through the supply steps the comparator's filtered inputs stay at least 2.24 mV from a change (of about 4.5 mV at mid-band) at the five corners, on the held filter of 0.45 pF and 9.1 MOhm.

The trim search kept codes from -2 to +1 on the 30 samples, and every trimmed rising trip lies between 104.34 C and 105.65 C. The kept code is the first whose rising trip lies at or below 105.7 C, so the trimmed trip falls within one step below 105.7 C and its error is at most about half a step (0.7 C), whatever the untrimmed trip.

A second draw of the 30 mismatch samples (`make mismatch-seed7`, run once outside CI on commit 6fd95c8, before VALID and the held filter, and not run again since) gave every sample a value:

| Figure | Seed 7, 30 samples at tt |
|---|---|
| Shutdown trip, rising | 103.25 C to 108.51 C (mean 106.06, sigma 1.34) |
| Warning trip, rising | 78.86 C to 84.02 C (mean 81.18, sigma 1.52) |
| Shutdown hysteresis | 5.43 C to 5.64 C |
| Warning hysteresis | 5.48 C to 5.75 C |

### Crossings

Each block's shortest bench was run once outside CI at the crossings of the ranges (`make crossings`, which writes its own configuration under build/), before VALID, the new start-up and the held filter, and not run again since. The start-up runs are from commit 2bd3313, the others from commit 6fd95c8, which differs only in the comparator's input filter. bgr_block and opamp_block ran on the schematic, because they read device currents by instance name and the extraction renumbers the devices. The others ran with the drawn core extracted. The start-up ramps to the crossing's own supply.

| Bench | ss, 125 C, 1.62 V | ff, -40 C, 1.98 V | ff, 125 C, 1.62 V | ss, -40 C, 1.62 V, R and C low | ff, 125 C, 1.98 V, R and C high |
|---|---|---|---|---|---|
| startup: reference settled, flags valid | 14.7 us, 41.0 us | 13.8 us, 8.8 us | 13.2 us, 28.5 us | 26.6 us, 10.9 us | 11.3 us, 25.5 us |
| bgr_block: start-up to 1.62 V, VREF at 27 C | 13.7 us, 1.1142 V | 19.4 us, 1.1145 V | 13.1 us, 1.1141 V | 23.4 us, 1.1147 V | 13.4 us, 1.1140 V |
| bgr_block: VREF span over -40 C to 125 C | 3.7 mV | 4.2 mV | 4.1 mV | 4.1 mV | 429 mV (false operating point at -40 C); 3.8 mV with the guard |
| opamp_block: offset, gain, phase margin | 0.040 mV, 84.2 dB, 59.3 deg | 0.005 mV, 83.8 dB, 57.6 deg | 0.053 mV, 84.3 dB, 50.9 deg | -0.038 mV, 82.3 dB, 59.9 deg | 0.071 mV, 84.9 dB, 58.5 deg |
| opamp_block: tail margin at 0.65 V and 0.85 V common mode | 458 mV, 297 mV | 652 mV, 485 mV | 584 mV, 421 mV | 228 mV, 70 mV | 883 mV, 716 mV |
| comp_block: offset, hysteresis, pair margin | 0.063 mV, 9.00 mV, 331 mV | 0.012 mV, 9.00 mV, 284 mV | 0.017 mV, 9.00 mV, 226 mV | 0.063 mV, 9.00 mV, 331 mV | 0.012 mV, 9.00 mV, 284 mV |
| ladder_taps: TSH, TWH with VREF at 1.107 V | 0.61692 V, 0.57619 V | 0.61702 V, 0.57619 V | 0.61697 V, 0.57621 V | 0.61700 V, 0.57617 V | 0.61695 V, 0.57622 V |

Every block works at every crossing, with two findings. The bgr_block bench, which then took its operating points without the guard of the system benches, landed on a false branch (VREF 0.685 V) at -40 C in the crossing ff, 125 C, 1.98 V with R and C high. A start-up run at that point (on commit f2eda10, whose comparator filter was different) settled in 31.2 us, so the fault was the bench's. The bench now judges each operating point against a power-up at the same temperature and retries 2 mC away. Run again at the five crossings on commit f8d2065, it gave the same figures at the first four, and at the fifth it rejected the false branch at -40 C and -39.998 C and took -39.996 C (VREF 1.1102 V, span 3.8 mV). The op-amp's open-loop margin is thinnest at ff, 125 C, 1.62 V (50.9 deg, against 68 deg in the closed loop at the fast corner). The comparator bench sets its own temperatures and has no R or C that the corner changes, so its columns repeat.

### Model

The model bench (`python3 -m notis.model_bench`, a command bench of signoff/notis.toml) runs two block decks at the corner, fits the block figures, and solves the trip equation of the architecture, K (dVBE + Vos) = alpha gamma [VBE3 + L (dVBE + Vos)] + Vos,comp, in temperature for both flags and both edges. It then bisects the whole circuit's rising shutdown trip itself, with the trip search's third mode, and prints the magnitude of the difference as shutdown_error_c.

- The core deck (benches/model_core.inc) holds the drawn core, op-amp, start-up and ladder at code 0000. At five temperatures from 60 C to 125 C it takes an operating point judged like the trip bench's (VREF within 2 % of a power-up at the same temperature, VA - VB under 1 mV, no labelled node outside the rails), retried 2 mC away. From VA, VB, E2, E3, VPTAT, VREF and the taps it fits dVBE at 105 C and its slope, the loop offset VB - VA, K = VPTAT/(VB - E2), VBE3(T), gamma and L, and the tap ratios.
- The comparator deck (benches/model_comp.inc) gives each comparator its own tap on both tap inputs, with PG and the supply from the core deck at the model's trip, sweeps its input for the offset on each edge, and takes .noise at the crossing.
- The kit's res_xhigh_po is nearly silent in .noise, so 4kTR of the two 9.1 MOhm filter resistors, the PTAT string and the ladder behind the tap is added by hand. The chance of chatter is the Gaussian tail of that noise against the band between the two edges' thresholds.
- ngspice drops the body TC of res_xhigh_po. The body's own element line in the kit's card carries TC1 of -1.47e-3/K and TC2 of 2.7e-6/K2, about 25 C, at every corner. The card's `.model resbody` line, whose TC1 has a var_mult term, is referenced by no element. The model reads both coefficients from the body's line, prints them with the line it read, adds the TC back as a shift of the core current, so of VBE3 and VREF, and reports that shift apart. It is not in the figure compared with the transistors, which lack it too.

Figures from the model bench in the CI run of the results above (notis: the block decks on the leaves, the comparator's schematic among them, and the transistor trip on the flat macro). The model, shift and noise figures are printed by the bench and kept in its command log; model_agreement is the row.

| Figure | tt | slow | fast | sf | fs |
|---|---|---|---|---|---|
| Shutdown trip, rising, model | 105.99 C | 105.97 C | 105.91 C | 105.51 C | 106.07 C |
| Shutdown trip, rising, transistors | 106.00 C | 105.95 C | 105.95 C | 105.53 C | 106.06 C |
| Model error, row model_agreement (at most 1 C) | 0.011 C | 0.017 C | 0.034 C | 0.018 C | 0.003 C |
| Warning trip, rising, model | 80.88 C | 80.84 C | 80.84 C | 80.44 C | 81.00 C |
| Hysteresis, shutdown and warning, model | 5.57 C, 5.60 C | 5.57 C, 5.60 C | 5.56 C, 5.59 C | 5.56 C, 5.59 C | 5.56 C, 5.59 C |
| Shift of the shutdown and warning trips from the dropped resistor TC | +1.13 C, +0.71 C | +1.13 C, +0.71 C | +1.13 C, +0.71 C | +1.12 C, +0.70 C | +1.13 C, +0.71 C |
| Comparator input noise at the rising shutdown trip, all and from .noise alone | 74 uV, 29 uV | 73 uV, 29 uV | 76 uV, 30 uV | 72 uV, 28 uV | 92 uV, 57 uV |
| Chance of shutdown chatter, log10 | -3272 | -3417 | -3120 | -3434 | -2115 |

The shift is about half of what the model gave while it read TC1 from the card's `.model resbody` line. The larger noise against the earlier 47 uV to 70 uV comes from the 9.1 MOhm filter resistors. At fs the chance of chatter is that of the falling edge, whose .noise reads 89 uV at the input. It once read 33.5 mV, on a noise operating point whose filter resistor sat on a branch with no small signal, which the bench now rejects. In a sign-off of notis on a clean clone of b24b688, whose CI run failed, the bench found no warning crossing at fs, because the DC sweep met that branch at every temperature it tried, and a retried sweep now also moves its grid (doc/failures.md).

`make model-spread` runs the two block decks alone on 30 mismatch samples at tt (seed 1, from a configuration that it writes under build/), and prints the spread of each block figure, its term in the shutdown trip (sensitivity times spread) and their sum. It ran once on commit 0cbf936. The block decks draw their own mismatch, not the whole circuit's, so only the statistics compare with the transistor run.

| Shutdown trip, rising, 30 samples at tt | Model | Transistors (trip row, seed 1) |
|---|---|---|
| Range | 103.43 C to 109.89 C | 103.57 C to 108.62 C |
| Mean | 106.18 C | 105.85 C |
| Sigma of the samples | 1.52 C | 1.37 C |
| Sigma predicted from the block figures' spreads, taken as independent | 1.77 C | |
| The same with their correlations across the samples | 1.53 C | |

The largest terms are K (1.15 C, the M4/M1 mirror and Rs/R1), the loop offset (0.97 C), the comparator offset (0.59 C), dVBE at 105 C (0.44 C) and gamma (0.43 C). The sum taken as independent reads high because the loop offset moves VBE3 and L moves with K in the same samples.

Every part of the specification is built. The open items are listed in `signoff/pending` with their reasons, and CI prints the list: VREF's peak, the comparator's block benches on its schematic in signoff/notis.toml, and the supply current's stretch row at fast, 125 C.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice 45 and the sky130A PDK under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run the main job, the whole circuit's trips at the typical corner, on the drawn macro's flat extraction, after drawing every block and the macro:

    make main

Run the tests:

    make test

Run the tests and the whole sign-off (this is what CI runs):

    make check

Two configurations are signed off side by side, each with its locked limits. signoff/notis.toml holds the specification's rows of the whole circuit, and signoff/notis_core.toml the drawn row with the DRC, LVS and extraction of every block and of the macro, and the macro's LEF. Both list the top cell notis with its layout, so every bench that holds the whole circuit runs on the macro's flat extraction, every block and the wires between them. The block benches of signoff/notis.toml run on their leaves' own extractions, but the comparator's run on its schematic, because on its extraction the model bench's DC sweep met a false branch of the filter resistors' body at slow (signoff/pending). signoff rewrites the node paths of a deck to the flat extraction's names (xdut.xbgr.e2 becomes xdut.xbgr_e2); the command benches (the whole circuit with its logic, the trim search and the model) read their bench files into one deck and rename the paths themselves when the cells' netlist holds the flat macro (notis/ngspice.py). The drawn row needs the rising shutdown trip alone, so signoff/notis_core.toml's trip bench runs that one search (benches/trip_shutdown.sp).

The CI script on a clean clone of commit e27e185 took 1646 s (27 minutes) on this design machine's 8 cores, within the 30 minutes that CI aims at; `make signoff` prints each configuration's time. Side by side, notis took 1638 s, 1366 s on its rows and 271 s on its planted faults, and notis_core 117 s, 98 s on its row. The CI script on 3ba81a4, with the leaves extracted apart, a third configuration for the macro and all four searches in the drawn row, took 2843 s here, and the project's CI took 6515 s on b24b688. Most of the time is the trip bench of notis, 35 runs of the whole circuit (five corners and 30 samples, each run four searches of at most nine transients), then its trim bench (30 runs), the supply, supply-step, power-up and dip benches and the whole-circuit bench with its logic.

`make BENCH CORNER=slow` runs one bench at one corner (`SAMPLES=30` adds the mismatch samples of its rows). `make logic`, `make flow` and `make cosim` run the logic bench and reset test, the OpenROAD flow, and the Icarus build for d_cosim. `make views` writes the Verilog views, and `make model-view` runs the behavioural model's bench. Five targets make the runs recorded above outside CI: `make mismatch-seed7`, `make trim-codes`, `make crossings`, `make model-spread` and `make plots` (the datasheet's plots).

## Layout of the tree

| Folder | Contents |
|---|---|
| circuits/ | One hand-written subcircuit a file, and the top level notis.spice |
| benches/ | ngspice decks, one for each bench of the sign-off, the block benches, and the deck bodies that the command benches run |
| notis/ | Python: trip extraction, the check of a bench log for missing nodes, the runner for command benches, the whole-circuit, trim and model benches, the model of the trips, gm/ID tables, the writer of the Verilog views, and the configurations of the runs outside CI |
| rtl/ | notis_ctrl.sv |
| tb/ | The logic's testbench, its cycle model, the reset test, the d_cosim wrapper and the script that runs the first three, and the behavioural model's bench with its script |
| flow/ | The OpenROAD flow script, its config.mk, the constraints and the per-corner timing read |
| layout/ | One Magic script for each drawn block, and the procedures they share |
| signoff/ | The two sign-off configurations, the locked limits and the pending list |
| tests/ | pytest, the cases that the project writes (tests/cases) and the planted faults (tests/faults) |
| doc/ | Datasheet, design review table, design failures, the plots with their script, and the layout pictures with theirs |
