# Design failures

Each entry is a failure met while the first cut was built, with its cause and the fix taken.

## Bandgap core and start-up

- **False operating point at 125 C.** The core's operating point came out with VREF at -4662 V. The kit's res_xhigh_po body is a behavioural resistor whose value depends on its own voltage, and Newton can settle on a solution far from the real one. Every bench now carries `.nodeset` guesses for the core, the taps and the op-amp's inner nodes.
- **Power-up started from the nodeset values.** Under `uic` the nodesets became the starting values of the power-up run. The block bench sets `.ic` of 0 V on the same nodes, and the system benches start from an operating point with the supply at 0 V.
- **PG pull-down of 230 uA drove VREF 0.38 V below ground.** The fast PG edge couples through M3's gate-drain capacitance into the VREF node, which floats while the core is off. The pull-down was cut to about 40 uA (w 1, l 4). A dip of about 0.2 V for under 1 us remains.
- **nfet_01v8 of w 0.42, l 20 stops the simulation** with "Pclm is not positive" in its model bin. Devices of that length use w of at least 0.5.
- **Start-up at the slow corner takes 57.7 us to settle within 1 %** (ss, 1.62 V, -40 C, block bench). The start-up releases PG at VREF near 0.56 V with the core at about 15 % of its current. The op-amp is biased from the core, so it is slow there, and its tail loses headroom while PG is pulled hard. Raising the release threshold gave a relaxation oscillation. Still open, see the pending list.

## Op-amp

- **Systematic offset of 0.16 mV to 0.48 mV (about 1.1 C of trip).** The load at gm/ID 14 (a stack of two 20/20 devices) sat 54 mV above the second stage's VGS. A single 30/20 load at gm/ID 18, the same as M6, brings it under 0.09 mV at every corner for about 0.03 mV more random offset.
- **Second stage at 11.75 uA instead of 10 uA.** M7 at 10 times M10 with L of 2 um sees 1.2 V of VSD against M10's 0.45 V. M7 is now 9 times M10 (10.6 uA).
- **gm/ID tables dropped every PMOS row.** The PMOS drain current read back negative. The script takes its magnitude.

## Ladder and comparators

- **A DC sweep gave random hysteresis.** Inside the band ngspice jumped between the two stable states. Every trip is now found by bisection over state-started transients.
- **Comparator offset of 0.24 mV to 0.49 mV.** A 1.0/5 gain-stage NMOS was mismatched to the mirror load's current density. At 1.1/5 the systematic offset is under 0.08 mV at every corner.
- **A 254-unit ladder made every transient 20 to 70 times slower.** Each unit is a behavioural resistor. The long groups above and below the taps now use units eight times as long, of the same width, and the taps keep the short unit (50 instances in place of 256).

## Benches

- **`>` in a `.control` expression is an output redirection.** Comparisons silently wrote files named after their right-hand side. Every bench uses `gt`, `lt`, `ge` and `le`.
- **`set temp` is the simulator's own temperature option.** A loop variable named `temp` stopped every `option temp` with "bad type". The loop variable is `celsius`.
- **Vectors from one analysis are not visible after the next.** Values carried across analyses are kept in `set` variables.
- **An operating point started from the previous transient landed on a false solution** (VREF 1.6 V, a tap at 3.2 V, the supply node above VDD), and a fresh one once overflowed. Each trip step now starts its operating point afresh from the nodeset guesses, the trip extraction rejects a step whose tap is not between 0 V and VREF or VREF not below VDD, and the first mismatch run that showed this was discarded.
- **Flags still between the rails at the end of a step.** Within a few hundredths of a degree of the trip the comparator's overdrive is tens of microvolts and it resolves slowly. Such a step is run again for ten times as long before it is judged.
- **`.ic` on a subcircuit's port node is ignored and then stops the deck.** It is set on the outer node (`v(shdn)`, not `v(xdut.xshdn.out)`).
- **`.if` in a deck loses the kit's model parameters** in ngspice 45 ("Undefined parameter crdlm3"). No deck uses `.if`.
