bootstrap_stress, fourth attempt
================================

Aimed at what extraction added. Each step was checked with the switch bench at
all five corners on the extracted switch.

Changes:

- Mchg is 4 um (was 2 um). Boost came down to VDD2 only after the gate had
  reached 0 V, which gave Mchg and Mpu 1.143 V at ss_cold.
- release_n, late_n and late_inverse run beside VSS2 shields or quiet tracks.
  release_n had been kicked 54 mV above VDD2 through 3.2 fF to late_n and
  4.1 fF to late, which gave Mi1n 1.13 V at every track start.
- VSS2 shields run on both sides of PHI1 and PHI1B.
- Moff2 is driven from PHI1 through a local inverter, and 22 fF on PHI1B takes
  the place of its gate load. C_B's units grew from 18.26 to 18.5 um to keep
  the boost ratio.
- The switch bench starts from an empty part with VDD2 ramped up, so the
  bootstrap latch no longer starts from ngspice's fallback state.

Result with every analog block extracted (``make check``, 2026-12-23):

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Largest Vgs or Vgd in the switch, x VDD2
     - 1.0178
     - 1.0225
     - 1.0201
     - 1.0195
     - 1.0178

What is left is the phases' own overshoot, 10 to 20 mV above VDD2 and 9 to
14 mV below VSS2 at every corner, through the gate-drain capacitance of the
phase generator's output inverters. Every phase-gated device of the switch
with its source on a rail (Md1, Mr1, Mpd, Minv) sees it in full, which alone
keeps the ratio near 1.014. late_inverse still reaches 1.104 V at ss_cold from
its edges against late and release_n. Meeting 1.0 would need phase edges that
do not overshoot. Every device stays at or below 1.44 V, under the 1.65 V of
the device_stress row.
