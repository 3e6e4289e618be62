# Design failures

Each entry is a failure met while the design was built, with its cause and the fix taken.

## Bandgap core and start-up

- **False operating point at 125 C.** The core's operating point came out with VREF at -4662 V. The kit's res_xhigh_po body is a behavioural resistor whose value depends on its own voltage, and Newton can settle on a solution far from the real one. Every bench now carries `.nodeset` guesses for the core, the taps and the op-amp's inner nodes.
- **Power-up started from the nodeset values.** Under `uic` the nodesets became the starting values of the power-up run. The block bench sets `.ic` of 0 V on the same nodes, and the system benches start from an operating point with the supply at 0 V.
- **PG pull-down of 230 uA drove VREF 0.38 V below ground.** The fast PG edge couples through M3's gate-drain capacitance into the VREF node, which floats while the core is off. The pull-down was cut to about 40 uA (w 1, l 4). A dip of about 0.2 V for under 1 us remains.
- **nfet_01v8 of w 0.42, l 20 stops the simulation** with "Pclm is not positive" in its model bin. Devices of that length use w of at least 0.5.
- **Start-up at the slow corner took 56.7 us to settle within 1 %** (ss, 1.62 V, -40 C). After the start-up released PG at VREF near 0.56 V, VA and VB stayed about 26 mV apart while the partly biased first stage moved about 0.16 uA into the 20 pF Miller capacitor, so PG crept at 4 mV/us to 8 mV/us for 30 us. The 20 pF had been sized for a margin of 93 to 100 degrees. Cc is now 11 pF, which settles in 30 us at the slow corner and keeps at least 67 degrees at every corner. Raising the release threshold gave a relaxation oscillation.
- **A start-up that sensed the core current oscillated with the loop** (31 us to 60 us). The op-amp's bias wakes about 3.5 us after the core, and M7 then pulls PG up before M6 conducts, which switches the core off again. The start-up that senses VREF was kept.
- **nfet_01v8 of w 0.42, l 20 as a pull-down gave a singular matrix** at its inner drain node. Sizes of w 0.5, l 20 and w 0.42, l 10 converge.
- **A 40 uA kick overshot VREF to 1.5 V at the slow corner and 1.28 V at tt** (10 us ramp to 1.62 V). It drove every mirror fully on, and its 0.5 pF soft release kept pulling while the core was already up. A pull-down limited to a few uA (w 0.42, l 8), released by an lvt-pulled VREF inverter without a capacitor, brings the core to its operating point by 11 us with a peak of 1.11 V at the slow corner. Keeping the soft release with the weaker pull-down still peaked at 1.24 V to 1.45 V.
- **The core still collapses once after the kick, so VREF settles at 33 us at the slow corner** (19 us at tt, 1.62 V). The kick moves PG down by about 0.25 V, and Cc drags the op-amp's first node down with it. The op-amp's bias wakes about 3 us after the core, M7 then lifts PG while M6 is still nearly off, and VREF falls to 0.6 V before the first stage recharges Cc. Every later kick drags the first node down again. A PG mirror into the kick node, a capacitor from VDD to the kick node for an earlier kick, and a stronger lvt-pulled kick (a relaxation oscillation) all kept the collapse. At tt, fast and fs the peak of 1.24 V to 1.43 V comes from the same cause, M6 pulling PG down before M7 is biased. This is not closed.
- **pfet_01v8 of w 0.42, l 20 stops the simulation at ss, -40 C** with "Pclm is not positive", like the nfet of that size. The start-up's PG mirrors use w 1.
- **A supply sense on VDD against VREF alone missed a fast dip.** With the die at 112 C at tt, a 1 us fall to 1.3 V stops the mirrors, and VREF falls to 0.73 V within 0.5 us, below 8/11 of VDD, so VALID stayed high and SHDN fell at 81.5 us. The kick node (VREF below about 0.65 V) now also empties the hold and pulls VALID low.
- **The supply sense reads a low supply only down to 1.28 V at the slow corner.** Below 1.62 V at ss and -40 C the op-amp's input pair runs out of headroom and VREF falls with VDD (VREF/VDD stays between 0.67 and 0.71 from 1.3 V to 1.62 V), so no fraction of VDD compared with VREF alone can switch inside 1.3 V to 1.55 V there. The 8/11 divider acts at 1.485 V falling and reads a good supply again below 1.283 V in a slow sweep (below 1.144 V at tt). A dip to 1.3 V is still caught because the kick node acts first.
- **A hold of 0.65 pF released VALID 9 us after a dip.** With the die at 112 C the comparator's filter capacitors, held across VPTAT and the taps, charge through the ladder, and TSH was still 9 mV above its settled value at the release, so SHDN dropped for 11 us. At 0.97 pF SHDN still fell for 0.1 us at the release, and at 1.25 pF the slow corner released at 51.8 us, which put flags_valid at 52 us. The hold capacitor is now 1.1 pF (released 14.5 us after the supply returns at tt, 112 C, and at 49.0 us at the slow corner), which leaves little margin either way.
- **The comparators' inputs are still 1.2 mV to 7.5 mV from their final difference at the release.** While not valid, each filter capacitor of 2.7 pF sits between VPTAT (193 kOhm string) and its tap (about 0.54 MOhm of ladder), so the start-up's swing of VPTAT drags the taps, and the link settles with a time constant near 4.5 us. At the release the taps jump to their own values, and the comparator carries the dragged difference in its filter. This is not closed.
- **A pull on PG always dragged the op-amp's first stage.** The start-up now sends about 0.5 uA into IBOP while VREF is below the sense inverter's threshold, so the op-amp is biased before the core runs, and VA above VB at low current lets the op-amp itself pull PG down at its own slew rate. The collapse is gone and the reference settles within 1 % by 19.4 us at the slow corner (33.6 us before), which brings VALID's release there to 40.4 us with the same hold. A larger current (w 1, l 8) overshot to 1.33 V at the slow corner, because the loop left slew too late, and adding a current into VA (the op-amp's INN) during the kick overshot to 1.49 V.
- **The reference still overshoots at tt, fast and fs (1.35 V to 1.46 V at 1.62 V).** At those corners the core conducts from a supply of about 0.8 V. VA is above VB while the current is low, so the first stage keeps M6 on and holds PG near 0.42 V, while the 10 us ramp raises VDD by 0.16 V/us. Tracking the ramp needs about 1.8 uA of first-stage current through Cc, which the op-amp does not have while it is pulled the other way, so the mirrors' gate drive grows with the ramp and the core ignites faster than the loop can follow. This is not closed.
- **A stronger op-amp bias released by a timer oscillated.** Up to a few uA into IBOP, faded out by a PG mirror charging a small capacitor, gave a relaxation oscillation of VREF between 0.84 V and 1.40 V (5 us to 7 us period) whenever the timer was reset by KICK or by the supply sense. The supply sense reads a low supply whenever VREF is above 8/11 of VDD (1.18 V at 1.62 V), and the end of the extra bias dropped VREF below the kick threshold. Without any reset the fast corner still peaked at 1.36 V to 1.45 V, because the stronger op-amp also pulled PG down faster during the ramp.
- **A pull-up on PG could not hold the core off during the ramp.** A pfet driven from a copy of VDD delayed by 2.2 MOhm and 2 pF was to keep PG at VDD while the supply rose. With the op-amp unbiased its first-stage output floats near 0.5 V and keeps M6 on, and lifting PG lifts that node through Cc, so even a fully driven pull-up (w 1, l 0.5) left PG at 0.45 V to 0.56 V and VREF peaked at 1.49 V at the fast corner. Clamping IBOP during the ramp changed nothing, for the same reason.
- **A current into VB during the ramp moved the overshoot elsewhere.** About 2 uA into VB while VDD is rising makes the biased op-amp itself hold PG at VDD, and the fast and fs corners then peaked at 1.18 V and 1.17 V. VB carries about 20 pF of input-pair gate, so it stays high after the current stops, and at fs the core started only at 32 us (settled at 36 us). At tt the core still overshot to 1.32 V to 1.34 V once the op-amp slewed PG down after the ramp, and ending the extra IBOP current at the kick release made it worse, because pbias rises, M7 weakens, and Cc holds M6 on. A weaker VB current (l 8) left 1.35 V at the fast corner, and a small current into VA after the ramp to restart fs raised tt to 1.38 V to 1.42 V. The start-up keeps the plain IBOP bias.
- **VALID stayed high at the bottom of a 0.5 V dip at -40 C** (19 us of the 20 us). With the whole supply that low neither the hold capacitor nor the NOR's inputs are driven, and VALID kept the charge it had. The hold capacitor, still charged near its old level, now drives a pull-down on VALID through an lvt pfet whose gate is on VDD, so VALID falls as soon as the supply drops well below it. The pfet is l 2, because l 0.35 leaked 1 uA from the hold capacitor at the fast corner, 125 C, which would have held VALID low there.
- **The collapse detector does not act in a dip to 0.9 V at -40 C.** There the hold capacitor sits only 0.5 V to 0.7 V above the supply, which does not turn on the lvt pfet at ss, and even a pfet four times wider left VALID high for 2.0 us at the bottom at the slow corner (0.39 us at tt, 0.1 us at fs), until KICK rises. A discharge of w 0.42, l 4 on the detector's output also overrode the pfet there; the discharge is now w 0.5, l 20. This is not closed.
- **The comparators' inputs were still 1.2 mV to 7.5 mV from their final difference at the release.** While not valid, each filter capacitor of 2.7 pF sits between VPTAT (193 kOhm string) and its tap (about 0.54 MOhm of ladder), so the start-up's swing of VPTAT drags the taps, and the link settles with a time constant near 4.5 us. At the release the taps jump to their own values, and the comparator carries the dragged difference in its filter. With the capacitor taken out, VPTAT less TSH was within 0.12 mV of its final value 20 us into the start-up at fast and 0.23 mV at fs, so the drag was the cause and the core's own settling was not. At 0.9 pF the held difference at fs was still 0.54 mV off. The capacitor is now 0.45 pF.
- **Filter resistors scaled with the capacitor made the filter 1.7 times slower.** At 0.45 pF and 15.6 MOhm a step across the band resolved in 96 us at tt against 56 us before, because the input pair's gates add about 0.44 pF across the filter, which no longer scales. The resistors are 9.1 MOhm.
- **Hold switches of l 0.5 put a 2 mV step on VPTAT as they opened.** The channel charge of the two comparators' NMOS switches lands on VPTAT and the taps at the very edge of VALID, where the start-up bench reads the taps, and at fs it read 0.87 mV with the 0.9 pF filter while the held difference was 0.54 mV. Minimum-length switches cut the step to 0.6 mV for about 20 ns. At the slow corner, where VPTAT is too low for the PMOS switches to cancel any of it, the bench still reads 0.46 mV at the edge while the held difference is 0.02 mV.
- **A smaller held filter releases VALID later at the slow corner.** The held capacitors also speed the core's last recovery at ss, -40 C, and the release there moved from 48.97 us at 2.7 pF to 49.64 us at 0.9 pF, 49.92 us at 0.6 pF, 50.08 us at 0.45 pF and 50.17 us at 0.3 pF. This is not closed.
- **SHDN drops for about 0.15 us on the falling edge of a fast dip at fast and fs.** With the die at 112 C and a 1 us fall from 1.62 V to 0.9 V, the core collapses and SHDN falls at a supply near 1.23 V, one time point before VALID, which falls only once VREF is below the kick's threshold. A compensated divider (0.13 pF from VDD to the sense node and 0.04 pF to VSS) made the sense follow the edge, but VREF falls with the supply below about 1.5 V, so the sense still read a good supply and VALID fell at the same time. The capacitors were taken out, and the row stays open.
- **A fall detector biased from the hold slowed the hold.** A diode-connected lvt pfet from the hold to a node g, a sink of about 9 nA mirrored from the sense bias, 0.15 pF from VDD to g, and the collapse detector's gate on g caught the fast edge at fs (SHDN lowest 0.9998 of the supply in a dip run at fs, 112 C, outside sign-off). But the diode's sink and the matched detector drew about 9 nA and 12 nA from the hold, all of the hold mirror's 20 nA at tt, so the hold stopped 55 mV below VDD and VALID came back 26.1 us after a dip to 1.3 V instead of 13.5 us. The diode now hangs from VDD, and the hold feeds only the detector's idle current.
- **The sense load as the detector's reference missed the edge at the hot corners.** With the detector's gate on the sense's lvt load (no extra current), the lvt pfets at fs and fast, 125 C conduct 2 nA to 8 nA at VSG = 0, so the load sat only 0.11 V below VDD, and it lagged the supply as the sense tail lost headroom. VALID fell at 1.27 V at fs, and with a detector of l 8 after SHDN had dropped (lowest 0.004). Regular pfets for the diode and the detector stay in weak inversion at every corner.
- **An lvt diode from VDD met the dips but cost 17 nA.** The start-up then drew 511 nA at tt against 494 nA before. The sense tail was cut from 0.1 uA to about 70 nA (l 6) to pay for the detector, and the start-up now draws 478 nA at tt.
- **A detector that emptied the hold left VALID free at the bottom of a hot 0.5 V dip.** An nfet from the hold to VSS on the detector's output, with a latch that held the output until holdb rose, emptied the hold only to 0.35 V. Once the supply reached 0.5 V the hold inverter read that as charged, KICK and the sense read nothing, and the NOR's pull-ups lifted VALID with the supply for 1.4 us (dip bench at slow) to 2.7 us (a dip run outside sign-off), until KICK rose. A slower release of the latch left the same 0.35 V, because the hold mirror still runs at the start of the fall. The hold now keeps its charge, so the detector holds VALID low through the bottom as the old collapse detector did, and KICK and the sense still reset the hold.
- **A sense tail of l 8 put the drawn ladder on a false branch at sf, -40 C.** In the dip bench the ladder's lower node jumped to -2172 V 6 us into the power-up, the supply pin sourced 1.1 mA, VREF settled at 1.44 V and VALID rose only at 68 us. The same run with the tail at l 4 or l 6 is right. No transient bench guards against the kit's false branch, so a change anywhere in the netlist can land on it. The tail is l 6.
- **The supply-step bench's mid-band search landed on the core's dead state.** With the new detector in the netlist, the operating point at 81.25 C of the warning flag's search came out with VREF at 1 mV, the bisection went the wrong way, and the flag started 0.6 mV above its upper tap and changed once. Each point of that search is now judged like the other operating points (VREF within 2 % of the power-up's, VA - VB under 1 mV) and moved by 2 mC up to four times, and a search with no plausible point fails the row.
- **SHDN's drop on a fast fall is closed by a supply-fall detector.** The charged hold remembers the old supply. A regular pfet diode from VDD at about 8 nA, with 0.15 pF from VDD to its gate, gives the detector a gate that follows VDD through an edge, so the detector carries a few nA until VDD falls about 0.2 V below the hold and it beats a 50 nA pull-down. At fs, in a dip to 0.9 V at 112 C run outside sign-off with 10 ns steps, VALID now falls at 1.395 V, against 1.268 V where SHDN fell before. Across the dip bench at the five corners SHDN stays at 0.998 of the supply or more, VALID reads high for 0 us at the bottom of every dip, and the flags are right 17.0 us to 25.8 us after the supply returns.

