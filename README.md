# halo-sampler

halo-sampler is the analog input cell of an automotive sensor interface on IHP
SG13G2. One pad feeds a bootstrapped NMOS sampling switch into a 10 MS/s SAR,
and the same pad carries a local CDM clamp that needs no control signal from
another power domain. The clamp is an NMOS driven by an inverter that is
supplied from the pad, and a detector of the VDD2 state lets a fast pad edge
fire it while slow ramps and a powered supply leave it off. A matched copy of
the clamp returns the pad to VDD2, for a stress whose return is VDD2 while
VSS2 floats, and each clamp has a detector of its own whose timer runs
against that clamp's return rail. Every device is
sg13_lv, and the cell runs from VDD2 (1.08 to 1.32 V, -40 to 125 C). A
differential version, halo_diff, puts two copies of the per-pad part on one
phase generator and one control block, for a SAR with a differential
comparator.

```
               200 ohm (bench)
  sensor ──/\/\──┬────────────── PAD ───────────────────────────┐
                 │                                               │
        ┌────────┴─────────┐   VDD2_E   ┌───────────────────┐    │
        │ clamp    to VSS2 │◄───────────│ detector, C_E→VSS2│    │
        │ clamp_dd to VDD2 │◄───────────│ detector, C_E→VDD2│◄ VDD2
        │ Mclamp, Mp1/Mn1  │  VDD2_E_dd │ each Mp2, Mp3, C_E│    │
        │ (supplied by PAD)│            └───────────────────┘    │
        └───┬──────────┬───┘                                     ▼
          VSS2       VDD2                ┌────────────────────────────┐
                                         │ bootswitch   M_S, C_B,     │
   CLK ──► phasegen ── PHI1, PHI1B ─────►│ charge and drive devices   │
   RST_N ─► halo_ctrl ─ SAMPLE_EN ─┘     └─────────────┬──────────────┘
            └─ VALID                                   HOLD
                        PHI1E ──────────► holdarray  C_H, C_CM ║ CDAC (SAR, 2 pF)
                                          Mb to VSS2 ── BOT
```

## Results

The figures come from one `signoff run --release` on every configuration in
signoff/ (2026-12-24, revision 9c85d04), over the five corners (tt 1.2 V 27 C;
ss 1.08 V at -40 and 125 C; ff 1.32 V at -40 and 125 C). Every whole-cell row simulates
the per-pad part as the drawn macro extracted as one netlist (capacitance
only, with the couplings between its blocks), the phase generator as its
extracted block, the control logic as its synthesized netlist of standard
cells, and 10 fF of estimated wiring on each phase. The metal of the stress
path is resistors between the macro's pins (route estimate plus the drawn
squares at maximum sheet resistance), one pair for each clamp. The switch's
rows come from its own bench on the extracted phase generator, switch and
hold array. The protection rows (stress, power-up, leakage and the pad ramp)
simulate the per-pad part with the extracted phase generator at rest and
SAMPLE_EN held low, as the logic holds it in reset, so they run on extracted
netlists alone. Stress figures are channel conduction only, because the models
have no parasitic npn, and are extrapolations beyond the 1.5 V to which the
cards are fitted. The [datasheet](doc/datasheet.rst) has the full table, the
plots and what was not simulated.

