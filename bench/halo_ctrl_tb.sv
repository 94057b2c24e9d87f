`timescale 1ps / 1fs

// Self-checking bench of halo_ctrl around the real-number model
module halo_ctrl_tb;
  import halo_model_pkg::*;

  localparam int SettleSamples = 8;
  localparam int HeldChecks = 24;
  localparam real PeriodNs = 100.0;
  localparam real HighNs = 50.0;
  localparam real FirstRiseNs = 20.0;
  localparam real OffsetV = 0.6;
  localparam real AmplitudeV = 0.4;
  localparam real SineHz = 100e3;
  localparam int StairSteps = 16;

  // The held value carries the model's pedestal (about 2 mV at its defaults)
  // and droop, and on the sine a track lag of at most 0.25 mV/ns over 1.7 ns.
  // A sample from the neighbouring clock period misses by 30 mV or more on the
  // staircase, and by up to 25 mV on the sine.
  localparam real HeldToleranceV = 4e-3;

  typedef enum {
    STAIRCASE,
    SINE
  } shape_t;

  real v_source = OffsetV;
  real i_pad = 0.0;
  real held, v_pad, vdd2_e;
  logic clk = 1'b0;
  logic rst_n;
  logic sample_en, valid, clamp_on;
  vdd2_state_t vdd2_state = VDD2_POWERED;
  shape_t shape = STAIRCASE;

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
      .clamp_on
  );

  // check bookkeeping
  int checks = 0;
  int failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %.3f ns: %s", $realtime / 1000.0, what);
    end
  endtask

  // The staircase follows a slow sine and steps halfway through each hold
  // phase, so every step lands while the switch is open.
  function automatic real source_level(input real time_ns, input shape_t level_shape);
    int step;
    if (level_shape == SINE)
      return OffsetV + AmplitudeV * $sin(2.0 * 3.14159265358979 * SineHz * time_ns * 1e-9);
    step = $floor((time_ns - FirstRiseNs - HighNs - (PeriodNs - HighNs) / 2.0) / PeriodNs);
    return OffsetV + AmplitudeV * $sin(2.0 * 3.14159265358979 * step / StairSteps);
  endfunction

  // source, a new value every 10 ps
  always #10 v_source = source_level($realtime / 1000.0, shape);

  // clock, counting the samples (falling edges with SAMPLE_EN high)
  int samples = 0;
  realtime last_fall = 0.0;

  initial begin
    #(FirstRiseNs * 1ns);
    forever begin
      clk = 1'b1;
      #(HighNs * 1ns);
      if (sample_en === 1'b1) samples++;
      last_fall = $realtime;
      clk = 1'b0;
      #((PeriodNs - HighNs) * 1ns);
    end
  end

  // output edges
  realtime sample_en_rise = -1.0, sample_en_fall = -1.0;
  realtime valid_rise = -1.0, valid_fall = -1.0;

  always @(posedge sample_en) sample_en_rise = $realtime;
  always @(negedge sample_en) sample_en_fall = $realtime;
  always @(posedge valid) valid_rise = $realtime;
  always @(negedge valid) valid_fall = $realtime;

  // Only RST_N may take an output down once it is known.
  always @(negedge sample_en)
    if (rst_n === 1'b1) check(1'b0, "SAMPLE_EN fell with RST_N high");
  always @(negedge valid)
    if (rst_n === 1'b1) check(1'b0, "VALID fell with RST_N high");

  // reset release and settling
  task automatic release_and_settle(input string run);
    realtime edge_time;

    samples = 0;
    sample_en_rise = -1.0;
    valid_rise = -1.0;
    rst_n = 1'b1;

    @(negedge clk);
    #1ns;
    check(sample_en === 1'b0, {run, ": SAMPLE_EN is not low after the first falling edge"});

    @(negedge clk);
    edge_time = $realtime;
    #1ns;
    check(sample_en === 1'b1 && sample_en_rise == edge_time,
          $sformatf("%s: SAMPLE_EN rose at %.3f ns, not at the second falling edge (%.3f ns)",
                    run, sample_en_rise / 1000.0, edge_time / 1000.0));
    check(samples == 0, {run, ": a sample was counted before SAMPLE_EN rose"});

    for (int k = 1; k <= SettleSamples; k++) begin
      @(negedge clk);
      edge_time = $realtime;
      #1ns;
      check(samples == k, $sformatf("%s: SAMPLE_EN was low at sample %0d", run, k));
      if (k < SettleSamples)
        check(valid === 1'b0, $sformatf("%s: VALID is high after sample %0d", run, k));
      else
        check(valid === 1'b1 && valid_rise == edge_time,
              $sformatf("%s: VALID rose at %.3f ns, not at sample %0d (%.3f ns)",
                        run, valid_rise / 1000.0, SettleSamples, edge_time / 1000.0));
    end
  endtask

  // held samples after VALID, each read 1 ns before the next rising edge
  task automatic check_held(input string run, input int count);
    realtime taken;
    real expected;

    for (int k = 1; k <= count; k++) begin
      @(negedge clk);
      taken = $realtime;
      expected = source_level(taken / 1000.0, shape);
      #((PeriodNs - HighNs - 1.0) * 1ns);
      check(valid === 1'b1 && sample_en === 1'b1,
            $sformatf("%s: VALID or SAMPLE_EN is low at held sample %0d", run, k));
      check(held <= expected + HeldToleranceV && held >= expected - HeldToleranceV,
            $sformatf("%s: held sample %0d is %.4f V, input was %.4f V at %.3f ns",
                      run, k, held, expected, taken / 1000.0));
    end
  endtask

  // asynchronous reset between edges
  task automatic assert_reset(input string run, input int low_edges);
    realtime asserted, fall_before;

    fall_before = last_fall;
    rst_n = 1'b0;
    asserted = $realtime;
    #1ns;
    check(sample_en === 1'b0 && sample_en_fall == asserted,
          $sformatf("%s: SAMPLE_EN did not clear when RST_N fell at %.3f ns", run, asserted / 1000.0));
    check(valid === 1'b0 && valid_fall == asserted,
          $sformatf("%s: VALID did not clear when RST_N fell at %.3f ns", run, asserted / 1000.0));
    check(last_fall == fall_before && clk === 1'b1, {run, ": the reset check ran past a clock edge"});

    repeat (low_edges) begin
      @(negedge clk);
      #1ns;
      check(sample_en === 1'b0 && valid === 1'b0, {run, ": an output rose while RST_N was low"});
    end
  endtask

  initial begin
    // power-up reset, asserted by assignment so that the flip-flops see an edge
    #5ns;
    rst_n = 1'b0;
    #5ns;
    check(sample_en === 1'b0 && valid === 1'b0, "power-up: outputs are not low in reset");

    // first run on the staircase, released while CLK is high
    #120ns;
    release_and_settle("first release");
    check_held("first release", HeldChecks);

    // reset mid-run in a track phase, then the sine, released while CLK is low
    @(posedge clk);
    #25.3ns;
    assert_reset("mid-run reset", 3);
    shape = SINE;
    #25.7ns;
    check(clk === 1'b0, "second release: CLK is not low at the release");
    release_and_settle("second release");
    check_held("second release", HeldChecks);

    #100ns;
    $display("logic bench: %0d checks, %0d failed", checks, failures);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
