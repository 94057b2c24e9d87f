`timescale 1ps / 1fs

// Sine record of the model with the control logic, on the stimulus of the
// transistor record. It prints the held value 1 ns before every rising CLK
// edge as "held TIME_NS VALUE_V".
module record_tb;
  import halo_model_pkg::*;

  real offset_v = 0.6;
  real amplitude_v = 0.4;
  real frequency_hz = 4.375e6;
  real first_rise_ns = 20.05;
  real period_ns = 100.0;
  real high_ns = 50.0;
  real reset_ns = 50.05;
  real stop_ns = 2650.0;

  real v_source = 0.0;
  real i_pad = 0.0;
  real held, v_pad, vdd2_e, vdd2_e_dd;
  logic clk = 1'b0;
  logic rst_n;
  logic sample_en, valid, clamp_on;
  vdd2_state_t vdd2_state = VDD2_POWERED;
  return_rail_t return_rail = RETURN_VSS2;

  halo_ctrl ctrl (
      .clk,
      .rst_n,
      .sample_en,
      .valid
  );

  halo_model dut (
      .v_source,
      .i_pad,
      .clk,
      .sample_en,
      .vdd2_state,
      .held,
      .v_pad,
      .vdd2_e,
      .vdd2_e_dd,
      .clamp_on,
      .return_rail
  );

  initial begin
    void'($value$plusargs("offset_v=%g", offset_v));
    void'($value$plusargs("amplitude_v=%g", amplitude_v));
    void'($value$plusargs("frequency_hz=%g", frequency_hz));
    void'($value$plusargs("first_rise_ns=%g", first_rise_ns));
    void'($value$plusargs("period_ns=%g", period_ns));
    void'($value$plusargs("high_ns=%g", high_ns));
    void'($value$plusargs("reset_ns=%g", reset_ns));
    void'($value$plusargs("stop_ns=%g", stop_ns));
  end

  // source, a new value every 10 ps
  always #10 v_source = offset_v + amplitude_v * $sin(2.0 * 3.14159265358979 * frequency_hz * $realtime * 1e-12);

  // clock and reset
  initial begin
    #(first_rise_ns * 1000.0);
    forever begin
      clk = 1'b1;
      #(high_ns * 1000.0);
      clk = 1'b0;
      #((period_ns - high_ns) * 1000.0);
    end
  end

  // A reset that starts low from the declaration gives the flip-flops no edge.
  initial begin
    rst_n = 1'b0;
    #(reset_ns * 1000.0);
    rst_n = 1'b1;
  end

  // held value ahead of each track phase
  initial begin
    #((first_rise_ns - 1.0) * 1000.0);
    forever begin
      #(period_ns * 1000.0);
      $display("held %.4f %.9f", $realtime / 1000.0, held);
    end
  end

  initial begin
    #(stop_ns * 1000.0);
    $finish;
  end

endmodule
