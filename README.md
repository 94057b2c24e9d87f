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

All figures come from the schematic (transistors, with estimated wire loads
and the estimated clamp metal), from one run of `signoff run signoff/halo.toml`
on the circuits of this revision (through `.ci/run` in a clean clone, 2026-12-22),
over the five corners (tt 1.2 V 27 C; ss 1.08 V at -40 and 125 C; ff 1.32 V at
-40 and 125 C). The core is not drawn yet, so nothing here is from an
extracted layout, and the real-number model does not exist yet. Stress figures
are channel conduction only, because the models have no parasitic npn, and
are extrapolations beyond the 1.5 V to which the cards are fitted.

| Figure | Limit | Typical | Worst (corner) |
|---|---|---|---|
| SFDR, 0.8 Vpp at 31/64 fs, 64 samples | at least 60 dB (66 stretch) | 82.3 dB | 70.7 dB (ss_cold) |
| Held gain | -1.0 to +0.2 dB | -0.010 dB | -0.014 dB (ff_hot) |
| VDD2 current at 10 MS/s | at most 100 uA | 7.7 uA | |
| Start-up, samples after reset | at most 8 | 3 | 3 |
| Pad peak, 0.3 A stress | at most 3.0 V | 1.93 V | 2.31 V (ss_hot) |
| Pad peak, 0.5 A stress | at most 3.3 V (stretch) | 2.55 V | 3.13 V (ss_hot) |
| Peak clamp current at power-up | at most 50 uA | 0.01 uA | 2.9 uA (ff_hot, 10 us) |
| Pad leakage at 125 C, VDD2 off / on | at most 10 uA | 1.4 / 1.4 uA | 5.3 / 5.3 uA (ff) |
| Lowest BOT in hold | at least -50 mV | -39 mV | -44 mV (ss_hot) |
| Largest gate voltage in the bootstrap, against VDD2 | at most 1.0 (open) | 1.021 | 1.028 (ss_cold) |

The open items, with their reasons, are in `signoff/pending`. The review of
the plan and its results are in `doc/design_review.rst`, and the design
failures met on the way in `doc/failures.rst`.

## Use

The sign-off tool `signoff` is needed, with ngspice, Yosys and the IHP SG13G2
kit under `$PDK_ROOT`. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the open
list.

Main job, the whole-cell sampling bench at typical, which prints the SFDR:

    make sample

Tests (sign-off over every corner, the open items, and the measurement
scripts' tests; this is what CI runs through `.ci/run`):

    make check

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block, and the top level halo_cell |
| rtl/ | the control logic and its synthesis to the kit's standard cells |
| bench/ | ngspice decks and their measurement scripts |
| signoff/ | the sign-off configuration, the copy of the locked limits, the open items |
| tests/ | tests of the measurement scripts |
| doc/ | design review and design failures |
