halo-sampler datasheet
======================

halo-sampler is the analog input cell of an automotive sensor interface on
IHP SG13G2. One pad feeds a bootstrapped NMOS sampling switch into the
sampling array of a 10 MS/s SAR, and the same pad carries a local CDM clamp.
The clamp needs no control signal from another power domain: it is an NMOS
driven by an inverter that is supplied from the pad, and a detector of the
VDD2 state lets a fast pad edge fire it while slow ramps and a powered supply
leave it off. A second, matched copy of the clamp returns the pad to VDD2.
Every device is sg13_lv, and the cell runs from one local supply,
VDD2, with its ground VSS2.

Functions
---------

Track and hold
   While CLK is high, M_S connects PAD to HOLD and Mb grounds BOT, so the
   sampling array (the 1 pF hold capacitor C_H and the SAR's 2 pF CDAC, with
   3 pF of common-mode capacitance from HOLD to VSS2) charges to the input. At
   CLK's fall the early phase PHI1E opens Mb first, so the sample is taken by
   the bottom plate through a switch whose source sits at ground. PHI1 falls
   0.25 to 0.63 ns later (the early gap), M_S's gate discharges from that
   edge, and M_S opens about 1 ns after Mb at ss_hot. Its charge moves HOLD
   and BOT together, and a small capacitor from the discharge inverter to HOLD
   returns about a quarter of it. The held sample is V(HOLD) - V(BOT). M_S's
   gate is bootstrapped from a 2 pF capacitor, so its Vgs stays near VDD2 over
   the input range.

Conversion
   BOT is grounded in track, so the SAR lifts it before its first trial: a
   capacitor on BOT (1.25 pF in the conversion bench) is switched from VSS2 to
   VDD2 once Mb has opened, which keeps BOT above VSS2 while the CDAC moves the
   input-side plates. M_S opens as its gate discharges after PHI1's fall,
   about 1.5 ns after CLK's fall at ss_hot, and the CDAC's plates must stay on
   HOLD until then. The SAR therefore takes its plates off HOLD 5 ns after
   CLK's fall and starts its first trial 1 ns later, as the conversion bench
   does.

Start-up and control
   RST_N is an asynchronous, active-low reset. While it is low the phases stop
   and the switch stays open. SAMPLE_EN rises at the second falling CLK edge
   after RST_N rises, and VALID rises eight samples later, once the boost
   capacitor has settled. RST_N low clears both at once.

Protection
   Each clamp has a VDD2-state detector of its own, and fires only while the
   pad stands a trigger level above that detector's node. The pad-to-VSS2
   clamp, Mclamp, takes its trigger from VDD2_E, whose timer capacitor C_E
   returns to VSS2; the pad-to-VDD2 clamp, Mclamp_dd, takes it from VDD2_E_dd,
   whose C_E returns to VDD2. Each timer thus runs against its own clamp's
   return rail. A fast pad edge outruns the timer, so the clamp to the
   stress's return fires and holds the pad for the 2 ns of a CDM pulse, and in
   the rows of our own for a flat top held for 10 ns. Each detector gives its
   node three states:

   .. list-table::
      :header-rows: 1

      * - VDD2
        - VDD2_E, VDD2_E_dd
        - Its clamp
      * - powered
        - VDD2, through Mp3
        - off; a pulse turns it on only once the pad is a threshold above VDD2
      * - unpowered, under a stress to its clamp's own rail
        - rises slowly through Mp2 into C_E
        - on while its node lags the pad; with a flat top of 10 ns the pad
          stays at 2.30 V at worst
      * - off (0 V), pad static or ramped slowly
        - follows the pad through Mp2
        - off for slow ramps and static levels

   The pad-to-VDD2 clamp is the same drawn cell with its drain on the pad and
   its source on VDD2. It takes a positive pad stress whose return is VDD2
   while VSS2 floats, for which Mclamp offers no path in the models: the
   n-well-to-substrate junctions that carry such a current in silicon are not
   part of the MOS models. Each clamp has its own return resistor, in which
   the benches read its current. In each case the two detectors do this
   (figures from the extracted macro at ss_hot unless named, in the release
   run named under Results; the currents and the gate's height above VDD2
   from a ``signoff sim`` run of the stress deck on the same revision that
   also saved them):

   .. list-table::
      :header-rows: 1

      * - Case
        - Mclamp, C_E on VSS2
        - Mclamp_dd, C_E on VDD2
      * - stress to VSS2, VDD2 floating on 10 pF
        - fires; its timer runs against VSS2, the return
        - fires on the edge and charges VDD2 with about 60 mA during the rise;
          VDD2_E_dd rides up with VDD2, Mclamp_dd's gate stays about 0.4 V
          above VDD2, and VDD2 stops at 1.30 V
      * - stress to VDD2, VSS2 floating on 10 pF
        - VDD2_E rides up with VSS2, which stops about 0.9 V above VDD2
        - fires; its timer runs against VDD2, the return
      * - VDD2 powered
        - off
        - off; its gate is held at VSS2 and the pad is its lower terminal
      * - VDD2 at 0 V, pad static or ramped slowly
        - off
        - off; its off-current adds to Mclamp's
      * - VDD2 ramping up, pad at 0.6 V
        - VDD2_E charged through Mp3
        - VDD2_E_dd follows VDD2 through C_E_dd, so Mp1_dd has no more than
          the pad's 0.6 V of drive at the ramp's start; Mclamp_dd carries
          0.59 uA at tt and 2.3 uA at ff_hot, its off-current

   Before revision cfd3a3c both clamps shared one detector with C_E on VSS2. In
   the stress to VDD2 that node rode up with the floating VSS2 and cut
   Mclamp_dd's drive, so that with the flat top held for 10 ns the pad rose
   to 2.27 V at ff_cold where it now stays at 1.48 V; in the stress to VSS2,
   Mclamp_dd charged VDD2 to 1.60 V at ss_hot (extracted macro: ``signoff
   sim`` runs of the held decks on revision 4b5faac, and the release run of
   e700cbb; see Stress, and Design failures, One detector for both clamps).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - PAD
     - analog in
     - sensor input and protected node, 0.2 to 1.0 V in use
   * - HOLD
     - analog
     - input-side plates of the hold array, to the CDAC's input-side plates
   * - BOT
     - analog
     - charge node of the sampling array, to the SAR's comparator
   * - CLK
     - in
     - 10 MHz sampling clock, high for track
   * - RST_N
     - in
     - asynchronous reset, active low
   * - VALID
     - out
     - high from the ninth sample after reset
   * - VDD2, VSS2
     - supply
     - local supply and ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - VDD2
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 125 C
   * - Sampling rate
     - 10 MS/s, 100 ps clock edges
   * - Input
     - 0.2 to 1.0 V, through a 200 ohm source
   * - Load
     - 2 pF CDAC between HOLD and BOT

