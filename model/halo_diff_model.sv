`timescale 1ps / 1fs

// Real-number model of the differential cell, halo_diff. Two halo_model sides
// take the same clock, SAMPLE_EN and VDD2 state, as they share one phase
// generator and one control block, and each has its own pad and protection.
// The held value is (HOLD_P - BOT_P) - (HOLD_N - BOT_N). Both sides read the
// same plusargs, so they are identical and only odd-order terms survive.
module halo_diff_model
  import halo_model_pkg::*;
(
    input  real          v_source_p,
    input  real          v_source_n,
    input  real          i_pad_p,
    input  real          i_pad_n,
    input  logic         clk,
    input  logic         sample_en,
    input  vdd2_state_t  vdd2_state,
    input  return_rail_t return_rail,
    output real          held,
    output real          held_p,
    output real          held_n,
    output real          v_pad_p,
    output real          v_pad_n,
    output real          vdd2_e_p,
    output real          vdd2_e_n,
    output real          vdd2_e_dd_p,
    output real          vdd2_e_dd_n,
    output logic         clamp_on_p,
    output logic         clamp_on_n
);

  halo_model side_p (
      .v_source(v_source_p),
      .i_pad(i_pad_p),
      .clk,
      .sample_en,
      .vdd2_state,
      .held(held_p),
      .v_pad(v_pad_p),
      .vdd2_e(vdd2_e_p),
      .vdd2_e_dd(vdd2_e_dd_p),
      .clamp_on(clamp_on_p),
      .return_rail
  );

  halo_model side_n (
      .v_source(v_source_n),
      .i_pad(i_pad_n),
      .clk,
      .sample_en,
      .vdd2_state,
      .held(held_n),
      .v_pad(v_pad_n),
      .vdd2_e(vdd2_e_n),
      .vdd2_e_dd(vdd2_e_dd_n),
      .clamp_on(clamp_on_n),
      .return_rail
  );

  assign held = held_p - held_n;

endmodule
