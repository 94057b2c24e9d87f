Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it and saw only the requirements and the plan. They worked concrete cases by
hand and reported faults that they could show. A second reading of the plan
added the cases R1 to R5, and building the cell added O1. Before the core was
drawn, one more reviewer read the plan of the drawn core and of the model and
found 14 to 18. The plan beyond the specification was read by one more
reviewer before the phase generator and the hold array were drawn, and found
19 to 22. The plan of the per-pad macro was read by one more reviewer before
it was drawn, and found 23 to 27. The plan after the macro (sign-off on two
cores, one detector per clamp and the whole cell drawn) was read by one more
reviewer before any of it was built, and found 28 to 33.

All five analog blocks are now drawn, and the per-pad part (both clamps,
their two detectors, the switch and the hold array) is drawn as one macro.
Each clamp's trigger has a detector of its own, timed against that clamp's
return rail. Every run of
the whole cell simulates the macro and the phase generator as extracted
netlists (capacitance only), with the control logic as its synthesized
netlist of standard cells and estimated wire loads on the phases. The matched
pad-to-VDD2 clamp is built, as a second instance of the drawn clamp, and so
is the differential version, with two per-pad parts and a drawn phase
buffer. Each number in the "Result" column
comes from the run named in the section Runs, unless the entry says
otherwise.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 17 17

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 1
     - Mp2's n-well on VDD2_E makes a diode from PAD into VDD2_E, which
       charges VDD2_E within about 20 ps of a stress edge. Mp1 then loses its
       drive, GC collapses and the pad runs toward the 18 V source.
     - fatal
     - Mp2 in a well of its own (NW2), held at the higher of PAD and VDD2_E
       by two small well-select PMOS.
     - stress row at every corner, with gc_min_v; a planted fault that puts
       the well back on VDD2_E
     - pad peak 1.64 to 2.32 V (ss_hot). The planted fault (finding 14)
       takes it to 2.42 to 6.80 V and fails four of the five corners.
   * - 2
     - Mp1 at W/L 40 (5.2 um) gives about 3 mA, but GC (about 1.1 pF) needs
       10 to 16 mA to reach 2 V within 200 ps, so the pad overshoots.
     - serious
     - Mp1 sized from the gate charge, 28 um at L 0.13 um.
     - stress row; leakage rows at 125 C
     - GC reaches 1.7 V 77 ps after the pad at ss_hot (hand run of the stress
       deck). Mp1 leaks 0.35 uA at ff_hot, 125 C (hand run of the leakage
       deck with device currents saved).
   * - 3
     - A timer budget stated at VDD2_E (0.4 V below PAD) passes with Mp1 at
       threshold and Mclamp off.
     - serious
     - The timer is judged at GC, and the mismatch run covers tt and ff_cold.
     - clamp_timer and clamp_timer_mismatch rows (see O1)
     - with one clamp the margin was at least 0.131 V (ss_cold). With the
       pad-to-VDD2 clamp it is -0.127 V at ss_hot and -0.018 V at ss_cold,
       at the start of the window, and 0.13 to 0.19 V from 0.5 ns into the
       pulse; at least 0.008 V over 20 mismatch samples at tt and ff_cold.
       The row is open (signoff/pending, finding 22)
   * - 4
     - With Ron of 100 to 130 ohm, M_S's Ron moves by 15 to 130 ohm over the
       input at ss_cold, which alone gives 52 to 69 dB.
     - serious
     - M_S for at most 40 ohm at mid-range and 11 ohm of change; C_B at
       least 1 pF.
     - switch bench at every corner; sfdr row
     - M_S 50 um, C_B 2.05 pF. At ss_cold Ron is 23.4 ohm at 0.6 V and
       changes by 9.0 ohm. SFDR is 71.4 dB at ss_cold and 87.4 dB at tt.
   * - 5
     - With only about 30 fF from HOLD to ground, M_S's turn-off steps HOLD
       and BOT 0.16 to 0.52 V below VSS2, and Mb refills BOT backwards.
     - serious
     - A common-mode capacitor from HOLD to VSS2.
     - hold_common_mode row (sample.bot_min_v)
     - C_CM is 3 pF. With the switch first drawn BOT fell to -48.3 mV at
       ss_hot. M_S's gate now discharges from PHI1's fall with 24 fF of charge
       returned to HOLD, the switch's PAD-to-HOLD coupling is down from 20 to
       8.4 fF, and the drawn phase generator's early gap is held near the
       schematic's, so BOT stays above -33.6 mV (ss_hot), at least 16.4 mV
       inside the row at every corner. At 1 and 2 pF of C_CM it went to -71
       and -52 mV (hand runs on the schematic).
   * - 6
     - The model had no term for the delay from CLK's fall to Mb opening,
       worth 3 to 4.3 mV on the input's steepest slope.
     - serious
     - The delay is a fitted model parameter.
     - model_agreement row
     - The fitted sampling instant lies 0.28 ns after CLK's fall at tt,
       0.42 ns at ss_cold, 0.41 ns at ss_hot, 0.20 ns at ff_cold and 0.21 ns
       at ff_hot. The model follows the transistors within 0.04 to 0.18 mV
       (release run of 9c85d04).
   * - 7
     - The SFDR shares added to 0.30 mV against a total of 0.2 mV.
     - minor
     - Shares rebalanced to 0.15 mV in phase and 0.13 mV in quadrature.
     - sfdr_worst stretch row
     - worst 71.4 dB (ss_cold), so the 66 dB stretch is met with every
       analog block extracted
   * - 8
     - The 0.5 A stretch had no budget; 400 um carries about 0.42 A at the
       allowed voltage at ss_hot.
     - minor
     - 500 um if the stretch is chased.
     - stress_strong stretch row
     - 400 um kept, because 3.27 V at ss_hot meets 3.3 V. The second clamp
       doubles the off-current, so the fingers are now 4 um (3.9 uA a clamp
       at ff_hot, 125 C, against 4.9 uA in 8 um fingers, hand runs).
   * - 9
     - M_S's gate reaches VDD2 + Vin over a grounded bulk, above the card's
       gate-to-bulk maximum of 1.6 V. The oxide sees only Vgs.
     - minor
     - The rule is stated for Vgs, Vgd and junctions, with M_S's gate-to-bulk
       voltage and the n-well on the boost node as expected exceptions.
     - switch_vgs, switch_vgd and bootstrap_stress rows
     - M_S sees at most 1.18 V (ff_cold). Every device of the switch, the
       phase generator and the hold array stays at or below 1.44 V (ff_hot)
       against the 1.65 V of the device_stress row. Against VDD2 the switch's
       devices reach 1.018 to 1.023 times VDD2 after a fourth attempt (1.048
       to 1.058 before it), so bootstrap_stress stays open and is marked out
       of reach with the records of its four attempts (doc/attempts).
   * - 10
     - A power-up transient started with uic begins with VDD2_E at 0 V, which
       fires Mp1 for a reason that silicon never sees.
     - note
     - The powerup bench starts from a computed operating point.
     - powerup and powerup_mismatch rows
     - peak Mclamp current 2.3 uA (ff_hot, 1 us), at most 0.028 uA over 20
       mismatch samples. The bench now starts from an empty part (O2).
   * - 11
     - The CI estimate was low.
     - note
     - Restated at about 25 minutes on 8 cores.
     - CI wall time
     - see finding 17
   * - 12
     - With the pad within a threshold of VDD2, Mp3 is off and VDD2_E is held
       only by leakage balance.
     - note
     - none needed
     - leakage_powered row
     - at most 4.6 uA over the pad sweep at 125 C (ff_cold), both clamps
       in
   * - 13
     - A stress while VDD2 is powered meets VDD2_E at VDD2, so the clamp fires
       late and weak. No row covers it.
     - note
     - stated in the datasheet
     - datasheet
     - not simulated; the datasheet lists it under Not simulated
   * - R1
     - With VDD2 at 0 V, a slow pad ramp leaves VDD2_E near 0 V, Mp1 lifts GC
       and Mclamp conducts.
     - serious
     - A 1 kohm rppd resistor from GC to VSS2.
     - pad_ramp row, 1 and 10 us ramps to 1.32 V
     - at most 4.9 uA (ff_hot, 1 us), and 8.0 uA with the resistor at its
       wcs value (crossing ff_hot_wcs). Without the resistor 3555 uA at tt
       (hand run on the schematic).
   * - R2
     - The stress figure had no pad-to-clamp metal, so a real pad could exceed
       3.0 V while the bench passes.
     - serious
     - The estimated route, 0.45 ohm to the clamp and 0.22 ohm of VSS2 return,
       stands in series with the clamp in the top level, so every bench has it.
     - stress and stress_strong rows
     - every stress figure includes it, now with the clamp's drawn buses added
       (finding 18)
   * - R3
     - BOT is grounded in track, so the SAR's first trial at mid-scale drives
       it to about -0.4 V for a 1.0 V sample, and Mb conducts backwards.
     - serious
     - Conversion interface: the SAR lifts BOT with a capacitor switched from
       VSS2 to VDD2 after Mb opens (1.25 pF in the bench).
     - convert_common_mode and convert_drift rows
     - BOT stays above -23 mV and drifts at most 0.86 mV in 100 ns (ss_hot,
       Mb's leakage). Without the lift BOT sits at -0.20 V and drifts 1.4 mV
       (tt, hand run on the schematic).
   * - R4
     - A 16-sample model record at 31/64 fs sweeps only 84 degrees of the
       sine, so a model error above 3 mV can pass.
     - serious
     - The model is compared on its own record of 16 samples at 7/16 fs,
       which fall on sixteen evenly spaced phases of the sine, at a third of
       the simulated time of the 64-sample record (finding 17).
     - model_agreement row
     - largest held difference 0.065 mV at tt and 0.18 mV at ff_hot (release
       run of 9c85d04)
   * - R5
     - A bootstrap that never starts holds a wrong constant, which counts as
       settled at once.
     - serious
     - The start-up script fails unless the final held value is within 20 mV
       of the 1.0 V input.
     - startup row; a test with a constant 0.4 V
     - settle_samples is 3 at every corner; the test fails the script as it
       should
   * - O1
     - The timer was judged against one gate voltage, that for 0.3 A at 2.4 V
       at ss_hot (1.76 V). At ff_cold the pad only reaches 1.71 V, and GC,
       supplied from the pad, cannot rise above it.
     - serious
     - The stress bench measures the gate voltage needed at its own corner on
       a reference clamp and prints the margin.
     - clamp_timer rows
     - see finding 3. The window ends with the pulse's flat top (0.3 to
       2.3 ns), because GC follows the pad down once the source falls.
   * - 14
     - A planted fault that patches only the detector's schematic never
       reaches the simulation once the detector has its layout key, because
       the stress row simulates the extracted netlist of the unchanged layout.
     - serious
     - A slip in a drawn block is planted in both its schematic and its
       layout script and rebuilt with ``make layout``. A slip in the layout
       alone is caught by that block's DRC or LVS.
     - detector_well fault (Mp2's well on VDD2_E) against the stress row;
       clamp_strap fault (the strap loop one strip short) against the clamp's
       LVS
     - The detector_well fault takes the pad peak to 2.42 to 6.80 V and fails
       the stress row at four of the five corners. The clamp_strap fault fails
       the clamp's LVS, with one Mclamp drain on a net of its own.
   * - 15
     - The model had no track lag. HOLD carries about 6 pF, so the held
       sample lags the source by about 1.5 ns, 19 mV on the steepest slope.
     - serious
     - Track is a one-pole filter from the source with tau fitted at each
       corner from a bench with the pad's own load.
     - model_agreement row
     - tau at 0.6 V is 1.58 ns (ff_cold) to 2.12 ns (ss_hot), from 20 mV
       steps inside track at five levels on the cell with its CDAC. The model
       follows the transistors within 0.04 to 0.18 mV at every corner.
   * - 16
     - Without device probes, the clamp's VSS2 return current also carries
       the hold-down resistor's current, up to 80 uA on a pad ramp, so
       pad_ramp and the power-up rows would fail on current that is not
       Mclamp's. The vth probe would void the power-up run.
     - serious
     - Mclamp's source is a port of its own (CLAMP_SOURCE) with its own
       return resistor in halo_cell, and the source net has no substrate
       tie. The vth probe and the clamp_probe row are gone.
     - powerup, powerup_mismatch and pad_ramp rows on the extracted clamp
     - peak Mclamp current at most 2.3 uA in power-up (ff_hot) and 4.9 uA on
       a pad ramp (ff_hot, 1 us), read in the return resistor of the
       extracted clamp; Mclamp_dd's at most 2.3 and 4.9 uA in its own
   * - 17
     - CI did not close with the model bench and its fault on top of the
       extracted core: about 265 CPU-minutes.
     - serious
     - Budget of about 150 CPU-minutes, the model as one whole-cell record
       and block benches a corner, its fault on the shortest row.
     - CI wall and CPU time with each landing
     - With one clamp, ``.ci/run`` in a clean clone took 15 min 35 s on 8
       cores and 95 CPU-minutes. With both clamps (see finding 21) ``make
       check`` took 21 min 46 s and 143 CPU-minutes, and ``.ci/run`` in a
       clean clone of the same code, on the same machine an hour later, took
       28 min 26 s and 183 CPU-minutes, and a third run, of d91a0f1 with the
       shorter start-up record, took 29 min 23 s and 196 CPU-minutes, over
       the budget of about 190. The figures of all three runs are the same, and the spread in CPU time
       is the machine's.
   * - 18
     - Replacing the route estimates by the clamp's own drawn squares would
       drop the route from the pad, and room-temperature sheet values
       understate the metal at 125 C by about a third.
     - minor
     - The route estimates stay, the clamp's own buses are added to them at
       the maximum sheet resistance, and each resistor carries 3500 ppm/K.
     - stress and stress_strong rows
     - 0.457 ohm to the clamp (0.45 route, 6.5 mohm of drawn plate and drain
       strips) and 0.222 ohm of source return (0.22 route, 2.3 mohm drawn),
       for each clamp of the redrawn 4 um fingers. Pad peak at most 2.32 V at
       0.3 A and 3.27 V at 0.5 A (ss_hot).
   * - O2
     - The power-up bench started from an operating point that ngspice found
       at the cold corners only through its transient fallback, so the state
       at the start of the ramp was not defined.
     - serious
     - The bench starts from an empty part with the pad at 0.6 V and VDD2 at
       0 V, waits 10 us, prints VDD2_E and GC at the start of the ramp, and
       takes the peak from there.
     - powerup and powerup_mismatch rows
     - At the start of the ramp VDD2_E is 0.598 to 0.600 V and GC at most
       0.15 mV at every corner and mismatch sample. A 5 us wait gave the same
       figures at ss_cold and ff_hot (hand runs).
   * - 19
     - Moving the protection into a per-pad subcircuit for the differential
       version adds a level to the names that the benches probe and shifts the
       fault patches' context lines, and resizing the phase generator for two
       loads would change the single-ended edges.
     - serious
     - Probe paths and patches move with the parts in the same change; the
       phase generator stays as drawn and a drawn buffer cell drives the two
       sides.
     - every locked row and fault in the landing that adds the per-pad
       subcircuit
     - The per-pad part is halo_pad, which halo_cell and halo_diff both
       instantiate. The benches probe xdut.xpad.xclamp.gc and
       @r.xdut.xpad.rwire_source[i], and the hold_phase and clamp_dd_source
       patches carry halo_pad's lines. The detector was not redrawn, so the
       detector_well patch applies as before. In the release run of revision
       37268bc, 38 of the 41 rows of signoff/halo.toml were met, the three
       open ones as before, and all four of its faults were caught. The phase generator is drawn as before, and the
       drawn phase buffer drives the two sides. At the differential top
       level the gaps are at least 0.25 ns (early) and 0.53 ns (overlap), both
       at ff_cold, over the whole record at both sides
   * - 20
     - The kit's cap_cmim has PLUS on the top plate and MINUS on the Metal5
       plate, and netgen does not swap them. The array's schematic wrote C_H
       as HOLD to BOT, so an array drawn to the plan fails LVS, and one drawn
       to the schematic puts 5 to 8 fF of Metal5 plate on BOT.
     - minor
     - The schematic writes C_H as BOT (PLUS) to HOLD (MINUS) and C_CM as
       VSS2 to HOLD, so every Metal5 plate is HOLD.
     - LVS of signoff/holdarray.toml; the array's own row, bot_follow
     - LVS matches the drawn array. BOT follows a HOLD step by 0.9942 to
       0.9953 at tt, ss at 125 C with bcs capacitors, and ff at 125 C with wcs
       capacitors (at least 0.99), with 10 fF of extracted wiring from BOT to
       VSS2, most of it between BOT's and VSS2's top plates.
   * - 21
     - The CI budget did not close on the plan's own figures and left out the
       second clamp's extracted fingers, and a differential mismatch row at tt
       could not fail.
     - minor
     - Budget restated at about 185 within 190 CPU-minutes; the differential
       mismatch run moves to a make target at ss_cold.
     - CI wall and CPU time with each landing
     - The clamp's 100 extracted fingers, twice, in every whole-cell run and
       the stress to VDD2 took CI from 95 to 143, 183 and 196 CPU-minutes in
       three runs on one machine (finding 17), more than the 13 to 18
       of the plan, because the 4 um fingers doubled the clamp's devices. The
       start-up record then ended 1.8 us after reset release (18 samples,
       16 needed), and now ends with the sixteenth. With the differential version, ``.ci/run`` in a clean clone of
       e5d7c68 took 36 min 8 s and 217 CPU-minutes, of which the differential
       record took 38, and one of b14c025 took 43 min 41 s and 262, over the
       budget; the overrun stood in signoff/pending (ci_budget) until
       finding 30. The differential
       mismatch run is ``make diff-mismatch``, ten samples at ss_cold, which
       gave 91.98 to 96.49 dB (at least 80) on 2026-12-23, with the HD2 of the
       difference 100.6 dB or more below the fundamental, and 91.65 to
       95.75 dB, with the HD2 100.8 dB or more below, on 2026-12-24 with the
       macro extracted (revision fbb75a3)
   * - 22
     - In the stress to VDD2, C_E returns to VSS2, which rises 0.8 to 1.1 V,
       so VDD2_E starts near 1.2 V and Mp1 keeps only 0.1 to 0.2 V over the
       drive it needs at ss_hot.
     - note
     - The stress-to-VDD2 bench prints Mclamp_dd's timer margin, with a row
       of at least 0 V.
     - stress_vdd2 and its timer margin row
     - The margin is -0.086 to -0.257 V (ss_hot), -0.015 to -0.139 V from
       0.5 ns into the pulse, with the pad 1.84 to 2.19 V above VDD2. The
       reference clamp has its bulk at its source, while Mclamp_dd's bulk
       sits on VSS2, 0.9 V above it. Four recorded attempts did not close it
       (doc/attempts, timer_margin_1 to 4), and the row is open in
       signoff/pending (clamp_dd_timer)
   * - 23
     - Extraction gives capacitance only, so drawn metal is one net. A PAD
       bus over both clamps and source straps to the rails would leave the
       stress-path resistors no nodes: the pad peak would lose up to
       0.3 A x 0.93 ohm, the macro's LVS would fail on the resistors, and
       Mclamp's current could only be read in the VSS2 pin.
     - serious
     - Each clamp's drain bus and source are pins of their own; the
       resistors stay in the per-pad subcircuit between the macro's pins; the
       integrator's straps are a separate script, not signed off.
     - the macro's LVS; stress and stress_strong against the earlier
       figures; powerup and pad_ramp reading each clamp's return resistor
     - The macro's LVS matches with the four clamp pins (signoff/halo_macro.toml).
       The pad peak at ss_hot is 2.327 V at 0.3 A and 3.276 V at 0.5 A,
       against 2.32 and 3.27 V in the last run with the blocks joined by a
       schematic (revision 403a8a6) and 2.37 and 3.23 V that the plan
       quoted; the pad resistor rose from 0.457 to 0.466 ohm with the drawn
       straps. powerup and pad_ramp read 2.3 and 4.9 uA at worst in each
       clamp's own return resistor
   * - 24
     - The hold-phase fault edited a line that the macro's schematic holds,
       which is only the LVS reference once the macro is drawn; the
       detector-well fault rebuilt detector.gds but not the macro's GDS; and
       under a layout fault signoff probes only nets labelled in the top
       cell, so the stress deck's gate probe would void the run.
     - serious
     - The hold-phase fault is planted on halo_pad, above the macro; the
       macro's GDS depends on the blocks' GDS files in the Makefile; both
       clamp gates and VDD2_E are labelled in the macro's top cell.
     - the faults check of halo.toml
     - All four faults of signoff/halo.toml failed their rows as figures:
       hold_phase took sample_lead to 0.0093 ns (at least 0.15),
       detector_well took the pad peak to 6.82 V (at most 3.0), and
       clamp_dd_source took the pad peak in the stress to VDD2 to 3.53 V;
       valid_early gave 4 failed checks of the logic bench
   * - 25
     - Magic drops the EXTBlock layer around the clamps' poly resistors when
       it writes a GDS, so a macro written by Magic would lose both 1 kohm
       gate hold-downs.
     - minor
     - The macro's GDS passes through layout/extblock.py, as clamp.gds does.
     - the macro's LVS; pad_ramp on the macro
     - LVS matches with both hold-down resistors, and the 1 us pad ramp with
       VDD2 off draws 4.9 uA at worst (ff_hot) in each clamp (at most 50)
   * - 26
     - Listing the macro in place of the four blocks would turn the block
       decks (the switch bench, the model's protection and switch benches,
       the stress deck's reference clamp) into schematics without their
       wiring, with no note.
     - serious
     - The macro is listed beside the four blocks, each with its layout key;
       whole-cell decks take the macro, block decks keep their blocks'
       extractions; the model bench's list of cells follows.
     - the switch rows against the earlier figures; the netlists in each run
       folder
     - The switch rows gave the earlier figures to the printed digit (Ron
       26.8 ohm at ss_hot, its change 8.95 ohm at ss_cold, device_stress
       1.442 V, bootstrap_stress 1.0225). Every run folder at tt of
       signoff/halo.toml names each cell in its netlist as extracted by
       Magic: the switch bench has the phase generator, the switch and the
       array, the stress bench the clamp (its reference) and the macro, and
       the model bench all six
   * - 27
     - The macro's own configuration was left out of the CI budget, which
       was already over on the slower machine.
     - minor
     - Counted; the whole-cell records win the time back.
     - CI wall time and CPU time recorded with the landing
     - The macro's configuration took 1.5 CPU-minutes alone (DRC 7 s, LVS
       2 s). The stress records now end once the pulse has fallen (2.6 ns in
       place of 4 ns), the leakage record takes a 10 ns step, the pad ramp
       starts at once and stops 0.31 us after the ramp, and the start-up
       record releases reset 0.2 us after VDD2 is up; each gave the earlier
       figures in a hand run at its row's worst corner (tt for start-up,
       which gives 3 samples at every corner), and the full run moved only
       the 10 us pad ramp's current at the cold corners, from 0.0245 to
       0.0222 uA. ``make check`` then ran the differential record beside
       the other configurations. The clean-clone run of ``.ci/run`` on fbb75a3
       took 26 min 45 s and 173.0 CPU-minutes on 8 cores, against 217 and
       262 before the records were shortened, and one on bdd2d33 (the same
       geometry) took 29 min 49 s and 199.7; four earlier clean-clone runs
       of the same circuits, benches and drawn geometry, on commits that
       were not kept, took 28 min 56 s and 191.6, 31 min 14 s and 206.2,
       27 min 24 s and 182.2, and 28 min 27 s and 188.0, each with the same
       figures. That left no headroom for a slower machine (see finding 30)
   * - 28
     - The stress-path resistors sit in the per-pad subcircuit inside
       halo_cell, so a drawn halo_cell, simulated as its flat extraction,
       leaves both clamps loose and voids the @r probes.
     - serious
     - The top's schematic holds the macros with the clamp pins as ports; an
       unlisted wrapper with each pad's resistors is what whole-cell decks
       instantiate; both clamp gates and VDD2_E nets labelled in each top.
     - whole-cell rows against the figures before the top is drawn
     - planned for the drawn top cells
   * - 29
     - The top schematics would include the project's own synthesis of the
       logic while the routed GDS holds the flow's netlist, so LVS of both
       tops fails by construction.
     - serious
     - The logic's SPICE netlist is written from the flow's final Verilog,
       physical-only cells left out, and both tops include it.
     - LVS of each top cell's configuration
     - planned for the drawn top cells
   * - 30
     - The listed savings do not bring 241 CPU-minutes under two cores' 120
       minutes, and the next steps add runs. Measured: 1 h 48 min 48 s and
       208 CPU-minutes pinned to two cores.
     - serious
     - Rows about the per-pad part run on it alone with the phase generator at
       rest; the track-and-hold bench starts its levels in the first track
       phase and takes a 0.2 ns step; the start-up record and, since
       9c85d04, the three whole-cell records take a step of up to 1 ns;
       records end once read; ``make check`` runs no more simulations
       than cores
       and fills halo's fault phase with the other configurations. Both
       figures are measured on a clean clone before each landing.
     - ``.ci/run`` under ``taskset -c 0,1``, and on 8 cores with the landing
     - 83 min 0 s and 156.2 CPU-minutes pinned to two cores (revision
       07e3e68), and 86 min 26 s and 163.8 on revision 1c12847, within the
       90 minutes and over the aim of 80; 8 cores not measured here. Every row,
       corner, mismatch sample and fault still runs; the figures that moved
       are listed under Runs. The landing of 1c12847 passed its CI in 1641 s.
       With one detector per clamp (7e6e51f) the same pinned run passed in
       98 min 41 s and 187.3 CPU-minutes, over the 90 minutes. With the
       records' 1 ns step it passed in 80 min 16 s and 152.3 CPU-minutes
       (revision a579e10, see Runs)
   * - 31
     - Giving C_E's lower plate its own pin moves the lines that the
       detector-well patch carries as context, so the fault would error in
       place of being caught.
     - serious
     - The patch is regenerated with the redrawn detector; both detectors are
       one cell, so both wells go in fault.
     - the faults check of halo.toml
     - The patch was regenerated from the redrawn detector script in the same
       change and applies; with both wells in fault the stress row fails at
       four corners of five, 2.55 to 6.84 V, in the release run of e700cbb.
       The second detector brought a planted fault of its own, the two
       detectors swapped between the clamps, which fails the stress row at
       every corner (3.53 to 4.12 V)
   * - 32
     - A flow GDS behind a phony target reruns OpenROAD on every build and
       layout fault.
     - minor
     - The flow's GDS becomes a file target; layout faults build named files.
     - CI time with the landing
     - The detector-well fault builds the detector's and the macro's GDS, and
       the phase buffer's fault the buffer's, in place of ``make layout``;
       each is still caught (stress 2.43 to 6.82 V, four corners of five
       outside; skew 1.25 to 1.26 ns). The flow's GDS target is planned for
       the drawn top cells
   * - 33
     - Only the hold-phase fault moves a figure of the model, through the
       fitted sampling instant; moving it to a short bench outside the model
       would lose that.
     - minor
     - The fault stays on the fitted sampling instant, whose bench may be
       shortened; once the top is drawn the slip is planted in it too.
     - the faults check of halo.toml
     - The fault still fails sample_lead at every corner, 0.015 to 0.108 ns
       against 0.15 ns, on the track-and-hold bench of 0.92 us in place of
       1.22 us; its five runs and the other three faults took 6 min 3 s in
       all. Planting it in the
       drawn top is planned for that step

