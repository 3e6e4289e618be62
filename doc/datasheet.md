# NOTIS over-temperature monitor

NOTIS is an over-temperature monitor hard macro for SKY130 (sky130A, 1.8 V devices). It raises WARN when the die passes 80 C and SHDN when it passes 105 C, untrimmed, from 1.62 V to 1.98 V and from -40 C to 125 C. Each flag has about 5.5 C of hysteresis. Four static trim pins move the shutdown trip in steps of about 1.39 C, and the macro draws 26.2 uA at 1.8 V and 27 C (tt), and at most 43.9 uA over the corners, the supply range and temperature as simulated; ngspice drops the resistor body TC, so a part draws more when hot, since the core current rises as the resistors fall.

A bandgap core holds a 1:8 pair of pnp_05v5 devices at equal current through pfet_01v8 mirrors, and a two-stage Miller op-amp closes the loop through the mirror gate (PG). The core current is PTAT. A mirrored copy of it through a string of the core's own resistor unit gives VPTAT, which rises by 1.60 mV/C, and a third branch through R2 and Q3 gives a reference VREF near 1.11 V. A start-up cell biases the op-amp while VREF is low, so that the op-amp pulls PG down itself and the core rises once, and it also decides VALID. A res_xhigh_po ladder divides VREF into four taps, TSH and TSL for shutdown and TWH and TWL for warning. Two continuous-time comparators hold VPTAT against the taps. While a flag is low its comparator compares VPTAT with the upper tap (TSH or TWH), and once the flag rises it switches to the lower tap (TSL or TWL), which gives the hysteresis. Each comparator low-passes the difference of its inputs with a 13 us filter, so that steps on the supply do not move a flag. A third output, VALID, is high only while the flags can be trusted, and while it is low both flags are forced high. The trip is a ratio of resistors and mirrors plus one VBE, and does not depend on the absolute resistance.

| Cell | Function |
|---|---|
| notis_bgr | Bandgap core, VPTAT and VREF. Drawn |
| notis_opamp | Two-stage Miller op-amp of the core loop, pfet_01v8_lvt input pair. Drawn |
| notis_startup | Start-up of the core, and the decision of VALID. Drawn |
| notis_ladder | Threshold ladder with the trim selector on TSH and TSL. Drawn |
| notis_comp | Comparator with tap-switched hysteresis and input filter, its output forced high while VALID is low, one for each flag. Drawn |

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | Supply | 1.62 V to 1.98 V |
| VSS | Ground | |
| WARN | Output | High while the die is above the warning trip. CMOS, VSS to VDD, characterised with a sky130_fd_sc_hd__inv_1 and 20 fF of load |
| SHDN | Output | High while the die is above the shutdown trip. Same output stage and load as WARN |
| VALID | Output | High while WARN and SHDN can be trusted. Low when unpowered, from the start of a power-up until the flags are right, and in a supply dip. While it is low, WARN and SHDN are forced high. Same load as WARN |
| TRIM0 | Input, static | Trim code bit 0 (least significant) |
| TRIM1 | Input, static | Trim code bit 1 |
| TRIM2 | Input, static | Trim code bit 2 |
| TRIM3 | Input, static | Trim code bit 3, the sign bit |

The trim pins drive CMOS gates only and must be held at VSS or VDD, never left floating. They are characterised driven through 1 kOhm with 100 ns edges.

## Trim code

TRIM3..TRIM0 are read as a signed two's complement code from -8 to +7. The code 0000, which blank fuses and reset registers read, is the untrimmed setting, and every untrimmed figure below is taken at 0000. The selector moves TSH and TSL together, so the shutdown hysteresis stays two short ladder units at every code. A higher code raises the shutdown trip. The warning taps are not trimmed.

| Code | TRIM3..0 | Shutdown trip, rising, tt |
|---|---|---|
| -8 | 1000 | 94.87 C |
| 0 | 0000 | 105.98 C |
| +7 | 0111 | 115.71 C |

The step is about 1.39 C at both ends. These figures come from `make trim-codes` (commit 165b71f, extracted core). Codes between the three were not run.

