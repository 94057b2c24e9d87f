`timescale 1ps / 1fs

// Pad and VDD2_E of the model under a 0.3 A pulse in each VDD2 state and to
// each return rail
module protection_tb;
  import halo_model_pkg::*;

  real v_source = 0.6;
  real i_pad = 0.0;
  real held, v_pad, vdd2_e;
  logic clk = 1'b0;
  logic sample_en = 1'b0;
  logic clamp_on;
  vdd2_state_t vdd2_state;
  return_rail_t return_rail;

  halo_model dut (.v_source, .i_pad, .clk, .sample_en, .vdd2_state, .held, .v_pad, .vdd2_e, .clamp_on,
                  .return_rail);

  task automatic pulse(input vdd2_state_t state, input return_rail_t rail, input string name);
    vdd2_state = state;
    return_rail = rail;
    i_pad = 0.0;
    #20000;
    $display("%s idle %.4f %.4f %0d", name, v_pad, vdd2_e, clamp_on);
    i_pad = 0.3;
    #200;
    $display("%s early %.4f %.4f %0d", name, v_pad, vdd2_e, clamp_on);
    #1800;
    $display("%s late %.4f %.4f %0d", name, v_pad, vdd2_e, clamp_on);
    i_pad = 0.0;
  endtask

  initial begin
    pulse(VDD2_POWERED, RETURN_VSS2, "powered");
    pulse(VDD2_FLOATING, RETURN_VSS2, "floating");
    pulse(VDD2_DOWN, RETURN_VSS2, "down_to_vss2");
    pulse(VDD2_DOWN, RETURN_VDD2, "down_to_vdd2");
    pulse(VDD2_POWERED, RETURN_VDD2, "powered_to_vdd2");
    $finish;
  end
endmodule