Every figure below was simulated at five corners: tt (1.2 V, 27 C), ss_cold
(1.08 V, -40 C), ss_hot (1.08 V, 125 C), ff_cold (1.32 V, -40 C) and ff_hot
(1.32 V, 125 C), with the passives' worst case at ss and best case at ff.

Results
-------

Each figure comes from ``signoff run --release`` on every configuration on
2026-12-24 (revision 9c85d04), which runs ``signoff run signoff/halo.toml``
over the five corners, and is the same run that the README's table names.
"Extracted macro" means that the per-pad part is the drawn macro extracted as
one netlist (capacitance only: both clamps, their two detectors, the switch,
the hold array and the wiring between them, with their couplings), with the stress-path metal as resistors between its pins, the
phase generator as its extracted block, the control logic as its synthesized
netlist of standard cells, and estimated wire loads of 10 fF on each phase
between the phase generator and the macro. The protection rows (stress,
power-up, leakage and the pad ramp) take the per-pad part with the extracted
phase generator at rest and without the logic, whose flip-flops in reset only
hold SAMPLE_EN low, so a resistor to VSS2 holds it there. "Extracted blocks" marks the rows
of the switch bench, which drives the extracted phase generator, switch and
hold array as separate blocks without the macro. The pad capacitance is read
with a 20 mV, 10 MHz tone on 0.6 V, with the clock stopped in each phase after
six sampling periods, and in track it holds the sampling array and the CDAC.

.. list-table::
   :header-rows: 1
   :widths: 34 18 12 20 16

   * - Figure
     - Limit
     - tt
     - Worst (corner)
     - Source
   * - SFDR, 0.8 Vpp at 31/64 fs, 64 samples
     - at least 60 dB (66 stretch)
     - 87.1 dB
     - 71.1 dB (ss_cold)
     - extracted macro
   * - Held gain
     - -1.0 to +0.2 dB
     - -0.011 dB
     - -0.016 dB (ss_hot) to -0.009 dB (ff_cold)
     - extracted macro
   * - VDD2 current at 10 MS/s
     - at most 100 uA
     - 12.4 uA
     -
     - extracted macro
   * - Start-up, samples after reset until settled
     - at most 8
     - 3
     - 3
     - extracted macro
   * - M_S on-resistance at 0.6 V
     - at most 40 ohm
     - 17.3 ohm
     - 26.8 ohm (ss_hot)
     - extracted blocks
   * - Change of Ron from 0.2 to 1.0 V
     - at most 11 ohm
     - 4.2 ohm
     - 9.0 ohm (ss_cold)
     - extracted blocks
   * - Lowest BOT in hold
     - at least -50 mV
     - -28.7 mV
     - -34.1 mV (ss_hot)
     - extracted macro
   * - Pad capacitance at 10 MHz, clock stopped in track
     - at most 10 pF
     - 7.19 pF
     - 7.80 pF (ss_hot)
     - extracted macro
   * - Pad capacitance at 10 MHz, clock stopped in hold
     -
     - 1.03 pF
     - 1.04 pF (ss_hot)
     - extracted macro
   * - Sampling instant ahead of PHI1's fall
     - at least 0.15 ns
     - 0.42 ns
     - 0.27 ns (ff_cold)
     - model fit on the extracted macro
   * - Model against transistors, largest held difference
     - at most 3 mV
     - 0.065 mV
     - 0.18 mV (ff_hot)
     - model against the extracted macro
   * - Model SFDR at 31/64 fs
     -
     - 86.1 dB
     -
     - model
   * - Pad peak at 0.3 A, stress to VSS2
     - at most 3.0 V
     - 1.87 V
     - 2.29 V (ss_hot)
     - extracted macro
   * - Pad peak at 0.5 A, stress to VSS2
     - at most 3.3 V (stretch)
     - 2.50 V
     - 3.20 V (ss_hot)
     - extracted macro
   * - Pad peak against VDD2 at 0.3 A, stress to VDD2 (our own)
     - at most 3.0 V
     - 1.69 V
     - 2.00 V (ss_hot)
     - extracted macro
   * - Pad peak at 0.3 A with a 10 ns flat top, stress to VSS2 (our own)
     - at most 3.0 V
     - 1.87 V
     - 2.30 V (ss_hot)
     - extracted macro
   * - Pad peak against VDD2 at 0.3 A with a 10 ns flat top, stress to VDD2
       (our own)
     - at most 3.0 V
     - 1.73 V
     - 2.06 V (ss_hot)
     - extracted macro
   * - VDD2's peak in the 0.3 A stress to VSS2 (our own)
     - at most 3.0 V
     - 1.00 V
     - 1.30 V (ss_hot)
     - extracted macro
   * - Clamp timer margin, stress to VSS2 (our own)
     - at least 0 V (open, out of reach)
     - +0.025 V
     - -0.102 V (ss_hot)
     - extracted macro
   * - Mclamp_dd's timer margin, stress to VDD2 (our own)
     - at least 0 V (open, out of reach)
     - -0.051 V
     - -0.167 V (ss_hot)
     - extracted macro
   * - Mclamp current at power-up, 1 and 10 us ramps
     - at most 50 uA
     - 0.025 uA
     - 2.3 uA (ff_hot, 1 us)
     - extracted macro
   * - Mclamp_dd current at power-up, either direction (our own)
     - at most 50 uA
     - 0.59 uA
     - 2.3 uA (ff_hot)
     - extracted macro
   * - Mclamp and Mclamp_dd current on a 1 us pad ramp, VDD2 off
     - at most 50 uA
     - 0.25 uA each
     - 5.4 uA each (ff_hot)
     - extracted macro
   * - Pad leakage at 125 C, VDD2 off
     - at most 10 uA
     - 2.15 uA
     - 8.55 uA (ff)
     - extracted macro
   * - Pad leakage at 125 C, VDD2 on, pad 0 to 1.32 V
     - at most 10 uA
     - 1.13 uA
     - 4.62 uA (ff)
     - extracted macro
   * - Largest Vgs or Vgd of the switch, phases and hold array
     - at most 1.65 V
     - 1.30 V
     - 1.44 V (ff_hot)
     - extracted blocks
   * - Largest Vgs or Vgd in the bootstrap, against VDD2
     - at most 1.0 (open, out of reach)
     - 1.018
     - 1.0225 (ss_cold)
     - extracted blocks
   * - Logic bench failures, unknown outputs after reset
     - 0, 0
     - 0, 0
     -
     - RTL with the model, Icarus
   * - Setup and hold slack of the routed logic, slow and fast Liberty, 5% derate
     - at least 0 ns
     - 9.48 ns, 0.128 ns
     -
     - routed logic, OpenROAD
   * - Detailed-route violations
     - 0
     - 0
     -
     - routed logic, OpenROAD

