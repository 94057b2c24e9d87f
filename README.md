# halo-sampler

halo-sampler is the analog input cell of an automotive sensor interface on IHP
SG13G2. One pad feeds a bootstrapped NMOS sampling switch into a 10 MS/s SAR,
and the same pad carries a local CDM clamp that needs no control signal from
another power domain. The clamp is an NMOS driven by an inverter that is
supplied from the pad, and a detector of the VDD2 state lets a fast pad edge
fire it while slow ramps and a powered supply leave it off. Every device is
sg13_lv, and the cell runs from VDD2 (1.08 to 1.32 V, -40 to 125 C).

```
               200 ohm (bench)
  sensor ──/\/\──┬────────────── PAD ───────────────────────────┐
                 │                                               │
        ┌────────┴─────────┐   VDD2_E   ┌───────────────┐        │
        │ clamp            │◄───────────│ detector      │◄─ VDD2 │
        │ Mclamp, Mp1/Mn1  │            │ Mp2, Mp3, C_E │        │
        │ (supplied by PAD)│            └───────────────┘        │
        └────────┬─────────┘                                     ▼
               VSS2                      ┌────────────────────────────┐
                                         │ bootswitch   M_S, C_B,     │
   CLK ──► phasegen ── PHI1, PHI1B ─────►│ charge and drive devices   │
   RST_N ─► halo_ctrl ─ SAMPLE_EN ─┘     └─────────────┬──────────────┘
            └─ VALID                                   HOLD
                        PHI1E ──────────► holdarray  C_H, C_CM ║ CDAC (SAR, 2 pF)
                                          Mb to VSS2 ── BOT
```

## Results

The figures come from one run of `make check` (2026-12-23), which runs
`signoff run` on every configuration in signoff/ over the five corners (tt
1.2 V 27 C; ss 1.08 V at -40 and 125 C; ff 1.32 V at -40 and 125 C), and
`.ci/run` in a clean clone of revision 6d83833 gave the same figures. All five
analog blocks (the clamp, the detector, the bootstrapped switch, the phase
generator and the hold array) are drawn, and every whole-cell row simulates
their extracted netlists (capacitance only). The control logic is simulated as
its synthesized netlist of standard cells, and the nets between the blocks
carry estimated wire loads. The metal of the stress path is resistors in the
top level (route estimate plus the clamp's drawn buses at maximum sheet
resistance). Stress figures are channel conduction only, because the models
have no parasitic npn, and are extrapolations beyond the 1.5 V to which the
cards are fitted. The [datasheet](doc/datasheet.rst) has the full table, the
plots and what was not simulated.

| Figure | Limit | Typical | Worst (corner) |
|---|---|---|---|
| SFDR, 0.8 Vpp at 31/64 fs, 64 samples | at least 60 dB (66 stretch) | 79.8 dB | 69.7 dB (ss_cold) |
| Held gain | -1.0 to +0.2 dB | -0.011 dB | -0.016 dB (ff_hot) to -0.009 dB (ff_cold) |
| VDD2 current at 10 MS/s | at most 100 uA | 12.2 uA | |
| Start-up, samples after reset | at most 8 | 3 | 3 |
| Pad peak, 0.3 A stress | at most 3.0 V | 1.93 V | 2.37 V (ss_hot) |
| Pad peak, 0.5 A stress | at most 3.3 V (stretch) | 2.56 V | 3.23 V (ss_hot) |
| Peak clamp current at power-up | at most 50 uA | 0.03 uA | 2.9 uA (ff_hot, 10 us) |
| Pad leakage at 125 C, VDD2 off / on | at most 10 uA | 1.4 / 1.4 uA | 5.3 / 5.3 uA (ff) |
| Pad capacitance at 10 MHz, track / hold | at most 10 pF in track | 6.75 / 0.573 pF | 7.36 / 0.580 pF (ss_hot) |
| Model against transistors, largest held difference | at most 3 mV | 0.055 mV | 0.18 mV (ff_hot) |
| Logic bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | |
| Routed logic, setup / hold slack, slow and fast, 5% derate | at least 0 ns | | 9.48 / 0.128 ns |
| Routed logic, detailed-route violations | 0 | | 0 |
| Lowest BOT in hold | at least -50 mV | -29 mV | -34.3 mV (ss_hot) |
| Largest gate voltage of any switch, phase or hold device | at most 1.65 V | 1.30 V | 1.44 V (ff_hot) |
| Largest gate voltage in the bootstrap, against VDD2 | at most 1.0 (open, out of reach) | 1.018 | 1.0225 (ss_cold) |

