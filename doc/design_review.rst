Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it and saw only the requirements and the plan. They worked concrete cases by
hand and reported faults that they could show. A second reading of the plan
added the cases R1 to R5, and building the cell added O1. Every number in the
"Result" column comes from the schematic with estimated wire loads, from the
run named in the table below the findings, unless the entry says otherwise.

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
     - pad peak 1.71 to 2.31 V (ss_hot). The planted fault is not built yet
       and is listed as open.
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
     - margin 0.116 V at ss_hot, at least 0.141 V over 20 mismatch samples
   * - 4
     - With Ron of 100 to 130 ohm, M_S's Ron moves by 15 to 130 ohm over the
       input at ss_cold, which alone gives 52 to 69 dB.
     - serious
     - M_S for at most 40 ohm at mid-range and 11 ohm of change; C_B at
       least 1 pF.
     - switch bench at every corner; sfdr row
     - M_S 50 um, C_B 2 pF. At ss_cold Ron is 22.7 ohm at 0.6 V and changes by
       8.4 ohm. SFDR is 70.7 dB at ss_cold and 82.3 dB at tt.
   * - 5
     - With only about 30 fF from HOLD to ground, M_S's turn-off steps HOLD
       and BOT 0.16 to 0.52 V below VSS2, and Mb refills BOT backwards.
     - serious
     - A common-mode capacitor from HOLD to VSS2.
     - hold_common_mode row (sample.bot_min_v)
     - C_CM is 3 pF. BOT stays above -44 mV (ss_hot). At 1 and 2 pF it went
       to -71 and -52 mV (hand runs).
   * - 6
     - The model had no term for the delay from CLK's fall to Mb opening,
       worth 3 to 4.3 mV on the input's steepest slope.
     - serious
     - The delay is a fitted model parameter.
     - model_agreement row
     - The switch bench prints the delay: 0.19 ns at tt, 0.29 ns at ss_cold,
       0.28 ns at ss_hot, 0.13 ns at ff_cold, 0.14 ns at ff_hot. The model is
       not built yet and is listed as open.
   * - 7
     - The SFDR shares added to 0.30 mV against a total of 0.2 mV.
     - minor
     - Shares rebalanced to 0.15 mV in phase and 0.13 mV in quadrature.
     - sfdr_worst stretch row
     - worst 70.7 dB (ss_cold), so the 66 dB stretch is met on the schematic
   * - 8
     - The 0.5 A stretch had no budget; 400 um carries about 0.42 A at the
       allowed voltage at ss_hot.
     - minor
     - 500 um if the stretch is chased.
     - stress_strong stretch row
     - 400 um kept, because 3.13 V at ss_hot already meets 3.3 V. Mclamp's
       4.9 uA of leakage at ff_hot, 125 C (hand run) scaled to 500 um would be
       about 6.2 uA, over its 6 uA share.
   * - 9
     - M_S's gate reaches VDD2 + Vin over a grounded bulk, above the card's
       gate-to-bulk maximum of 1.6 V. The oxide sees only Vgs.
     - minor
     - The rule is stated for Vgs, Vgd and junctions, with M_S's gate-to-bulk
       voltage and the n-well on the boost node as expected exceptions.
     - switch_vgs, switch_vgd and bootstrap_stress rows
     - M_S sees at most 1.18 V (ff_cold). The devices gated by PHI1 or PHI1B
       still see the phases' own overshoot, 1.019 to 1.028 times VDD2, after
       three attempts; bootstrap_stress is open.
   * - 10
     - A power-up transient started with uic begins with VDD2_E at 0 V, which
       fires Mp1 for a reason that silicon never sees.
     - note
     - The powerup bench starts from a computed operating point.
     - powerup and powerup_mismatch rows
     - peak Mclamp current 2.9 uA (ff_hot, 10 us). At the cold corners ngspice
       finds that operating point only through its transient fallback, with
       VDD2_E at the pad's 0.6 V.
   * - 11
     - The CI estimate was low.
     - note
     - Restated at about 25 minutes on 8 cores.
     - CI wall time
     - ``.ci/run`` in a clean clone took 8 min 25 s on 8 cores (64
       CPU-minutes), sign-off and tests included
   * - 12
     - With the pad within a threshold of VDD2, Mp3 is off and VDD2_E is held
       only by leakage balance.
     - note
     - none needed
     - leakage_powered row
     - at most 5.3 uA over the pad sweep at 125 C (ff_cold)
   * - 13
     - A stress while VDD2 is powered meets VDD2_E at VDD2, so the clamp fires
       late and weak. No row covers it.
     - note
     - stated in the datasheet
     - datasheet
     - not simulated; the datasheet is not written yet and is listed as open
   * - R1
     - With VDD2 at 0 V, a slow pad ramp leaves VDD2_E near 0 V, Mp1 lifts GC
       and Mclamp conducts.
     - serious
     - A 1 kohm rppd resistor from GC to VSS2.
     - pad_ramp row, 1 and 10 us ramps to 1.32 V
     - at most 7.2 uA (ff_hot, 1 us). Without the resistor 3555 uA at tt
       (hand run).
   * - R2
     - The stress figure had no pad-to-clamp metal, so a real pad could exceed
       3.0 V while the bench passes.
     - serious
     - The estimated route, 0.45 ohm to the clamp and 0.22 ohm of VSS2 return,
       stands in series with the clamp in the top level, so every bench has it.
     - stress and stress_strong rows
     - all stress figures above include it. The values are estimates until the
       core is drawn.
   * - R3
     - BOT is grounded in track, so the SAR's first trial at mid-scale drives
       it to about -0.4 V for a 1.0 V sample, and Mb conducts backwards.
     - serious
     - Conversion interface: the SAR lifts BOT with a capacitor switched from
       VSS2 to VDD2 after Mb opens (1.25 pF in the bench).
     - convert_common_mode and convert_drift rows
     - BOT stays above -23 mV and drifts at most 0.86 mV in 100 ns (ss_hot,
       Mb's leakage). Without the lift BOT sits at -0.20 V and drifts 1.4 mV
       (tt, hand run).
   * - R4
     - A 16-sample model record at 31/64 fs sweeps only 84 degrees of the
       sine, so a model error above 3 mV can pass.
     - serious
     - The model is compared on all 64 samples of the sample record.
     - model_agreement row
     - not built yet; the rule stands in the open item of the model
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

Runs
----

Unless an entry names a hand run, the results come from ``signoff run
signoff/halo.toml`` on the schematic, all corners, as ``.ci/run`` ran it in a
clean clone of this revision on 2026-12-22. The hand runs are ngspice runs of
the project's own decks with the one change that the entry names, made while
the blocks were being built, so a later change of another block can have moved
them slightly.
