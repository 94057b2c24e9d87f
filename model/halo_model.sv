`timescale 1ps / 1fs

package halo_model_pkg;

  typedef enum logic [1:0] {
    VDD2_POWERED  = 2'd0,
    VDD2_FLOATING = 2'd1,
    VDD2_DOWN     = 2'd2
  } vdd2_state_t;

  // rail that a pad stress returns to
  typedef enum logic {
    RETURN_VSS2 = 1'b0,
    RETURN_VDD2 = 1'b1
  } return_rail_t;

endpackage

// Real-number model of the halo-sampler cell. In track the held difference
// V(HOLD) - V(BOT) follows the source through one pole whose time constant
// depends on the input. The sample is taken a fitted delay after the falling
// edge of CLK gated by SAMPLE_EN, and in hold it carries a pedestal and a
// droop, both functions of the held value. Under a stress the pad sits on the
// I-V of the clamp to the stress's return rail (the pad-to-VSS2 clamp against
// VSS2, the pad-to-VDD2 clamp against VDD2), never below that clamp's detector
// node plus its trigger level. Each clamp has its own detector, whose C_E is
// returned to the clamp's rail: VDD2_E to VSS2, VDD2_E_dd to VDD2. Both nodes
// follow the three VDD2 states.
module halo_model
  import halo_model_pkg::*;
(
    input  real          v_source,
    input  real          i_pad,
    input  logic         clk,
    input  logic         sample_en,
    input  vdd2_state_t  vdd2_state,
    output real          held,
    output real          v_pad,
    output real          vdd2_e,
    output real          vdd2_e_dd,
    output logic         clamp_on,
    input  return_rail_t return_rail
);

  localparam real MidScale = 0.6;
  localparam int ClampPoints = 8;

  // Parameters fitted at each corner by the model bench, as plusargs. The
  // defaults are its fit at tt on the extracted core.
  real vdd2_v = 1.2;
  real tau_ns[3] = '{1.679, 0.0186, 0.0113};
  real delay_ns = 0.179;
  real pedestal_mv[3] = '{1.950, -0.054, 0.0003};
  real droop_mv_per_ns[3] = '{-2.4e-5, -8.9e-6, -2.7e-7};
  real clamp_a[ClampPoints] = '{1e-3, 0.01, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5};
  real clamp_v[ClampPoints] = '{0.638, 0.733, 0.932, 1.119, 1.450, 1.767, 2.083, 2.404};
  real detector_tau_ns = 9.17;
  real trigger_v = 0.733;
  real clamp_dd_v[ClampPoints] = '{0.638, 0.733, 0.932, 1.119, 1.450, 1.767, 2.083, 2.404};
  real trigger_dd_v = 0.733;

  task automatic read_fit(input string name, inout real value);
    string format;
    format = {name, "=%g"};
    void'($value$plusargs(format, value));
  endtask

  initial begin
    read_fit("vdd2_v", vdd2_v);
    read_fit("delay_ns", delay_ns);
    read_fit("detector_tau_ns", detector_tau_ns);
    read_fit("trigger_v", trigger_v);
    read_fit("trigger_dd_v", trigger_dd_v);
    for (int k = 0; k < 3; k++) begin
      read_fit($sformatf("tau_ns_%0d", k), tau_ns[k]);
      read_fit($sformatf("pedestal_mv_%0d", k), pedestal_mv[k]);
      read_fit($sformatf("droop_mv_per_ns_%0d", k), droop_mv_per_ns[k]);
    end
    for (int k = 0; k < ClampPoints; k++) begin
      read_fit($sformatf("clamp_v_%0d", k), clamp_v[k]);
      read_fit($sformatf("clamp_dd_v_%0d", k), clamp_dd_v[k]);
    end
  end

  // fitted curves, quadratic about mid-scale
  function automatic real track_tau_ns(input real v);
    real x;
    x = v - MidScale;
    return tau_ns[0] + tau_ns[1] * x + tau_ns[2] * x * x;
  endfunction

  function automatic real pedestal(input real v);
    real x;
    x = v - MidScale;
    return 1e-3 * (pedestal_mv[0] + pedestal_mv[1] * x + pedestal_mv[2] * x * x);
  endfunction

  function automatic real droop_per_ns(input real v);
    real x;
    x = v - MidScale;
    return 1e-3 * (droop_mv_per_ns[0] + droop_mv_per_ns[1] * x + droop_mv_per_ns[2] * x * x);
  endfunction

  // pad voltage of the rail's clamp against that rail
  function automatic real clamp_voltage(input return_rail_t rail, input real current);
    int k;
    real low, high;
    k = 0;
    while (k < ClampPoints - 2 && current > clamp_a[k+1]) k++;
    low = rail == RETURN_VDD2 ? clamp_dd_v[k] : clamp_v[k];
    high = rail == RETURN_VDD2 ? clamp_dd_v[k+1] : clamp_v[k+1];
    return low + (high - low) * (current - clamp_a[k]) / (clamp_a[k+1] - clamp_a[k]);
  endfunction

  // track and hold
  logic tracking = 1'b0;
  real track_v = 0.0;
  real source_last = 0.0;
  real time_last_ns = 0.0;
  real sample_v = 0.0;
  real sample_time_ns = 0.0;
  logic sampled = 1'b0;

  wire gate_on = clk & sample_en;

  // One pole, exact for a source that moves linearly between two events.
  task automatic advance();
    real now_ns, step_ns, slope, tau, decay;
    now_ns = $realtime / 1000.0;
    step_ns = now_ns - time_last_ns;
    if (tracking && step_ns > 0) begin
      tau = track_tau_ns(track_v);
      slope = (v_source - source_last) / step_ns;
      decay = $exp(-step_ns / tau);
      track_v = v_source - slope * tau + (track_v - source_last + slope * tau) * decay;
    end
    time_last_ns = now_ns;
    source_last = v_source;
    if (tracking || !sampled) held = track_v;
    else held = sample_v + pedestal(sample_v) + droop_per_ns(sample_v) * (now_ns - sample_time_ns);
  endtask

  // A steady source brings no events, so the droop is also brought up to
  // date every nanosecond.
  always @(v_source) advance();
  always #1000 advance();

  always @(posedge gate_on) begin
    advance();
    track_v = held;
    tracking = 1'b1;
  end

  always @(negedge gate_on) begin
    #(delay_ns * 1000.0);
    advance();
    tracking = 1'b0;
    sampled = 1'b1;
    sample_v = track_v;
    sample_time_ns = $realtime / 1000.0;
    advance();
  end

  // VDD2 state and clamps
  // VDD2 is vdd2_v when powered and 0 V when down. Floating, it is taken as
  // discharged (0 V) when a stress returns to it, and otherwise follows the
  // pad through the pad-to-VDD2 clamp. Each detector node is its C_E's rail
  // plus the charge on C_E, which relaxes toward the pad minus that rail with
  // detector_tau_ns; a powered VDD2 holds both nodes at vdd2_v:
  //   VDD2_E    = VSS2 (0 V) + charge on C_E
  //   VDD2_E_dd = VDD2 + charge on C_E_dd
  // C_E_dd holds no charge while VDD2 follows the pad, so VDD2_E_dd is the pad
  // and the pad-to-VDD2 clamp stays off. In a stress to VDD2, VSS2 floats and
  // carries VDD2_E along; VDD2_E is kept against VSS2 and sets nothing there.
  real stress_pad_v;
  real return_v;       // return rail under the stress
  real return_e_v;     // detector node of the return rail's clamp
  real rail_trigger_v;
  real vdd2_node_v;    // VDD2 as C_E_dd sees it
  real charge_dd_v;    // voltage across C_E_dd
  real relax;          // share of the way to the pad covered in one 10 ps step
  logic to_vdd2;
  logic vdd2_follows_pad;

  always @(vdd2_state, vdd2_v)
    if (vdd2_state == VDD2_POWERED) begin
      vdd2_e = vdd2_v;
      vdd2_e_dd = vdd2_v;
    end

  initial begin
    vdd2_e = 0.0;
    vdd2_e_dd = 0.0;
    charge_dd_v = 0.0;
  end

  always #10 begin
    to_vdd2 = return_rail == RETURN_VDD2;
    vdd2_follows_pad = vdd2_state == VDD2_FLOATING && !(i_pad > 0 && to_vdd2);
    if (vdd2_state == VDD2_POWERED || vdd2_follows_pad) charge_dd_v = 0.0;

    // pad on the return rail's clamp, never below its detector node plus trigger
    return_v = to_vdd2 && vdd2_state == VDD2_POWERED ? vdd2_v : 0.0;
    return_e_v = to_vdd2 ? return_v + charge_dd_v : vdd2_e;
    rail_trigger_v = to_vdd2 ? trigger_dd_v : trigger_v;
    stress_pad_v = i_pad > 0 ? return_v + clamp_voltage(return_rail, i_pad) : v_source;
    if (i_pad > 0 && stress_pad_v < return_e_v + rail_trigger_v) stress_pad_v = return_e_v + rail_trigger_v;
    v_pad = stress_pad_v;

    // timers, against 0 V unless VDD2 is powered or, for C_E_dd, follows the pad
    relax = 1.0 - $exp(-0.01 / detector_tau_ns);
    if (vdd2_state == VDD2_POWERED) vdd2_e = vdd2_v;
    else vdd2_e = vdd2_e + (v_pad - vdd2_e) * relax;
    if (vdd2_state != VDD2_POWERED && !vdd2_follows_pad) charge_dd_v = charge_dd_v + (v_pad - charge_dd_v) * relax;
    vdd2_node_v = vdd2_state == VDD2_POWERED ? vdd2_v : vdd2_follows_pad ? v_pad : 0.0;
    vdd2_e_dd = vdd2_node_v + charge_dd_v;

    // the return rail's clamp conducts
    clamp_on = i_pad > 0 || v_pad - (to_vdd2 ? vdd2_e_dd : vdd2_e) > rail_trigger_v;
  end

endmodule