The bootstrap row stays open after four recorded attempts, and is marked out
of reach with their records. Every device of the switch stays at or below
1.44 V, under the 1.65 V that the SG13G2 Process Specification (sections 2.1
and 2.2) allows, so the open row is against VDD2 and not against the oxide's
limit. What is left is the phases' own overshoot of 10 to 20 mV.

The two clamp timer margins stay open as well, out of reach after five
recorded attempts (see Stress below); the hold rows show the trigger's hold
in time, and are met at every corner.

The second clamp's drain doubles the clamp's junction capacitance on the pad,
which shows in the pad's capacitance in hold (0.573 pF with one clamp, 1.07 pF
with two at tt while the wiring was estimated). SFDR rose with it, from 79.8
to 87.4 dB at tt and from 69.7 to 71.4 dB at ss_cold. The design review
expected this: the junction capacitance falls as the pad rises, against the
slope of M_S's Ron. No run separated the two effects. With the macro
extracted, the pad's wiring is 34 fF in place of the 60 fF estimate, the
capacitance in hold was 1.02 pF at tt, and the SFDR 87.5 dB at tt and
71.2 dB at ss_cold (see Per-pad macro). The second detector adds its PAD-side
devices and a longer pad feed: the capacitance in hold is now 1.03 pF at tt,
and the SFDR 87.0 dB at tt and 71.3 dB at ss_cold. With the records' step
allowed to grow to 1 ns (revision 9c85d04) it is 87.1 dB at tt and 71.1 dB
at ss_cold, a move of the integration and not of the circuit (see Design
failures, The records' step once more).

Each drawn block also passes a configuration of its own (DRC, LVS,
extraction and one row on the block alone, at tt and two extremes), in the
same run:

.. list-table::
   :header-rows: 1

   * - Block
     - Row on the block alone (limit)
     - tt
     - Worst (corner)
   * - clamp
     - pad peak at 0.3 A, Mp1 driving GC (at most 3.0 V)
     - 1.74 V
     - 2.13 V (ss_hot)
   * - detector
     - VDD2_E 2 ns after a 2 V pad edge (at most 1.0 V)
     - 0.39 V
     - 0.44 V (ff_cold)
   * - bootswitch
     - Ron at 0.6 V input (at most 40 ohm)
     - 17.1 ohm
     - 22.8 ohm (ss_cold)
   * - phasegen
     - early and overlap gaps, switch and array as loads (at least 0.15 ns)
     - 0.35 and 0.82 ns
     - 0.23 and 0.53 ns (ff_cold)
   * - holdarray
     - fraction of a HOLD step that BOT follows (at least 0.99)
     - 0.9948
     - 0.9942 (ss, 125 C, bcs capacitors)
   * - halo_macro
     - pad peak at 0.3 A, VDD2 floating, with the stress-path resistors (at
       most 3.0 V)
     - 1.87 V
     - 2.29 V (ss_hot)

The curves below are drawn by ``make plots`` from the run folders of the run
named above (revision 9c85d04), so the whole-cell curves show the extracted
macro and the switch's Ron the extracted blocks, except the model's SFDR,
which is the model's own sweep (``make model-sweep``) from the fit of that
run. Each plot names its netlist and run in its footnote.

Sampling
~~~~~~~~

.. image:: plots/spectrum_tt.png

.. image:: plots/switch_ron.png

Real-number model
~~~~~~~~~~~~~~~~~

model/halo_model.sv is a real-number SystemVerilog model of the cell for the
SAR's own simulations, run here in Icarus. It holds these equations, with x
the voltage less 0.6 V and each curve a quadratic in x:

- in track, the held difference follows the source through one pole,
  dv/dt = (v_source - v) / tau(v);
- the sample is v at CLK's fall (gated by SAMPLE_EN) plus a fitted delay;
- in hold, held = v_s + pedestal(v_s) + droop(v_s) (t - t_s);
- under a stress current the pad sits on the static I-V of the clamp to the
  stress's return rail (the pad-to-VSS2 clamp against VSS2, or the pad-to-VDD2
  clamp against VDD2, which is at 0 V unless powered), but never below that
  clamp's own detector node plus its trigger level (the pad voltage at which
  it carries 10 mA);
- each detector node is its C_E's rail plus the charge on C_E, which follows
  the pad less that rail through one pole, the detector's timer:
  VDD2_E = VSS2 + v_CE and VDD2_E_dd = VDD2 + v_CE_dd. A powered VDD2 holds
  both at VDD2. A floating VDD2 is taken as discharged when a stress returns
  to it, and otherwise follows the pad, so C_E_dd holds no charge and the
  pad-to-VDD2 clamp stays off. The model's tests drive a stress to each rail
  and check that its clamp's floor rises with its own node only.