Runs
----

Unless an entry names a hand run, the results come from ``make check`` on
2026-12-23 at revision 403a8a6, which runs ``signoff run`` on signoff/halo.toml
(all corners, all five analog blocks extracted with the clamp placed twice,
the logic as its netlist of standard cells) and on the configurations of the
five drawn blocks. ``.ci/run`` in a clean clone of 7cf05b2, which changes only
the open list, the plots and the documents, gave the same 277 figures. The
differential version's results come from ``signoff run --release`` on every
configuration at revision 37268bc (see Release), which also repeated the
single-ended figures. Only the SFDR moved there, to 87.7 dB at tt and 71.3 dB
at ss_cold, with the same devices in the new hierarchy, and the mismatch rows
drew new samples. The hand runs are ngspice runs of the project's own decks
with the one change that the entry names, made while the blocks were being
built, so a later change of another block can have moved them slightly.

The results of findings 23 to 27 come from the clean-clone run of ``.ci/run``
(``make check``) on revision fbb75a3 on 2026-12-24, where every whole-cell run
takes the per-pad part as the extracted macro. That run's figures for every
row are in the datasheet (Results, and Per-pad macro for what moved); the
entries above keep the figures of the runs that they name.

The results of findings 30, 32 and 33 come from the clean-clone run of
``.ci/run`` on revision 07e3e68 on 2026-12-24, with an empty HOME and pinned
to two cores with ``taskset -c 0,1``. It passed in 83 min 0 s (4980 s) and
156.2 CPU-minutes (155.1 user, 1.1 sys), against 1 h 48 min 48 s and 208
CPU-minutes before. halo's rows took 2800 s, its four planted faults 363 s,
the blocks' configurations ran beside the faults on the other core, and the
differential record took 1762 s after halo. Later revisions change only how
``make check`` places the differential record on seven or more cores, which a
stand-in for signoff checked on one, two and eight cores, the documents,
their plots and one plot's footnote.
A second clean-clone run, of revision 1c12847, pinned to two cores, passed in
86 min 26 s (5186 s) and 163.8 CPU-minutes with every figure the same; halo's
rows took 3208 s and the differential record 1582 s. No run on 8 cores was
made here. The simulations of the first run, summed from
their run folders:

.. list-table::
   :header-rows: 1

   * - Runs
     - Core-minutes
   * - the differential record, 5 runs
     - 50.2
   * - the 64-sample record, 5 runs
     - 35.4
   * - the model bench (track-and-hold, protection and its own record), 5 runs
     - 19.4
   * - the switch bench, 15 runs with its ten mismatch samples
     - 6.5
   * - the start-up record, 5 runs
     - 6.2
   * - power-up, 30 runs with the twenty mismatch samples
     - 5.3
   * - the track-and-hold bench, 5 runs
     - 4.3
   * - every other run of halo, 82 runs
     - 15.8

Every row, corner, mismatch sample and fault of the run before still ran.
The figures that moved, against the clean-clone run of fbb75a3:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - Now
     - Why
   * - Fitted sampling instant ahead of PHI1's fall (sample_lead), tt
     - 0.414 ns
     - 0.419 ns
     - the track-and-hold bench starts its levels 300 ns earlier (2 ps) and
       takes a 0.2 ns step (4 ps); the fault still takes it to 0.015 to
       0.108 ns
   * - Model against transistors, largest held difference
     - 0.066 mV (tt), 0.20 mV (ss_hot)
     - 0.072 mV (tt), 0.18 mV (ff_hot)
     - the same two changes of the fit
   * - Model SFDR at 31/64 fs, tt (single-ended, differential)
     - 88.3 dB, 94.1 dB
     - 85.6 dB, 99.2 dB
     - the curvature of tau, which five levels resolve only to a few fs/V²
       (datasheet, Real-number model)
   * - Clamp timer margin, stress to VSS2
     - +0.008 V (tt), -0.128 V (ss_hot)
     - +0.009 V (tt), -0.127 V (ss_hot)
     - the protection rows run without the logic and its load on VDD2
   * - VDD2's peak in the stress to VSS2, ss_hot
     - 1.5949 V
     - 1.5956 V
     - as above
   * - Pad against VDD2 in the stress to VDD2, ss_hot
     - 2.1948 V
     - 2.1960 V
     - as above
   * - Mclamp's peak at power-up, 1 us ramp, at tt and ss_cold
     - 0.027 and 0.109 uA
     - 0.025 and 0.090 uA
     - as above; ff_hot, the worst corner, gave 2.325 uA both times
   * - Stress and power-up mismatch rows
     - 1.874 to 1.881 V (stress, tt)
     - 1.874 to 1.881 V
     - each sample draws anew, since the devices of the run changed; the
       ranges stayed within 1 mV on the pad
   * - Start-up, 64-sample and differential records
     - as printed
     - the same to the printed digit
     - the start-up record takes a step of up to 1 ns, and the records end
       once their last sample is read

