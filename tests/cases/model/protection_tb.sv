`timescale 1ps / 1fs

// Pad and both detector nodes of the model under a 0.3 A pulse in each VDD2
// state and to each return rail. Each case prints "CASE INSTANT V_PAD VDD2_E
// VDD2_E_DD CLAMP_ON" at idle and 0.2, 2 and 10 ns into the pulse; by 10 ns
// the return rail's detector has charged far enough to lift the pad floor.
module protection_tb;
  import halo_model_pkg::*;

  real v_source = 0.6;
  real i_pad = 0.0;
  real held, v_pad, vdd2_e, vdd2_e_dd;
  logic clk = 1'b0;
  logic sample_en = 1'b0;
  logic clamp_on;
  vdd2_state_t vdd2_state;
  return_rail_t return_rail;

  halo_model dut (.v_source, .i_pad, .clk, .sample_en, .vdd2_state, .held, .v_pad, .vdd2_e, .vdd2_e_dd,
                  .clamp_on, .return_rail);

  task automatic show(input string name, input string instant);
    $display("%s %s %.6f %.6f %.6f %0d", name, instant, v_pad, vdd2_e, vdd2_e_dd, clamp_on);
  endtask

  task automatic pulse(input vdd2_state_t state, input return_rail_t rail, input string name);
    vdd2_state = state;
    return_rail = rail;
    i_pad = 0.0;
    #20000;
    show(name, "idle");
    i_pad = 0.3;
    #200;
    show(name, "early");
    #1800;
    show(name, "late");
    #8000;
    show(name, "long");
    i_pad = 0.0;
  endtask

  initial begin
    pulse(VDD2_POWERED, RETURN_VSS2, "powered");
    pulse(VDD2_FLOATING, RETURN_VSS2, "floating");
    pulse(VDD2_FLOATING, RETURN_VDD2, "floating_to_vdd2");
    pulse(VDD2_DOWN, RETURN_VSS2, "down_to_vss2");
    pulse(VDD2_DOWN, RETURN_VDD2, "down_to_vdd2");
    pulse(VDD2_POWERED, RETURN_VDD2, "powered_to_vdd2");
    $finish;
  end
endmodule