The model bench (``model`` in signoff/halo.toml) fits it at each corner from
two benches and then compares it with the transistors on a record of their
own. The track-and-hold bench of the cell steps the source by 20 mV inside
track at five levels from 0.2 to 1.0 V, from the first track phase on, which gives tau from the step
responses and the pedestal and droop from the held levels, and ramps it through
the sampling instant at 11 mV/ns up and down, which places the sampling
instant. The protection bench gives each clamp's static I-V and the detector's
timer. On the extracted macro, tau at 0.6 V runs from 1.56 ns (ff_cold) to
2.11 ns (ss_hot), the sampling instant lies 0.19 to 0.41 ns after CLK's fall,
and the pedestal is 1.4 to 2.3 mV. The record is 16 samples at 7/16 fs after eight discarded ones.
Sixteen samples of that tone fall on sixteen evenly spaced phases of the sine
and meet its steepest slope within 11 degrees, at a third of the simulated
time of the 64-sample record, which keeps CI within its budget. On it the
model follows the transistors within 0.04 to 0.18 mV (ff_hot).

The model's SFDR at 31/64 fs is 86.1 dB at tt, 1.0 dB under the transistors'
87.1 dB. Its third harmonic comes mostly from the curvature of tau, which the
fit over five levels resolves only to a few fs/V². Starting the levels 300 ns
earlier, or taking a 0.2 ns step in place of 0.1 ns, each moved the quadratic
coefficient of tau from 0.016 to 0.012 ns/V² at tt (``signoff sim`` runs on
the extracted macro), and with both it was 0.009 ns/V² in the clean-clone
run of revision 07e3e68. That took the model's SFDR from 88.3 to 85.6 dB, and that
of the differential model at 31/64 fs from 94.1 to 99.2 dB, while the largest
held difference against the transistors moved from 0.066 to 0.072 mV. With
the second detector on the pad, in the run named under Results, the
coefficient is 0.0068 ns/V², the model's SFDR 86.1 dB and the differential
model's 101.8 dB, and the largest held difference 0.070 mV at tt (0.065 mV
with the record's 1 ns step, on the same fit). A spectrum
of the model at this level is therefore good to a few dB.

The model is cheap enough to sweep what CI cannot afford. The plot below is
the model's SFDR at tt over input frequency (0.8 Vpp) and over amplitude
(at 31/64 fs), from ``make model-sweep``, recorded in doc/model_sfdr.csv.

.. image:: plots/model_sfdr.png

The differential cell, halo_diff, has its own model in
model/halo_diff_model.sv. It holds two halo_model sides on one CLK and one
SAMPLE_EN, each with its own pad and protection, and gives the held value
(HOLD_P - BOT_P) - (HOLD_N - BOT_N). Both sides take the single-ended cell's
fitted parameters, so the model has no mismatch. With the pads exactly in
antiphase, the even part of every curve (tau, pedestal and droop) cancels in
the difference, and the odd part stays at the same level against the
fundamental. The second harmonic that mismatch leaves is for the transistor
runs of halo_diff to show.

model/diff_record_tb.sv drives the pads in antiphase about 0.6 V. Its amplitude
is given per pad, so 0.8 Vpp on each pad is 1.6 Vpp differential. ``make
model-sweep`` runs the single-ended sweeps above on it as well and writes them
to doc/model_sfdr_diff.csv. As an example, we give the model a pedestal of
1 mV + 5 mV/V² x² and a tau of 1.5 ns + 2 ns/V² x², and drive 0.8 Vpp per pad
at 3/16 fs. Each side then has an HD2 of -60.0 dBc and an HD3 of -60.5 dBc.
The differential record keeps the HD3 at -60.5 dBc, while its HD2 drops to
about -299 dBc, the rounding of the printed values.

Stress
~~~~~~

The stress rows drive a 2 ns pulse with a 200 ps rise from a 50 ohm source of
18 V (28.3 V for 0.5 A) into the pad, so that 0.3 A (0.5 A) flows whenever the
pad sits at the limit. VDD2 floats on 10 pF from 0 V, and a 1 x 1 um sg13_lv
gate monitors the pad. Every stress figure is channel conduction only: the
kit's models have no parasitic npn, and the sg13_lv cards are fitted up to
1.5 V, so every figure above that is an extrapolation of the cards.

The stress is applied with each rail as the return. In the stress to VSS2,
VDD2 floats on 10 pF, and Mclamp_dd fires on the edge and charges VDD2, to
0.83 to 1.30 V, which every device on VDD2 then sees; VDD2_E_dd rides up with
VDD2 and Mclamp_dd stops conducting once its gate stands only about 0.4 V
above VDD2. In the stress to VDD2, VDD2 is held at 0 V through 1 ohm, VSS2 is
a node of its own on 10 pF, and the gate monitor sits from PAD to VDD2.
Mclamp then fires into VSS2's capacitance, VDD2_E rides up with VSS2, and VSS2
stops at 0.90 to 1.00 V, where Mclamp_dd's source junction clamps it. The
pad stands 1.49 to 2.00 V above VDD2, and 1.48 to 1.69 V over ten mismatch
samples at tt and at ff_cold.

The hold rows of our own keep the pulse's flat top for 10 ns, five times the
specification's pulse, so that each clamp's trigger must hold its clamp on
while the timer runs; ff_cold has the shortest timer, since Mp2 is strongest
there. The pad stays at 1.64 to 2.30 V in the stress to VSS2 and at 1.48 to
2.06 V above VDD2 in the stress to VDD2 (ss_hot the highest in both). With
the one shared detector of the earlier revisions the held stress to VDD2
reached 2.27 V at ff_cold and 2.32 V at tt (``signoff sim`` of the held deck
on revision 4b5faac, extracted macro), as VSS2 charged and carried the shared
VDD2_E with it.

.. image:: plots/stress_pad.png