The stress, leakage, pad-ramp and power-up rows are now met on extracted
netlists alone, since their decks no longer hold the standard cells. The pad
peaks at 0.3 and 0.5 A, the leakage and the pad ramp gave the earlier figures
within 1 mV and 0.1 nA.

The results of finding 31 and of the detector per clamp come from
``signoff run --release`` on every configuration on 2026-12-24, on revision
e700cbb, on this 8-core machine with halo's runs on six cores; the runs that
name ``signoff sim`` are single benches at one corner on the same revision,
and those of the shared detector were made the same way on revision 4b5faac.
Every row, corner, mismatch sample and fault of the run before still ran, and
two rows of our own (the held stresses) and one planted fault (the detectors
swapped) were added. The figures that moved, against the clean-clone run of
07e3e68:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - Now
     - Why
   * - Pad peak at 0.3 A, stress to VSS2
     - 1.88 V (tt), 2.33 V (ss_hot)
     - 1.87 V (tt), 2.29 V (ss_hot)
     - Mclamp's VDD2_E carries one trigger inverter's gate in place of two,
       which couple the pad's edge onto it, and VDD2 climbs less and charges
       it less through Mp3's source junction: at ss_hot it stands at 0.18 V in
       place of 0.31 V 0.2 ns into the pulse and at 0.59 V in place of 0.87 V
       at the flat top's end, so Mp1 keeps more drive
   * - Pad peak at 0.5 A, stress to VSS2
     - 2.53 V (tt), 3.28 V (ss_hot)
     - 2.50 V (tt), 3.20 V (ss_hot)
     - as above
   * - Pad against VDD2, stress to VDD2
     - 1.95 V (tt), 2.20 V (ss_hot)
     - 1.69 V (tt), 2.00 V (ss_hot)
     - Mclamp_dd's timer runs against VDD2, so the rising VSS2 no longer
       carries its trigger's node
   * - VDD2's peak in the stress to VSS2
     - 1.24 V (tt), 1.60 V (ss_hot)
     - 1.00 V (tt), 1.30 V (ss_hot)
     - VDD2_E_dd rides up with VDD2, and Mclamp_dd stops once its gate stands
       about 0.4 V above VDD2
   * - Clamp timer margins, stress to VSS2 / to VDD2
     - +0.009 / -0.137 V (tt), -0.127 / -0.257 V (ss_hot)
     - +0.025 / -0.051 V (tt), -0.102 / -0.167 V (ss_hot)
     - as the two rows above; out of reach after this fifth attempt
       (doc/attempts/timer_margin_5.rst, every corner)
   * - Mclamp and Mclamp_dd current on a 1 us pad ramp, ff_hot
     - 4.90 uA each
     - 5.39 and 5.40 uA
     - with one trigger inverter's gate on each detector node, the node
       follows the ramp's start less closely (7.5 mV in place of 12 mV at
       0.1 us, ``signoff sim`` at ff_hot), so GC peaks at 48 mV in place of
       43 mV
   * - Pad leakage at 125 C, VDD2 off / on, ff
     - 8.53 / 4.60 uA
     - 8.55 / 4.62 uA
     - the second detector's devices on PAD; no run separated them
   * - Pad capacitance at 10 MHz, track / hold, tt
     - 7.18 / 1.02 pF
     - 7.19 / 1.03 pF
     - the second detector's devices on PAD and the longer pad feed
   * - SFDR at 31/64 fs
     - 87.5 dB (tt), 71.2 dB (ss_cold)
     - 87.0 dB (tt), 71.3 dB (ss_cold)
     - as above; the pad's junction capacitance moves the distortion, and
       no run separated the parts
   * - Model against transistors, largest held difference
     - 0.072 mV (tt), 0.18 mV (ff_hot)
     - 0.070 mV (tt), 0.19 mV (ff_hot)
     - the model's fit on the changed pad
   * - Model SFDR at 31/64 fs, tt (single-ended, differential)
     - 85.6 dB, 99.2 dB
     - 86.1 dB, 101.8 dB
     - tau's quadratic coefficient fitted at 0.0068 in place of 0.009 ns/V²,
       which five levels resolve only to a few fs/V²
   * - Macro's own pad peak at 0.3 A
     - 1.88 V (tt), 2.34 V (ss_hot)
     - 1.87 V (tt), 2.29 V (ss_hot)
     - as the stress row
   * - Mclamp's peak at power-up, ff_hot
     - 2.325 uA
     - 2.318 uA
     - the macro with its second detector; no run separated the cause