## Electrical characteristics

Unless a row says otherwise, the figures hold over the five signed-off corners: tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high), fast (ff, 1.98 V, 125 C, low), sf (1.62 V, -40 C) and fs (1.62 V, 125 C). The trip benches set their own temperatures. Min and max are the extremes over the corners or the samples, and typ is the tt figure or the mean of the samples.

| Run | Command | Commit |
|---|---|---|
| CI | The CI script on a clean clone: the two sign-off configurations side by side, 30 mismatch samples of the default draw (seed 1) | e27e185 |
| Seed 7 | `make mismatch-seed7`, 30 mismatch samples under seed 7 | 6fd95c8, before VALID and the held filter |
| Trim codes | `make trim-codes` | 165b71f, before VALID and the held filter |
| Plots | `make plots`, with VALUES set to the values.csv of the CI script's run on 3ba81a4 for the histogram | f3129cb |
| Views | `signoff sim signoff/notis.toml views`, the behavioural model's bench in Icarus | c7e8086 |

The Source column names the configuration whose run gave the figure. In notis, the specification's rows, every bench that holds the whole circuit runs on the drawn macro's flat extraction (capacitance only), every block and the wires between them; the block benches run on their leaves' own extractions, but the comparator's block benches (its offset and input pair, the loop's phase margin and the model's comparator deck) on its schematic, named "Comparator schematic" where a row is the comparator's own. In notis_core, the drawn row, the rising shutdown trip runs on the same flat extraction. "Extracted core" names the older runs before VALID, with the core, the op-amp and the ladder extracted and the rest as schematics.