## Op-amp

- **Systematic offset of 0.16 mV to 0.48 mV (about 1.1 C of trip).** The load at gm/ID 14 (a stack of two 20/20 devices) sat 54 mV above the second stage's VGS. A single 30/20 load at gm/ID 18, the same as M6, brings it under 0.09 mV at every corner for about 0.03 mV more random offset.
- **Second stage at 11.75 uA instead of 10 uA.** M7 at 10 times M10 with L of 2 um sees 1.2 V of VSD against M10's 0.45 V. M7 is now 9 times M10 (10.6 uA).
- **gm/ID tables dropped every PMOS row.** The PMOS drain current read back negative. The script takes its magnitude.

## Ladder and comparators

- **A DC sweep gave random hysteresis.** Inside the band ngspice jumped between the two stable states. Every trip is now found by bisection over state-started transients.
- **Comparator offset of 0.24 mV to 0.49 mV.** A 1.0/5 gain-stage NMOS was mismatched to the mirror load's current density. At 1.1/5 the systematic offset is under 0.08 mV at every corner.
- **A 254-unit ladder made every transient 20 to 70 times slower.** Each unit is a behavioural resistor. The long groups above and below the taps now use units eight times as long, of the same width, and the taps keep the short unit (50 instances in place of 256).
- **The mirror load's gate bar stopped short of its diode.** In the first drawn comparator the bar over the gates of XMLOADD and XMLOAD ended 0.05 um inside the outer drain column that makes the diode, so LVS found left split into two nets. The bar now covers that column.
- **release ran beside ref_filtered.** In the first floorplan the release trunk stood next to the ref_filtered trunk, and the extraction coupled 5.8 fF from release onto ref_filtered against 0.4 fF onto in_filtered. release swings the whole supply just after the filter switches open, which would put an estimated 11 mV on the held difference, more than the 9 mV band. The trunks and tracks are now ordered so that each filtered node lies between the two filter inputs, and release couples 0.3 fF onto each.
- **The extracted comparator resolved a step across the band in 98.8 us** against 57.3 us on the schematic (comp_block at tt). The pair's drain buses ran over the fingers, and with XMREF's own drain columns they coupled 9.0 fF of stage1 onto ref_filtered against 3.1 fF onto in_filtered. Near the trip the first stage's gain multiplies that difference into the filter. Moving the buses under the rows left the difference as it was (6.4 fF against 0.3 fF), because the rest is the drain columns' fringe to their own gates. A stage1 strip beside the in_filtered bus now couples 6.1 fF onto in_filtered against 5.8 fF onto ref_filtered, and the step resolves in 64.9 us.