The model figure compares the fitted real-number model with the extracted
blocks on 16 samples at 7/16 fs at each corner. The pad capacitance is read
with a 10 MHz tone and the clock stopped in each phase, and in track it holds
the sampling array and the 2 pF CDAC. The logic figures come from Icarus (RTL
with the model) and from the kit's OpenROAD flow. The drawn blocks each pass
their own configuration (DRC, LVS, extraction and one row on the block alone
at tt and two extremes):

| Block | Size | Row on the block alone | Worst (corner) |
|---|---|---|---|
| clamp | 28.4 x 22.7 um | pad peak at 0.3 A, Mp1 driving GC (at most 3.0 V) | 2.09 V (ss_hot) |
| detector | 21.6 x 15.3 um | VDD2_E 2 ns after a 2 V pad edge (at most 1.0 V) | 0.44 V (ff_cold) |
| bootswitch | 74.9 x 67.3 um | Ron at 0.6 V input (at most 40 ohm) | 22.8 ohm (ss_cold) |
| phasegen | 92.4 x 15.9 um | early and overlap gaps with the switch and array as loads (at least 0.15 ns) | 0.23 / 0.53 ns (ff_cold) |
| holdarray | 58.2 x 71.5 um | fraction of a HOLD step that BOT follows (at least 0.99) | 0.9942 (ss, 125 C, bcs capacitors) |

Four planted faults are caught: Mp2's well on VDD2_E (stress row), a clamp
strap one strip short (the clamp's LVS), Mb driven by PHI1 in place of PHI1E
(the fitted sampling instant), and VALID one sample early (logic bench).

That run of `.ci/run`, every configuration and the 158 tests included, took
15 min 35 s on 8 cores and 95 CPU-minutes, within the budget of about 190
CPU-minutes that lets CI finish on a 2-core machine too (not run on one).

The open items, with their reasons, are in `signoff/pending`: the bootstrap
row, out of reach after four recorded attempts, and the matched pad-to-VDD2
clamp and the differential version, which are not built yet. The release
runs are recorded in `doc/design_review.rst` (Release). The review of the plan
and its results, with the runs at the crossings of the corners, are in
`doc/design_review.rst`, and the design failures met on the way in
`doc/failures.rst`.

## Use

The sign-off tool `signoff` is needed, with ngspice, Yosys, Icarus Verilog,
OpenROAD-flow-scripts at `$FLOW_HOME`, Magic, Netgen, KLayout and the IHP
SG13G2 kit under `$PDK_ROOT`. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the open
list.

Main job, the whole-cell sampling bench at typical, which prints the SFDR:

    make sample

Tests (sign-off of every configuration over its corners, the open items, and
the measurement scripts' tests; this is what CI runs through `.ci/run`):

    make check

`make layout` builds the five drawn blocks under build/layout, `make flow` runs the
logic through the OpenROAD flow, `make model-sweep` sweeps the model's SFDR
over frequency and amplitude into doc/model_sfdr.csv, `make plots` draws the
datasheet's plots from the last sign-off run, and `make crossings` runs the
crossings of the corners, which are not part of sign-off.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block, and the top level halo_cell |
| layout/ | one Magic script a drawn block, the drawing procedures of the blocks drawn as a row of devices, and the image renderer |
| rtl/ | the control logic and its synthesis to the kit's standard cells |
| model/ | the real-number model and its record testbench |
| flow/ | the control logic through the kit's OpenROAD flow |
| bench/ | ngspice decks, the logic's testbenches, and their measurement and fit scripts |
| signoff/ | the sign-off configurations, the copy of the locked limits, the open items |
| tests/ | tests of the measurement scripts, and the planted faults |
| doc/ | datasheet, design review, design failures, the records of the bootstrap row's attempts, the model's sweep and the plots |