| Parameter | Conditions | Min | Typ | Max | Unit | Specification | Run | Source |
|---|---|---|---|---|---|---|---|---|
| Shutdown trip, rising | Untrimmed | 105.53 | 106.00 | 106.06 | C | 93 to 117 | CI | notis |
| Shutdown trip, rising, drawn row | Untrimmed | 105.53 | 106.00 | 106.06 | C | 93 to 117 | CI | notis_core |
| Shutdown trip, rising, mismatch | tt, 30 samples, seed 1 | 103.00 | 106.18 | 108.14 | C | 93 to 117 | CI | notis |
| Shutdown trip, rising, mismatch | tt, 30 samples, seed 7 | 103.25 | 106.06 | 108.51 | C | 93 to 117 | Seed 7 | Extracted core |
| Warning trip, rising | Untrimmed | 80.46 | 80.90 | 81.00 | C | 68 to 92 | CI | notis |
| Warning trip, rising, mismatch | tt, 30 samples, seed 1 | 78.11 | 81.26 | 83.88 | C | 68 to 92 | CI | notis |
| Shutdown hysteresis | | 5.54 | 5.55 | 5.55 | C | 3 to 8 | CI | notis |
| Shutdown hysteresis, mismatch | tt, 30 samples, seed 1 | 5.47 | 5.55 | 5.64 | C | 3 to 8 | CI | notis |
| Warning hysteresis | | 5.61 | 5.62 | 5.62 | C | 3 to 8 | CI | notis |
| Warning hysteresis, mismatch | tt, 30 samples, seed 1 | 5.48 | 5.62 | 5.75 | C | 3 to 8 | CI | notis |
| Shutdown trip shift | 1.62 V to 1.98 V, magnitude | 0.081 | 0.115 | 0.127 | C | at most 1.5 | CI | notis |
| Shutdown trip step | One trim code, tt | | 1.39 | | C | | Trim codes | Extracted core |
| Reference settling to 1 % | 10 us ramp to 1.62 V, from the start of the ramp | 13.1 | 16.1 | 22.0 | us | at most 50; at most 25 (the project's own) | CI | notis |
| Reference peak | Same ramp | 1.123 | 1.341 | 1.462 | V | at most 1.2 (the project's own), open at tt, fast and fs | CI | notis |
| VALID release | Same ramp | 21.5 | 31.8 | 43.9 | us | at most 45 (the project's own) | CI | notis |
| VPTAT less the worse upper tap at VALID's release, against its final value | Same ramp | -0.14 | -0.02 | 0.09 | mV | within 0.5 (the project's own) | CI | notis |
| Flags valid | Same ramp | 9.0 | 32.0 | 44.1 | us | at most 50 | CI | notis |
| Flag above its trip, lowest after the ramp | Power-ups with the die at 109, 97.5 and 84 C | 0.9994 | 0.9996 | | VDD | at least 0.9 (the project's own) | CI | notis |
| Flag below its trip valid | Power-ups with the die at 97.5, 84 and 72 C | 23.7 | 29.1 | 34.7 | us | at most 50 (the project's own) | CI | notis |
| SHDN while the supply is above 1.2 V, lowest | Dips to 1.3, 0.9 and 0.5 V, 20 us, 1 us edges, 112 C | 0.999 | 0.999 | | VDD | at least 0.5 (the project's own) | CI | notis |
| VALID above half the supply at the bottom of a dip | Same dips at 112 C and -40 C | 0 | 0 | 0 | us | 0 (the project's own) | CI | notis |
| Flags right after the supply returns | Same dips | 19.0 | 23.6 | 29.0 | us | at most 50 (the project's own) | CI | notis |
| Loop phase margin | Tian's method at PG | 68.1 | 77.4 | 86.5 | deg | at least 50 | CI | notis |
| Supply current | 1.8 V, 27 C, tt | | 26.2 | | uA | at most 40 | CI | notis |
| Supply current over the corners | 1.62 V and 1.98 V, -40 C and 125 C, every corner, as simulated; ngspice drops the resistor body TC, so a part draws more when hot, since the core current rises as the resistors fall | 17.4 | | 43.9 | uA | at most 40 (the project's own stretch row), missed at fast, 125 C | CI | notis |
| Whole circuit with its logic does its job | Power-up at -40 C and 125 C, state-started run at 92.5 C with a trim write, dip to 0.5 V at 112 C, notis_ctrl in Icarus beside it | 1 | 1 | 1 | | 1 | CI | notis |
| Comparator systematic offset | Shutdown and warning | | 0.04 | 0.15 | mV | -0.5 to 0.5 (the project's own) | CI | Comparator schematic |
| Comparator input pair, VSD less VDSAT | Worse device | 126 | 309 | 426 | mV | at least 50 (the project's own) | CI | Comparator schematic |
| Flag changes under supply steps | ±20 mV, 100 ns edges, each flag at mid-band in each state | 0 | 0 | 0 | | 0 (the project's own) | CI | notis |
| Model shutdown trip against the transistors | Magnitude, rising | 0.003 | 0.011 | 0.034 | C | at most 1 | CI | Model and notis |
| Shutdown trip shift from the resistor TC that ngspice drops | Added back by the model, rising | 1.12 | 1.13 | 1.13 | C | | CI | Model |
| Comparator input noise, rms | At the rising shutdown trip, .noise with 4kTR added by hand | 72 | 74 | 92 | uV | | CI | Model, estimate |
| Shutdown trip after one-point trim (stretch) | 30 samples, magnitude of the error | 0.03 | | 0.66 | C | within 2 | CI | notis |
| Logic bench failures, reset unknowns | | | 0, 0 | | | 0 | CI | RTL in Icarus |
| Routed logic, DRC violations | sky130hd | | 0 | | | 0 | CI | OpenROAD flow |
| Setup and hold slack, slow corner, 5 % derate | ss, -40 C, 1.60 V | | 19.37, 0.63 | | ns | at least 0 | CI | OpenROAD flow |
| Setup and hold slack, fast corner, 5 % derate | ff, -40 C, 1.95 V | | 19.83, 0.16 | | ns | at least 0 | CI | OpenROAD flow |

The trips move by less than 0.6 C across the corners because ngspice drops the temperature coefficient of res_xhigh_po and the trip is a ratio of resistors and mirrors. The kit's coefficient (TC1 of -1.47e-3/K and TC2 of 2.7e-6/K2, from the body's own line in the card) shifts the core current, and so VBE3 and VREF. The model adds it back and reports the shift apart, about +1.1 C on the shutdown trip and +0.7 C on the warning trip at tt, so a part is expected to trip near 107 C and 81.6 C untrimmed. Both stay inside the specification's windows, and the trim reaches 10 C each way.

The noise figures are estimates from .noise, with 4kTR of the comparator's input filter resistors, the PTAT string and the ladder behind the tap added by hand, because the kit's res_xhigh_po body is silent in .noise and ngspice has no periodic noise analysis. The hysteresis band is about 9 mV against 72 uV to 92 uV of noise, so chatter from noise alone is negligible. At fs the falling shutdown crossing once read 33.5 mV, because the noise analysis's own operating point put a filter resistor on a branch with no small signal. The model bench now rejects such a point, and the edge reads 89.2 uV (CI).

## Typical curves

![VPTAT and the four taps against temperature](vptat_taps.png)

*Figure 1. VPTAT and the four taps against temperature at tt, from operating points of the whole circuit, each judged as the trip search judges its steps. VPTAT crosses TSH at 105.97 C and TWH at 80.88 C, against rising trips of 106.00 C and 80.90 C from the trip bench. VPTAT rises from -40 C to 125 C at 1.61 mV/C to 0.651 V. Run vptat_taps of `make plots` at tt on commit f3129cb, drawn by doc/plots.py.*

![Histograms of the rising trips under mismatch](trip_histogram.png)

*Figure 2. Rising warning and shutdown trips of the 30 mismatch samples at tt, seed 1, with the specification's limits dashed, from the CI script's run on 3ba81a4, with the leaves extracted apart, drawn by doc/plots.py. The run on e27e185, on the flat macro, drew other samples under the same seed (table above). The second draw of seed 7 gave 103.25 C to 108.51 C for the shutdown trip (table above).*

![Power-up at the slow corner](startup_slow.png)

*Figure 3. VDD, VREF, both flags and VALID during a 10 us supply ramp to 1.62 V at the slow corner (ss, -40 C). VREF is within 1 % at 20.7 us. Both flags are forced high until VALID rises at 43.8 us, and are valid (low at -40 C) from 44.0 us. The dashed line is the 50 us limit. Run startup of `make plots` at the slow corner on commit f3129cb, drawn by doc/plots.py.*

![Loop gain of the bandgap loop](loop_gain.png)

*Figure 4. Loop gain of the closed bandgap loop at PG by Tian's method at tt, with the crossover at 142 kHz and 77.4 degrees of phase margin. Run loop of `make plots` at tt on commit f3129cb, drawn by doc/plots.py.*

![Hot power-up and three supply dips](dip_hot.png)

*Figure 5. VDD, VREF, SHDN and VALID at tt with the die at 112 C: a 10 us ramp to 1.8 V, then dips to 1.3 V, 0.9 V and 0.5 V for 20 us with 1 us edges. SHDN is forced high from the ramp on and stays above half the supply throughout at tt. VALID rises after the hold, falls in each dip, and rises again about 16 us after the supply returns. Run dip of `make plots` at tt on commit f3129cb, drawn by doc/plots.py.*

## Layout

The bandgap core, the op-amp, the ladder, the comparator and the start-up are drawn by Magic scripts with the kit's device generators (`make layout`). One drawn comparator serves both flags. The pictures are drawn from the GDS by doc/layout_png.py.

| Cell | Size | Matching |
|---|---|---|
| notis_bgr | 373.7 um x 105.5 um | Q1 at the centre of a 3 x 3 pnp array with the eight Q2 around it. R1, R2 and the PTAT string as one interleaved array of 28 units in one orientation, with a dummy at each end. M1 to M4 interdigitated, with dummy fingers |
| notis_opamp | 178.5 um x 198.0 um | Input pair and load mirror in common centroid. Cc as six MIM units |
| notis_ladder | 153.0 um x 54.7 um | 78 units of one width and orientation, a dummy at each end, the trim selector beside the fine section |
| notis_comp | 130.2 um x 97.2 um | Input pair in common centroid with dummies, load mirror beside it. Both filter resistors as one interleaved array of 28 units with a dummy at each end, both MIM capacitors over it |
| notis_startup | 196.9 um x 106.5 um | Sense pair and its load side by side with dummies. The 11-unit divider as one column of units of one orientation with a dummy at each end. Hold and fall capacitors as MIM |

The whole macro is 606.0 um x 338.0 um (204,830 um2), drawn by layout/notis.tcl from the five blocks and the wires between them. Every port is on met4 at the lower edge (y = 0). The LEF abstract (build/views/notis.lef, written by `make views`) gives the same pins and obstructs the rest of the macro on every layer.

| Pin | Layer | x at the lower edge (um) | Width (um) |
|---|---|---|---|
| VDD | met4 | 0.0 to 4.0, a spine up the left edge | 4.0 |
| SHDN | met4 | 334.35 | 0.5 |
| TRIM0 | met4 | 374.84 | 0.5 |
| TRIM1 | met4 | 378.62 | 0.5 |
| TRIM2 | met4 | 382.41 | 0.5 |
| TRIM3 | met4 | 386.19 | 0.5 |
| WARN | met4 | 474.35 | 0.5 |
| VALID | met4 | 593.0 | 0.5 |
| VSS | met4 | 602.0 to 606.0, a spine up the right edge | 4.0 |

![notis](notis.png)

*Figure 6. The whole macro.*

![notis_bgr](notis_bgr.png)

*Figure 7. notis_bgr.*

![notis_opamp](notis_opamp.png)

*Figure 8. notis_opamp.*

![notis_ladder](notis_ladder.png)

*Figure 9. notis_ladder.*

![notis_comp](notis_comp.png)

*Figure 10. notis_comp.*

![notis_startup](notis_startup.png)

*Figure 11. notis_startup. The PMOS row is above the channel of m3 tracks, one a net, the NMOS row below it, the hold and fall capacitors under the rows, and the divider on the right.*

## Power-up and reset

From the start of a power-up until VALID rises, both WARN and SHDN are forced high. VALID rises once the supply sense reads a good supply, the start-up has let go, and a hold of about 18 us at tt has run out since both. After the start of a 10 us ramp to 1.62 V, VALID rises at 31.8 us at tt, 37.6 us at sf and 43.8 us at slow, and at 21.5 us and 25.0 us at fast and fs (CI). A flag whose trip lies below the die therefore reads high from the end of the ramp on, and one whose trip lies above the die falls within 50 us of the start of the ramp. A host that reads WARN and SHDN directly must treat them as asserted while VALID is low.

In a supply dip below about 1.5 V VALID falls and both flags are forced high, and once the supply returns VALID rises again after the same hold, with the flags right within 50 us of the return. A fast fall is caught by its size rather than by the supply sense. VREF falls with the supply, so the sense still reads a good supply, and the hold capacitor, which keeps the old supply, drives a pull-down on VALID once VDD has fallen about 0.2 V below it. In a dip with 1 us edges VALID falls near 1.40 V at fs, before the core collapses, and stays low at the bottom of a dip to 0.5 V, where the supply is too low for any receiver.

The control logic, notis_ctrl, takes VALID low as a reset, as rst_n low. It resets its synchronisers, four-sample filters and settling counter to the asserted state, so POWER_DOWN and DRIVER_OFF are asserted at once, and its filters cannot clear until 50 clocks of its 1 MHz clock after the reset is released (53 clocks after rst_n or VALID rises, through its reset synchroniser). The host must not release rst_n before the supply ramp starts. In the whole-circuit bench, with notis_ctrl in Icarus beside the transistors at every corner, both outputs stay asserted at 45 us after a power-up at -40 C and clear by its end, DRIVER_OFF never drops during a power-up at 125 C, and neither output drops when the supply dips to 0.5 V for 20 us with the die at 112 C.

## Trim procedure

The trim is a test at one temperature, and it must approach the rising trip from below, because the flag has hysteresis.

1. Hold the die at 105 C plus half a step (about 105.7 C).
2. Write code +7 (0111). SHDN must be low.
3. Step the code down by one, every pin changing in one write, and read SHDN after each write. The taps settle through the comparator's input filter, so each code is held for 100 us before SHDN is read.
4. Keep the first code at which SHDN rises.

The trimmed rising trip then lies within half a step of 105 C. A part whose SHDN is already high at +7, or still low at -8, is outside the trim range, which reaches about 10 C each way from the untrimmed trip. On 30 mismatch samples at tt (the stretch row, CI) the search kept codes from -2 to +1, and the trimmed rising trips lay between 104.32 C and 105.66 C.

## Integration views

`make views` writes two Verilog views of the macro into build/views/, and the default `make` writes them before its checks. Both come from notis/views.py, which takes the ports in the order of the top-level subcircuit's `.subckt notis` line and their directions from the pin table above, so neither view can drift from the schematic. The views are not committed.

| File | View |
|---|---|
| notis.v | Black box for SoC netlists, marked `(* blackbox *)` |
| notis_model.v | Behavioural model with the same ports, for simulations of the SoC |

The macro's GDS and LEF will be written beside them (notis.gds and notis.lef) once the top cell is drawn.

### Behavioural model

The model follows a die temperature and a supply that the testbench sets by hierarchical assignment, for example `u_notis.die_temperature_c = 110.0;`. Its VDD and VSS ports are not read. Icarus 13 (`-g2012`) runs it, and Verilator 5.046 reads it with `--timing`.

| Variable | Type | Default | Description |
|---|---|---|---|
| die_temperature_c | real | 27.0 | Die temperature in C |
| supply_v | real | 1.8 | Supply of the macro in V. The defaults power the macro up at time 0 |

Its figures are parameters whose defaults are written from this datasheet, so a testbench can override them, for example to run at the min or max of a row.

| Parameter | Default taken from |
|---|---|
| SHUTDOWN_RISE_C, WARNING_RISE_C | Typ of the rising trips, untrimmed (Electrical characteristics) |
| SHUTDOWN_HYSTERESIS_C, WARNING_HYSTERESIS_C | Typ of the hysteresis (Electrical characteristics) |
| TRIM_STEP_C | Typ of the shutdown trip step (Electrical characteristics) |
| VALID_HOLD_US | Typ of the VALID release (Electrical characteristics) |
| SUPPLY_GOOD_V | Bottom of the VDD range (Pins) |

The model behaves as follows.

- While VALID is high, each flag rises when the die passes above its rising trip and falls when it passes below the rising trip less the hysteresis. The shutdown trips move by TRIM_STEP_C for each step of the signed code on TRIM3..TRIM0, and the warning trips do not move.
- VALID is low while supply_v is below SUPPLY_GOOD_V, and rises VALID_HOLD_US after the supply last came up through it, after a power-up and after a dip alike. A dip inside the hold starts the hold again.
- While VALID is low, WARN and SHDN are high. Each comparator's decision is set high whenever the supply is lost, so a power-up with the die inside a hysteresis band leaves that flag high until the die falls below the band.
- With supply_v at 0 V or below, all three outputs are low.
- A trim pin at x or z makes SHDN unknown while VALID is high.

The model leaves out the following.

- The spread of the part. Its trips are the typ figures, with no corner, mismatch or supply dependence, and without the shift from the resistor TC that ngspice drops (see the note below the electrical characteristics).
- Time in the flags. The comparator's input filter and the output stages are not modelled, so a flag changes at the moment the temperature crosses its trip.
- The part's supply sense. The part's VALID falls near 1.5 V, and the model's at the bottom of the supply range. The model counts its hold from the moment the supply reaches that level, so on the 10 us ramp to 1.62 V of the VALID release row it releases about 10 us later than the part, and after a dip it waits the whole release time where the part waits only its hold. Both errors are on the safe side.
- The two open exceptions of a fast dip (see Power-up and reset). Below the threshold the model shows VALID low and both flags high.

The model's bench (tb/notis_model_tb.sv in Icarus) ramps the die temperature through both trips in steps of 0.01 C, half a step off the hundredths of the table, and holds each step for 1 us. It steps the supply from 0 V to 1.8 V. With the die at 112 C it dips the supply to 1.3 V, 0.9 V and 0 V for 20 us with 1 us edges and twice to 1.5 V inside one hold, and with the die at 27 C to 1.3 V and 0 V. Last, it lowers the supply in steps of 1 mV held for 1 us each. Every 100 ns it checks that all outputs are low while unpowered, that VALID is high exactly when the supply has held above its threshold for the hold, that both flags are high while VALID is low, and that each flag is right while VALID is high with the die clear of both bands. The figures below are from the Views run, and each equals the table's within the bench's step.

| Figure | Model | Datasheet |
|---|---|---|
| Shutdown trip, rising and falling, code 0000 | 106.01 C, 100.46 C | 106.01 C, 100.46 C (rising trip less the hysteresis) |
| Warning trip, rising and falling | 80.91 C, 75.29 C | 80.91 C, 75.29 C |
| Shutdown trip step, from codes -8 and +7 | 1.39 C | 1.39 C |
| VALID release after a supply step | 29.8 us | 29.8 us |
| Supply at which VALID falls | 1.620 V | 1.62 V |
| Fail-safe check failures | 0 | |

## Changes from the 5 V detector

The technique follows the over-temperature detector of the integrated class-D power amplifier for inductive powering of medical implants (Section II.D, Fig. 17 and 18). There a PTAT voltage with a slope of about 4 mV/C, from a 5 V supply, is compared by two comparators with two temperature-independent thresholds from a bandgap, at the same 80 C and 105 C. NOTIS keeps that scheme and changes the following for a 1.8 V process.

- **PTAT slope.** At 1.62 V every comparator input must stay low enough for a PMOS pair and its tail to stay saturated, so VPTAT must stay below about 0.7 V at 125 C. The specification asks for about 1.7 mV/C, and the core as built gives 1.60 mV/C at tt (0.39 V to 0.65 V over the range, Figure 1). At this slope every millivolt of error at a comparator input moves a trip by 0.6 C, so the offsets of the op-amp and the comparators take most of the trip budget.
- **Headroom and the lvt input pairs.** The op-amp's inputs sit at VBE (0.45 V hot to 0.85 V cold) and the comparators' at 0.40 V to 0.68 V. The long-channel pfet_01v8 has a threshold near -1.06 V, about -1.25 V at ss and -40 C, which leaves its tail no voltage at 1.62 V. Every input pair is therefore pfet_01v8_lvt (near -0.45 V). The mirrors of the core stay pfet_01v8, for their matching. The comparator pair's body is tied to VDD, which keeps at least 126 mV of VSD above VDSAT at every corner.
- **Bipolar devices.** The core uses the kit's pnp_05v5 (W3p40L3p40 units) at a ratio of 1:8, so ΔVBE is (kT/q) ln 8, 53.8 mV at 27 C. The eight Q2 are separate devices around Q1 in a 3 x 3 common-centroid array, so that mismatch is drawn for each. The op-amp's offset adds to ΔVBE, so its input pair is sized for offset first (2560 um² per device).
- **Thresholds from one ladder.** In place of two references from the bandgap, one res_xhigh_po ladder divides VREF into all four taps, and the PTAT string uses the same resistor unit as the core's R1 and R2. The trip then depends on ratios of one unit and of the mirrors plus one VBE.
- **Hysteresis.** Each comparator selects the lower tap of its pair once its flag is high. The taps are two short ladder units apart, about 9 mV, which at 1.60 mV/C is 5.5 C. At the 5 V design's slope the same band in degrees would take about 22 mV.
- **Supply steps and trim.** The comparators' input filter and the four trim pins are not part of the detector described there. The filter keeps a flag held at mid-band from following a 20 mV supply step, and the trim pins move the shutdown trip after a one-point test.