| Figure | Limit | Typical | Worst (corner) |
|---|---|---|---|
| SFDR, 0.8 Vpp at 31/64 fs, 64 samples | at least 60 dB (66 stretch) | 87.1 dB | 71.1 dB (ss_cold) |
| Held gain | -1.0 to +0.2 dB | -0.011 dB | -0.016 dB (ss_hot) to -0.009 dB (ff_cold) |
| VDD2 current at 10 MS/s | at most 100 uA | 12.4 uA | |
| Start-up, samples after reset | at most 8 | 3 | 3 |
| Pad peak, 0.3 A stress to VSS2 | at most 3.0 V | 1.87 V | 2.29 V (ss_hot) |
| Pad peak, 0.5 A stress to VSS2 | at most 3.3 V (stretch) | 2.50 V | 3.20 V (ss_hot) |
| Pad peak against VDD2, 0.3 A stress to VDD2 (our own) | at most 3.0 V | 1.69 V | 2.00 V (ss_hot) |
| Pad peak, 0.3 A with a 10 ns flat top, to VSS2 / to VDD2 (our own) | at most 3.0 V | 1.87 / 1.73 V | 2.30 / 2.06 V (ss_hot) |
| VDD2's peak in the 0.3 A stress to VSS2 (our own) | at most 3.0 V | 1.00 V | 1.30 V (ss_hot) |
| Peak clamp current at power-up, Mclamp / Mclamp_dd | at most 50 uA | 0.02 / 0.59 uA | 2.3 / 2.3 uA (ff_hot) |
| Pad leakage at 125 C, VDD2 off / on | at most 10 uA | 2.1 / 1.1 uA | 8.5 / 4.6 uA (ff) |
| Pad capacitance at 10 MHz, track / hold | at most 10 pF in track | 7.19 / 1.03 pF | 7.80 / 1.04 pF (ss_hot) |
| Model against transistors, largest held difference | at most 3 mV | 0.065 mV | 0.18 mV (ff_hot) |
| Logic bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | |
| Routed logic, setup / hold slack, slow and fast, 5% derate | at least 0 ns | | 9.48 / 0.128 ns |
| Routed logic, detailed-route violations | 0 | | 0 |
| Lowest BOT in hold | at least -50 mV | -28.7 mV | -34.1 mV (ss_hot) |
| Largest gate voltage of any switch, phase or hold device | at most 1.65 V | 1.30 V | 1.44 V (ff_hot) |
| Largest gate voltage in the bootstrap, against VDD2 | at most 1.0 (open, out of reach) | 1.018 | 1.0225 (ss_cold) |
| Clamp timer margin, stress to VSS2 / to VDD2 (our own) | at least 0 V (open, out of reach) | +0.025 / -0.051 V | -0.102 / -0.167 V (ss_hot) |

