Design review
=============

The plan was read against the specification before any circuit was drawn, and each
fault below was worked through a concrete case. The table keeps the failing case, its
severity, the fix taken, and the bench, test or run that covers it now.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The 2 MOhm ladder loads VREF to about 1.107 V. Taps set from an unloaded 1.2 V put the
       trips near 74 C and 51 C.
     - Breaks every trip row
     - Taps are counted from VREF as simulated with the ladder attached. The trip equation
       carries the ladder's load on R2.
     - ``bgr_block`` prints VREF with the ladder at five temperatures; ``trip`` at every corner;
       the ``model`` bench fits the ladder's load from VREF with the ladder attached.
   * - R2
     - With the node-A path taken as the negative one, the return ratio is positive and the
       core latches near VDD.
     - Breaks every row
     - INP = VB and INN = VA, with the op-amp output rising with INP.
     - ``loop`` reports a phase margin of 0 when the loop gain at 10 Hz is not positive.
       The swapped op-amp inputs are a planted fault that the loop row catches.
   * - R3
     - A 2 uA second stage puts the PG pole at 0.24 MHz and leaves 35 to 48 degrees.
     - Breaks the phase margin row
     - Second stage at 10 uA, Cc of 20 pF with a nulling resistor.
     - ``loop`` and ``startup`` at every corner.
   * - R4
     - A voltage injection alone reads a 49 degree loop as 67 degrees.
     - False pass
     - Tian's method at PG, a voltage and a current injection.
     - ``loop``, with a 20 nA current step on PG printed beside the margin.
   * - R5
     - A pfet_01v8 comparator pair leaves its tail no headroom at ss, 1.62 V, 105 C.
     - Breaks the slow-corner trips
     - pfet_01v8_lvt pair, WL of at least 330 um2 per device.
     - ``comp_block`` at tt, slow and fast, 1.62 V and 1.98 V.
   * - R6
     - With inputs at 0.815 V at ss, -40 C, 1.62 V the op-amp tail keeps 0.05 V to 0.14 V.
     - Risks start-up and margin at slow
     - Pair at W/L of 25 or more, lvt tail at W/L of 50 or more, biased from IB.
     - ``opamp_block`` at slow prints the tail's VDS minus VDSAT.
   * - R7
     - PG sits at 0.2 V to 0.33 V at the slow corner.
     - Risks loop gain at slow
     - Second-stage NMOS sized for a VDSAT under 0.1 V at 10 uA.
     - ``opamp_block`` at slow prints the second stage's VDS minus VDSAT.
   * - R8
     - A failed operating point starts both flags high and every rising step reads tripped.
     - Wrong trips with no error
     - Each step prints the flag at t = 0 and at the end and VREF at t = 0. The trip
       extraction rejects a wrong start, an end near neither rail and a range whose ends agree.
     - ``tests/test_trips.py`` with the wrong-start, mid-rail and both-ends cases.
   * - R9
     - A tap gate driven from an inner node gives a second DC solution with REF 4.1 mV off
       the tap.
     - Hysteresis near 0 C
     - Both switch controls come from OUT and its inverter. Each step holds OUT, its inverse
       and REF, and is rejected if REF starts more than 1 mV from the tap.
     - ``comp_block`` state-started check; ``tests/test_trips.py`` REF-off-tap case.
   * - R10
     - The start-up bench compares a flag with its own final value.
     - False pass
     - Settled VREF from an operating point at the corner, each flag against the state that
       its temperature requires, 150 us run, and a failure if VREF still moves by 0.1 % in
       the last 20 us.
     - ``startup`` at every corner. The planted fault swapped_shutdown_inputs, which holds
       SHDN high when cold, fails its flags-valid row.
   * - R11
     - Reset to the deasserted state releases DRIVER_OFF for 2 us at 125 C.
     - Breaks the logic bench
     - Synchronisers and filters reset to the asserted state.
     - ``logic``: the testbench releases reset with each flag high and low; ``top`` at
       125 C holds DRIVER_OFF high through the whole power-up.
   * - R12
     - The logic never runs with the transistors.
     - Requirement unmet
     - The logic runs beside the transistors in the top bench through d_cosim.
     - ``top`` at all five corners judges POWER_DOWN and DRIVER_OFF as well as the flags.
   * - R13
     - Device lengths above the model bins stop ngspice.
     - Breaks netlisting
     - L of at most 20 um per device, longer devices as series stacks.
     - Every bench at tt.
   * - R14
     - The mismatch budget left out the pnp XTI draw, M1/M2 and the op-amp load.
     - Risks the mismatch rows
     - Budget restated with 1.65 C RSS.
     - The 30-sample mismatch rows of ``trip``.
   * - R15
     - The CPU estimate left out trim and the extracted re-runs.
     - Risks the 30-minute CI aim
     - Restated as about 100 CPU minutes.
     - CI prints its own run time.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The trip depends on Rs/R1 and R2/R1, yet the plan matched Rs to the ladder. Units of
       1.41 um and 2.85 um width with a 0.03 um etch error move Rs/R1 by about 1 %, or 4 C.
     - Risks the trip rows on silicon, invisible to mismatch runs
     - R1, R2 and Rs are built from one unit (w 5.73 um, l 60.9 um) in notis_bgr, and the
       string has left notis_ladder. The layout must draw them as one interleaved array with
       one orientation and end dummies.
     - The schematic, ``bgr_block``, and the drawn array (28 units and two end dummies,
       interleaved, one orientation), clean in DRC and LVS.
   * - S2
     - A signed shift or error passes a row with only a maximum however far negative it goes
       (106 C at 1.62 V and 102 C at 1.98 V read -4 C).
     - False pass of the supply, model and trim rows
     - The supply shift is the magnitude of the difference. The model error and the trimmed
       error must be magnitudes too.
     - ``tests/test_trips.py`` gives the supply bench 4 C shifts in both directions and in
       both orders. The model bench prints the magnitude of model less transistors, and
       the trim bench the magnitude of the trimmed error.
   * - S3
     - At a 125 C power-up, reset released at 10 us while SHDN is still low lets DRIVER_OFF
       clear at about 16 us and return at 51 us.
     - Drivers enabled above the shutdown temperature
     - The logic must keep its filters from clearing until 50 us after the supply ramp starts,
       and the top bench must check that DRIVER_OFF never drops during a hot power-up.
     - ``logic`` (reset released with each flag high and low); ``top`` at 125 C holds
       DRIVER_OFF high from 10 ns to the end of the power-up, at all five corners.
   * - S4
     - A one-point trim through static pins has no pins and no network to act on, and adding
       them after the layout changes the matched array and every extracted trip.
     - The stretch row cannot be built
     - TRIM3..TRIM0, a signed code with 0000 untrimmed, pick TSH and TSL from a fine section
       of half units inside notis_ladder, drawn with the ladder.
     - ``top`` writes code +7 and back at 92.5 C; ``trim`` runs the one-point search on 30
       samples.