The clamp timer margin compares the lowest gate from 0.2 ns into the pulse to
the end of its flat top with the gate voltage at which the same corner's
clamp carries 0.3 A at 2.4 V. With one clamp it was at least 0.138 V. With
two clamps and one detector each it is +0.025 V at tt and -0.102 V at ss_hot,
and the low point falls at the very start of the window, while Mclamp_dd
still takes part of the pulse's rise. From 0.5 ns into the pulse the margin
is 0.14 to 0.20 V at every corner. Mclamp_dd's margin in the stress to VDD2
is -0.010 to -0.167 V (ss_hot), while the pad stays at least 1.0 V under its
limit. The reference clamp has its bulk at its source, whereas Mclamp_dd's
bulk sits on VSS2, 0.9 V above its source, so it needs less gate than the
reference. Five attempts are recorded in doc/attempts: a wider trigger PMOS,
the trigger fed from the pad's landing, a wider clamp in narrow fingers, the
shared C_E returned to VDD2 (hand runs with the clamp as its schematic), and
one detector per clamp (runs on the extracted macro), which raised the first
margin by 0.011 to 0.025 V and the second by 0.07 to 0.09 V at every corner.
Only a 480 um clamp in 2 um fingers met the first margin, and it left
0.15 uA of the leakage row's margin. Both rows are out of reach: their
reference is neither clamp's operating point once two clamps share the
pulse, and the hold rows above show the trigger's hold in time.

Power-up and leakage
~~~~~~~~~~~~~~~~~~~~

VDD2 ramps from 0 to 1.32 V in 1 us and in 10 us with the pad at 0.6 V, and
Mclamp's current stays in the nanoamperes at tt. Mclamp_dd's lower terminal
moves from VDD2 to the pad as VDD2 passes 0.6 V, while its gate stays at
VSS2, so its current reverses there. It is read as a magnitude in its own
return resistor and stays at 0.59 uA at tt and 2.3 uA at ff_hot, its
off-current.

.. image:: plots/powerup_clamp.png

Pad leakage flows through the sensor's 200 ohm source and appears as an
offset. At the 10 uA limit that offset is 2 mV. With VDD2 at 0 V and the pad
at 1.32 V both clamps see the whole pad voltage at Vgs = 0, so their
off-currents add. The largest leakage simulated is 8.55 uA (ff at 125 C), an
offset of 1.71 mV.

Layout
~~~~~~

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Layout
   * - clamp (placed twice)
     - 53.9 x 18.7 um
     - `clamp <plots/clamp_layout.png>`_
   * - detector (placed twice)
     - 21.6 x 15.3 um
     - `detector <plots/detector_layout.png>`_
   * - bootstrapped switch
     - 74.9 x 67.3 um
     - `bootswitch <plots/bootswitch_layout.png>`_
   * - phase generator
     - 92.4 x 15.9 um
     - `phasegen <plots/phasegen_layout.png>`_
   * - hold array
     - 58.2 x 71.5 um
     - `holdarray <plots/holdarray_layout.png>`_
   * - phase buffer (differential version only)
     - 59.9 x 15.9 um
     - `phasebuf <plots/phasebuf_layout.png>`_
   * - per-pad macro (both clamps, both detectors, switch, hold array)
     - 228.5 x 80 um
     - `halo_macro <plots/halo_macro_layout.png>`_

Each block is one Magic script that places the kit's device generators. The
clamp is one row of 100 fingers of 4 um, which share one gate bus fed by Mp1
near its middle, inside a VSS2 ring of substrate ties. Both clamps are this
cell; in the top level the second is placed mirrored beside the first, and
its metal is taken to be the same. The detector keeps Mp2 and its two well-select PMOS in
one n-well of their own. Its timer capacitor's Metal5 plate is a pin of its
own, RETURN, so that one cell serves both clamps, and its substrate tie, the
VSS2 pin, sits beside the devices on the pins' edge. The switch, the phase generator and Mb each have
their devices in a row in guard rings, with their nets in Metal3 tracks above.
In the switch M_S's PAD strips leave upwards and its HOLD strips downwards, and
the latch nodes and both phases run beside VSS2 shields. The hold array is a
4 x 4 array of 250 fF units with C_H as the centre 2 x 2 and C_CM as the ring
of twelve around it, so the ring is also C_H's dummy ring. All sixteen Metal5
plates are HOLD, BOT's four top plates are joined in TopMetal1 and fed in
TopMetal2 through an opening of the VSS2 frame, and Mb sits at the array's
lower edge.

.. image:: plots/clamp_layout.png
   :width: 32%
.. image:: plots/detector_layout.png
   :width: 32%
.. image:: plots/bootswitch_layout.png
   :width: 32%
.. image:: plots/phasegen_layout.png
   :width: 49%
.. image:: plots/holdarray_layout.png
   :width: 32%
.. image:: plots/phasebuf_layout.png
   :width: 49%

Per-pad macro
~~~~~~~~~~~~~

halo_macro is the per-pad part drawn as one cell, to be placed beside a bond
pad: both clamps, their two detectors, the bootstrapped switch and the hold
array, 228.5 x 80 um (18280 um2). layout/halo_macro.tcl reads the four blocks
from their own scripts' output and places them, the second clamp and the
second detector mirrored upside down above the first ones and the hold array
mirrored sideways, then paints the straps between them, each a straight
segment or an L. The bond pad lands at the left edge between the two clamps.
The detectors sit just right of the clamps, the clamp's at y 32 to 48 and the
clamp_dd's at y 49 to 64, so each VDD2_E is a Metal3 column of 8 to 9 um from
its clamp's trigger input to its own detector, and the switch and the array
follow to the right. The clamp's detector returns its timer capacitor to the
VSS2 rail below it, the clamp_dd's to the VDD2 rail above it, each by a
Metal5 strap, and both substrate ties join the VSS2 spine beside the clamps. HOLD and
BOT leave at the right edge, away from the pad, with BOT in the lower corner
away from PAD and the phases, and the phases
enter at the bottom edge between the switch and the array, so that two
macros mirrored about their bottom edge take equal phase routes. Both rails
run the macro's whole width in Metal1, and over the clamps they are TopMetal1
sheets 58 x 8 um for a clamp's 0.5 A for 2 ns.