Against the run before, with one detector for both clamps (revision 07e3e68),
the detector per clamp moved these figures: the pad at 0.3 A from 2.33 to
2.29 V and at 0.5 A from 3.28 to 3.20 V (ss_hot), the pad against VDD2 in
the stress to VDD2 from 2.20 to 2.00 V, VDD2's peak in the stress to VSS2 from
1.60 to 1.30 V, the timer margins from -0.127 / -0.257 to -0.102 / -0.167 V,
the pad-ramp current from 4.9 to 5.4 uA (ff_hot), the leakage from 8.53 to
8.55 uA, Mclamp's power-up peak from 2.325 to 2.318 uA (ff_hot), the pad
capacitance in hold from 1.02 to 1.03 pF and the SFDR from 87.5 to 87.0 dB
(tt); the reasons are in `doc/design_review.rst` (Runs). The three records
(the 64-sample record, the model's record and the differential one) then let
the solver's step grow to 1 ns in place of 0.2 ns (revision 9c85d04), which
kept their held samples at tt as close to those of a 0.1 ns step as before
and saves about a third of their time. That moved the SFDR from 87.0 to 87.1 dB at tt
and from 71.3 to 71.1 dB at ss_cold, the differential SFDR from 100.8 to
98.9 dB at tt and from 91.0 to 94.5 dB at ss_hot, the model's largest held
difference from 0.070 to 0.065 mV and the VDD2 current from 12.42 to
12.36 uA, and the held gain, the lowest BOT in hold and the differential
phase gaps in their fourth digit. The figures of every other bench are the
same to the last digit.

The model figure compares the fitted real-number model with the extracted
macro on 16 samples at 7/16 fs at each corner. The pad capacitance is read
with a 10 MHz tone and the clock stopped in each phase, and in track it holds
the sampling array and the 2 pF CDAC. The logic figures come from Icarus (RTL
with the model) and from the kit's OpenROAD flow. The drawn blocks and the
macro each pass their own configuration (DRC, LVS, extraction and rows on
the cell alone at tt and two extremes, on the extracted layout), in the same
run:

| Cell | Size | Row on the cell alone | Worst (corner) |
|---|---|---|---|
| clamp | 53.9 x 18.7 um | pad peak at 0.3 A, Mp1 driving GC (at most 3.0 V) | 2.13 V (ss_hot) |
| detector | 21.6 x 15.3 um | VDD2_E 2 ns after a 2 V pad edge (at most 1.0 V) | 0.44 V (ff_cold) |
| bootswitch | 74.9 x 67.3 um | Ron at 0.6 V input (at most 40 ohm) | 22.8 ohm (ss_cold) |
| phasegen | 92.4 x 15.9 um | early and overlap gaps with the switch and array as loads (at least 0.15 ns) | 0.23 / 0.53 ns (ff_cold) |
| holdarray | 58.2 x 71.5 um | fraction of a HOLD step that BOT follows (at least 0.99) | 0.9942 (ss, 125 C, bcs capacitors) |
| phasebuf (halo_diff) | 59.9 x 15.9 um | skew between the P and N drivers (at most 10 ps) | 0 ps |
| halo_macro (per-pad part) | 228.5 x 80 um | pad peak at 0.3 A, VDD2 floating, with the stress-path resistors (at most 3.0 V) | 2.29 V (ss_hot) |
| | | BOT's share of a HOLD step, switch open (at least 0.99) | 0.9936 (ff_cold) |
| | | PAD's coupling to HOLD in hold (at most 75 fF, our own) | 8.43 fF (tt) |

The differential version has rows of our own in signoff/halo_diff.toml. The
figures below come from the same run, with each side's per-pad part as the
extracted macro, the phase generator and the phase buffer extracted, and the
logic as its netlist of standard cells, with 0.8 Vpp on each pad in
antiphase (1.6 Vpp differential) and 32 coherent samples at 15/32 fs after
eight discarded:

| Figure | Limit | Typical | Worst (corner) |
|---|---|---|---|
| Differential SFDR | at least 80 dB (90 stretch) | 98.9 dB | 94.4 dB (ss_cold) |
| HD2 of the difference / of one side | | -115.9 / -87.0 dBc | -109.7 (ss_hot) / -71.4 dBc (ss_cold) |
| Held gain | -1.0 to +0.2 dB | -0.011 dB | -0.015 dB (ss_hot) |
| VDD2 current of the pair | at most 100 uA at tt | 23.0 uA | |
| Early / overlap gap at the buffer's outputs | at least 0.15 ns | 0.38 / 0.83 ns | 0.25 / 0.53 ns (ff_cold) |
| Differential SFDR, ten mismatch samples at ss_cold (`make diff-mismatch`) | at least 80 dB | | 91.65 dB (sample 5 of 10, run on 2026-12-24 on revision fbb75a3, before the second detector; not rerun) |

Seven planted faults are caught: Mp2's well on VDD2_E, drawn in the detector's
schematic and its layout script, so in both detectors (stress row), the two
detectors swapped between the clamps in the macro's schematic and its layout
script (stress row), a clamp strap one strip short
(the clamp's LVS), Mclamp_dd's return on VSS2 in place of VDD2 (stress to
VDD2), Mb driven by PHI1 in place of PHI1E on the per-pad level above the
macro (the fitted sampling instant), VALID one sample early (logic bench),
and the phase buffer's N-side PHI1E driver fed from PHI1 (the buffer's
skew).

CI runs both versions and the macro's own configuration. `.ci/run` in a clean
clone of revision a579e10 with an empty HOME, pinned to two cores with
`taskset -c 0,1`, passed in 80 min 16 s (4816 s) and 152.3 CPU-minutes (151.0
user, 1.3 sys), with 172 tests passing and the same figures as the release
runs: halo took 2993 s for its rows and 453 s for its planted faults, and the
differential record 1305 s. The records' 1 ns step took the 64-sample record
from 46.3 to 31.7 core-minutes, the model bench from 24.1 to 19.1 and the
differential record from 48.0 to 37.1, against the run of 7e6e51f (98 min
41 s and 187.3 CPU-minutes on the same machine, over the 90 minutes allowed).
The landing of 1c12847 passed its CI in 1641 s on the CI's own machine.
`make check` never runs more simulations than cores: halo first on every
core, the blocks on the other cores while halo reruns its faults, and the
differential record after it, or beside the faults where five cores are left
for its five corners.

The open items, with their reasons, are in `signoff/pending`: the bootstrap
row, out of reach after four recorded attempts, and the two clamp timer
margins in volts, out of reach after five (doc/attempts): their reference is
a clamp that carries the whole 0.3 A at 2.4 V with its bulk at its source,
which with two clamps is neither clamp's operating point. The clamps' hold is
shown in time by the stress rows with a 10 ns flat top, met at every corner.
A release run of signoff/halo.toml therefore ends in `SIGNOFF OPEN` with
these three out-of-reach rows as its only open items, and not in
`SIGNOFF PASS`. The release runs are
recorded in `doc/design_review.rst` (Release). The review of the plan and its
results, with the runs at the crossings of the corners, are in
`doc/design_review.rst`, and the design failures met on the way in
`doc/failures.rst`.

## Per-pad macro and differential version

The clamps, their two detectors, the switch, the hold array and the
stress-path resistors form the per-pad part, halo_pad, which both versions instantiate.
Its devices are drawn as one macro, halo_macro (228.5 x 80 um), to be placed
beside a bond pad, and the resistors stand for the stress path's metal
between the macro's pins, which the chip joins with the integrator's straps
(layout/halo_straps.tcl):

```
        VDD2 ═══════════════════════ top edge, Metal1 (TopMetal1 over the clamps)
        ┌──────────────┬─────────────┬─────────────┬─────────────────┐
        │ clamp_dd     │ detector_dd │             │                 │
        │ (mirrored)   │ (mirrored)  │             │                 │
  PAD ──┤ landing,     │             │ bootswitch  │ holdarray       ├── HOLD (Metal5)
        │ TopMetal2    │ detector    │ M_S, C_B    │ C_H, C_CM, Mb   │
        │ clamp        │             │             │                 ├── BOT (Metal3)
        └──────────────┴─────────────┴─────────────┴─┬──┬──┬─────────┘
        VSS2 ═══════════════ bottom edge            PHI1 PHI1B PHI1E (Metal2)
```

In halo_diff the phase buffer drives each side's phases through a matched
driver:

```
            ┌─────────────── halo_pad, P side ────────────────┐
  PAD_P ───►│ clamp, clamp_dd, two detectors, bootswitch,     │───► HOLD_P, BOT_P
            │ holdarray, stress-path resistors                │
            └─────────────────────────────────────▲───────────┘
                                                  │ PHI1_P, PHI1B_P, PHI1E_P
   CLK ──► phasegen ── PHI1, PHI1B, PHI1E ──► phasebuf
   RST_N ─► halo_ctrl ─ SAMPLE_EN ┘               │ PHI1_N, PHI1B_N, PHI1E_N
            └─ VALID                              │
            ┌─────────────────────────────────────▼───────────┐
  PAD_N ───►│ halo_pad, N side                                │───► HOLD_N, BOT_N
            └─────────────────────────────────────────────────┘
```

## Use

The sign-off tool `signoff` is needed, with ngspice, Yosys, Icarus Verilog,
OpenROAD-flow-scripts at `$FLOW_HOME`, Magic, Netgen, KLayout and the IHP
SG13G2 kit under `$PDK_ROOT`; `make check` also takes `taskset` from
util-linux. signoff's last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the open
list.

Main job, the whole-cell sampling bench at typical, which prints the SFDR:

    make sample

Tests (sign-off of every configuration over its corners, the open items, and
the measurement scripts' tests; this is what CI runs through `.ci/run`):

    make check

`make layout` builds the drawn blocks (the five of the cell and the differential
version's phase buffer), the per-pad macro from four of them and the
integrator's straps over it under build/layout, `make flow` runs the
logic through the OpenROAD flow, `make model-sweep` sweeps the model's SFDR
over frequency and amplitude into doc/model_sfdr.csv, and that of the
differential model into doc/model_sfdr_diff.csv, `make plots` draws the
datasheet's plots from the last sign-off run, `make crossings` runs the
crossings of the corners, and `make diff-mismatch` runs the differential SFDR
under ten mismatch samples at ss_cold. The last two are not part of sign-off.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block, the per-pad macro halo_macro and the per-pad part halo_pad around it, and the top levels halo_cell and halo_diff |
| layout/ | one Magic script a drawn block and one for the per-pad macro, the integrator's straps over the macro, the drawing procedures of the blocks drawn as a row of devices, the resistor-marker pass, and the image renderer |
| rtl/ | the control logic and its synthesis to the kit's standard cells |
| model/ | the real-number model, its differential pairing and their record testbenches |
| flow/ | the control logic through the kit's OpenROAD flow |
| bench/ | ngspice decks, the logic's testbenches, and their measurement and fit scripts |
| signoff/ | the sign-off configurations, the copy of the locked limits, the open items |
| tests/ | tests of the measurement scripts, and the planted faults |
| doc/ | datasheet, design review, design failures, the records of the attempts at the out-of-reach rows, the model's sweep and the plots |
