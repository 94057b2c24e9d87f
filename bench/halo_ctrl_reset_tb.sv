`timescale 1ps / 1fs

// Reset test of halo_ctrl from unknown flip-flops
module halo_ctrl_reset_tb;

  localparam real PeriodNs = 100.0;
  localparam real HighNs = 50.0;

  // Three copies start with unknown flip-flops. One sees a running clock, the
  // others a clock stopped low or high, so only the asynchronous reset can
  // clear them.
  localparam int Copies = 3;

  // The clocks start from their declarations, which give no edge at time 0.
  // A continuous assignment would hand the copy on the low clock a falling
  // edge from X, and its synchroniser would no longer start unknown.
  logic [Copies-1:0] clk = 3'b100;
  logic [Copies-1:0] rst_n;
  logic [Copies-1:0] sample_en, valid;

  for (genvar i = 0; i < Copies; i++) begin : copy
    halo_ctrl ctrl (
        .clk(clk[i]),
        .rst_n(rst_n[i]),
        .sample_en(sample_en[i]),
        .valid(valid[i])
    );
  end

  function automatic string copy_name(input int i);
    case (i)
      0: return "running clock";
      1: return "clock stopped low";
      default: return "clock stopped high";
    endcase
  endfunction

  always begin
    #(HighNs * 1ns) clk[0] = 1'b1;
    #((PeriodNs - HighNs) * 1ns) clk[0] = 1'b0;
  end

  // An output counts once, whichever check finds it. A known 1 counts too,
  // because the reset value is what must be known.
  logic [Copies-1:0] sample_en_bad = '0, valid_bad = '0;

  task automatic inspect(input string moment);
    for (int i = 0; i < Copies; i++) begin
      if (sample_en[i] !== 1'b0) begin
        sample_en_bad[i] = 1'b1;
        $display("%s, %s: SAMPLE_EN is %b", copy_name(i), moment, sample_en[i]);
      end
      if (valid[i] !== 1'b0) begin
        valid_bad[i] = 1'b1;
        $display("%s, %s: VALID is %b", copy_name(i), moment, valid[i]);
      end
    end
  endtask

  // A declaration that starts RST_N low gives the flip-flops no edge, so it is
  // driven high and then low by assignment, between clock edges.
  initial begin
    rst_n = '1;
    #35ns;
    rst_n = '0;
    #1ns;
    inspect("1 ns after RST_N fell");

    #300ns;
    inspect("after three clock periods in reset");

    rst_n = '1;
    #1ns;
    inspect("1 ns after RST_N rose");

    // SAMPLE_EN stays low until the second falling edge after the release
    @(negedge clk[0]);
    #1ns;
    inspect("after the first falling edge from the release");

    $display("unknown_outputs = %0d", $countones(sample_en_bad) + $countones(valid_bad));
    $finish;
  end

endmodule