.. image:: plots/halo_macro_layout.png

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Where (um from the lower-left corner)
   * - PAD
     - TopMetal2
     - left edge, landing 10 x 10 at y 35 to 45
   * - PAD_CLAMP, PAD_CLAMP_DD
     - TopMetal1
     - each clamp's drain bus, 51.3 x 2 at y 26.7 and 51.3
   * - CLAMP_SOURCE, CLAMP_DD_SOURCE
     - TopMetal1
     - each clamp's source bus, 51.3 x 2 at y 10 and 68
   * - HOLD
     - Metal5
     - right edge, 4 um tall at y 44 to 48
   * - BOT
     - Metal3
     - right edge, 0.3 um at y 12.4
   * - PHI1, PHI1B, PHI1E
     - Metal2
     - bottom edge, 0.3 um at x 162.5, 164.0 and 165.5
   * - VSS2, VDD2
     - Metal1, with TopMetal1 over the clamps
     - bottom and top edges, the whole width, 2 um tall

Each clamp's drain bus and source are pins of their own, not joined to PAD or
to a rail inside the macro. The extraction gives capacitance only, so a drawn
strap would make its two ends one net; the stress path's metal therefore stays
a resistor between the pins in the per-pad subcircuit, halo_pad, and the
benches read each
clamp's current in its own return resistor. The chip joins the pins with
the integrator's straps, layout/halo_straps.tcl, which ``make layout`` draws
over the macro and which are not part of the signed-off macro: two TopMetal2
sheets of 54.6 x 20 um from the landing over the drain buses, with TopVia2 on
each bus, and TopMetal1 fills from each source bus to its rail. A hand run of
the kit's DRC deck over the straps and the macro was clean (see Design
failures, A strap sheet wider than the TopMetal2 slit rule). The macro's top
cell also labels both detectors' outputs and both clamps' gates (vdd2_e,
vdd2_e_dd, xclamp_gc and xclamp_dd_gc, in Metal3), which the stress,
power-up and pad-ramp decks probe.

The resistors take the Process Specification's maximum sheet resistance of
each metal, with the metal's temperature coefficient of 3.5e-3 /K, and the
route from the bond pad and to the chip's rails is an estimate beyond the
pins:

.. list-table::
   :header-rows: 1

   * - Resistor
     - Route estimate
     - Integrator's strap
     - Clamp's own bus and strips
     - At 27 C
   * - Rwire_pad, Rwire_pad_dd (PAD to each drain bus)
     - 0.45 ohm
     - 0.0091 ohm, TopMetal2, 0.63 squares
     - 0.0065 ohm
     - 0.466 ohm
   * - Rwire_source, Rwire_source_dd (source bus to VSS2, to VDD2)
     - 0.22 ohm
     - 0.0008 ohm, TopMetal1, 0.039 squares
     - 0.0023 ohm
     - 0.223 ohm

signoff/halo_macro.toml checks the macro alone: DRC, LVS, extraction and
three rows at tt, ss_hot and ff_cold. The macro's bench drives the per-pad
part (the macro with its resistors) with the 0.3 A pulse of the stress rows,
phases held low and VDD2 floating on 10 pF. A second bench holds HOLD at
0.6 V and BOT at 0 V through ideal sources, with the switch held open, and
ramps the pad by 0.8 V in 100 ns, so that the current into each source gives
PAD's coupling to it; the third is the hold array's own BOT-follow bench on
the macro. Every figure below is from the extracted macro, in the run named
under Results:

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - tt
     - ss_hot
     - ff_cold
   * - Pad peak at 0.3 A, VDD2 floating (at most 3.0 V)
     - 1.87 V
     - 2.29 V
     - 1.63 V
   * - BOT's share of a HOLD step, switch open (at least 0.99)
     - 0.9942
     - 0.9947
     - 0.9936
   * - PAD's coupling to HOLD in hold (at most 75 fF, our own)
     - 8.43 fF
     - 8.43 fF
     - 8.43 fF
   * - PAD's coupling to BOT in hold
     - 0 fF
     - 0 fF
     - 0 fF
   * - Rwire_pad, read in the pulse's flat top
     - 0.466 ohm
     - 0.626 ohm
     - 0.357 ohm
   * - Rwire_source, read in the pulse's flat top
     - 0.223 ohm
     - 0.299 ohm
     - 0.171 ohm

In hold BOT follows HOLD by 0.994, so PAD's coupling onto HOLD reaches the
held difference only 0.6% at a time: 75 fF and a 0.8 V pad swing would move it
by 0.12 mV, a tenth of an LSB of 10 bits over 1.2 V. The extraction has no
capacitor between PAD and BOT at all, since BOT leaves the array at the far
corner, so the bench's figure is 0 to within 1e-12 fF. In the macro, PAD
carries 34 fF of extracted wiring (14 fF of it to VSS2 and 8.4 fF to HOLD),
HOLD 68 fF and BOT 17 fF, which replace the estimates of 60 fF on PAD and
20 fF on HOLD and on BOT that the cell carried while its blocks were joined
by a schematic. The pad's capacitance of the whole cell at 10 MHz is
7.18 pF in track and 1.02 pF in hold at tt (7.80 and 1.03 pF at ss_hot),
against 7.25 and 1.07 pF at tt with the estimates.

Against the last run with the blocks joined by a schematic (revision
403a8a6), the pad peak at 0.3 A rose from 2.32 to 2.33 V at ss_hot, and at
0.5 A from 3.27 to 3.28 V (the design review of the macro's plan quoted 2.37
and 3.23 V). The pad resistor rose from 0.457 to 0.466 ohm and the source
resistor from 0.222 to 0.223 ohm with the drawn straps, which at 0.3 A and
125 C adds about 4 mV, and the pad's wiring is now extracted, not estimated;
no run separated the two. The 0.5 A figure stays 0.02 V under the stretch
row's 3.3 V.

Differential version
--------------------

halo_diff samples a differential input for a SAR with a differential
comparator. It holds two copies of the per-pad part, halo_pad (both clamps,
their two detectors, the bootstrapped switch, the hold array and the stress-path
resistors), one for each pad. One halo_ctrl and the drawn phase generator
serve both sides, so the two sampling instants differ only by the spread of
the drivers, switches and arrays. The phase generator is the single-ended
cell's, unchanged, and drives the two sides through the phase buffer,
phasebuf, which has one matched driver for each phase and side. Each side
samples as the single-ended cell does, and the held sample is
(HOLD_P - BOT_P) - (HOLD_N - BOT_N). With the pads in antiphase, the second
harmonic of each side cancels in the difference down to the mismatch between
the sides, and the third harmonic is left.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - PAD_P, PAD_N
     - analog in
     - differential input, 0.2 to 1.0 V on each pad, common mode 0.6 V
   * - HOLD_P, BOT_P, HOLD_N, BOT_N
     - analog
     - sampling arrays of each side, each loaded by its own 2 pF CDAC
   * - CLK, RST_N, VALID
     - as in halo_cell
     -
   * - VDD2, VSS2
     - supply
     - local supply and ground, shared by both sides