## Benches

- **`>` in a `.control` expression is an output redirection.** Comparisons silently wrote files named after their right-hand side. Every bench uses `gt`, `lt`, `ge` and `le`.
- **`set temp` is the simulator's own temperature option.** A loop variable named `temp` stopped every `option temp` with "bad type". The loop variable is `celsius`.
- **Vectors from one analysis are not visible after the next.** Values carried across analyses are kept in `set` variables.
- **False operating points in the trip search.** At some temperatures Newton lands on a solution with nodes above VDD (VREF at 1.6 V or 1.79 V, the op-amp's inner nodes at 2 V to 3 V, the supply pin sourcing current), and a transient started there stays there. Which temperatures do this depends on the corner, the mismatch draw and the exact temperature, not on the starting point, so fresh starts, a start at 27 C and a larger gmin all gave the same false point. A temperature sweep (`dc temp`) after a transient gave a third, smooth false branch with VREF 13 % high, and was dropped. Each step now checks that VREF is plausible and that the transient starts from the settled VREF, and otherwise moves the step by 2 mC and runs it again, up to four times. The trip extraction also rejects a step whose tap is not between 0 V and VREF or VREF not below VDD.
- **Overflow in gmin stepping.** An operating point once overflowed inside a res_xhigh_po body ("out of range for ^"), which voids the run. `rshunt` of 1 TOhm on every node, set in the sign-off configuration, removed it in the sample that showed it.
- **Flags still between the rails at the end of a step.** Within a few hundredths of a degree of the trip the overdrive is tens of microvolts, and OUT could sit at 0.25 V for the whole of a 200 us run, because the tap feedback only acts once OUT swings. Two long-channel inverters after the gain stage multiply the gain by several hundred, which shrinks that window below the search's resolution. A step still between the rails after 10 us is run again for 100 us before it is judged.
- **`.ic` on a subcircuit's port node is ignored and then stops the deck.** It is set on the outer node (`v(shdn)`, not `v(xdut.xshdn.out)`).
- **The shorter trip search first ran twice as long as the old one.** At tt it took 6 min 45 s against 3 min 41 s for 13 transients a search. A plain operating point within a few degrees of the warning comparator's threshold fell back on true gmin stepping, about 8 s each against 0.2 s elsewhere and 1.3 s for a 10 us transient, and a bisection over operating points puts most of its points there. Neither a reset before each point nor another order of the points changed that. The searched states are now also given as nodesets (the same nodes and values as the .ic), which brings those points at tt to about 0.2 s, and the crossing is found along the line between the bracket's ends in about five operating points instead of fourteen. The run at tt then took 2 min 41 s. At the slow corner nearly every plain operating point still needs gmin stepping (4 s to 8 s), so there the search gains less (7 min 13 s against 8 min 47 s).
- **ngspice's `echo` drops commas.** The closing line of a search printed its counts as "9 transients 0 reruns 23 operating points", and the trip extraction rejected it. The line joins the counts with words.
- **`.if` in a deck loses the kit's model parameters** in ngspice 45 ("Undefined parameter crdlm3"). No deck uses `.if`.
- **The comparator bench probed devices that the extraction renumbers.** With notis_comp drawn, ngspice stopped on `@m.xcomp.xmin...` with "no such device", and no comparator row read a value. The bench now takes the pair's VSD from the cell's labelled nets, and the tail current and VDSAT from replicas of XMTAIL, XMIN and XMREF whose terminals follow those nets through unity-gain sources. At tt the margin reads 309 mV, as on the schematic.
- **A trip step started with the comparator's tap node at 2.74 V.** In CI on 4b8d75f, sample 13 at tt failed its shutdown falling search at 100.177 C: the transient's own operating point, with the state held by .ic, put REF on a false branch of the 9.1 MOhm filter resistor's body, and the extraction rejected the step, so every mismatch row read no value. The search judged only VREF at the start of a transient before it accepted the step. It now also moves a step whose REF starts more than 1 mV off the selected tap by 2 mC and runs it again, and the extraction still fails a search that runs out of tries.
- **The model's noise at the falling shutdown crossing at fs read 33.5 mV.** The noise analysis solves its own operating point, and there the reference filter resistor's body sat on a branch that carries no small signal, so the reference gate followed IN through the filter capacitor and the first stage saw no input (its gain from IN was 0.023 at 1 Hz, against 60 at the other edges). The comparator bench now rejects a noise point whose first stage has less than unit gain from IN and moves the case by 2 mC. At fs the edge then reads 90.4 uV (`signoff sim signoff/notis.toml model --corner fs` on the working tree after 064af98).

## Corners, trim and the drawn core

- **Comparator input pair in triode at fs.** At fs, 105 C, the pair's tail sat at 0.79 V and the diode-side drain at 0.74 V, so every trip at fs read 5.5 C high, and at 1.62 V the comparator block bench found no bracket at all (pair margin -29 mV). The pair's body was tied to its tail. With the body at VDD the tail rises by the body effect, and every input device keeps 0.12 V to 0.43 V of VSD above VDSAT at all five corners, with a systematic offset of at most 0.15 mV.
- **A trip step voided by the transient's own operating point.** Under mismatch (seed 1, sample 6) the plain operating point at 40 C passed every guard, but the transient that followed, with the flag held high by .ic, started from VREF at -3245 V, and at 1.79 V on three retries. The search then had no plausible step and the sample was void. Every state-started transient now also holds the core's nodes (VREF, PG, VA, VB, VPTAT, IBOP, E2, E3, the ladder's ends and the op-amp's inner nodes) at the guarded operating point by .ic.
- **A smooth false branch passed the old step check.** The old check compared VREF at t = 0 with the same step's operating point, which shares its error. Every step is now judged against VREF settled by a power-up transient at the same corner and sample (within 2 %), with VA - VB under 1 mV and every watched node inside the rails; the trip extraction rejects a step outside these.
- **The start-up fired twice at the slow corner.** After the first kick VREF overshot to 1.4 V, the op-amp then lifted PG to 0.59 V, M7 pulling PG up before the Miller node recovered, and the core nearly collapsed, so the start-up fired again at 14.5 us. A weaker pull-down removed the overshoot but fired three times. The sense inverter now releases KICK slowly (a weak pull-down into 0.5 pF), and the start-up fires once at the slow and fs corners, the two whose waveforms were read. Settling at the slow corner went from 32 us to 39 us on the extracted core.
- **A 20 mV supply step set a flag held at mid-band.** The step's edge carries PG with VDD through the mirror gates, the Miller capacitor carries that edge onto the op-amp's first-stage output, M6 throttles and M7 lifts PG, so the mirrors lose about 10 % of their current for about 2 us. VPTAT moved 33 mV against the tap where the band leaves 4.5 mV. A 20 pF capacitor from PG to VDD (30 mV) and 20 pF on the first-stage output (24 mV) helped little. The comparator's inputs are now filtered alike. With a 5.5 us low-pass to VSS on each input they still came within 0.3 mV of a change, and with 18 us within 3 mV.
- **Filters to VSS on the comparator inputs moved VREF for 150 us.** Their capacitors charged through the ladder and the PTAT string at power-up, so VREF still drifted 0.1 % to 0.26 % over the last 20 us of the start-up run at tt, slow and sf, and the reference-settling row failed. One capacitor across the two gates filters only the difference, which is what the comparator decides on, and draws no common-mode charge. With it the drift is 0.04 % at the slow corner and the inputs keep 3.5 mV through the steps.
- **Flags valid at 51.7 us at the crossing ss, 125 C, 1.62 V.** At 26 us the filter across the comparator inputs had to unwind the large negative difference of the start-up's VREF overshoot before SHDN could rise. At 13 us SHDN is valid at 41.0 us there and at 33.4 us at fs, and the inputs keep 2.5 mV through the supply steps at tt.
- **A control vector did not survive the next analysis.** The supply-step bench compared the transient's VREF with a vector taken from the operating point, which no longer existed after `tran`, and every run failed as "no plausible operating point". Values carried across analyses are kept in `set` variables, as the trip search does.
- **The shorted ladder dummies were in the schematic.** A resistor with both ends on VREF and its body on VSS closes a loop through the body, whose negative-resistance branch gave a false operating point in another draw of samples. The schematics hold no dummy; the layout draws them with all three terminals on VSS, and LVS drops them.
- **A 40 um finger broke Magic's latch-up rule.** Every point of P-diffusion must lie within 15 um of an N-tap. The op-amp's input pair is drawn as 16 fingers of w 20 for each device, in two cross-coupled rows.
- **A gate via on the contact of a 0.15 um gate broke the first-metal spacing.** In the drawn start-up each device's gate drops to its track through a via1 on the kit's gate contact, and on the nfets of l 0.15 that via's metal came within 0.14 um of the source and drain strips (16 errors in Magic's DRC). The via now sits 0.35 um beyond the contact, on a short first-metal run.
- **The drawn start-up releases VALID later than its schematic.** The hold's track across the channel, its strap and the detector's own well add about 90 fF to the 1.1 pF hold, so the start-up bench at tt releases VALID at 31.8 us against 29.9 us on the schematic, and at the slow corner at 43.8 us against 41.0 us, 1.2 us inside the 45 us row. This is not closed. A hold capacitor drawn smaller by that much would bring the total back to 1.1 pF.