Third review: the first cut as built
------------------------------------

The first cut was read against the specification and simulated outside its sign-off
corners (sf and fs, the crossings, another draw of samples).

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - At fs, 105 C, the comparator pair has 54 mV of VSD and both trips read 5.5 C high.
     - Risks both trip rows
     - The pair's body moves from its tail to VDD. sf and fs at 1.62 V are signed-off corners.
     - ``comp_block`` at all five corners, with rows of the project's own on the systematic
       offset (0.5 mV) and the pair's VSD less VDSAT (50 mV); ``trip`` at sf and fs.
   * - R17
     - Another draw of samples voids a run through a false operating point of a shorted
       dummy.
     - Breaks CI on a change of netlist or seed
     - No shorted dummy in any schematic. No transient starts from an operating point that
       fails the guard, and every state-started transient holds the core's nodes at it.
     - ``trip`` with 30 samples under seeds 1 and 7 (``make mismatch-seed7``).
   * - R18
     - The top bench starts from a false operating point at sf.
     - Breaks the function row at sf
     - The trip search's guard and retry in top, startup, idd and loop.
     - ``top``, ``startup``, ``idd`` and ``loop`` at all five corners.
   * - R19
     - A smooth false branch with VREF 13 % high passes the old step check.
     - Wrong trips with no error
     - Every step is judged against VREF settled by a power-up transient at the same corner
       and sample, with VA - VB under 1 mV and no watched node outside the rails.
     - ``tests/test_trips.py`` with a step on a branch 13 % high, an unbalanced step and an
       unsettled step, each of which must fail. The model's core bench judges each of its
       operating points the same way, and its comparator bench rejects a sweep with a node
       outside the rails.
   * - R20
     - A -20 mV supply step sets SHDN held at mid-band, and its hysteresis holds it.
     - Risks the function in service
     - The difference of the comparator's inputs passes a 13 us low-pass inside notis_comp
       (a resistor in each input and one capacitor across the gates).
     - ``supply_step`` at all five corners, a row of the project's own (no flag change).
   * - R21
     - The one-point trim reads a flag with hysteresis.
     - Breaks the trimmed row
     - The search starts at +7 and steps down one code at a time.
     - ``trim`` on 30 mismatch samples at tt, in one transient that carries SHDN's state.
   * - R22
     - Blank trim pins read eleven steps from the untrimmed code.
     - Breaks the untrimmed window in the field
     - 0000 is the untrimmed code, signed from -8 to +7.
     - Every untrimmed row runs at 0000; ``top`` writes +7 and back mid-run.
   * - R23
     - The extraction drops the names that nodesets and probes use.
     - Risks every row on the extraction
     - Every net that a bench names is labelled in the layout. A bench log that names a
       missing node fails its bench.
     - ``tests/test_logcheck.py``; every bench runs on the extracted core.
   * - R24
     - The start-up fires several times at the slow corner.
     - Risks reference settling on the extracted core
     - The sense inverter releases KICK slowly, so the start-up fires once.
     - ``startup`` on the extracted core at all five corners.
   * - R25
     - The plan's body TC1 of -1.47e-3/K leaves out the card's -5e-7 rs term, which makes
       it -2.47e-3/K at 2000 Ohm/sq.
     - The model's shift for the dropped TC reads about half its size (1.13 C against 2.33 C
       at the slow corner)
     - The model takes TC1 from the card's formula at the corner's sheet resistance.
     - ``tests/test_model.py``; ``model`` prints the shift at all five corners.