Each driver of the phase buffer is a small inverter (1 um PMOS, 0.5 um NMOS)
followed by a copy of the phase generator's own output stage for the same
load, so the phases keep their edges: PHI1E and PHI1B 2 um / 1 um, PHI1
1 um / 1 um. The P and N drivers are drawn as mirror images about the cell's
centre line, 59.9 x 15.9 um in all. On the block alone, with each side loaded
by its switch and hold array, the P and N outputs cross 50% at the same time
at tt, ff_cold and ss_hot (a skew of 0 ps, against at most 10 ps), and the buffer
adds 146 to 192 ps at tt (102 to 133 ps at ff_cold, 215 to 286 ps at
ss_hot). A planted slip, the N side's PHI1E driver fed from PHI1, moves the
skew to 1.25 ns and is caught by that row.

The differential bench drives 0.8 Vpp on each pad in antiphase around 0.6 V
(1.6 Vpp differential), each through 200 ohm, with a 2 pF CDAC on each side,
and records 32 coherent samples at 15/32 fs after eight discarded ones. Each
figure below comes from ``signoff run signoff/halo_diff.toml`` in the run of
release run named under Results (revision 9c85d04), with each side's
per-pad part as the extracted macro, the phase generator and the phase
buffer extracted, and the logic as its netlist of standard cells. The phase
gaps are read at the buffer's outputs over the whole record, at both sides.

.. list-table::
   :header-rows: 1
   :widths: 30 18 10 10 10 10 10

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Differential SFDR
     - at least 80 dB (90 stretch)
     - 98.9 dB
     - 94.4 dB
     - 94.5 dB
     - 102.0 dB
     - 101.0 dB
   * - HD2 of the difference
     -
     - -115.9 dBc
     - -120.2 dBc
     - -109.7 dBc
     - -118.4 dBc
     - -120.8 dBc
   * - HD2 of one side
     -
     - -87.0 dBc
     - -71.4 dBc
     - -74.4 dBc
     - -91.3 dBc
     - -83.5 dBc
   * - Held gain
     - -1.0 to +0.2 dB
     - -0.011 dB
     - -0.013 dB
     - -0.015 dB
     - -0.009 dB
     - -0.014 dB
   * - VDD2 current of the pair
     - at most 100 uA at tt
     - 23.0 uA
     - 20.6 uA
     - 21.0 uA
     - 25.3 uA
     - 27.8 uA
   * - Early gap, smallest of both sides
     - at least 0.15 ns
     - 0.38 ns
     - 0.50 ns
     - 0.63 ns
     - 0.25 ns
     - 0.34 ns
   * - Overlap gap, smallest of both sides
     - at least 0.15 ns
     - 0.83 ns
     - 1.22 ns
     - 1.37 ns
     - 0.53 ns
     - 0.66 ns