## Logic beside the transistors

- **d_cosim survives one analysis a run.** A second `tran` in the same ngspice run, after `option temp` and with no reset, left the logic's outputs dead ("mismatched XSPICE/co-simulator input counts: 4/0"), and after `reset` the run hung with no CPU time. The whole-circuit bench is now a command that runs each of its three transients in an ngspice run of its own, and takes the state-started run's operating point in a fourth run without the logic, whose guarded node voltages the transient holds by .ic.
- **A flag on its way between the rails would read as unknown.** The adc_bridge gives an unknown state between its two thresholds, and a flag crosses that band at every switch and during the supply ramp. Both thresholds are at half the supply, so a flag reads 0 or 1 as a real input would.
- **The trim search's stop never fired.** The search stops its transient once SHDN rises, through `stop when` on a node equal to SHDN times a parameter that is cleared before the bisection that follows. The node was not among the deck's saved vectors, so the condition read a missing vector at every time point and the whole sequence ran. The node is now saved.
- **An unknown VALID released the logic.** With the usual `if (!reset_request_n)` form of the reset synchroniser, a request at x takes the else branch, so a VALID at x or z read as valid and the filters cleared. The reset test counted 1920 deasserted outputs with that form. The reset branch is now the else, so that x or z reads as reset; Yosys still maps it to flops with an asynchronous reset.

