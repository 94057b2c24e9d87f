// A bench that stops with an error after its figure line
module fatal_tb;
  initial begin
    $display("failures = 0");
    $fatal(1, "the bench stopped");
  end
endmodule