The largest spur of the difference is the third harmonic at every corner.
With the macro extracted in place of the blocks joined by a schematic with
estimated wiring (release run of revision 37268bc), the differential SFDR
moved from 95.5 to 90.8 dB at ss_hot and from 92.7 to 96.3 dB at ss_cold,
both through the third harmonic, while each side's HD2 stayed within 0.2 dB.
The pad's wiring fell from the 60 fF estimate to 34 fF and HOLD's rose from
the 20 fF estimate to 68 fF extracted; no run separated the two effects. With
the second detector on each pad (revision e700cbb) the SFDR moved again
through the third harmonic, to 91.0 dB at ss_hot and 92.8 dB at ss_cold
(100.3 to 100.8 dB at tt), while each side's HD2 stayed within 0.2 dB. With
the record's step allowed to grow to 1 ns (revision 9c85d04) it moved by
-1.9 to +3.6 dB, to 98.9 dB at tt and 94.4 dB at ss_cold, again through the
third harmonic alone. At -91 to -104 dBc that harmonic is 5 to 23 uV on the
0.8 V differential amplitude, the size of the simulator's own scatter between
steps (see Design failures, The records' step once more), so these figures
hold to a few dB.
Note that the two sides of these runs are the same netlist, so the HD2 left
in the difference is the simulator's, not the design's. The spread between
real sides is shown by the mismatch run below.

.. image:: plots/diff_spectrum_tt.png

The spread between the sides is shown by ``make diff-mismatch``, which runs
the differential bench at ss_cold under ten fixed-seed mismatch samples
outside sign-off (bench/diff_mismatch.toml). It was run on 2026-12-24 on
revision fbb75a3, whose differential bench differs from that of the run named
under Results only in ending 70 ns later and in its 0.2 ns step, with each
side's per-pad part as the extracted macro of that revision, which had one
detector for both clamps, and every sample met 80 dB. It was not rerun with
the second detector. Each
side's own HD2 stays at -71.1 to -71.4 dBc, while the difference keeps it
100.8 dB or more below the fundamental, so the third harmonic stays the
largest spur.

.. list-table::
   :header-rows: 1

   * - Sample
     - Differential SFDR
     - HD2 of the difference
   * - 1
     - 94.37 dB
     - -104.9 dBc
   * - 2
     - 92.38 dB
     - -105.3 dBc
   * - 3
     - 93.45 dB
     - -105.3 dBc
   * - 4
     - 92.22 dB
     - -109.5 dBc
   * - 5
     - 91.65 dB
     - -106.8 dBc
   * - 6
     - 95.75 dB
     - -107.3 dBc
   * - 7
     - 93.69 dB
     - -116.5 dBc
   * - 8
     - 93.00 dB
     - -100.8 dBc
   * - 9
     - 92.72 dB
     - -103.0 dBc
   * - 10
     - 95.26 dB
     - -109.3 dBc

Why the sizes moved
-------------------

The first cut came from the architecture plan. Each size below moved when a
bench or a hand case showed it short.

.. list-table::
   :header-rows: 1

   * - Device
     - First cut
     - Now
     - Why
   * - Mp1 (trigger inverter)
     - W/L of 40, 5.2 um
     - 28 um
     - GC (about 1.1 pF) needs 10 to 16 mA to rise within 200 ps at ss_hot.
       The W/L of 40 came from a clamp where the npn carries the current,
       and these models have none.
   * - Detector
     - one for both clamps, C_E on VSS2
     - one for each clamp, C_E on that clamp's return rail
     - In the stress to VDD2 the floating VSS2 carried the shared VDD2_E up and
       cut Mclamp_dd's drive (2.27 V at ff_cold with a 10 ns flat top, 1.48 V
       now); in the stress to VSS2 Mclamp_dd charged the floating VDD2 to
       1.60 V at ss_hot (1.30 V now). Extracted macro, ``signoff sim`` on
       4b5faac against the release run of e700cbb.
   * - Rgc (gate hold-down)
     - none
     - 1 kohm rppd
     - A slow pad ramp with VDD2 off left VDD2_E a threshold below the pad,
       and Mp1 lifted GC to 0.5 V (3.5 mA of clamp current at tt).
   * - Mclamp
     - about 400 um
     - 400 um in 4 um fingers
     - The width is kept for the 0.5 A stretch row (3.28 V at ss_hot against
       3.3 V with one detector for both clamps, 3.20 V with one each). With the second clamp, the two off-currents in 8 um fingers
       gave 10.6 uA of leakage at ff_hot (hand run, clamp as its
       schematic). The kit's model leaks less per um in
       narrow fingers (9.7 nA/um in 4 um fingers against 12.3 in 8 um, from
       runs of one device at ff and 125 C) and
       more in longer channels, so the fingers were halved and L kept at
       0.13 um.
   * - M_S
     - Ron of 100 to 130 ohm
     - 50 um, Ron 13 to 27 ohm
     - Ron(Vin) alone gave 52 to 69 dB of SFDR at ss_cold. At most 40 ohm at
       mid-range and 11 ohm of change over the input are needed.
   * - C_B
     - 0.5 pF
     - 2.05 pF
     - A boost ratio near 0.89 against M_S's gate and the drivers, and 2.5%
       more to make up for the wider Mchg.
   * - C_CM
     - none
     - 3 pF
     - M_S's turn-off charge took HOLD and BOT 0.16 to 0.52 V below VSS2,
       where Mb conducts backwards. 1 and 2 pF gave -71 and -52 mV.
   * - Mb
     - small
     - 8 um
     - Carries the track current with BOT within a few mV of VSS2.
   * - Bootstrap drivers
     - plain
     - weak Mtop, bottom-plate latch, dummy on Moff2, Mchg 4 um
     - The gate discharge dragged the pad 120 mV low through Mtop and Min,
       and the bootstrap's devices saw up to 1.21 x VDD2 at the edges. Mchg
       doubled so that the boost node reaches VDD2 before the gate is fully
       discharged.
   * - M_S's gate discharge
     - from PHI1B
     - from PHI1's fall through a local inverter, with Ckick 24 fF to HOLD
     - BOT floats between Mb's and M_S's opening and follows the input's
       slope, which took it to -48 mV at ss_hot. The earlier turn-off and the
       returned charge keep it above -40 mV.
   * - Phase generator, early-gap path
     - Ma1n 0.3 um, Ma2p 0.5 um, Mr1n 0.3 um, Ms1p and Mo1n 0.5 um
     - Ma1n 1 um, Ma2p 2 um, Mr1n 0.6 um, Ms1p and Mo1n 1 um
     - The drawn wiring tripled the early gap, and BOT's dip in hold grows
       with it. The widths bring the drawn gap back to the schematic's, at the
       same channel lengths.
   * - Top-plate contact of the hold array's units
     - full
     - 60% of each side
     - Opens the gap between BOT's and VSS2's top plates, so BOT follows
       HOLD by at least 0.994.

Not simulated
-------------

- Snapback and drain-source breakdown. The SG13G2 Process Specification
  (section 2.1) gives 2.0 V minimum drain-source breakdown for a 0.13 um NMOS,
  and under stress the pad's drains see more, so a real part snaps back where
  the models only conduct through the channel.
- Substrate coupling between the clamp and the sampling path.
- HBM, and any stress other than the 2 ns CDM-like pulse.
- Stress while VDD2 is powered, and stress of negative polarity.
- The n-well-to-substrate junctions of the VDD2 wells, which the MOS models
  leave out. In the stress to VDD2 they would clamp VSS2 to VDD2 beside
  Mclamp_dd's source junction.
- The resistance of drawn metal. The extraction gives capacitance only, so
  the stress path's metal is a resistor between the macro's pins, from the
  drawn squares at maximum sheet resistance plus a route estimate, and the
  two clamps' buses are taken to be the same; the couplings between the two
  clamps and the other blocks of the macro are extracted.
- Noise. ngspice's devices are silent in transient and it has no periodic
  noise analysis. The sampled kT/C noise, about 37 uV rms on the 3 pF between
  HOLD and BOT at 27 C, is a hand estimate.
- The control logic is simulated as its synthesized netlist of the kit's
  standard cells, not as its routed layout, and the phases between the phase
  generator and the macro carry estimated wire loads of 10 fF each. PAD,
  HOLD and BOT are wired inside the macro and extracted with it. The
  protection rows leave the logic out and hold SAMPLE_EN low through 1 kohm,
  as the logic in reset holds it, so its load and leakage on VDD2 are not in
  them; VDD2's peak in the stress to VSS2 rose by under 1 mV without it.
- Mismatch beyond the fixed-seed runs of ten samples on the stress, power-up,
  clamp timer and phase rows, and the differential SFDR's ten samples at
  ss_cold.
- The differential version's arrangement. halo_diff is a schematic of two
  per-pad parts (each the extracted macro with its resistors), the phase
  generator, the phase buffer and the logic, with
  estimated phase routes (5 fF from the phase generator to the buffer, 10 fF
  from the buffer to each side), and no coupling between the two sides is
  extracted.