## Verilog views

- **The model's first evaluation missed its inputs at time 0.** A block sensitive to the trim pins had still not run at 1 ns with the pins at 1000, because their first values arrived before the block was waiting on them, and the die temperature and supply, set where they are declared, raise no event at all. One evaluation block now takes every input, and `initial #0` forces its first pass once every process at time 0 has started.
- **A delayed assignment released VALID early under Verilator.** The first model counted the supply's returns and released VALID with `holds_run <= #(hold) supply_returns`. Verilator 5.046 read the count when the assignment landed rather than when it was made, so after a second dip inside one hold VALID rose at the end of the first hold (Icarus was right). Each return now stamps its release time and forks a delayed event, and the release is judged against that time.
- **SHDN sat at x once VALID first rose.** In Icarus 13, `$isunknown({TRIM3, TRIM2, TRIM1, TRIM0})` read 1 inside an `if` with every pin at 0, so the model took the trim pins as floating. The model bench counted a fail-safe failure at every sample after the release and found no shutdown trip. The pins are now copied into a signed register, and a floating pin is found by the XOR reduction of that register.

## Whole macro

- **The model bench found no warning crossing at fs.** The CI run on b24b688 failed, and a sign-off of notis on a clean clone of that commit showed why. With the comparator's schematic of 14 filter units a resistor, the DC sweep of warn_rise left the rails at all four temperatures that the bench tries (REF's unit nodes near 3.6 kV). The reference chain carries no DC current, and in the step where the output turns, Newton moved its nodes onto the false branch of the body, whose resistance falls to zero hundreds of volts across a unit. A retried sweep now also starts its grid 10 uV further on, and warn_rise at fs is found at the second try (model error 0.0005 C at fs, `signoff sim signoff/notis.toml model --corner fs`). The first try is unchanged, so the other cases and corners read as before.