Fourth review: beyond the specification
---------------------------------------

The circuit that met every row of the specification was simulated outside its sign-off
(further corners, power-ups beside the trips, and supply dips below the operating range),
and the next steps of the plan were read against the circuit as built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - The model read the body's TC1 from the card's ``.model resbody`` line
       (-1.47e-3 - 5e-7 rs, -2.47e-3/K at 2000 Ohm/sq), which no element references. The
       body's own element line carries TC1 of -1.47e-3/K and TC2 of 2.7e-6/K², and the
       var_mult term is 0 at typical anyway. This reverses the fix of R25.
     - The shift for the dropped TC and the datasheet's untrimmed trips read about twice
       too high
     - The model reads TC1 and TC2 from the body's element line in the kit's card at every
       corner, and prints both with the line it read.
     - ``tests/test_model.py`` reads the kit's card and checks the coefficients, and fails
       when the kit or the line is missing; ``model`` prints them and the shift.
   * - R29
     - CI took 2532 s on a clean clone (1889 s in another run). The trip bench was 8200 of
       17500 CPU seconds, with 13 transients of the whole circuit a search.
     - CI time grows past what a change can wait for
     - Shorter trip searches (R34). Operating points near a comparator's threshold start
       from the searched states as nodesets, because without them they fall back on gmin
       stepping.
     - ``trip``, ``supply``, ``trim`` and ``model`` print the transients and operating
       points of each search; CI time in the README.
   * - R34
     - Two end transients and six halvings leave ±1.92 C about the operating points'
       crossing for 0.06 C. That crossing leaves out the comparator's offset (0.67 C at
       1σ), so about one draw in five of 30 samples would fail a search.
     - Mismatch rows fail at random after a netlist change
     - Guarded operating points find the crossing to 0.05 C, then transients bisect
       within ±3 C of it with seven halvings (0.047 C). The two bracket ends must fall on
       either side of the trip, or the search fails. At most 9 transients a search.
     - ``tests/test_trips.py`` with a trip outside the bracket, ten transients and
       miscounted logs; ``trip`` at tt and slow, and at tt with 4 samples of seed 1.
   * - R32
     - Below about 1.2 V of supply the logic reads SHDN as low. A dip to 0.5 V with the die
       at 112 C holds SHDN under the logic's threshold for 20.7 us, and after two
       synchroniser and four filter clocks DRIVER_OFF drops for about 15 us.
     - Defeats the fail-safe goal
     - The macro's VALID output, low while its flags cannot be trusted, is an input of
       notis_ctrl. VALID low resets the synchronisers, filters and settling counter at once
       with both outputs asserted, and its release goes through the reset synchroniser, so
       an output can first clear on the 53rd clock after VALID rises. A VALID at x or z
       reads as low.
     - ``logic`` drives VALID in directed sequences and in the random cycles against the
       cycle model, and its reset test holds VALID at 0, 1, x and z, counting every unknown
       output and every output deasserted while VALID is not 1. The planted fault with VALID
       ignored fails the logic row. ``top`` dips the supply to 0.5 V for 20 us with the die
       at 112 C, and DRIVER_OFF must stay above 0.9 VDD throughout. The dips at -40 C run
       in ``dip`` without the logic.
   * - R27
     - A hot die powers up with its flag late. At tt with the die at 112 C, SHDN was valid
       52.4 us after the ramp started (69 us at ss, 1.62 V, 125 C), because the 13 us input
       filter first had to unwind the start-up's transient.
     - A hot die's flag missing for up to 70 us
     - Both flags are forced high at the pin while VALID is low, and the comparators'
       filters are held at their inputs' difference meanwhile (R30).
     - ``powerup_hot`` and ``powerup_cold``: power-ups with the die at 109, 84, 97.5 and
       72 C at every corner, each flag above its trip at least 0.9 VDD from the end of the
       ramp, each flag below its trip right within 50 us. The planted fault with the filter
       switches left open fails the hot row.
   * - R28
     - A 20 us dip of the supply to 1.3 V with the die at 112 C let SHDN fall, and it came
       back 48 us after the supply did, so notis_ctrl would release DRIVER_OFF while hot.
     - A thermal shutdown that releases the driver while hot
     - VALID, the forced flags and VALID as a reset of notis_ctrl (R30 to R32).
     - ``dip``: dips to 1.3, 0.9 and 0.5 V at 112 C and -40 C at every corner, with SHDN
       above half the supply while the supply is above 1.2 V, VALID low at the bottom and
       the flags right within 50 us of the return. ``top`` with the logic (R32). Open at
       fast and fs, where SHDN drops for about 0.15 us on a falling edge before VALID
       falls, and at the bottom of the deep dips at -40 C (signoff/pending).
   * - R30
     - Forcing the output alone leaves the filter charged from the start-up, and forcing it
       before the tap select would select the lower tap, so the trim would lose 5.5 C of
       reach.
     - Breaks the fail-safe goals and the trim reach
     - The pin is the NAND of the decision's inverse and a delayed VALID, after the tap
       select. While VALID is low a switch pair shorts each filter resistor. The held
       capacitor loaded the taps for several us (R36), so the filter is now 0.45 pF and
       9.1 MOhm, with the same time constant once the pair's gates are counted.
     - ``powerup_hot``, ``dip`` and ``trim`` unchanged; ``supply_step`` at every corner.
   * - R31
     - A level on VREF has nothing to be judged against, and VREF overshoots at slow.
     - Flags held high for good, or released during the overshoot
     - VALID is decided by time. A supply sense (8/11 of VDD against VREF), the start-up's
       release and a hold of a PG-mirrored 40 nA into 1.1 pF (about 18 us at tt) must all
       agree, and losing either of the first two empties the hold at once.
     - ``startup`` prints VALID's release and VREF at the release at every corner, with rows
       of the project's own on the release (at most 45 us) and on VREF there (within 2 %).
   * - R35
     - At slow VREF overshot to 1.5 V, fell back to 0.35 V and settled within 1 % only at
       37.8 us.
     - Risks flags_valid at slow once VALID exists
     - The start-up no longer pulls PG. It sends about 0.5 uA into the op-amp's bias while
       VREF is low, so the op-amp pulls PG down itself and the core rises once. VREF
       settles in 13 us to 22 us at every corner. It still peaks at 1.34 V to 1.46 V at tt,
       fast and fs, where the core starts during the ramp (signoff/pending).
     - ``startup`` at every corner, with rows of the project's own on the peak (1.2 V) and
       on the settling (25 us); ``loop`` at every corner.
   * - R36
     - The comparators' inputs settled long after VREF, because the filters charged
       through their resistors out of VPTAT and the taps.
     - Breaks the fail-safe goals even with the filters cleared at release
     - Held filters (R30). At 2.7 pF the held capacitor still loaded the taps, by up to
       7.5 mV at the release at fs, hence the smaller capacitor.
     - ``startup`` prints VPTAT less each upper tap on the last point before VALID's edge
       passes a tenth of the supply, against its value at 150 us, with a row of the
       project's own at 0.5 mV.
   * - R33
     - Extraction renames what the benches probe: the pair-headroom rows probed the
       comparator's devices by name, and a flat extraction of the top renames every inner
       net. In the drawn macro the ladder's base_fine, a node between two resistors in
       series, lost its name, since LVS merges such nodes away.
     - Rows on the extracted comparator and every state-started row on the macro give no
       value
     - The comparator bench reads the pair from labelled nets and replica devices. Each
       instance of the macro carries its schematic name, and base_fine is labelled in the
       top cell. Every net that a bench names was found in the macro's extraction.
     - ``comp_block`` on the extracted comparator (run outside CI); every whole-circuit
       bench of signoff/notis.toml on the macro's flat extraction, where a missing node
       voids the run.