The held-stress rows are new: the pad stays at 1.64 to 2.30 V in the stress
to VSS2 and at 1.48 to 2.06 V against VDD2 in the stress to VDD2, ss_hot the
highest in both; with the shared detector the second reached 2.27 V at
ff_cold and 2.32 V at tt (``signoff sim`` on revision 4b5faac with the new
decks). Their decks let the solver's step grow to 20 ps on the flat top, which
moved the pad peak by under 0.3 mV against 2 ps at ss_hot and ff_cold, and
each run takes a few seconds. The detector's own row (0.39 V at tt, 0.44 V at
ff_cold) and every other block row are unchanged.

The clean-clone run of ``.ci/run`` on revision 7e6e51f (the release's code
with the documents of this step) on 2026-12-24, with an empty HOME and pinned
to two cores, passed in 98 min 41 s (5921 s) and 187.3 CPU-minutes (185.9
user, 1.4 sys), with the release's figures and 172 tests passing, over the 90
minutes allowed. halo's rows took 3690 s (2800 and 3208 s before), its five
planted faults 465 s (four took 363 s), and the differential record 1695 s
(1762 and 1582 s). The 64-sample record took 46.3 core-minutes at five
corners, against 35.4 in the run of 07e3e68. This step adds the two held
stresses (0.8 core-minutes) and the swapped-detector fault (about 1.5). To
tell the design's cost from the machine's, the 64-sample record at tt was run
by ``signoff sim`` on this revision and on 4b5faac (one shared detector)
side by side on two cores right after: 540.6 s and 542.8 s. The second
detector therefore costs no time that a run can see, and the machine ran
about a quarter slower than on the earlier runs (the switch bench at tt,
which holds no macro, took 32 s against about 26 s). A first clean-clone run
of 8a62bbf, made while the release runs and the model sweep shared the
machine, was stopped after halo's faults at 66 minutes. The CI budget stood
open in signoff/pending (ci_budget) until the records' step below.