- **The macro's rows could not run in the two locked configurations.** With notis listed with its layout, signoff extracts it flat, so the trip bench held notis and none of the leaves, and the drawn core's row (about notis_bgr) read "not measured". The locked limits now name notis in every whole-circuit row and in the drawn row, both configurations list notis with its layout, and the project's own rows on whole-circuit benches name notis too. The macro's own configuration, which stood in meanwhile, is gone.
- **The ladder's base_fine lost its name in the macro's extraction.** The node lies between two resistors in series, which LVS merges, so signoff could not name it from the schematic, and the label inside the ladder does not survive the flattening. The trip bench's .ic on it was a syntax error. The top cell now labels it xladder_base_fine, as signoff names a flattened net (Magic refuses a "/" in a label).
- **Node paths built at run time missed the flat names.** signoff rewrites v(xdut.xbgr.e2) to v(xdut.xbgr_e2) where the path is written out or ends in a variable after the instance, but not a path held whole in a loop variable (xbgr.e2 in a foreach list) or with the instance in a variable (x{$flag}). The trip search now loops over each block's nodes apart and names each comparator's ref in full. The same loops stood in the guards of the start-up, supply-step, whole-circuit and trim benches, and the supply-step bench built its comparator's path from the flag's name; once these benches ran on the flat macro ngspice stopped them with 'RHS invalid'. The five guards now read one file of those loops, benches/guard_nodes.inc, and the supply-step bench names each comparator in full. signoff does not rewrite the decks that a command bench writes itself, so the project's runner reads their bench files into one deck and renames the paths when the cells' netlist holds the flat macro (notis/ngspice.py).
- **The extracted comparator slowed CI and moved the taps at VALID's release.** Each filter resistor is drawn as 14 units, and each unit's body and heads add nodes and a behavioural resistor to the netlist. A trip run with the comparator extracted took 444 s against 323 s with its schematic at tt, and in a CI run on 3ee7577 the trip runs at slow and sf passed 30 minutes under the load of three configurations side by side. With the comparator extracted the startup bench read 3.68 mV at slow and 1.00 mV at fast for VPTAT less TSH at VALID's release, against -0.01 mV to 0.11 mV with its schematic. signoff/notis.toml now simulates the comparator from its schematic, and the drawn core's row and the macro's rows from its extraction. The tap error was the bench's. Read at half the supply, the point fell inside VALID's edge, which couples into the taps through the hold switches' gates, and trapezoidal integration rang on the taps after it (0.92 mV at fast when read before the edge). The bench now reads before VALID's last rise passes a tenth of the supply and is integrated by Gear, and the error reads -0.10 mV to 0.12 mV at the five corners with the comparator extracted and -0.008 mV to 0.11 mV with its schematic (the startup bench at each corner on b24b688's circuits). Every whole-circuit bench of signoff/notis.toml now runs on the macro's flat extraction, the comparators included, and the CI script on a clean clone of f171812 took 2013 s, against 3474 s on 1a709ba with the comparator's schematic.
- **The model's sweep of the extracted comparator met a false branch at slow.** With the comparator's own extraction in the model bench, the DC sweep of warn_fall at slow left the rails on all four tries (REF at 2.7 V and -0.9 V, REF_FILTERED from -1.1 V to 3.5 V), in the CI script's run on a clean clone of f171812, and on ten tries in a rerun of that deck with more tries allowed. The filter chain carries no DC current, so Newton can park it on the body's false branch in the step where the state turns; the schematic, of the same units, crosses cleanly at that corner. The comparator's block benches (comp_block, loop and the model's comparator deck) simulate its schematic again, and the whole-circuit benches simulate both comparators extracted within the macro (signoff/pending).
- **The supply current's maximum over the corners was stated as a part's.** The datasheet, the README and signoff/pending gave 43.9 uA at fast, 1.98 V, 125 C with no caveat. It is ngspice's operating point, which drops res_xhigh_po's body TC, and the core current is dVBE over those resistors, so a part draws more when hot; the model corrected the trips for the TC but not the current. Each place that gives the maximum now says it is as simulated and why a part draws more.