Fifth review: the whole macro drawn
-----------------------------------

Two findings of this round are closed; the others (the readout's budgets, the Newton count
of a trip run, supply ripple) belong to later steps of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R42
     - Once the locked rows name notis and notis is listed with its layout, the project's
       own rows on whole-circuit benches (supply steps, start-up release, power-ups, dips,
       supply current at the corners) still named a leaf and read "not measured".
     - About 13 met rows fail CI
     - Those rows name notis, in the same change as the lock.
     - The CI script on a clean clone of e27e185.
   * - R43
     - The specification's rows never ran on the drawn macro with its wires: the macro's
       own rows were held to tt for a cost that a trip run on the flat macro does not have.
     - Rows signed off on a netlist other than the drawn one
     - Both configurations list notis with its layout; every whole-circuit bench runs on
       its flat extraction at five corners and 30 samples. The macro's own configuration
       is gone.
     - ``trip``, ``supply``, ``startup``, ``top`` and the other whole-circuit benches of
       signoff/notis.toml, and the drawn row of signoff/notis_core.toml, in the CI script
       on a clean clone of e27e185.

Changes since the plan
----------------------

These changes to the plan came out of the design work, and none has yet had a review of
its own by readers outside the design:

- The PTAT string moved from notis_ladder into notis_bgr (S1), so notis_ladder has no VPTAT
  port.
- The Miller capacitor is 11 pF, not 20 pF. With 20 pF the loop had 86 to 100 degrees of
  margin and the reference took 56.7 us to settle at the slow corner.
- Each comparator has two long-channel inverters between its gain stage and its output
  inverter, so that the trip search cannot end a step with OUT between the rails.
- The comparator's input pair has its body at VDD, not at its tail (R16).
- Each comparator filters the difference of its inputs with a 13 us low-pass (R20), now
  0.45 pF and 9.1 MOhm, held at its inputs' difference while VALID is low (R30, R36).
- The start-up biases the op-amp through IBOP while VREF is low instead of pulling PG,
  and decides VALID (R31, R35). The PG pull-down with its slow release (R24) is gone.
- Every bench that starts a transient from an operating point also holds the core's nodes
  there by .ic.
- The whole-circuit bench is a command that runs each transient in an ngspice run of its
  own, because d_cosim serves one analysis a run.
