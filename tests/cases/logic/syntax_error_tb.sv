// A bench that does not compile
module syntax_error_tb;
  initial begin
    $display("failures = 0")
    $finish;
  end
endmodule
