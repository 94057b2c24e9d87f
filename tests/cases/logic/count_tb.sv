// Known answer for the logic bench runner: two failed checks
module count_tb;
  initial begin
    $display("FAIL at 1.000 ns: first check");
    $display("FAIL at 2.000 ns: second check");
    $display("failures = 2");
    $finish;
  end
endmodule