The three whole-cell records (the 64-sample record, the model's 16-sample
record and the differential record) then took a step of up to 1 ns in place
of 0.2 ns (revision 9c85d04). At tt their held samples came as close to
those of a 0.1 ns step as those of the 0.2 ns step had (hand runs of the
decks of the clean-clone run of 7e6e51f, each alone on one core; the figures
are in doc/failures.rst, The records' step once more), and each took 29 to
42% less CPU time. The release run of 9c85d04 moved these figures against
that of e700cbb, with the lowest BOT in hold (-28.673 to -28.675 mV at tt)
and the differential phase gaps (0.38277 to 0.38283 ns) in their fourth or
fifth digit; the rows of every other bench gave the same figures to the last
digit:

.. list-table::
   :header-rows: 1

   * - Figure
     - e700cbb, 0.2 ns step
     - 9c85d04, up to 1 ns
   * - SFDR at 31/64 fs
     - 87.03 dB (tt), 71.28 dB (ss_cold)
     - 87.15 dB (tt), 71.11 dB (ss_cold)
   * - VDD2 current at 10 MS/s, tt
     - 12.42 uA
     - 12.36 uA
   * - Model against transistors, largest held difference
     - 0.070 mV (tt), 0.19 mV (ff_hot)
     - 0.065 mV (tt), 0.18 mV (ff_hot)
   * - Differential SFDR
     - 100.8 dB (tt), 92.8 (ss_cold), 91.0 dB (ss_hot)
     - 98.9 dB (tt), 94.4 (ss_cold), 94.5 dB (ss_hot)
   * - Held gain, single-ended and differential
     - -0.0114 / -0.0107 dB (tt)
     - -0.0115 / -0.0107 dB (tt)

The model's fit comes from the track-and-hold and protection benches, which
did not change, so the model's own SFDR and sweep are the same.

The clean-clone run of ``.ci/run`` on revision a579e10 (9c85d04 with its
documents) on 2026-12-24, with an empty HOME and pinned to two cores, passed
in 80 min 16 s (4816 s) and 152.3 CPU-minutes (151.0 user, 1.3 sys), with the
release's figures and 172 tests passing, within the 90 minutes. halo's rows
took 2993 s (3690 s on 7e6e51f), its five planted faults 453 s, and the
differential record 1305 s (1695 s). Summed over their run folders, the
64-sample record took 31.7 core-minutes (46.3), the model bench 19.1 (24.1)
and the differential record 37.1 (48.0).

Crossings
---------

Each block's shortest bench was run once more at the crossings of the
specification's ranges, outside sign-off, by ``signoff run
bench/crossings.toml`` (what ``make crossings`` runs) on 2026-12-23, with all
five analog blocks extracted and both clamps in. Every row was met except the
two clamp timer margins, which are open at the signed-off corners too (see
finding 22). The corners are ss
transistors at 1.32 V and -40 C (ss_cold_high), ff at 1.08 V and 125 C
(ff_hot_low), ss transistors with bcs passives at 1.08 V and -40 C
(ss_cold_bcs), and ff with wcs passives at 1.32 V and 125 C (ff_hot_wcs), with
tt for reference.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - tt
     - ss_cold_high
     - ff_hot_low
     - ss_cold_bcs
     - ff_hot_wcs
   * - stress, pad peak at 0.3 A (at most 3.0 V)
     - 1.88
     - 1.91
     - 1.94
     - 1.93
     - 1.93
   * - clamp_timer, GC margin (at least 0 V, open)
     - 0.009
     - -0.018
     - 0.023
     - -0.024
     - 0.028
   * - stress_vdd2, pad peak against VDD2 (at most 3.0 V)
     - 1.95
     - 2.07
     - 1.90
     - 2.13
     - 1.87
   * - clamp_dd_timer, gate margin (at least 0 V, open)
     - -0.136
     - -0.169
     - -0.102
     - -0.173
     - -0.097
   * - pad_ramp, 1 us (at most 50 uA)
     - 0.24
     - 0.25
     - 4.9
     - 0.24
     - 8.0
   * - clamp alone, pad peak (at most 3.0 V)
     - 1.74
     - 1.83
     - 1.70
     - 1.84
     - 1.69
   * - detector alone, VDD2_E after 2 ns (at most 1.0 V)
     - 0.392
     - 0.403
     - 0.382
     - 0.435
     - 0.359
   * - switch alone, Ron at 0.6 V (at most 40 ohm)
     - 17.1
     - 13.7
     - 23.3
     - 24.2
     - 16.8
   * - phase generator alone, early gap (at least 0.15 ns)
     - 0.38
     - 0.33
     - 0.44
     - 0.50
     - 0.33
   * - phase generator alone, overlap gap (at least 0.15 ns)
     - 0.86
     - 0.79
     - 0.91
     - 1.24
     - 0.69
   * - hold array alone, BOT follows HOLD (at least 0.99)
     - 0.9948
     - 0.9953
     - 0.9943
     - 0.9943
     - 0.9953
   * - switch_ron_mid (at most 40 ohm)
     - 17.3
     - 13.9
     - 23.6
     - 25.0
     - 16.9
   * - switch_ron_delta (at most 11 ohm)
     - 4.2
     - 3.3
     - 5.6
     - 10.4
     - 2.2
   * - phase_early (at least 0.15 ns)
     - 0.38
     - 0.33
     - 0.44
     - 0.50
     - 0.33
   * - phase_overlap (at least 0.15 ns)
     - 0.86
     - 0.79
     - 0.91
     - 1.24
     - 0.69
   * - device_stress (at most 1.65 V)
     - 1.30
     - 1.43
     - 1.17
     - 1.17
     - 1.44
   * - convert_common_mode (at least -50 mV)
     - -12.0
     - -11.3
     - -12.7
     - -11.0
     - -12.4
   * - convert_drift (within 1 mV)
     - -0.003
     - 0.000
     - -0.69
     - -0.014
     - -0.57

The one close figure is the change of M_S's Ron over the input with bcs
capacitors at ss_cold, 10.4 ohm against 11, because the smaller C_B lowers the
boost ratio where the transistors are slowest. The phase generator's gaps and
the hold array's follow fraction were added to this run when those blocks were
drawn, and the stress to VDD2 when the second clamp was added. Earlier runs of
the same configuration, on the schematic and with only the clamp, the detector
and the switch drawn, also met every row. The pad ramp with the hold-down
resistor at its wcs value (ff_hot_wcs) fell from 12.9 to 8.0 uA with the
clamp redrawn in 4 um fingers.

Release
-------

``signoff run --release`` was run on each configuration on 2026-12-24, on
revision e700cbb, which adds one detector per clamp and the held-stress
rows, and again on revision 9c85d04, which lets the three whole-cell records
take a step of up to 1 ns (see Runs). Both gave the same last lines, and the
later commits change documents only:

.. list-table::
   :header-rows: 1

   * - Configuration
     - Last line
   * - signoff/halo.toml
     - SIGNOFF OPEN halo (not signed off): 2 passed; open: spec; not
       applicable: logic, liberty, arcs, reference, rebuilt, goals
   * - signoff/halo_diff.toml
     - SIGNOFF PASS halo_diff: 2 passed; not applicable: logic, liberty, arcs,
       reference, rebuilt, goals, faults
   * - signoff/halo_macro.toml
     - SIGNOFF PASS halo_macro: 5 passed; not applicable: lef, rebuilt, goals,
       faults
   * - signoff/clamp.toml
     - SIGNOFF PASS clamp: 6 passed; not applicable: lef, rebuilt, goals
   * - signoff/detector.toml
     - SIGNOFF PASS detector: 5 passed; not applicable: lef, rebuilt, goals, faults
   * - signoff/bootswitch.toml
     - SIGNOFF PASS bootswitch: 5 passed; not applicable: lef, rebuilt, goals, faults
   * - signoff/phasegen.toml
     - SIGNOFF PASS phasegen: 5 passed; not applicable: lef, rebuilt, goals, faults
   * - signoff/holdarray.toml
     - SIGNOFF PASS holdarray: 5 passed; not applicable: lef, rebuilt, goals, faults
   * - signoff/phasebuf.toml
     - SIGNOFF PASS phasebuf: 6 passed; not applicable: lef, rebuilt, goals

In signoff/halo.toml 40 of the 43 rows were met and all five planted faults
were caught. The three rows that were not met are the ones open in
signoff/pending, each marked out of reach with its recorded attempts:
bootstrap_stress (four attempts, 1.0225 x VDD2 at ss_cold), clamp_timer and
clamp_dd_timer (five attempts, -0.102 and -0.167 V at ss_hot), with the same
figures in both runs. A release
lets an out-of-reach row stand, so the run ends in SIGNOFF OPEN with these
three as its only open items, where the release of 37268bc ended in SIGNOFF
FAIL with the two timer rows open and not out of reach. signoff gives
SIGNOFF PASS only when every check passes, so the single-ended cell cannot
reach it while these rows stay unmet; a scratch copy of the detector's
configuration with one failing out-of-reach row gave SIGNOFF OPEN at a
release with the row on the pending list and SIGNOFF FAIL without it. Every
row of the other eight configurations was met at every corner, and the
clamp's and the phase buffer's faults were caught in their own
configurations.

The release before, on 2026-12-23 on revision 37268bc (which added the
differential version), ended in SIGNOFF FAIL for signoff/halo.toml with
clamp_timer and clamp_dd_timer open, and in SIGNOFF PASS for the other seven
configurations of that revision.
